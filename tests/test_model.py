import importlib.util
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from cuspa import blocks, model
from cuspa.model import PACKET, Loop, ParameterError, Parameters
from cuspa.residue import Boundaries, SummingNode, held_charge

CASES = Path(__file__).resolve().parent / "cases" / "model_blocks"
IDEAL = Parameters(zero_current=0.0, transition=0.0, ota_offset=0.0, ota_gain=1e9, comparator_offset=0.0)
FRAME = 2000


def logs():
    return {path.stem: path.read_text() for path in CASES.glob("*.log")}


def frame_from_reset(parameters, current, loop_type=Loop):
    """Frame 0 after reset, read as the channel benches read it: count plus residue from VINT and IN."""
    loop = loop_type(parameters)
    node = SummingNode(feedback=8e-12, photodiode=parameters.photodiode, input=parameters.input)
    counts, _ = model.frames(loop, 0.0, 0, FRAME, reset_slots=4)
    start = held_charge(loop.vint(), loop.summing_voltage(), node)
    counts, _ = model.frames(loop, current, 1, FRAME)
    stop = held_charge(loop.vint(), loop.summing_voltage(), node)
    step = PACKET / node.feedback
    return int(counts[0, 0]), float(counts[0, 0] + (stop - start)[0] / step)


def reading_error(parameters, current, loop_type=Loop):
    count, reading = frame_from_reset(parameters, current, loop_type)
    return count - model.ideal_count(current, FRAME), reading - model.ideal_count(current, FRAME)


# known answers of the ideal loop
@pytest.mark.parametrize("current", [20e-9, 200e-9, 500e-9, 900e-9])
def test_ideal_loop_counts_charge(current):
    parameters = replace(IDEAL, feedback=8e-12)
    count_error, error = reading_error(parameters, current)
    assert abs(count_error) <= 2.5
    assert abs(error) < 0.02


def test_first_frame_reads_low_by_its_climb_to_vref():
    count_error, error = reading_error(replace(IDEAL, feedback=8e-12), 500e-9)
    assert -2.5 < count_error < -1.0
    assert abs(error) < 0.02


def test_doubled_packet_is_caught():
    _, error = reading_error(replace(IDEAL, feedback=8e-12, packet=2 * PACKET), 500e-9)
    assert error < -100


class DoubledFeedback(Loop):
    """A copy of the loop with C_F taken twice over in VINT: a deliberate test bug."""

    def vint(self):
        p = self.parameters
        rest = p.vcm + p.ota_offset - self.summing / (p.photodiode + p.input)
        return (rest + p.vref / p.ota_gain + self.feedback / (2 * p.feedback)) / (1 + 1 / p.ota_gain)


def test_doubled_feedback_is_caught():
    _, error = reading_error(replace(IDEAL, feedback=8e-12), 500e-9, DoubledFeedback)
    assert abs(error) > 0.5


def first_packet(parameters, current):
    loop = Loop(parameters)
    loop.preset(parameters.vref)
    pending = np.zeros(1, dtype=bool)
    for slot in range(100):
        if pending[0]:
            return slot
        pending = loop.slot(pending, current)
    return None


def test_comparator_offset_delays_the_first_packet():
    # VINT rises 12.5 mV a slot at 100 nA, from VREF to VREF + 100 mV in 8 slots
    assert first_packet(replace(IDEAL, comparator_offset=0.1), 100e-9) in (9, 10)
    assert first_packet(replace(IDEAL, comparator_offset=-0.1), 100e-9) == 1


def test_reversed_comparator_offset_is_caught(monkeypatch):
    # a copy with the offset taken the wrong way round: a deliberate test bug
    monkeypatch.setattr(Parameters, "threshold", property(lambda self: self.vref - self.comparator_offset))
    assert first_packet(replace(IDEAL, comparator_offset=0.1), 100e-9) not in (9, 10)


def test_transition_charge_bends_the_transfer_curve():
    currents = np.concatenate([[200e-12], np.arange(1, 41) * 25e-9])
    clean, _, _ = model.linearity(IDEAL, currents, FRAME)
    bent, _, _ = model.linearity(replace(IDEAL, transition=-5e-15), currents, FRAME)
    assert clean["inl_residue_pct_fs"] < 0.005
    # about 0.4 of the frame's slots hold a run that the end-point line does not expect, 2 edges each
    assert 0.1 < bent["inl_residue_pct_fs"] < 0.6


def test_endpoint_deviation_finds_the_worst_in_both_orders():
    currents = np.linspace(0, 1, 6)
    values = currents * 100
    high = values + np.array([0, 2, 0, -5, 0, 0])
    assert model.endpoint_deviation(currents, high, 100) == pytest.approx((5.0, 0.6))
    low = values + np.array([0, -5, 0, 2, 0, 0])
    assert model.endpoint_deviation(currents, low, 100) == pytest.approx((5.0, 0.2))


def test_endpoint_deviation_needs_three_points():
    with pytest.raises(ParameterError):
        model.endpoint_deviation([0, 1], [0, 1], 1)


# zero-input floor, in 2000-slot frames with 100 pA so that a frame holds 0.16 counts as a 10 ms frame does at 20 pA
def test_zero_input_floor_is_the_live_quantisation():
    result = model.dynamic_range(replace(IDEAL, zero_current=100e-12), FRAME)
    # the count is 0 or 1, so the rms is near sqrt(0.16 x 0.84)
    assert 0.3 < result["floor_counts"] < 0.45
    assert 71 < result["dr_db"] < 74
    assert result["stopped"] == 0


