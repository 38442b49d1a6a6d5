"""Readings of the whole channel from a bench's wrdata table."""

import numpy as np

from . import residue
from .residue import ReadoutError, SummingNode
from .waveforms import WaveformError, read_table, rising_edges, sample

COUNT_BITS = 14
WAVES = {"clk": "v(clk)", "vint": "v(vint)", "in": "v(in)", "vcm": "v(vcm)", "dac_en": "v(dac_en)",
         "count_valid": "v(count_valid)", "supply": "i(vsupply)"}

# IN sits within the OTA's offset (1.9 mV sigma) of VCM while INT_RST holds the integrator, so a frame that starts
# farther out began from a wrong operating point
START_LIMIT = 10e-3
BITS = [f"count{bit}" for bit in range(COUNT_BITS)]


def load(path, sources=("iph", "idark")):
    """The channel's waves by short name, with the bench's input currents under their own names."""
    columns = {**WAVES, **{name: f"v({name})" for name in BITS}, **{name: name for name in sources}}
    try:
        table = read_table(path, ["time", *columns.values()])
    except WaveformError as error:
        raise ReadoutError(str(error)) from None
    wave = {short: table[long] for short, long in columns.items()}
    wave["time"] = table["time"]
    wave["sources"] = sum(table[name] for name in sources)
    return wave


def frame_ends(wave, vdd):
    """Clock edges at which the controller raised count_valid, with the count that it presented."""
    time, threshold = wave["time"], vdd / 2
    edges = rising_edges(time, wave["clk"], threshold)
    valid = rising_edges(time, wave["count_valid"], threshold)
    found = []
    for rise in valid:
        before = edges[edges <= rise]
        if not before.size or rise - before[-1] > 100e-9:
            raise ReadoutError(f"count_valid rose at {rise:.4g} s, away from any clock edge")
        middle = rise + 0.4 * residue.SLOT
        if middle > time[-1]:
            continue
        bits = [sample(time, wave[name], [middle])[0] > threshold for name in BITS]
        found.append((int(np.searchsorted(edges, before[-1])), sum(bit << index for index, bit in enumerate(bits))))
    return edges, found


def mean_over(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, wave)
    return float(np.trapezoid(values, grid) / (stop - start))


def frame_error(wave, vdd, frame_len, node=SummingNode(), frame=0, packet=residue.PACKET):
    """Count plus residue of one frame against the ideal count of the bench's input currents."""
    edges, ends = frame_ends(wave, vdd)
    if len(ends) <= frame:
        raise ReadoutError(f"the run holds {len(ends)} frame ends, so frame {frame} never ended")
    last, count = ends[frame]
    first = last - frame_len
    if first < 0:
        raise ReadoutError("the frame starts before the first clock edge")
    span = edges[first:last + 1]
    bounds = residue.boundaries({**wave, "vdd": np.full_like(wave["time"], vdd)}, span)
    start_offset = bounds.summing[0] - sample(wave["time"], wave["vcm"], bounds.times[:1])[0]
    if abs(start_offset) > START_LIMIT:
        raise ReadoutError(f"the frame starts with IN {start_offset * 1e3:.1f} mV from VCM")
    inputs = [mean_over(wave["time"], wave["sources"], start, stop) for start, stop in zip(bounds.times[:-1], bounds.times[1:])]
    step, node = residue.calibrated_step(bounds, node, inputs, packet=packet)
    reading = residue.frame_reading(count, bounds, 0, frame_len, step, node)
    start, stop = bounds.times[0], bounds.times[-1]
    current = mean_over(wave["time"], wave["sources"], start, stop)
    ideal = residue.ideal_count(current, frame_len, packet)
    supply = -mean_over(wave["time"], wave["supply"], start, stop)
    return {"count": count, "reading": reading, "ideal": ideal, "err_counts": reading - ideal, "step_mv": step * 1e3,
            "feedback_pf": node.feedback * 1e12, "current_na": current * 1e9, "power_uw": supply * vdd * 1e6,
            "frame_start_us": span[0] * 1e6, "start_offset_mv": start_offset * 1e3, "bounds": bounds, "node": node,
            "packet": packet}


def regularity(result, frame_len):
    """Charge left one slot after each run of packets, worst in the frame, and the longest run of packets.

    A frame without a complete run (no packets, or one run across a boundary) has no charge left, and its row
    fails as unmeasured.
    """
    bounds, node = result["bounds"], result["node"]
    figures = {"longest_run": residue.longest_run(bounds, 0, frame_len)}
    try:
        left = residue.summing_charge(bounds, node, 0, frame_len, result.get("packet", residue.PACKET))
    except ReadoutError as error:
        return figures, str(error)
    return {"charge_left_packets": float(np.max(np.abs(left))), **figures}, None
