"""Usage: python3 benches/model.py model|agree, as a sign-off command bench.

Both run the block runs of the corner and sample first, one ngspice process at a time, and take the loop model's
parameters from them. model then runs 10 ms frames. agree runs the whole channel at five inputs and the model from
the state that each transistor frame starts from. SIGNOFF_RANGE_HI selects the range, and every input scales with
its full scale.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402
from cuspa import blocks, model, residue  # noqa: E402
from cuspa import channel as readout  # noqa: E402
from cuspa.model import ParameterError  # noqa: E402
from cuspa.residue import RANGES, ReadoutError, SummingNode  # noqa: E402

# 200 pA, then every 25 nA to 1 uA
LINEARITY_CURRENTS = np.concatenate([[200e-12, 1e-9, 5e-9], np.arange(1, 41) * 25e-9])
AGREE_INPUTS_NA = [30, 150, 400, 700, 950]
GAIN_INPUTS = np.array([20e-9, 60e-9, 200e-9, 500e-9, 900e-9])
FRAME_LEN = 10_000
AGREE_FRAME = 200

# zero-input frames for the floor: at 20 pA the 8 uA range sees one packet in 30 to 100 frames, so it takes eight
# times the record of the 1 uA range to hold about as many packets
ZERO_FRAMES = {0: 13, 1: 100}


def block_logs(folder, header, cells, range_hi=0):
    """Logs of every block run, keyed by run name."""
    logs = {"input_cap": channel.input_cap_log(folder, header, cells, range_hi)}
    for name in ("model_packet", "model_loop"):
        logs[name] = channel.simulate(folder, name, channel.deck(name, header, cells, params={"range_hi": range_hi}))
    logs["comparator"] = channel.simulate(folder, "comparator", channel.deck("comparator", header, cells))
    return logs


def block_parameters(folder, header, cells, range_hi=0):
    runs = blocks.read(block_logs(folder, header, cells, range_hi))
    parameters = blocks.from_runs(runs)
    (folder / "parameters.json").write_text(json.dumps(parameters.__dict__, indent=1) + "\n")
    figures = {"packet_pc": parameters.packet * 1e12, "transition_fc": parameters.transition * 1e15,
               "zero_current_pa": parameters.zero_current * 1e12, "ota_gain": parameters.ota_gain,
               "time_constant_ns": parameters.time_constant * 1e9,
               "comparator_offset_mv": parameters.comparator_offset * 1e3,
               "read_noise_uv": parameters.read_noise * 1e6,
               "current_noise_fa": parameters.current_noise ** 0.5 * 1e15,
               "dac_noise_fa": parameters.dac_noise ** 0.5 * 1e15}
    figures.update({name: runs["model_loop"][name] for name in ("bias_supply_ua", "dac_supply_ua", "ota_supply_ua")})
    figures["comparator_supply_ua"] = runs["comparator"]["i_avg_ua"]
    return parameters, figures


def run_model(folder, header, cells, range_hi=0):
    scale = channel.SCALE[range_hi]
    packet = RANGES[range_hi][0]
    parameters, figures = block_parameters(folder, header, cells, range_hi)
    zero = model.zero_input_counts(parameters, FRAME_LEN, measured=ZERO_FRAMES[range_hi])
    np.savetxt(folder / "zero_counts.txt", zero, header="count of each zero-input frame, chain after chain", fmt="%d")
    floor = model.dynamic_range(parameters, FRAME_LEN, counts=zero)
    currents = LINEARITY_CURRENTS * scale
    linearity, counts, reading = model.linearity(parameters, currents, FRAME_LEN)
    table = np.column_stack([currents, counts, reading])
    np.savetxt(folder / "transfer.txt", table, header="current_a count reading", fmt="%.6g")
    figures.update(floor)
    figures.update(linearity)

    # gain and offset against the nominal packet of the range, as a user reads the count
    inputs = GAIN_INPUTS * scale
    _, gain_reading = model.transfer(parameters, inputs, FRAME_LEN)
    errors = 100 * (gain_reading / model.ideal_count(inputs, FRAME_LEN, packet) - 1)
    figures["gain_error_pct"] = float(np.max(np.abs(errors)))
    figures["gain_error_signed_pct"] = residue.worst(errors)
    figures["offset_pa"] = floor["zero_mean_counts"] * packet / (FRAME_LEN * model.SLOT) * 1e12
    return figures


def run_agree(folder, header, cells, range_hi=0):
    """Model count against transistor count, from the same start state and inputs, at each input."""
    parameters, figures = block_parameters(folder, header, cells, range_hi)
    vdd = float(os.environ["SIGNOFF_VDD"])
    node = SummingNode(feedback=parameters.feedback, input=parameters.input)
    differences = []
    for current_na in (current * channel.SCALE[range_hi] for current in AGREE_INPUTS_NA):
        name = f"agree_{current_na}na"
        text = channel.deck("gain", header, cells, params={"iph": f"{current_na}n", "range_hi": range_hi},
                            replace={"wrdata gain.txt": f"wrdata {name}.txt"})
        channel.simulate(folder, name, text)
        wave = readout.load(folder / f"{name}.txt", ("iph", "idark", "ipreset"))
        result = readout.frame_error(wave, vdd, AGREE_FRAME, node, packet=RANGES[range_hi][0])
        bounds = result["bounds"]
        inputs = slot_inputs(wave, bounds.times)
        predicted, reading = agree_count(parameters, bounds, inputs)
        figures[f"count_{current_na}na"] = result["count"]
        figures[f"model_count_{current_na}na"] = predicted
        figures[f"reading_diff_{current_na}na"] = reading - result["reading"]
        differences.append(predicted - result["count"])
    figures["count_diff"] = float(np.max(np.abs(differences)))
    figures["count_diff_signed"] = residue.worst(differences)
    return figures


def slot_inputs(wave, times):
    return np.array([readout.mean_over(wave["time"], wave["sources"], start, stop)
                     for start, stop in zip(times[:-1], times[1:])])


def agree_count(parameters, bounds, inputs, seed=1):
    """Model count, and count plus residue, of a frame that starts from the transistors' VINT, IN and first DAC_EN."""
    loop = model.Loop(parameters, seed=seed)
    loop.start(bounds.vint[0], bounds.summing[0], False)
    start = loop.held.copy()
    pending = np.array([bounds.packets[0] >= 0.5])
    count = 0
    for current in inputs:
        enable = pending
        pending = loop.slot(enable, current)
        count += int(enable[0])
    return count, float(count + (loop.held - start)[0] / parameters.packet)


BENCHES = {"model": run_model, "agree": run_agree}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 benches/model.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    found = channel.environment("model")
    if found is None:
        return 2
    header, cells, folder = found
    try:
        range_hi = channel.full_scale_range()
        channel.prepare(folder)
        figures = BENCHES[argv[1]](folder, header, cells, range_hi)
    except (channel.BenchError, ReadoutError, ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")
    if figures.get("stopped"):
        print(f"model: the loop stopped counting at zero input ({figures['zero_packets']} packets in "
              f"{figures['zero_frames']} frames), so dr_db reads 0", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
