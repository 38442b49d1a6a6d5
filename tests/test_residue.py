import numpy as np
import pytest

from cuspa import residue
from cuspa.residue import PACKET, ReadoutError, SummingNode
from cuspa.waveforms import WaveformError, read_table
from synthetic import loop, write_table

NAMES = ["time", "clk", "vint", "in", "dac_en", "vdd"]


def read(wave, decisions, first, last, node=SummingNode()):
    # the synthetic clock starts high, so boundary j lies just ahead of the edge that starts slot j + 1
    bounds = residue.boundaries(wave, residue.clock_edges(wave))
    step = residue.packet_step(bounds, node)
    count = int(decisions[first + 1:last + 1].sum())
    return residue.frame_reading(count, bounds, first, last, step, node), step


@pytest.mark.parametrize("gain", [1.0, 1.02, 0.97])
def test_known_packet_ratio_gives_the_gain(gain):
    current = 500e-9
    wave, decisions = loop(current, 220, packet=PACKET * gain)
    reading, step = read(wave, decisions, 5, 205)
    ideal = residue.ideal_count(current, 200)
    assert step == pytest.approx(PACKET * gain / 8e-12, rel=1e-3)
    assert (reading - ideal) / ideal == pytest.approx(1 / gain - 1, abs=2e-4)


def test_low_input_reading():
    wave, decisions = loop(20e-9, 220)
    reading, _ = read(wave, decisions, 5, 205)
    assert reading == pytest.approx(residue.ideal_count(20e-9, 200), abs=0.005)


def test_reversed_residue_sign_is_caught():
    wave, decisions = loop(500e-9, 220, sign=-1.0)
    with pytest.raises(ReadoutError, match="reversed"):
        read(wave, decisions, 5, 205)


def test_frame_ending_on_a_packet_reads_right():
    node = SummingNode()
    wave, decisions = loop(20e-9, 221, bump=10e-3, bump_tau=1.2e-6, force_slot=205)
    assert decisions[205] == 1
    reading, _ = read(wave, decisions, 5, 205, node)
    ideal = residue.ideal_count(20e-9, 200)
    assert reading == pytest.approx(ideal, abs=0.01)

    # the same frame read from VINT alone misses the summing-node charge
    blind = SummingNode(feedback=8e-12, photodiode=0.0, input=0.0)
    wrong, _ = read(wave, decisions, 5, 205, blind)
    assert abs(wrong - reading) > 0.05


def test_no_packet_slots_means_no_step():
    wave, decisions = loop(0.5e-9, 50)
    assert not decisions.any()
    with pytest.raises(ReadoutError, match="both packet and non-packet"):
        read(wave, decisions, 5, 45)


def test_count_that_disagrees_with_dac_en_fails():
    wave, decisions = loop(500e-9, 220)
    bounds = residue.boundaries(wave, residue.clock_edges(wave))
    step = residue.packet_step(bounds, SummingNode())
    count = int(decisions[6:206].sum())
    with pytest.raises(ReadoutError, match="counted"):
        residue.frame_reading(count + 1, bounds, 5, 205, step, SummingNode())


@pytest.mark.parametrize("values, expected", [([0.4, -1.5, 1.2], -1.5), ([-1.5, 0.4, 1.2], -1.5), ([1.2, -0.4], 1.2), ([-0.4, 1.2], 1.2)])
def test_worst_keeps_the_largest_magnitude(values, expected):
    assert residue.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ReadoutError):
        residue.worst([])


def offset_run(offset, known=2e-9, feedback=8e-12):
    time = np.arange(0, 600e-6, 1e-6)
    current = np.where(time < 200e-6, known + offset, offset)
    held = 0.7 + np.concatenate([[0], np.cumsum(current[:-1] * 1e-6)]) / feedback
    return time, held


@pytest.mark.parametrize("feedback", [7.1e-12, 8e-12, 8.9e-12])
@pytest.mark.parametrize("offset", [20e-12, -15e-12])
def test_offset_calibrates_out_the_feedback_capacitor(offset, feedback):
    time, held = offset_run(offset, feedback=feedback)
    found = residue.offset_current(time, held, (10e-6, 190e-6), (210e-6, 590e-6), 2e-9)
    assert found == pytest.approx(offset, rel=1e-3)


def test_offset_with_a_reversed_known_current_fails():
    time, held = offset_run(20e-12)
    with pytest.raises(ReadoutError, match="known current"):
        residue.offset_current(time, -held, (10e-6, 190e-6), (210e-6, 590e-6), 2e-9)


