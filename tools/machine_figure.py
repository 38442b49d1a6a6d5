"""Usage: python3 tools/machine_figure.py [FOLDER]

Prints the user CPU of one run of tools/machine_figure.sp, a deck of kit devices that no design change touches, so
that run times taken on different machines or under different loads can be compared.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PERIOD = re.compile(r"^period\s*=\s*(\S+)", re.M)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else ROOT / "build" / "machine")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / "sky130A").is_dir():
        print("machine figure: PDK_ROOT does not hold sky130A", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "tools" / "machine_figure.sp").read_text().replace("PDK_ROOT", pdk)
    (folder / "machine_figure.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run = subprocess.run(["ngspice", "-b", "machine_figure.sp"], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    (folder / "machine_figure.log").write_text(run.stdout + run.stderr)

    # the ring's period is fixed by the kit, so a wrong one means the deck did not run as written
    found = PERIOD.search(run.stdout)
    if run.returncode or not found or not 3e-9 < float(found.group(1)) < 5e-9:
        print(f"machine figure: the ring deck failed; see {folder / 'machine_figure.log'}", file=sys.stderr)
        return 1
    print(f"machine figure = {used:.1f} s of user CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
