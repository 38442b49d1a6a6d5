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