def test_offset_with_a_missing_window_fails():
    time, held = offset_run(20e-12)
    with pytest.raises(ReadoutError, match="slope is missing"):
        residue.offset_current(time, held, (10e-6, 190e-6), (700e-6, 900e-6), 2e-9)


def test_table_round_trip(tmp_path):
    wave, _ = loop(500e-9, 10)
    path = tmp_path / "wave.txt"
    write_table(path, wave, NAMES)
    table = read_table(path, NAMES)
    assert np.allclose(table["vint"], wave["vint"])


def test_truncated_ngspice_output_fails(tmp_path):
    wave, _ = loop(500e-9, 10)
    path = tmp_path / "wave.txt"
    write_table(path, wave, NAMES)
    text = path.read_text()
    path.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(WaveformError, match="cut or garbled"):
        read_table(path, NAMES)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_table(tmp_path / "absent.txt", NAMES)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time vint\n0 0.5\n1e-6 nan\n2e-6 0.6\n")
    with pytest.raises(WaveformError, match="not finite"):
        read_table(path, ["time", "vint"])
    path.write_text("time vint\n0 0.5\n1e-6 abc\n2e-6 0.6\n")
    with pytest.raises(WaveformError):
        read_table(path, ["time", "vint"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time vint\n0 0.5\n1e-6 0.55\n2e-6 0.6\n")
    with pytest.raises(WaveformError, match="no column"):
        read_table(path, ["time", "vint", "in"])


def regular_bounds(packets, summing):
    slots = len(packets)
    return residue.Boundaries(times=np.arange(slots + 1) * 1e-6, vint=np.full(slots + 1, 0.9),
                              summing=np.asarray(summing, dtype=float), packets=np.asarray(packets + [0], dtype=float))


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_charge_left_after_each_run(scale):
    # runs of one, three and two packets; each is read from the boundary before it to one slot after it ends
    node = SummingNode()
    per_packet = PACKET / (node.feedback * node.ratio)
    packets = [0, 0, 1, 0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 0]
    level = [0, 0, 0, 0.5, 0.05, 0.05, 0.4, 0.9, 1.0, -0.03, 0.02, 0.5, 0.9, 0.14, 0.14]
    summing = 0.6 + per_packet * scale * np.array(level)
    left = residue.summing_charge(regular_bounds(packets, summing), node, 0, 14)
    assert left == pytest.approx([0.05 * scale, -0.08 * scale, 0.12 * scale], abs=1e-9)


def test_charge_left_leaves_out_runs_cut_by_the_frame():
    # the first run starts before the frame and the last ends with it, so only the middle one is read
    node = SummingNode()
    per_packet = PACKET / (node.feedback * node.ratio)
    packets = [1, 1, 0, 0, 1, 1, 0, 0, 0, 1]
    level = [0, 0.7, 0.9, 0.4, 0.4, 0.8, 1.2, 0.46, 0.46, 0.46, 0.9]
    summing = 0.6 + per_packet * np.array(level)
    left = residue.summing_charge(regular_bounds(packets, summing), node, 1, 10)
    assert left == pytest.approx([0.06], abs=1e-9)


def test_charge_left_needs_a_complete_run():
    with pytest.raises(ReadoutError, match="no complete run"):
        residue.summing_charge(regular_bounds([0] * 8, np.full(9, 0.6)), SummingNode(), 0, 8)
    with pytest.raises(ReadoutError, match="no complete run"):
        residue.summing_charge(regular_bounds([0, 0, 0, 0, 0, 1, 1, 1], np.full(9, 0.6)), SummingNode(), 0, 8)


@pytest.mark.parametrize("packets, expected", [([0, 1, 1, 0, 1, 1, 1, 0], 3), ([1, 0, 1, 0, 0, 1, 0, 0], 1),
                                               ([1, 1, 0, 0, 0, 0, 0, 0], 2), ([0, 0, 0, 0, 0, 1, 1, 1], 3)])
def test_longest_run_of_packets(packets, expected):
    assert residue.longest_run(regular_bounds(packets, np.full(9, 0.6)), 0, 8) == expected


def test_regularity_outside_the_run_fails():
    bounds = regular_bounds([0, 1, 0, 0], np.full(5, 0.6))
    with pytest.raises(ReadoutError, match="outside"):
        residue.longest_run(bounds, 0, 9)
    with pytest.raises(ReadoutError, match="outside"):
        residue.summing_charge(bounds, SummingNode(), 0, 9)
