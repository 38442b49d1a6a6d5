"""Frame readings from count plus integrator residue, the packet step, and the zero-input offset."""

from dataclasses import dataclass

import numpy as np

from .waveforms import WaveformError, rising_edges, sample, time_above

SLOT = 1e-6
PACKET = 1.25e-12

# packet charge and C_F of each full-scale range, by the value of range_hi
RANGES = {0: (PACKET, 8e-12), 1: (8 * PACKET, 64e-12)}


class ReadoutError(ValueError):
    pass


@dataclass(frozen=True)
class SummingNode:
    """Capacitance on the integrator's summing node, in farads."""

    feedback: float = 8e-12
    photodiode: float = 20e-12
    input: float = 0.3e-12

    @property
    def ratio(self):
        # charge on the summing node, referred to a change of VINT across C_F
        return (self.feedback + self.photodiode + self.input) / self.feedback


@dataclass(frozen=True)
class Boundaries:
    """Sample instants just before each rising clock edge, with the packets delivered between them."""

    times: np.ndarray
    vint: np.ndarray
    summing: np.ndarray
    packets: np.ndarray  # DAC_EN high time between neighbouring instants, in slots


def boundaries(wave, edges, lead=10e-9, threshold=None):
    """Read VINT, IN and DAC_EN at the given clock edges; wave holds time, vint, in, dac_en and vdd."""
    time = wave["time"]
    if threshold is None:
        threshold = float(np.median(wave["vdd"])) / 2
    at = np.asarray(edges, dtype=float) - lead
    if at.size < 2:
        raise ReadoutError("fewer than two boundaries")
    try:
        vint = sample(time, wave["vint"], at)
        summing = sample(time, wave["in"], at)
        packets = np.array([time_above(time, wave["dac_en"], threshold, start, stop) / SLOT for start, stop in zip(at[:-1], at[1:])])
    except WaveformError as error:
        raise ReadoutError(str(error)) from None
    return Boundaries(at, vint, summing, packets)


def clock_edges(wave, threshold=None):
    if threshold is None:
        threshold = float(np.median(wave["vdd"])) / 2
    return rising_edges(wave["time"], wave["clk"], threshold)


def held_charge(vint, summing, node):
    """Charge held by the integrator, as a VINT change across C_F."""
    return np.asarray(vint) - node.ratio * np.asarray(summing)


def packet_step(bounds, node, inputs=None):
    """VINT change per packet, from the slope difference between packet and non-packet slots.

    inputs, the bench's mean input current in each slot, lets a slot with a different input (a preset) take its own
    rise instead of bending the fit.
    """
    change = np.diff(held_charge(bounds.vint, bounds.summing, node))
    fraction = bounds.packets
    empty, full = fraction < 0.5, fraction >= 0.5
    if not empty.any() or not full.any():
        raise ReadoutError("the packet step needs both packet and non-packet slots")
    columns = [np.ones_like(fraction), fraction]
    if inputs is not None:
        inputs = np.asarray(inputs, dtype=float)
        if inputs.shape != fraction.shape:
            raise ReadoutError(f"{inputs.size} slot inputs for {fraction.size} slots")
        if np.ptp(inputs) > 0:
            columns.append(inputs / np.max(np.abs(inputs)))
    design = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(design, change, rcond=None)
    step = -coefficients[1]
    if step <= 0:
        raise ReadoutError(f"a packet raises VINT (step {step:.4g} V), so the residue sign is reversed")
    return step


def calibrated_step(bounds, node, inputs=None, rounds=4, packet=PACKET):
    """Packet step and summing node with C_F taken from the step itself.

    The summing-node term scales with 1 / C_F, and C_F moves by several percent over the corners, so a nominal C_F
    leaves a tenth of a count wherever IN is away from its start at a boundary. A packet of charge Q gives
    C_F = Q / step; the packet's own error moves this C_F by its few tenths of a percent only.
    """
    for _ in range(rounds):
        step = packet_step(bounds, node, inputs)
        node = SummingNode(feedback=packet / step, photodiode=node.photodiode, input=node.input)
    return packet_step(bounds, node, inputs), node


def frame_reading(count, bounds, first, last, step, node):
    """Count plus residue over the slots from boundary first to boundary last, in packets.

    The boundaries lie a little ahead of the clock edges, so the packets delivered in that window can differ from the
    controller's count by the part of a packet that crosses either boundary; that difference is added back.
    """
    if not 0 <= first < last < len(bounds.times):
        raise ReadoutError("frame boundaries outside the run")
    held = held_charge(bounds.vint, bounds.summing, node)
    delivered = float(np.sum(bounds.packets[first:last]))
    slots = last - first
    if not -0.5 <= delivered - count <= 0.5 + 1e-9 and slots > 0:
        raise ReadoutError(f"the controller counted {count} packets but DAC_EN delivered {delivered:.2f}")
    return delivered + (held[last] - held[first]) / step


def ideal_count(current, slots, packet=PACKET):
    return current * slots * SLOT / packet


def summing_charge(bounds, node, first, last, packet=PACKET):
    """Charge left on the summing node one slot after each run of packets in slots first to last, in packets.

    A run is one or more packets in consecutive slots with an empty slot on either side. Its charge left is
    (C_F + C_PD + C_IN) times the change of IN from the boundary before its first packet to the boundary one slot
    after its last. A run cut by either end of the frame is left out.
    """
    if not 0 <= first < last < len(bounds.times):
        raise ReadoutError("frame boundaries outside the run")
    full = bounds.packets >= 0.5
    left = []
    start = None
    for slot in range(max(first, 1), last - 1):
        if full[slot] and not full[slot - 1]:
            start = slot
        if start is not None and full[slot] and not full[slot + 1]:
            change = bounds.summing[slot + 2] - bounds.summing[start]
            left.append(node.feedback * node.ratio * change / packet)
            start = None
    if not left:
        raise ReadoutError("the frame holds no complete run of packets")
    return np.array(left)


def longest_run(bounds, first, last):
    """Most packets in consecutive slots from boundary first to boundary last."""
    if not 0 <= first < last < len(bounds.times):
        raise ReadoutError("frame boundaries outside the run")
    longest = length = 0
    for full in bounds.packets[first:last] >= 0.5:
        length = length + 1 if full else 0
        longest = max(longest, length)
    return longest


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ReadoutError("no values to pick the worst from")
    return max(values, key=abs)


def offset_current(time, held, calibration, zero, known, feedback=8e-12):
    """Zero-input current from the held-charge slopes of a calibration window and a zero-input window.

    The calibration window carries a known extra input current, so C_F cancels: I = known * s0 / (s1 - s0).
    The C_F that the calibration implies must lie within a factor of 2 of the design value.
    """
    slopes = []
    for start, stop in (calibration, zero):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 3 or stop - start <= 0:
            raise ReadoutError(f"no samples between {start:g} s and {stop:g} s, so a slope is missing")
        if time[inside][0] - start > SLOT or stop - time[inside][-1] > SLOT:
            raise ReadoutError(f"the run covers {time[inside][0]:.4g} s to {time[inside][-1]:.4g} s of the window "
                               f"{start:g} s to {stop:g} s, so it was cut short")
        slopes.append(np.polyfit(time[inside], held[inside], 1)[0])
    with_known, without = slopes
    if with_known - without <= 0:
        raise ReadoutError("the known current did not raise the VINT slope, so its sign or the window is wrong")
    implied = known / (with_known - without)
    if not feedback / 2 < implied < feedback * 2:
        raise ReadoutError(f"the known current implies C_F = {implied:.3g} F, so the calibration window is wrong")
    return known * without / (with_known - without)
