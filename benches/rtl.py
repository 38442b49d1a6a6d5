import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "cuspa_ctrl.sv"
TESTBENCH = ROOT / "tests" / "rtl" / "tb_ctrl.sv"
MODEL_BENCH = ROOT / "tests" / "rtl" / "ctrl_model.py"
MODEL_TESTS = ("steady_inputs", "length_changes", "over_range", "reset_mid_frame", "run_limit", "range_switch",
               "range_phases")
RESET_SLOTS = 256

# directed tests of tests/rtl/tb_ctrl.sv, as (reset slots, test); reset and reset_phases are the reset test
ICARUS_TESTS = [(8, test) for test in ("two_frames", "over_range", "long_runs", "length_changes",
                                       "length_on_frame_start", "longest_frame", "random", "range_phases",
                                       "range_synchronizer", "reset", "reset_phases")]
ICARUS_TESTS += [(256, test) for test in ("reset", "reset_phases", "two_frames", "length_on_frame_start",
                                          "range_phases", "range_synchronizer")]

MODEL_TIMEOUT = 600
TEST_TIMEOUT = 300


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def build_and_run_model(folder):
    """Child process: compile the controller for cocotb and run the model bench in Icarus."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[CONTROLLER], hdl_toplevel="cuspa_ctrl", parameters={"RESET_SLOTS": RESET_SLOTS},
                 build_dir=folder / "sim_build", timescale=("1ns", "1ps"), always=True)

    # the runner hands its own sys.path to the simulator's python
    sys.path[:0] = [str(MODEL_BENCH.parent), str(ROOT)]
    runner.test(test_module=MODEL_BENCH.stem, hdl_toplevel="cuspa_ctrl", build_dir=folder / "sim_build",
                test_dir=folder, results_xml="results.xml", seed=1)


def model_bench(folder):
    """Failed checks of the cocotb bench around the loop model; raises BenchError when it can't run."""
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "model_results.jsonl"
    results.unlink(missing_ok=True)
    env = {name: value for name, value in os.environ.items() if name != "PYTEST_CURRENT_TEST"}
    env["CUSPA_RTL_RESULTS"] = str(results)
    try:
        child = subprocess.run([sys.executable, __file__, "--model-child", str(folder)], env=env,
                               capture_output=True, text=True, timeout=MODEL_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model bench did not finish in {MODEL_TIMEOUT} s") from None
    (folder / "model.log").write_text(child.stdout + child.stderr)
    if child.returncode != 0:
        tail = "\n".join((child.stdout + child.stderr).splitlines()[-30:])
        raise BenchError(f"the model bench exited with status {child.returncode}\n{tail}")

    finished = {}
    if results.exists():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            finished[entry["test"]] = entry
    missing = [name for name in MODEL_TESTS if name not in finished]
    if missing:
        raise BenchError(f"model bench tests {missing} did not finish; see {folder / 'model.log'}")
    for name in MODEL_TESTS:
        entry = finished[name]
        print(f"model bench {name}: {entry['failures']} of {entry['checks']} checks failed, "
              f"{len(entry['frames'])} frames")
    return sum(finished[name]["failures"] for name in MODEL_TESTS)


def compile_testbench(folder, reset_slots):
    out = folder / f"tb_ctrl_{reset_slots}.vvp"
    command = [tool("iverilog"), "-g2012", f"-Ptb_ctrl.RESET_SLOTS={reset_slots}", "-o", str(out),
               str(CONTROLLER), str(TESTBENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or re.search(r"(?i)error", result.stderr):
        raise BenchError(f"tb_ctrl does not compile\n{result.stderr}")
    return out


def icarus_test(vvp_file, test):
    """Exit status, failures, reset unknowns and log of one directed test; raises BenchError when it prints no
    result."""
    try:
        result = subprocess.run([tool("vvp"), "-n", str(vvp_file), f"+test={test}"], capture_output=True,
                                text=True, timeout=TEST_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"tb_ctrl test {test} did not finish in {TEST_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    figures = dict(re.findall(r"(?m)^(failures|reset_unknowns) = (\d+)$", log))
    if set(figures) != {"failures", "reset_unknowns"}:
        raise BenchError(f"tb_ctrl test {test} printed no result\n{log}")
    failures, unknowns = int(figures["failures"]), int(figures["reset_unknowns"])
    if result.returncode != 0 and failures == 0 and unknowns == 0:
        raise BenchError(f"tb_ctrl test {test} exited with status {result.returncode}\n{log}")
    return result.returncode, failures, unknowns, log


def icarus_tests(folder):
    folder.mkdir(parents=True, exist_ok=True)
    images = {slots: compile_testbench(folder, slots) for slots in sorted({slots for slots, _ in ICARUS_TESTS})}
    failures = unknowns = 0
    for slots, test in ICARUS_TESTS:
        _, test_failures, test_unknowns, log = icarus_test(images[slots], test)
        (folder / f"tb_ctrl_{slots}_{test}.log").write_text(log)
        print(f"tb_ctrl {test} with {slots} reset slots: {test_failures} failed checks, "
              f"{test_unknowns} unknown samples")
        failures += test_failures
        unknowns += test_unknowns
    return failures, unknowns


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model-child", type=Path)
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args()
    if args.model_child:
        build_and_run_model(args.model_child.resolve())
        return 0

    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl_bench"))
    folder = folder.resolve()
    try:
        model_failures = model_bench(folder / "model")
        test_failures, unknowns = icarus_tests(folder / "icarus")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {model_failures + test_failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
