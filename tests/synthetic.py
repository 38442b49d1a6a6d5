"""A charge-balancing loop in closed form, for testing the readout against known answers."""

import numpy as np

from cuspa.residue import PACKET, SLOT, SummingNode

VDD = 1.8


def loop(current, slots, packet=PACKET, node=SummingNode(), delay=5e-9, vref=0.9, bump=0.0, bump_tau=300e-9,
         sign=1.0, start_vint=0.88, points=40, force_slot=None, preset=None, settle=None):
    """Waveforms of an ideal loop: time, clk, vint, in, dac_en and vdd.

    bump puts a decaying summing-node error after each DAC_EN edge; sign=-1 reverses the residue.
    preset = (first slot, slots, current) adds a current over whole slots.
    settle = (amplitude, time constant) starts IN away from its final level, as after a reset.
    """
    first, length, extra = preset or (0, 0, 0.0)
    decisions = np.zeros(slots + 1, dtype=int)
    held = start_vint
    for slot in range(slots):
        added = extra * SLOT if first <= slot < first + length else 0.0
        held_next = held + (current * SLOT + added) / node.feedback - decisions[slot] * packet / node.feedback
        decisions[slot + 1] = held_next > vref
        held = held_next
    if force_slot is not None:
        decisions[force_slot] = 1

    time = np.unique(np.concatenate([np.linspace(0, slots * SLOT, slots * points + 1),
                                     np.arange(slots) * SLOT + delay, np.arange(slots) * SLOT + delay + 1e-9,
                                     np.arange(slots) * SLOT - 10e-9]))
    time = time[(time >= 0) & (time <= slots * SLOT)]
    slot_of = np.minimum((time // SLOT).astype(int), slots - 1)
    phase = time - slot_of * SLOT
    clk = np.where(phase < SLOT / 2, VDD, 0.0)

    # DAC_EN rises and falls `delay` after the clock edge, with a 1 ns edge
    ramp = np.clip((phase - delay) / 1e-9, 0, 1)
    previous = decisions[np.maximum(slot_of - 1, 0)] * (slot_of > 0)
    dac_en = VDD * (previous + (decisions[slot_of] - previous) * ramp)

    # charge delivered by the DAC, integrated from the linear edges
    delivered = _exact_high_time(time, dac_en / VDD)

    error = np.zeros_like(time)
    if bump:
        changes = np.nonzero(np.diff(np.concatenate([[0], decisions[:slots]])))[0]
        for slot in changes:
            edge = slot * SLOT + delay
            later = time > edge
            error[later] += bump * np.exp(-(time[later] - edge) / bump_tau)
    if settle:
        amplitude, tau = settle
        error += amplitude * np.exp(-time / tau)
    summing = 0.6 + error
    charge = current * time + extra * np.clip(time - first * SLOT, 0, length * SLOT) - packet / SLOT * delivered
    vint = start_vint + sign * charge / node.feedback + node.ratio * error
    preset_current = np.where((time >= first * SLOT) & (time < (first + length) * SLOT), extra, 0.0)
    return {"preset": preset_current, "time": time, "clk": clk, "vint": vint, "in": summing, "dac_en": dac_en, "vdd": np.full_like(time, VDD)}, decisions[:slots]


def _exact_high_time(time, level):
    """Running integral of a piecewise-linear 0..1 level."""
    return np.concatenate([[0], np.cumsum(np.diff(time) * (level[:-1] + level[1:]) / 2)])


def write_table(path, wave, names):
    lines = [" ".join(names)]
    lines += [" ".join(f"{wave[name][row]:.12e}" for name in names) for row in range(len(wave["time"]))]
    path.write_text("\n".join(lines) + "\n")