def test_loop_that_stops_counting_has_no_range():
    result = model.dynamic_range(replace(IDEAL, zero_current=-5e-12), FRAME)
    assert result["stopped"] == 1 and result["dr_db"] == 0


def test_noise_widens_the_floor():
    quiet = model.dynamic_range(replace(IDEAL, zero_current=100e-12), FRAME)
    # 50 pA/rtHz is 1.3 counts rms of charge in a 2 ms frame, of which the one-sided DAC counts the positive part
    noisy = model.dynamic_range(replace(IDEAL, zero_current=100e-12, current_noise=(50e-12) ** 2), FRAME)
    assert noisy["floor_counts"] > quiet["floor_counts"] + 0.1


def test_runs_repeat_with_a_seed():
    parameters = replace(IDEAL, current_noise=1e-28, read_noise=1e-3)
    first = model.transfer(parameters, [100e-9, 500e-9], FRAME, seed=3)
    second = model.transfer(parameters, [100e-9, 500e-9], FRAME, seed=3)
    assert np.array_equal(first[0], second[0])


# the model from a transistor frame's start state
def test_start_state_round_trips():
    loop = Loop(Parameters())
    loop.preset(0.85)
    loop.slot(False, 300e-9)
    copy = Loop(Parameters())
    copy.start(loop.vint(), loop.summing_voltage(), loop.enable)
    assert np.allclose(copy.feedback, loop.feedback, rtol=1e-6, atol=1e-20)
    assert np.allclose(copy.summing, loop.summing, rtol=1e-6, atol=1e-20)


# parameters from the block runs
def test_block_logs_give_the_parameters():
    parameters = blocks.parameters(logs())
    assert parameters.packet == pytest.approx(1.2497e-12)
    assert parameters.transition == pytest.approx(-0.05675e-15)
    assert parameters.zero_current == pytest.approx(19.86099e-12)
    assert parameters.feedback == pytest.approx(8.50321e-12)
    assert parameters.input == pytest.approx(0.188766e-12)
    assert parameters.time_constant == pytest.approx(324.3368e-9)
    assert parameters.comparator_offset == pytest.approx(0.024414e-3)
    assert parameters.read_time == pytest.approx(0.5e-6 + 125.586e-9)
    assert parameters.current_noise == pytest.approx(15.54258e-15 ** 2)


def test_missing_block_run_fails():
    runs = logs()
    del runs["model_loop"]
    with pytest.raises(ParameterError, match="model_loop"):
        blocks.parameters(runs)


def test_truncated_block_run_fails():
    runs = logs()
    runs["model_packet"] = runs["model_packet"].split("transition_fc")[0]
    with pytest.raises(ParameterError, match="cut short"):
        blocks.parameters(runs)


@pytest.mark.parametrize("garbled", ["1.2497e+00pC", "nan", "-", "1.2.3"])
def test_garbled_figure_fails(garbled):
    runs = logs()
    runs["model_packet"] = runs["model_packet"].replace("packet_pc = 1.249700e+00", f"packet_pc = {garbled}")
    with pytest.raises(ParameterError):
        blocks.parameters(runs)


def test_repeated_figure_fails():
    runs = logs()
    runs["comparator"] += "offset_mv = 3.0\n"
    with pytest.raises(ParameterError, match="twice"):
        blocks.parameters(runs)


def test_wrong_capacitance_check_fails():
    runs = logs()
    runs["input_cap"] = runs["input_cap"].replace("c_test_pf = 0.999999", "c_test_pf = 2.0")
    with pytest.raises(ParameterError):
        blocks.parameters(runs)


def test_packet_in_wrong_unit_fails():
    runs = logs()
    runs["model_packet"] = runs["model_packet"].replace("packet_pc = 1.249700e+00", "packet_pc = 1.2497e-12")
    with pytest.raises(ParameterError, match="plausible"):
        blocks.parameters(runs)


def test_parameters_reject_a_missing_or_unknown_field():
    figures = dict(Parameters().__dict__)
    del figures["packet"]
    with pytest.raises(ParameterError):
        Parameters.from_figures(figures)
    with pytest.raises(ParameterError):
        Parameters.from_figures({**Parameters().__dict__, "gain_typo": 1.0})


def agreement_bench():
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parents[1] / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_agreement_restarts_the_model_from_its_own_frame_start():
    # a frame of the model read at its boundaries, as the bench reads a transistor frame, must count the same
    parameters = Parameters()
    loop = Loop(parameters)
    loop.preset(0.8)
    pending = np.zeros(1, dtype=bool)
    for _ in range(37):
        pending = loop.slot(pending, 400e-9)
    vint, summing, first = loop.vint()[0], loop.summing_voltage()[0], bool(pending[0])
    count = 0
    for _ in range(200):
        enable = pending
        pending = loop.slot(enable, 400e-9)
        count += int(enable[0])
    bounds = Boundaries(np.zeros(201), np.array([vint]), np.array([summing]), np.array([float(first)]))
    predicted, reading = agreement_bench().agree_count(parameters, bounds, np.full(200, 400e-9))
    assert predicted == count
    assert reading == pytest.approx(model.ideal_count(400e-9 + parameters.zero_current, 200), abs=1.5)
