"""Loop model parameters from the logs of the block runs at one corner and sample."""

import math
import re

from .model import SLOT, Parameters, ParameterError

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# figures that each block run must print, exactly once
RUNS = {
    "input_cap": ("c_f_pf", "c_in_range_pf", "c_test_pf"),
    "model_packet": ("packet_pc", "transition_fc", "vint_low", "vint_high"),
    "model_loop": ("zero_current_pa", "ota_offset_mv", "ota_gain", "time_constant_ns", "read_noise_uv",
                   "current_noise_fa", "dac_noise_fa", "bias_supply_ua", "dac_supply_ua", "ota_supply_ua"),
    "comparator": ("offset_mv", "t_decide_ns", "decided_ok", "i_avg_ua"),
}

PHOTODIODE = 20e-12
SHUNT = 1e9
FALLING_EDGE = 0.5e-6


def figures(run, log):
    """The named figures of one run's log; a missing, repeated or non-numeric figure is an error."""
    found = {}
    for name, value in FIGURE.findall(log):
        if name in RUNS[run]:
            if name in found:
                raise ParameterError(f"{run} printed {name} twice")
            found[name] = value
    missing = [name for name in RUNS[run] if name not in found]
    if missing:
        raise ParameterError(f"{run} printed no {', '.join(missing)}, so the run failed or was cut short")
    values = {}
    for name, text in found.items():
        try:
            values[name] = float(text)
        except ValueError:
            raise ParameterError(f"{run} printed {name} = {text}, which is not a number") from None
        if not math.isfinite(values[name]):
            raise ParameterError(f"{run} printed {name} = {text}")
    return values


def read(logs):
    """The figures of every block run, from their logs keyed by run name."""
    missing = [run for run in RUNS if run not in logs]
    if missing:
        raise ParameterError(f"no log of {', '.join(missing)}")
    return {run: figures(run, logs[run]) for run in RUNS}


def parameters(logs):
    """Parameters from the logs of every block run, keyed by run name."""
    return from_runs(read(logs))


def from_runs(runs):
    """Parameters from the figures that read() took from the block runs."""
    capacitance, packet, loop, comparator = (runs[name] for name in RUNS)

    if not 0.99 < capacitance["c_test_pf"] < 1.01:
        raise ParameterError(f"a known 1 pF at IN read {capacitance['c_test_pf']:.4g} pF")
    if comparator["decided_ok"] != 1:
        raise ParameterError("the comparator run decided a race the wrong way")
    if not 0.1 < packet["packet_pc"] < 100:
        raise ParameterError(f"a packet of {packet['packet_pc']:.4g} pC is outside any plausible range")
    if not (0.55 <= packet["vint_low"] and packet["vint_high"] <= 1.25):
        raise ParameterError(f"VINT left the OTA's range in the packet run ({packet['vint_low']:.3f} V to "
                             f"{packet['vint_high']:.3f} V)")

    # the race reads VINT about halfway through its decision after the falling edge
    decide = comparator["t_decide_ns"] * 1e-9
    if not 0 < decide < SLOT - FALLING_EDGE:
        raise ParameterError(f"a decision {comparator['t_decide_ns']:.4g} ns after the falling edge misses the slot")

    return Parameters.from_figures({
        "packet": packet["packet_pc"] * 1e-12,
        "transition": packet["transition_fc"] * 1e-15,
        "zero_current": loop["zero_current_pa"] * 1e-12,
        "shunt": SHUNT,
        "ota_offset": loop["ota_offset_mv"] * 1e-3,
        "ota_gain": loop["ota_gain"],
        "time_constant": loop["time_constant_ns"] * 1e-9,
        "feedback": capacitance["c_f_pf"] * 1e-12,
        "photodiode": PHOTODIODE,
        "input": capacitance["c_in_range_pf"] * 1e-12,
        "comparator_offset": comparator["offset_mv"] * 1e-3,
        "read_time": FALLING_EDGE + decide / 2,
        "vcm": 0.6,
        "vref": 0.9,
        "current_noise": (loop["current_noise_fa"] * 1e-15) ** 2,
        "dac_noise": (loop["dac_noise_fa"] * 1e-15) ** 2,
        "read_noise": loop["read_noise_uv"] * 1e-6,
    })
