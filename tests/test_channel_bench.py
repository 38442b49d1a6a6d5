import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


LEAVES = ".subckt integrator vdd vss vcm in vint int_rst ibota range_hi\n.ends\n"
FLAT = (".subckt cuspa_channel vdd vss vcm vdump vref iref clk in vint dac_en int_rst pd range_hi\n"
        "X0 xintegrator_compr vint sky130_fd_pr__cap_mim_m3_1 l=20 w=20\n.ends\n")
HIERARCHICAL = (".subckt cuspa_channel vdd vss vcm vdump vref iref clk in vint dac_en int_rst pd range_hi\n"
                "xintegrator vdd vss vcm in vint int_rst ibota range_hi integrator\n.ends\n" + LEAVES)


@pytest.fixture
def cells(tmp_path):
    def write(text, name="cells.spice"):
        path = tmp_path / name
        path.write_text(text)
        return str(path)
    return write


def test_deck_takes_the_header_cells_and_parameters(cells):
    path = cells(LEAVES)
    text = bench.deck("gain", "/run/header.spice", path, params={"iph": "20n"},
                      replace={"wrdata gain.txt": "wrdata gain_20na.txt"})
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", f".include {path}"]
    assert ".param iph=20n" in lines and ".param iph=500n" not in lines
    assert ".include controller.spice" in lines
    assert f".include {ROOT}/spice/cuspa_channel.spice" in lines
    assert any(line.startswith("wrdata gain_20na.txt") for line in lines)
    assert "xchannel.xintegrator.compr" in text


def test_deck_on_the_flat_macro_reads_the_flattened_nets(cells):
    text = bench.deck("gain", "/h", cells(FLAT + LEAVES))
    assert f".include {ROOT}/spice/cuspa_channel.spice" not in text.splitlines()
    assert "xchannel.xintegrator_compr" in text and "xchannel.xintegrator.compr" not in text
    assert bench.layout(FLAT + LEAVES) == ("cuspa_channel", "xchannel", "xintegrator_")


def test_deck_on_a_hierarchical_channel_keeps_the_instance_paths(cells):
    text = bench.deck("gain", "/h", cells(HIERARCHICAL))
    assert f".include {ROOT}/spice/cuspa_channel.spice" not in text.splitlines()
    assert "xchannel.xintegrator.compr" in text
    assert bench.layout(HIERARCHICAL) == ("integrator", "xchannel.xintegrator", "")


def test_deck_without_the_parameter_fails(cells):
    with pytest.raises(bench.BenchError, match="no single .param"):
        bench.deck("offset", "/h", cells(LEAVES), params={"iph": "20n"})


def test_input_capacitance_deck_needs_its_feedback_capacitance(cells):
    path = cells(LEAVES)
    with pytest.raises(bench.BenchError, match="has no"):
        bench.deck("gain", "/h", path, replace={"feedback_capacitance": "1p"})
    text = bench.deck("input_cap", "/h", path, replace={"feedback_capacitance": "8p"})
    assert "let feedback = 8p" in text


def test_figures_are_read_from_a_log():
    log = "c_f_pf = 8.12045\nnoise\nc_in_pf = 0.196482\nc_test_pf = 0.999999\n"
    assert dict(bench.FIGURE.findall(log)) == {"c_f_pf": "8.12045", "c_in_pf": "0.196482", "c_test_pf": "0.999999"}


@pytest.mark.parametrize("figures, message", [({"c_in_range_pf": "0.2", "c_test_pf": "0.5"}, "known 1 pF"),
                                              ({"c_in_range_pf": "0.2", "c_test_pf": "2.0"}, "known 1 pF"),
                                              ({"c_in_range_pf": "-0.1", "c_test_pf": "1.0"}, "plausible"),
                                              ({"c_in_range_pf": "0.2"}, "no C_IN"), ({"c_in_range_pf": "", "c_test_pf": "1"}, "no C_IN")])
def test_a_wrong_capacitance_reading_fails(figures, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.checked_capacitance(figures)


def test_a_checked_capacitance_reading_passes():
    assert bench.checked_capacitance({"c_in_range_pf": "0.196482", "c_test_pf": "0.999999"}) == pytest.approx(0.196482)


def test_range_defaults_to_the_1ua_range(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RANGE_HI", raising=False)
    assert bench.full_scale_range() == 0
    monkeypatch.setenv("SIGNOFF_RANGE_HI", "0.0")
    assert bench.full_scale_range() == 0


@pytest.mark.parametrize("value", ["2", "0.5", "high"])
def test_range_outside_the_built_ones_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_RANGE_HI", value)
    with pytest.raises(bench.BenchError):
        bench.full_scale_range()
