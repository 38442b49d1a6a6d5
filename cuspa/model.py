"""Slot-by-slot model of the Cuspa loop, with its parameters taken from block runs at one corner and sample.

Charges carry the sign of the photocurrent: a current that leaves the summing node raises VINT and counts
positive, and a packet counts negative.
"""

import math
from dataclasses import dataclass, fields

import numpy as np

SLOT = 1e-6
PACKET = 1.25e-12
FULL_SCALE = 1e-6

# fewer packets than this in the zero-input frames is a loop that has stopped counting
STOPPED = 5


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Block figures of one corner and sample, in SI units."""

    packet: float = PACKET  # charge of one slot of a packet within a run
    transition: float = 0.0  # extra charge that the DAC delivers at each DAC_EN edge
    zero_current: float = 20e-12  # leaves the summing node at zero input with VINT at VREF
    shunt: float = 1e9
    ota_offset: float = 0.0  # IN - VCM with VINT at VREF
    ota_gain: float = 1e4
    time_constant: float = 0.33e-6  # the integrator loop's, 1 / (2 pi crossover)
    feedback: float = 8e-12
    photodiode: float = 20e-12
    input: float = 0.3e-12
    comparator_offset: float = 0.0  # VINT - VREF at which the decision flips
    read_time: float = 0.7e-6  # from the rising edge that starts the slot
    vcm: float = 0.6
    vref: float = 0.9
    current_noise: float = 0.0  # one-sided density into the summing node, A^2/Hz, pedestal and shunt
    dac_noise: float = 0.0  # extra density while the DAC is steered into the summing node
    read_noise: float = 0.0  # rms at VINT as the race reads it, from the OTA

    @classmethod
    def from_figures(cls, figures):
        """Parameters from a mapping of field name to value; a missing, extra or non-finite value is an error."""
        names = {field.name for field in fields(cls)}
        missing, extra = names - set(figures), set(figures) - names
        if missing or extra:
            raise ParameterError(f"parameters missing {sorted(missing)} or unknown {sorted(extra)}")
        values = {}
        for name in names:
            try:
                value = float(figures[name])
            except (TypeError, ValueError):
                raise ParameterError(f"parameter {name} = {figures[name]!r} is not a number") from None
            if not math.isfinite(value):
                raise ParameterError(f"parameter {name} is {value}")
            values[name] = value
        parameters = cls(**values)
        parameters.check()
        return parameters

    def check(self):
        positive = ("packet", "shunt", "ota_gain", "time_constant", "feedback", "photodiode", "input")
        for name in positive:
            if not getattr(self, name) > 0:
                raise ParameterError(f"parameter {name} must be positive, not {getattr(self, name)}")
        if not 0 < self.read_time < SLOT:
            raise ParameterError(f"the race reads VINT at {self.read_time:g} s, outside the slot")
        for name in ("current_noise", "dac_noise", "read_noise"):
            if getattr(self, name) < 0:
                raise ParameterError(f"noise {name} is negative")

    @property
    def step(self):
        """VINT change of one packet."""
        return self.packet / self.feedback

    @property
    def threshold(self):
        return self.vref + self.comparator_offset


class Loop:
    """The analog loop of width independent channels: summing node, integrator, DAC and comparator.

    held is the charge integrated so far, feedback the part of it that has reached C_F and summing the part still
    on C_PD and C_IN. The OTA moves summing onto C_F with the loop's time constant.
    """

    def __init__(self, parameters, width=1, seed=1):
        parameters.check()
        p = self.parameters = parameters
        self.width = width
        self.random = np.random.default_rng(seed)
        self.feedback = np.zeros(width)
        self.summing = np.zeros(width)
        self.enable = np.zeros(width, dtype=bool)

        # fixed factors of the slot, each named after what it scales
        self.summing_capacitance = p.photodiode + p.input
        self.follow = 1 / (1 + 1 / p.ota_gain)
        self.rest = p.vcm + p.ota_offset
        self.before = 1 - math.exp(-p.read_time / p.time_constant)
        self.after = 1 - math.exp(-(SLOT - p.read_time) / p.time_constant)
        self.noisy = p.current_noise > 0 or p.dac_noise > 0 or p.read_noise > 0

    @property
    def held(self):
        return self.feedback + self.summing

    def vint(self):
        p = self.parameters
        rest = self.rest - self.summing / self.summing_capacitance
        return (rest + p.vref / p.ota_gain + self.feedback / p.feedback) * self.follow

    def summing_voltage(self):
        p = self.parameters
        return self.vint() - self.feedback / p.feedback

    def reset(self):
        """INT_RST closes the T-switch: C_F is discharged and IN sits at its rest."""
        self.feedback[:] = 0
        self.summing[:] = 0
        self.enable[:] = False

    def preset(self, vint):
        """Charge C_F so that VINT reads the given level, with the summing node at rest."""
        p = self.parameters
        self.summing[:] = 0
        self.feedback[:] = 0
        self.feedback[:] = (np.asarray(vint, dtype=float) - self.vint()) * p.feedback * (1 + 1 / p.ota_gain)

    def start(self, vint, summing_voltage, enable):
        """State read off the transistors: VINT, IN, and DAC_EN of the coming slot."""
        p = self.parameters
        vint = np.asarray(vint, dtype=float)
        summing_voltage = np.asarray(summing_voltage, dtype=float)
        self.feedback[:] = (vint - summing_voltage) * p.feedback
        rest = self.rest - (vint - p.vref) / p.ota_gain
        self.summing[:] = (rest - summing_voltage) * self.summing_capacitance
        self.enable[:] = np.asarray(enable, dtype=bool)

    def advance(self, current, duration, moved):
        """Constant current for a time: the summing node relaxes onto C_F exponentially."""
        tau = self.parameters.time_constant
        self.feedback += self.summing * moved + current * (duration - tau * moved)
        self.summing = self.summing * (1 - moved) + current * tau * moved

    def slot(self, enable, current, reset=False):
        """One slot with DAC_EN as given; returns the decision that PD holds at the next rising edge.

        current is the photocurrent with the photodiode's dark current, either per channel or shared.
        """
        if reset:
            self.reset()
            return np.zeros(self.width, dtype=bool)
        p = self.parameters
        enable = np.zeros(self.width, dtype=bool) | enable

        # each DAC_EN edge delivers its own charge
        self.summing -= p.transition * (enable != self.enable)
        self.enable = enable

        # inputs over the slot, with the shunt's share of IN's excursion
        total = current + p.zero_current + (self.summing_voltage() - self.rest) / p.shunt - enable * (p.packet / SLOT)
        read_noise = 0.0
        if self.noisy:
            draws = self.random.standard_normal((2, self.width))
            density = p.current_noise + p.dac_noise * enable
            total = total + draws[0] * np.sqrt(density / (2 * SLOT))
            read_noise = draws[1] * p.read_noise

        # the race reads VINT after the falling edge
        self.advance(total, p.read_time, self.before)
        seen = self.vint() + read_noise
        self.advance(total, SLOT - p.read_time, self.after)
        return seen > p.threshold


def frames(loop, current, count, frame_len, reset_slots=0):
    """Frames as the controller runs them, after reset_slots of INT_RST; returns counts and held charges.

    held has one entry for each frame boundary.
    """
    width = loop.width
    pending = np.zeros(width, dtype=bool)
    for _ in range(reset_slots):
        loop.slot(False, current, reset=True)
        pending[:] = False
    counts = np.zeros((count, width), dtype=int)
    held = np.zeros((count + 1, width))
    held[0] = loop.held
    for frame in range(count):
        for _ in range(frame_len):
            enable = pending
            pending = loop.slot(enable, current)
            counts[frame] += enable
        held[frame + 1] = loop.held
    return counts, held


def ideal_count(current, frame_len, packet=PACKET):
    return current * frame_len * SLOT / packet


def zero_input_counts(parameters, frame_len=10_000, chains=8, measured=13, seed=1):
    """Counts of free-running zero-input frames, chain after chain.

    Each chain starts at its own point of the ramp below the threshold, so the chains do not repeat one another.
    The first frame of each is left out.
    """
    loop = Loop(parameters, width=chains, seed=seed)
    spread = (np.arange(chains) + 0.5) / chains
    loop.preset(parameters.threshold - spread * parameters.step)
    counts, _ = frames(loop, 0.0, measured + 1, frame_len)
    return counts[1:].T.ravel()


def dynamic_range(parameters, frame_len=10_000, chains=8, measured=13, seed=1, counts=None):
    """Full scale over the rms zero-input floor after the mean is taken off, in dB.

    A loop that stops counting has no floor, and its range reads 0 dB.
    """
    if counts is None:
        counts = zero_input_counts(parameters, frame_len, chains, measured, seed)
    result = {"zero_packets": int(counts.sum()), "zero_frames": counts.size, "zero_mean_counts": float(counts.mean())}
    if counts.sum() < STOPPED:
        return {"dr_db": 0.0, "floor_counts": math.nan, "stopped": 1, **result}
    floor = float(np.std(counts - counts.mean(), ddof=1))
    full = ideal_count(FULL_SCALE, frame_len)
    return {"dr_db": 20 * math.log10(full / floor), "floor_counts": floor, "stopped": 0, **result}


def transfer(parameters, currents, frame_len=10_000, seed=1):
    """Count and count plus residue of the second frame from a settled start, at each current."""
    currents = np.asarray(currents, dtype=float)
    loop = Loop(parameters, width=currents.size, seed=seed)
    loop.preset(parameters.threshold - 0.5 * parameters.step)
    counts, held = frames(loop, currents, 2, frame_len)
    reading = counts[1] + (held[2] - held[1]) / parameters.packet
    return counts[1], reading


def endpoint_curve(currents, values, full):
    """Deviation of every point from the line through the first and last points, in percent of full."""
    currents, values = np.asarray(currents, dtype=float), np.asarray(values, dtype=float)
    if currents.size < 3 or currents.shape != values.shape:
        raise ParameterError("an end-point line needs at least three points of current and value")
    line = values[0] + (values[-1] - values[0]) * (currents - currents[0]) / (currents[-1] - currents[0])
    return 100 * (values - line) / full


def endpoint_deviation(currents, values, full):
    """Largest deviation from the line through the first and last points, in percent of full, and its current."""
    deviation = endpoint_curve(currents, values, full)
    worst = int(np.argmax(np.abs(deviation)))
    return float(abs(deviation[worst])), float(currents[worst])


def linearity(parameters, currents, frame_len=10_000, seed=1):
    """INL of the count and of count plus residue, in percent of full scale, with the currents where it peaks."""
    counts, reading = transfer(parameters, currents, frame_len, seed)
    full = ideal_count(FULL_SCALE, frame_len)
    inl, at = endpoint_deviation(currents, counts, full)
    inl_residue, at_residue = endpoint_deviation(currents, reading, full)
    result = {"inl_pct_fs": inl, "inl_at_na": at * 1e9, "inl_residue_pct_fs": inl_residue,
              "inl_residue_at_na": at_residue * 1e9}
    return result, counts, reading
