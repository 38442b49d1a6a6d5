import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "cuspa_ctrl.sv"
COSIM = ROOT / "benches" / "lib" / "cuspa_ctrl_cosim.sv"


def rtl_bench():
    spec = importlib.util.spec_from_file_location("rtl_bench", ROOT / "benches" / "rtl.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl")
    bench = rtl_bench()
    return {slots: bench.compile_testbench(folder, slots) for slots in (8, 256)}


def run(vvp_file, test):
    # a run that prints no result raises in the bench
    code, failures, unknowns, log = rtl_bench().icarus_test(vvp_file, test)
    return code, {"failures": failures, "reset_unknowns": unknowns}, log


@pytest.mark.parametrize("test", ["two_frames", "over_range", "long_runs", "length_changes", "length_on_frame_start",
                                  "longest_frame", "random", "range_phases", "range_synchronizer", "reset",
                                  "reset_phases"])
def test_frames(benches, test):
    code, figures, log = run(benches[8], test)
    assert code == 0 and figures == {"failures": 0, "reset_unknowns": 0}, log


@pytest.mark.parametrize("test", ["reset", "reset_phases", "two_frames", "over_range", "long_runs",
                                  "length_on_frame_start", "range_phases", "range_synchronizer"])
def test_full_reset_length(benches, test):
    code, figures, log = run(benches[256], test)
    assert code == 0 and figures == {"failures": 0, "reset_unknowns": 0}, log


def test_unknown_test_name_fails(benches):
    code, figures, _ = run(benches[8], "no_such_test")
    assert code != 0 and figures["failures"] > 0


def test_model_bench(tmp_path):
    assert rtl_bench().model_bench(tmp_path) == 0


def test_model_bench_without_a_test_fails(tmp_path, monkeypatch):
    bench = rtl_bench()
    monkeypatch.setattr(bench, "MODEL_TESTS", bench.MODEL_TESTS + ("no_such_test",))
    with pytest.raises(bench.BenchError, match="did not finish"):
        bench.model_bench(tmp_path)


def test_testbench_that_does_not_compile_fails(tmp_path, monkeypatch):
    bench = rtl_bench()
    broken = tmp_path / "broken.sv"
    broken.write_text(CONTROLLER.read_text().replace("endmodule", ""))
    monkeypatch.setattr(bench, "CONTROLLER", broken)
    with pytest.raises(bench.BenchError, match="does not compile"):
        bench.compile_testbench(tmp_path, 8)


def cosim_deck(folder):
    # ngspice lowers the case of a path in sim_args, so the vvp is built beside the deck and named relatively
    vvp_file = folder / "cuspa_ctrl_fast.vvp"
    command = [tool("iverilog"), "-g2012", "-Pcuspa_ctrl_cosim.RESET_SLOTS=8", "-o", str(vvp_file),
               str(CONTROLLER), str(COSIM)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    library = (ROOT / "benches" / "lib" / "controller.spice").read_text()
    library = re.sub(r'sim_args=\["\$ROOT/build/rtl/(\w+)\.vvp"\]', r'sim_args=["./\1.vvp"]', library)
    deck = (ROOT / "tests" / "cases" / "cosim_smoke.sp").read_text()
    deck = deck.replace(".include $ROOT/benches/lib/controller.spice", library)
    assert "$ROOT" not in deck
    (folder / "cosim_smoke.sp").write_text(deck)


def test_controller_in_ngspice(tmp_path):
    cosim_deck(tmp_path)
    result = subprocess.run([tool("ngspice"), "-b", "cosim_smoke.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+_slots) = (\S+)$", log)}
    counts = {name: float(value) for name, value in re.findall(r"(?m)^(frame\d_count)\s+=\s+(\S+)", log)}
    expected = {"reset_slots": 8, "reset_dac_en_slots": 0, "frame0_dac_en_slots": 3, "frame1_dac_en_slots": 3,
                "frame2_dac_en_slots": 4, "valid_slots": 3, "over_range_slots": 0, "range_hi_slots": 0}
    assert set(figures) == set(expected), log
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.02), name
    assert counts == {"frame0_count": 3, "frame1_count": 3, "frame2_count": 4}
