import numpy as np
import pytest

from cuspa import channel, post, residue
from cuspa.residue import PACKET, ReadoutError, SummingNode
from synthetic import VDD, loop

SUPPLY = 5e-6


def channel_table(path, current, packet=PACKET, frames=((5, 205),), slots=220, truncate=None, cut=None, **options):
    """A wrdata table of the channel bench from the synthetic loop, with the controller's outputs added."""
    columns = channel_columns(current, packet, frames, slots, **options)
    rows = [" ".join(columns)]
    rows += [" ".join(f"{values[row]:.12e}" for values in columns.values()) for row in range(columns["time"].size)]
    if truncate:
        rows = rows[:truncate]
        rows[-1] = rows[-1][: len(rows[-1]) // 2]
    if cut:
        rows = rows[:1 + int(np.searchsorted(columns["time"], cut))]
    path.write_text("\n".join(rows) + "\n")
    return path


def channel_columns(current, packet=PACKET, frames=((5, 205),), slots=220, **options):
    wave, decisions = loop(current, slots, packet=packet, **options)
    time = wave["time"]
    slot_of = np.minimum((time // residue.SLOT).astype(int), slots - 1)
    count_valid = np.zeros_like(time)
    bits = np.zeros((channel.COUNT_BITS, time.size))
    for first, last in frames:
        # edge index j lies at (j + 1) us, so the frame holds slots first + 1 to last
        count = int(decisions[first + 1:last + 1].sum())
        during = slot_of == last + 1
        count_valid[during] = VDD
        for bit in range(channel.COUNT_BITS):
            bits[bit, during] = VDD * ((count >> bit) & 1)
    columns = {"time": time, "v(clk)": wave["clk"], "v(vint)": wave["vint"], "v(in)": wave["in"],
               "v(vcm)": np.full_like(time, 0.6), "v(dac_en)": wave["dac_en"], "v(count_valid)": count_valid, "i(vsupply)": np.full_like(time, -SUPPLY),
               "iph": np.full_like(time, current), "idark": np.zeros_like(time), "ipreset": wave["preset"]}
    columns.update({f"v(count{bit})": bits[bit] for bit in range(channel.COUNT_BITS)})
    return columns


@pytest.mark.parametrize("gain", [1.0, 1.02])
def test_frame_error_of_a_known_gain(tmp_path, gain):
    wave = channel.load(channel_table(tmp_path / "loop.txt", 500e-9, packet=PACKET * gain))
    result = channel.frame_error(wave, VDD, 200)
    ideal = residue.ideal_count(500e-9, 200)
    assert result["ideal"] == pytest.approx(ideal, rel=1e-6)
    assert result["err_counts"] == pytest.approx(ideal * (1 / gain - 1), abs=0.02)
    assert result["power_uw"] == pytest.approx(SUPPLY * VDD * 1e6, rel=1e-6)


def test_preset_at_low_input_reads_right(tmp_path):
    # 1 uA for three slots lifts VINT early in a 20 nA frame with only a few packets
    table = channel_table(tmp_path / "gain.txt", 20e-9, preset=(8, 3, 1e-6))
    result = channel.frame_error(channel.load(table, ("iph", "idark", "ipreset")), VDD, 200)
    assert result["ideal"] == pytest.approx(residue.ideal_count(20e-9, 200) + 2.4, rel=1e-3)
    assert result["step_mv"] == pytest.approx(PACKET / 8e-12 * 1e3, rel=0.01)
    assert abs(result["err_counts"]) < 0.02


def test_feedback_capacitor_off_nominal_reads_right(tmp_path):
    # C_F at a corner 7.5% above nominal, with IN still settling from reset through the frame
    node = SummingNode(feedback=8.6e-12)
    table = channel_table(tmp_path / "gain.txt", 20e-9, preset=(8, 3, 1e-6), node=node, settle=(10e-3, 40e-6))
    result = channel.frame_error(channel.load(table, ("iph", "idark", "ipreset")), VDD, 200)
    assert result["feedback_pf"] == pytest.approx(8.6, rel=0.01)
    assert abs(result["err_counts"]) < 0.02


def test_second_frame_is_read_when_asked(tmp_path):
    wave = channel.load(channel_table(tmp_path / "loop.txt", 300e-9, frames=((5, 105), (105, 205))))
    first = channel.frame_error(wave, VDD, 100, frame=0)
    second = channel.frame_error(wave, VDD, 100, frame=1)
    assert first["frame_start_us"] == pytest.approx(6.0, abs=0.01)
    assert second["frame_start_us"] == pytest.approx(106.0, abs=0.01)
    assert abs(second["err_counts"]) < 0.02


def test_a_frame_that_never_ended_fails(tmp_path):
    wave = channel.load(channel_table(tmp_path / "loop.txt", 500e-9, frames=()))
    with pytest.raises(ReadoutError, match="never ended"):
        channel.frame_error(wave, VDD, 200)


def test_truncated_table_fails(tmp_path):
    path = channel_table(tmp_path / "loop.txt", 500e-9, truncate=4000)
    with pytest.raises(ReadoutError, match="cut or garbled"):
        channel.load(path)


def test_table_cut_at_a_line_boundary_fails(tmp_path):
    path = channel_table(tmp_path / "loop.txt", 500e-9, cut=150e-6)
    with pytest.raises(ReadoutError, match="never ended"):
        channel.frame_error(channel.load(path), VDD, 200)


@pytest.mark.parametrize("settle, fails", [(3e-3, False), (-3e-3, False), (135e-3, True), (-40e-3, True)])
def test_frame_starting_off_vcm_fails(tmp_path, settle, fails):
    # IN still settling from a wrong operating point when the frame starts, as at ss_cold and 900 nA
    path = channel_table(tmp_path / "gain.txt", 500e-9, settle=(settle, 1e-3))
    wave = channel.load(path)
    if fails:
        with pytest.raises(ReadoutError, match="from VCM"):
            channel.frame_error(wave, VDD, 200)
    else:
        assert channel.frame_error(wave, VDD, 200)["start_offset_mv"] == pytest.approx(settle * 1e3, rel=0.05)


def test_missing_column_fails(tmp_path):
    path = channel_table(tmp_path / "loop.txt", 500e-9)
    text = path.read_text().replace("v(count_valid)", "v(count_ok)", 1)
    path.write_text(text)
    with pytest.raises(ReadoutError, match="no column"):
        channel.load(path)


def test_post_prints_the_loop_figures(tmp_path, monkeypatch, capsys):
    channel_table(tmp_path / "loop.txt", 500e-9, frames=((5, 205),))
    monkeypatch.setattr(post, "FRAME_LEN", 200)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["post", "loop", "0.3"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(float(printed["err_counts"])) < 0.02
    assert float(printed["power_uw"]) == pytest.approx(9.0, rel=1e-6)
    assert float(printed["charge_left_packets"]) < 1e-6
    assert int(printed["longest_run"]) == 1


def test_post_without_c_in_fails(tmp_path, monkeypatch):
    channel_table(tmp_path / "loop.txt", 500e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["post", "loop"]) == 2
    assert post.main(["post", "loop", "a few"]) == 2


def test_post_fails_without_its_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["post", "loop", "0.3"]) == 1


def offset_table(path, offset, calibration=10e-9, packets=False, cut=None, summing_offset=0.0):
    """Zero-input drift of an ideal integrator with the offset deck's calibration window."""
    time = np.arange(0, 392e-6, 20e-9)
    phase = (time - 0.5e-6) % 1e-6
    clk = np.where(phase < 0.5e-6, VDD, 0.0)
    start, stop = post.CALIBRATION[0] - 0.8e-6, post.CALIBRATION[1]
    known = calibration * np.clip(time - start, 0, stop - start)
    vint = 0.6 + (offset * time + known) / 8e-12
    dac_en = np.where(packets & (time > 200e-6) & (time < 201e-6), VDD, 0.0)
    summing = np.full_like(time, 0.6 + summing_offset)
    columns = {"time": time, "v(clk)": clk, "v(vint)": vint, "v(in)": summing, "v(vcm)": np.full_like(time, 0.6),
               "v(dac_en)": dac_en}
    rows = [" ".join(columns)] + [" ".join(f"{values[row]:.12e}" for values in columns.values())
                                  for row in range(time.size)]
    if cut:
        rows = rows[:1 + int(np.searchsorted(time, cut))]
    (path / "offset.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("offset", [20e-12, -35e-12])
def test_offset_of_a_known_drift(tmp_path, offset):
    offset_table(tmp_path, offset)
    figures = post.offset(tmp_path, VDD)
    assert figures["offset_pa"] == pytest.approx(offset * 1e12, abs=0.05)


def test_offset_without_its_calibration_fails(tmp_path):
    offset_table(tmp_path, 20e-12, calibration=0.0)
    with pytest.raises(ReadoutError, match="known current"):
        post.offset(tmp_path, VDD)


def test_offset_with_a_packet_in_the_drift_fails(tmp_path):
    offset_table(tmp_path, 20e-12, packets=True)
    with pytest.raises(ReadoutError, match="holds packets"):
        post.offset(tmp_path, VDD)


def test_offset_table_cut_at_a_line_boundary_fails(tmp_path):
    offset_table(tmp_path, 20e-12, cut=200e-6)
    with pytest.raises(ReadoutError, match="cut short"):
        post.offset(tmp_path, VDD)


def test_offset_starting_off_vcm_fails(tmp_path):
    offset_table(tmp_path, 20e-12, summing_offset=3e-3)
    assert post.offset(tmp_path, VDD)["start_offset_mv"] == pytest.approx(3.0, rel=1e-6)
    offset_table(tmp_path, 20e-12, summing_offset=-40e-3)
    with pytest.raises(ReadoutError, match="from VCM"):
        post.offset(tmp_path, VDD)


def regularity_bounds(packets, level):
    node = SummingNode()
    summing = 0.6 + PACKET / (node.feedback * node.ratio) * np.asarray(level, dtype=float)
    return residue.Boundaries(times=np.arange(len(level)) * 1e-6, vint=np.full(len(level), 0.9), summing=summing,
                              packets=np.asarray(packets + [0], dtype=float))


@pytest.mark.parametrize("order", [1, -1])
def test_regularity_picks_the_worst_run(order):
    # two runs that leave 0.03 and -0.07 packet, in either order
    packets = [0, 1, 1, 0, 0, 1, 0, 0, 0]
    level = [0, 0, 0.6, 0.9, 0.03, 0.03, 0.5, -0.04, -0.04, -0.04]
    if order < 0:
        packets = [0, 1, 0, 0, 0, 1, 1, 0, 0]
        level = [0, 0, 0.5, -0.07, -0.07, -0.07, 0.5, 0.8, -0.04, -0.04]
    figures, missing = channel.regularity({"bounds": regularity_bounds(packets, level), "node": SummingNode()}, 9)
    assert missing is None
    assert figures["longest_run"] == 2
    assert figures["charge_left_packets"] == pytest.approx(0.07, abs=1e-9)


def test_regularity_without_a_run_leaves_the_charge_left_out():
    packets = [0, 0, 0, 0, 0, 1, 1, 1]
    figures, missing = channel.regularity({"bounds": regularity_bounds(packets, np.zeros(9)), "node": SummingNode()}, 8)
    assert figures == {"longest_run": 3}
    assert "no complete run" in missing


def range_change_table(path, ranges=(0, 1, 0), step=(1, 0.005), slots=110):
    """Three synthetic frames in a row, each run in its own range, with the DAC current at the dump pin.

    step = (segment, fraction) raises the dump current by fraction before that segment's frame starts, as an unsettled
    bias would.
    """
    segments = []
    for index, range_hi in enumerate(ranges):
        packet, feedback = residue.RANGES[range_hi]
        current = (500e-9, 4e-6)[range_hi]
        columns = channel_columns(current, packet, ((5, 105),), slots, node=SummingNode(feedback=feedback))
        local = columns["time"]
        idac = packet / residue.SLOT
        settling = 1 + (step[1] if index == step[0] else 0) * (local < 5.9e-6)
        columns["idump"] = idac * (1 - columns["v(dac_en)"] / VDD) * settling
        columns["v(range_hi)"] = np.full_like(local, VDD * range_hi)
        columns["time"] = local + index * slots * residue.SLOT
        segments.append({name: values[1:] if index else values for name, values in columns.items()})
    columns = {name: np.concatenate([segment[name] for segment in segments]) for name in segments[0]}
    rows = [" ".join(columns)]
    rows += [" ".join(f"{values[row]:.12e}" for values in columns.values()) for row in range(columns["time"].size)]
    path.write_text("\n".join(rows) + "\n")


def range_nodes():
    return {range_hi: SummingNode(feedback=feedback) for range_hi, (_, feedback) in residue.RANGES.items()}


def test_range_change_reads_each_frame_in_its_range(tmp_path):
    range_change_table(tmp_path / "range_change.txt")
    figures = post.range_change(tmp_path, VDD, range_nodes())
    assert [figures[f"count_{frame}"] for frame in range(3)] == [40, 40, 40]
    assert abs(figures["err_counts"]) < 0.02
    assert figures["idac_ua_1"] == pytest.approx(8 * 1.25, rel=1e-3)
    assert figures["idac_settle_pct_1"] == pytest.approx(0.5, rel=0.02)
    assert abs(figures["idac_settle_pct_0"]) < 1e-6
    assert figures["idac_settle_pct"] == pytest.approx(0.5, rel=0.02)


def test_range_change_with_a_frame_in_the_wrong_range_fails(tmp_path):
    range_change_table(tmp_path / "range_change.txt", ranges=(0, 0, 0))
    with pytest.raises(ReadoutError, match="range"):
        post.range_change(tmp_path, VDD, range_nodes())


def test_range_change_without_the_dump_current_fails(tmp_path):
    range_change_table(tmp_path / "range_change.txt")
    path = tmp_path / "range_change.txt"
    path.write_text(path.read_text().replace("idump", "iother", 1))
    with pytest.raises(ReadoutError, match="no column"):
        post.range_change(tmp_path, VDD, range_nodes())
