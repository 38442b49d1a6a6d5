"""Gain bench: the whole channel at five inputs, one settled 200-cycle frame each, in parallel runs.

The controller runs in Icarus through d_cosim, which serves one simulation per ngspice process, so every input
gets its own run. All five use the same header, so they share the sample's mismatch.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuspa import channel, residue  # noqa: E402
from cuspa.residue import ReadoutError  # noqa: E402

INPUTS_NA = [20, 60, 200, 500, 900]
FRAME_LEN = 200
SOURCES = ("iph", "idark", "ipreset")


def deck(header, netlist, current_na):
    """The gain deck with the signoff header and cells, absolute includes and local controller images."""
    body = (ROOT / "benches" / "gain.sp").read_text().splitlines()
    title, rest = body[0], "\n".join(body[1:])
    rest = re.sub(r"^\.include (benches|spice)/", lambda match: f".include {ROOT}/{match.group(1)}/", rest, flags=re.M)
    rest = rest.replace(".param iph=500n", f".param iph={current_na}n")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}\n"


def local_controller(folder):
    # ngspice lowercases the sim_args path, so each run links the images under lowercase names
    text = (ROOT / "benches" / "lib" / "controller.spice").read_text()
    for image in ("cuspa_ctrl.vvp", "cuspa_ctrl_fast.vvp"):
        link = folder / image
        if not link.exists():
            link.symlink_to(ROOT / "build" / "rtl" / image)
        text = text.replace(f"$ROOT/build/rtl/{image}", f"./{image}")
    (folder / "controller.spice").write_text(text)


def run(header, netlist, base, current_na):
    folder = base / f"iph_{current_na}n"
    folder.mkdir(parents=True, exist_ok=True)
    local_controller(folder)
    text = deck(header, netlist, current_na)
    text = text.replace(f".include {ROOT}/benches/lib/controller.spice", ".include controller.spice")
    (folder / "gain.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "gain.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    log_text = (folder / "run.log").read_text()
    if status or re.search(r"^\s*error", log_text, flags=re.M | re.I):
        raise ReadoutError(f"ngspice failed at {current_na} nA (exit {status}); see {folder / 'run.log'}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = channel.frame_error(channel.load(folder / "gain.txt", SOURCES), vdd, FRAME_LEN)
    test_counts = residue.ideal_count(current_na * 1e-9, FRAME_LEN)
    return current_na, 100 * result["err_counts"] / test_counts, result


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        base = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"gain: {error} is not set", file=sys.stderr)
        return 2
    try:
        with ThreadPoolExecutor(len(INPUTS_NA)) as pool:
            results = list(pool.map(lambda current: run(header, netlist, base, current), INPUTS_NA))
    except ReadoutError as error:
        print(f"gain: {error}", file=sys.stderr)
        return 1
    for current_na, error_pct, result in results:
        print(f"error_pct_{current_na}na = {error_pct:.5g}")
        print(f"count_{current_na}na = {result['count']}")
    print(f"error_pct = {abs(residue.worst(error_pct for _, error_pct, _ in results)):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
