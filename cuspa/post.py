"""Figures of the channel benches, printed as name = value from the tables that a run wrote.

Usage: python3 -m cuspa.post loop|gain|offset, from the project's root with SIGNOFF_DIR and SIGNOFF_VDD set.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import channel, residue
from .residue import ReadoutError, SummingNode
from .waveforms import WaveformError, read_table

FRAME_LEN = 200

# windows of the offset deck: 10 nA from 15.6 us to 65.6 us, then zero input to the end
CALIBRATION = (16.4e-6, 65.6e-6)
ZERO = (70.4e-6, 391e-6)
KNOWN = 10e-9


def loop(run, vdd):
    result = channel.frame_error(channel.load(run / "loop.txt"), vdd, FRAME_LEN)
    return {"err_counts": result["err_counts"], "power_uw": result["power_uw"], "count": result["count"],
            "reading": result["reading"], "ideal": result["ideal"], "step_mv": result["step_mv"],
            "frame_start_us": result["frame_start_us"]}


def offset(run, vdd, node=SummingNode()):
    try:
        wave = read_table(run / "offset.txt", ["time", "v(clk)", "v(vint)", "v(in)", "v(dac_en)"])
    except WaveformError as error:
        raise ReadoutError(str(error)) from None
    wave = {"time": wave["time"], "clk": wave["v(clk)"], "vint": wave["v(vint)"], "in": wave["v(in)"],
            "dac_en": wave["v(dac_en)"], "vdd": np.full_like(wave["time"], vdd)}
    edges = residue.clock_edges(wave, vdd / 2)
    edges = edges[(edges >= CALIBRATION[0]) & (edges <= ZERO[1])]
    bounds = residue.boundaries(wave, edges, threshold=vdd / 2)
    if bounds.packets.sum() > 0:
        raise ReadoutError(f"DAC_EN was high for {bounds.packets.sum():.2f} slots, so the drift holds packets")
    held = residue.held_charge(bounds.vint, bounds.summing, node)
    current = residue.offset_current(bounds.times, held, CALIBRATION, ZERO, KNOWN, node.feedback)
    inside = (bounds.times >= ZERO[0]) & (bounds.times <= ZERO[1])
    return {"offset_pa": current * 1e12, "drift_mv": (held[inside][-1] - held[inside][0]) * 1e3}


BENCHES = {"loop": loop, "offset": offset}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m cuspa.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"post: SIGNOFF_DIR or SIGNOFF_VDD missing or wrong ({error})", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](run, vdd)
    except ReadoutError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
