"""Readings of the whole channel from a bench's wrdata table."""

import numpy as np

from . import residue
from .residue import ReadoutError, SummingNode
from .waveforms import WaveformError, read_table, rising_edges, sample

COUNT_BITS = 14
WAVES = ["time", "clk", "vint", "in", "dac_en", "count_valid", "i(vsupply)", "iph", "idark"]
BITS = [f"count{bit}" for bit in range(COUNT_BITS)]


def load(path):
    try:
        return read_table(path, WAVES + BITS)
    except WaveformError as error:
        raise ReadoutError(str(error)) from None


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


def frame_error(wave, vdd, frame_len, node=SummingNode(), frame=0):
    """Count plus residue of one frame against the ideal count of photocurrent plus dark current."""
    edges, ends = frame_ends(wave, vdd)
    if len(ends) <= frame:
        raise ReadoutError(f"the run holds {len(ends)} frame ends, so frame {frame} never ended")
    last, count = ends[frame]
    first = last - frame_len
    if first < 0:
        raise ReadoutError("the frame starts before the first clock edge")
    bounds = residue.boundaries(wave, edges[first:last + 1], threshold=vdd / 2)
    step = residue.packet_step(bounds, node)
    reading = residue.frame_reading(count, bounds, 0, frame_len, step, node)
    current = float(np.median(wave["iph"]) + np.median(wave["idark"]))
    ideal = residue.ideal_count(current, frame_len)
    window = (wave["time"] >= edges[first]) & (wave["time"] <= edges[last])
    supply = -np.trapezoid(wave["i(vsupply)"][window], wave["time"][window]) / (edges[last] - edges[first])
    return {"count": count, "reading": reading, "ideal": ideal, "err_counts": reading - ideal, "step_mv": step * 1e3,
            "power_uw": supply * vdd * 1e6}
