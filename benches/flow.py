"""Usage: python3 benches/flow.py [FOLDER], as a sign-off command bench (FOLDER defaults to $SIGNOFF_DIR)."""

import os
import re
import resource
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STAGE = Path("sky130hd") / "cuspa_ctrl" / "base"
CORNERS = ("slow", "fast")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
SECTION = re.compile(r"^corner (\w+) path_delay (max|min)$", re.M)
DERATE = re.compile(r"^set_timing_derate\s+(.*?)\s+(\d+(?:\.\d+)?)\s*$", re.M)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
TOTAL_POWER = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0?%\s*$", re.M)


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def route_violations(log_text, drc_text):
    """Violations left by the last pass of the detailed router, checked against its DRC report."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("the route log gives no count of violations")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, flags=re.M))
    if listed != count:
        raise FlowError(f"the route log gives {count} violations and its DRC report lists {listed}")
    return count


def corner_slacks(text):
    """Worst slack of each corner over its setup and hold reports."""
    marks = list(SECTION.finditer(text))
    sections = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        body = text[mark.end():following.start() if following else len(text)]
        paths = re.split(r"^Startpoint:", body, flags=re.M)[1:]
        slacks = [SLACK.findall(path) for path in paths]
        if not paths or any(len(found) != 1 for found in slacks):
            raise FlowError(f"a path without one slack in the {mark.group(2)} report of corner {mark.group(1)}")
        sections[mark.group(1), mark.group(2)] = min(float(found[0]) for found in slacks)
    result = {}
    for corner in CORNERS:
        missing = [delay for delay in ("max", "min") if (corner, delay) not in sections]
        if missing:
            raise FlowError(f"corner {corner} has no {' or '.join(missing)} report")
        result[corner] = min(sections[corner, "max"], sections[corner, "min"])
    return result


def derate_percent(sdc_text):
    """Smallest early and late derate that the timer holds on data and clock, cell and net delays."""
    factors = {}
    for options, value in DERATE.findall(sdc_text):
        words = options.split()
        if any(not word.startswith("-") for word in words):
            continue
        side = "early" if "-early" in words else "late" if "-late" in words else None
        if side is None:
            raise FlowError(f"derate without -early or -late: {options}")
        kinds = [kind for kind in ("-cell_delay", "-net_delay") if kind in words] or ["-cell_delay", "-net_delay"]
        paths = [path for path in ("-data", "-clock") if path in words] or ["-data", "-clock"]
        transitions = [edge for edge in ("-rise", "-fall") if edge in words] or ["-rise", "-fall"]
        for kind in kinds:
            for path in paths:
                for edge in transitions:
                    factors[side, kind, path, edge] = float(value)
    needed = [(side, kind, path, edge) for side in ("early", "late") for kind in ("-cell_delay", "-net_delay")
              for path in ("-data", "-clock") for edge in ("-rise", "-fall")]
    missing = [key for key in needed if key not in factors]
    if missing:
        raise FlowError(f"the timer holds no derate for {' '.join(missing[0])}")
    early = min(1.0 - factors[key] for key in needed if key[0] == "early")
    late = min(factors[key] - 1.0 for key in needed if key[0] == "late")
    return 100.0 * min(early, late)


def total_power_uw(text):
    matches = TOTAL_POWER.findall(text)
    if len(matches) != 1:
        raise FlowError("the power report has no single total line")
    return float(matches[0][3]) * 1e6


def figures(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    return {
        "route_violations": violations,
        "slack_slow_ns": slacks["slow"],
        "slack_fast_ns": slacks["fast"],
        "derate_pct": derate_percent(read(reports / "6_corners.sdc")),
        "logic_power_uw": total_power_uw(read(reports / "6_power_typ.rpt")),
    }


def run_flow(work):
    """Runs the stock flow through its final report, on one thread, with every output under the folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES="1", WORK_HOME=str(work), DESIGN_CONFIG=str(CONFIG))
    command = ["make", "--no-print-directory", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    log_path = work / "flow.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)

        # a time-out of the caller must not leave the flow's tools running
        def stop(number, frame):
            os.killpg(process.pid, signal.SIGTERM)
            raise FlowError(f"stopped by signal {number}")

        signal.signal(signal.SIGTERM, stop)
        signal.signal(signal.SIGINT, stop)
        status = process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {after.ru_utime - before.ru_utime:.1f} s of user CPU", file=sys.stderr, flush=True)
    if status:
        tail = "".join(log_path.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow failed (exit {status}); see {log_path}\n{tail}")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
