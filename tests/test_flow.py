import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def run_folder(tmp_path):
    """A run folder laid out as the flow leaves it, with the case reports."""
    reports = tmp_path / "reports" / bench.STAGE
    logs = tmp_path / "logs" / bench.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name in ("5_route_drc.rpt", "6_corners.rpt", "6_corners.sdc", "6_power_typ.rpt"):
        shutil.copy(CASES / name, reports / name)
    shutil.copy(CASES / "5_2_route.log", logs / "5_2_route.log")
    return reports, logs


def test_known_reports_give_their_figures(tmp_path):
    run_folder(tmp_path)
    values = bench.figures(tmp_path)
    assert values["route_violations"] == 0
    assert values["slack_slow_ns"] == pytest.approx(0.481)
    assert values["slack_fast_ns"] == pytest.approx(-0.012)
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["logic_power_uw"] == pytest.approx(8.475303)


def test_violations_must_match_the_drc_report():
    log = "[INFO DRT-0199]   Number of violations = 2.\n"
    entry = "  violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    assert bench.route_violations(log, entry * 2) == 2
    with pytest.raises(bench.FlowError, match="lists 1"):
        bench.route_violations(log, entry)
    with pytest.raises(bench.FlowError, match="no count"):
        bench.route_violations("Complete detail routing.\n", "")


def test_one_sided_or_small_derate():
    assert bench.derate_percent("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0300\n") == pytest.approx(3)
    with pytest.raises(bench.FlowError, match="no derate for late"):
        bench.derate_percent("set_timing_derate -early 0.9500\n")
    with pytest.raises(bench.FlowError, match="no derate for early -net_delay"):
        bench.derate_percent("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late 1.05\n")


@pytest.mark.parametrize("name, old, new, message", [
    ("6_corners.rpt", "0.481   slack (MET)", "0.481   slack", "without one slack in the min report of corner slow"),
    ("6_corners.rpt", "corner fast path_delay max", "corner fast", "corner fast has no max report"),
    ("6_power_typ.rpt", "8.475303e-06 100.0%", "8.475303e-06", "no single total line"),
])
def test_garbled_report_fails(tmp_path, name, old, new, message):
    reports, _ = run_folder(tmp_path)
    path = reports / name
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(bench.FlowError, match=message):
        bench.figures(tmp_path)


def test_corner_without_paths_fails():
    text = (CASES / "6_corners.rpt").read_text()
    text = text[:text.index("corner fast path_delay min")] + "corner fast path_delay min\nNo paths found.\n"
    with pytest.raises(bench.FlowError, match="min report of corner fast"):
        bench.corner_slacks(text)


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "6_corners.rpt", "6_corners.sdc", "6_power_typ.rpt"])
def test_missing_report_fails(tmp_path, name):
    reports, _ = run_folder(tmp_path)
    (reports / name).unlink()
    with pytest.raises(bench.FlowError, match="missing"):
        bench.figures(tmp_path)


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert bench.main(["flow.py", str(tmp_path / "run")]) == 1
    assert "Makefile" in capsys.readouterr().err
