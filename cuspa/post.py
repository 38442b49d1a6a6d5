"""Figures of the channel benches, printed as name = value from the tables that a run wrote.

Usage: python3 -m cuspa.post loop|gain|offset, from the project's root with SIGNOFF_DIR and SIGNOFF_VDD set.
"""

import os
import sys
from pathlib import Path

from . import channel
from .residue import ReadoutError

FRAME_LEN = 200


def loop(run, vdd):
    result = channel.frame_error(channel.load(run / "loop.txt"), vdd, FRAME_LEN)
    return {"err_counts": result["err_counts"], "power_uw": result["power_uw"], "count": result["count"],
            "reading": result["reading"], "ideal": result["ideal"], "step_mv": result["step_mv"],
            "frame_start_us": result["frame_start_us"]}


BENCHES = {"loop": loop}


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
