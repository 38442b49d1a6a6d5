"""Figures of the channel benches, printed as name = value from the tables that a run wrote.

Usage: python3 -m cuspa.post loop|offset C_IN_PF, from the project's root with SIGNOFF_DIR and SIGNOFF_VDD set.
The channel bench runs these itself. Run by hand, they read a finished run again.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import channel, residue
from .residue import ReadoutError, SummingNode
from .waveforms import WaveformError, read_table, sample

FRAME_LEN = 200

# windows of the offset deck: 10 nA from 15.6 us to 65.6 us, then zero input to the end
CALIBRATION = (16.4e-6, 65.6e-6)
ZERO = (70.4e-6, 391e-6)
KNOWN = 10e-9


def loop(run, vdd, node=SummingNode(), packet=residue.PACKET):
    result = channel.frame_error(channel.load(run / "loop.txt"), vdd, FRAME_LEN, node, packet=packet)
    figures = {name: result[name] for name in ("err_counts", "power_uw", "count", "reading", "ideal", "step_mv",
                                               "feedback_pf", "frame_start_us", "start_offset_mv")}
    regular, missing = channel.regularity(result, FRAME_LEN)
    if missing:
        print(f"post: charge left not measured: {missing}", file=sys.stderr)
    return {**figures, **regular}


def gain(table, vdd, current_na, node=SummingNode(), packet=residue.PACKET):
    result = channel.frame_error(channel.load(table, ("iph", "idark", "ipreset")), vdd, FRAME_LEN, node, packet=packet)
    error_pct = 100 * result["err_counts"] / residue.ideal_count(current_na * 1e-9, FRAME_LEN, packet)
    return error_pct, result


def offset(run, vdd, node=SummingNode()):
    try:
        wave = read_table(run / "offset.txt", ["time", "v(clk)", "v(vint)", "v(in)", "v(vcm)", "v(dac_en)"])
    except WaveformError as error:
        raise ReadoutError(str(error)) from None
    wave = {"time": wave["time"], "clk": wave["v(clk)"], "vint": wave["v(vint)"], "in": wave["v(in)"],
            "vcm": wave["v(vcm)"], "dac_en": wave["v(dac_en)"], "vdd": np.full_like(wave["time"], vdd)}
    edges = residue.clock_edges(wave, vdd / 2)
    edges = edges[(edges >= CALIBRATION[0]) & (edges <= ZERO[1])]
    bounds = residue.boundaries(wave, edges, threshold=vdd / 2)
    start_offset = bounds.summing[0] - sample(wave["time"], wave["vcm"], bounds.times[:1])[0]
    if abs(start_offset) > channel.START_LIMIT:
        raise ReadoutError(f"the calibration starts with IN {start_offset * 1e3:.1f} mV from VCM")
    if bounds.packets.sum() > 0:
        raise ReadoutError(f"DAC_EN was high for {bounds.packets.sum():.2f} slots, so the drift holds packets")
    held = residue.held_charge(bounds.vint, bounds.summing, node)
    current = residue.offset_current(bounds.times, held, CALIBRATION, ZERO, KNOWN, node.feedback)
    inside = (bounds.times >= ZERO[0]) & (bounds.times <= ZERO[1])
    return {"offset_pa": current * 1e12, "drift_mv": (held[inside][-1] - held[inside][0]) * 1e3,
            "start_offset_mv": start_offset * 1e3}


def range_change(run, vdd, nodes, frame_len=100):
    """Each frame of the range-change run against its ideal count, and the DAC current when each frame 0 starts.

    nodes holds the summing node of each range. The DAC current is the dump current in the last slot of the reset,
    where DAC_EN is low, against its mean over a later slot of the frame with no packet in it or the slot before.
    """
    wave = channel.load(run / "range_change.txt", ("iph", "idark"))
    try:
        extra = read_table(run / "range_change.txt", ["time", "v(range_hi)", "idump"])
    except WaveformError as error:
        raise ReadoutError(str(error)) from None
    figures, errors, settling = {}, [], []
    for frame in range(3):
        start = channel.frame_error(wave, vdd, frame_len, nodes[0], frame=frame)["bounds"].times[0]
        range_hi = int(sample(extra["time"], extra["v(range_hi)"], [start])[0] > vdd / 2)
        if range_hi != frame % 2:
            raise ReadoutError(f"frame {frame} ran in range {range_hi}, not in the expected one")
        packet = residue.RANGES[range_hi][0]
        result = channel.frame_error(wave, vdd, frame_len, nodes[range_hi], frame=frame, packet=packet)
        bounds = result["bounds"]
        quiet = [slot for slot in range(1, frame_len) if bounds.packets[slot] < 0.5 and bounds.packets[slot - 1] < 0.5]
        if not quiet:
            raise ReadoutError(f"frame {frame} has no slot without packets, so the DAC current has no reference")
        slot = quiet[-1]
        before = channel.mean_over(extra["time"], extra["idump"], bounds.times[0] - 0.7 * residue.SLOT,
                                   bounds.times[0] - 0.1 * residue.SLOT)
        later = channel.mean_over(extra["time"], extra["idump"], bounds.times[slot] + 0.3 * residue.SLOT,
                                  bounds.times[slot] + 0.9 * residue.SLOT)
        if not later > 0:
            raise ReadoutError(f"the dump current of frame {frame} is {later:.3g} A, so the DAC was off")
        figures[f"err_counts_{frame}"] = result["err_counts"]
        figures[f"count_{frame}"] = result["count"]
        figures[f"idac_ua_{frame}"] = later * 1e6
        figures[f"idac_settle_pct_{frame}"] = 100 * (before - later) / later
        errors.append(result["err_counts"])
        settling.append(figures[f"idac_settle_pct_{frame}"])
    figures["err_counts"] = residue.worst(errors)
    figures["idac_settle_pct"] = abs(residue.worst(settling))
    return figures


BENCHES = {"loop": loop, "offset": offset}


def main(argv):
    if len(argv) != 3 or argv[1] not in BENCHES:
        print(f"usage: python3 -m cuspa.post {'|'.join(BENCHES)} C_IN_PF", file=sys.stderr)
        return 2
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        node = SummingNode(input=float(argv[2]) * 1e-12)
    except (KeyError, ValueError) as error:
        print(f"post: SIGNOFF_DIR, SIGNOFF_VDD or C_IN missing or wrong ({error})", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](run, vdd, node)
    except ReadoutError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
