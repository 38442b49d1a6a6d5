"""Usage: python3 tools/datasheet_plots.py RUN_FOLDER [OUTPUT_FOLDER]

Draws the datasheet's curves from the model bench's run folders of one sign-off (RUN_FOLDER holds tt, ss_cold,
ff_hot and their _temp_70 runs) into OUTPUT_FOLDER, doc/ by default.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cuspa.model import endpoint_curve  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FULL_SCALE_COUNTS = 8000
STYLE = {"figure.figsize": (6.0, 3.6), "figure.dpi": 100, "font.size": 9, "axes.grid": True, "grid.alpha": 0.3}


class PlotError(Exception):
    pass


def table(path, columns):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < max(columns) + 1:
        raise PlotError(f"{path} holds {data.shape[1]} columns of {data.shape[0]} rows")
    return [data[:, column] for column in columns]


def save(figure, output, name, source):
    figure.tight_layout()
    path = output / f"{name}.png"
    figure.savefig(path, metadata={"Software": "tools/datasheet_plots.py", "Description": f"drawn from {source}"})
    plt.close(figure)
    return path


def transfer(run, output):
    figure, (curve, inl) = plt.subplots(1, 2)
    for corner in CORNERS:
        current, count = table(run / corner / "transfer.txt", (0, 1))
        curve.plot(current * 1e9, count, label=corner)
        inl.plot(current * 1e9, endpoint_curve(current, count, FULL_SCALE_COUNTS), label=corner)
    curve.set(xlabel="photocurrent (nA)", ylabel="count in 10 ms", title="transfer curve")
    inl.set(xlabel="photocurrent (nA)", ylabel="deviation (% FS)", title="INL, end-point line")
    inl.axhline(0.2, color="k", lw=0.8, ls="--")
    inl.axhline(-0.2, color="k", lw=0.8, ls="--")
    curve.legend()
    return save(figure, output, "transfer", "the model bench's transfer.txt at each corner")


def floor(run, output):
    figure, axes = plt.subplots()
    for corner in CORNERS:
        folder = run / (corner if corner == "ff_hot" else f"{corner}_temp_70")
        counts = table_column(folder / "zero_counts.txt")
        rms = np.std(counts - counts.mean(), ddof=1)
        dr_db = 20 * np.log10(FULL_SCALE_COUNTS / rms)
        axes.plot(np.arange(counts.size), counts - counts.mean(), ".", ms=3,
                  label=f"{corner} at 70 C: {rms:.2f} count rms, {dr_db:.1f} dB")
    axes.set(xlabel="zero-input frame", ylabel="count - mean", title="zero-input floor, 10 ms frames")
    axes.legend(fontsize=7)
    return save(figure, output, "zero_floor", "the model bench's zero_counts.txt at 70 C")


def table_column(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=1)
    if data.size < 100:
        raise PlotError(f"{path} holds {data.size} frames, fewer than 100")
    return data


def loop_gain(run, output):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True)
    for corner in CORNERS:
        frequency, gain_db, _, phase_deg = table(run / corner / "loop_gain.txt", (0, 1, 2, 3))
        gain.semilogx(frequency, gain_db, label=corner)
        phase.semilogx(frequency, phase_deg, label=corner)
    gain.set(ylabel="loop gain (dB)", title="integrator loop, VINT at VREF, photodiode at IN")
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    gain.legend()
    return save(figure, output, "loop_gain", "the model bench's loop_gain.txt at each corner")


def packet(run, output):
    time, summing, _, vint, _, meter = table(run / "tt" / "packet.txt", (0, 1, 2, 3, 4, 5))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True)
    top.plot(time * 1e6, vint)
    top.set(ylabel="VINT (V)", title="packets of 1, 2 and 4 slots at 600 nA, tt")
    bottom.plot(time * 1e6, (summing - 0.6) * 1e3, color="C0")
    bottom.set(xlabel="time (us)", ylabel="IN - VCM (mV)", ylim=(-15, 15))
    current = bottom.twinx()
    current.plot(time * 1e6, meter * 1e6, color="C1", lw=0.8)
    current.set(ylabel="DAC current into IN (uA)", ylim=(-0.5, 2.0))
    current.grid(False)
    return save(figure, output, "packet", "the model bench's packet.txt at tt")


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(argv[1])
    output = Path(argv[2]) if len(argv) == 3 else Path(__file__).resolve().parents[1] / "doc"
    plt.rcParams.update(STYLE)
    try:
        for draw in (transfer, floor, loop_gain, packet):
            print(draw(run, output))
    except (PlotError, ValueError) as error:  # ParameterError is a ValueError
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
