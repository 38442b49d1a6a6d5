"""Usage: python3 tools/datasheet_plots.py RUN_FOLDER [OUTPUT_FOLDER]

Draws the datasheet's curves of both ranges from the model bench's run folders of one sign-off (RUN_FOLDER holds
tt, ss_cold, ff_hot and their _temp_70 runs, and the same with _range_hi_1 for the 8 uA range) into
OUTPUT_FOLDER, doc/ by default.
"""

import io
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cuspa.model import endpoint_curve  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FULL_SCALE_COUNTS = 8000
STYLE = {"figure.figsize": (6.0, 3.6), "figure.dpi": 100, "font.size": 9, "axes.grid": True, "grid.alpha": 0.3}
COLOURS = 48


@dataclass(frozen=True)
class Scale:
    name: str
    folder_suffix: str
    file_suffix: str
    current_unit: str
    current_scale: float
    packet_input: str
    summing_limit_mv: float
    dac_limits_ua: tuple


RANGES = (
    Scale("1 uA range", "", "", "nA", 1e9, "600 nA", 15.0, (-0.5, 2.0)),
    Scale("8 uA range", "_range_hi_1", "_high", "uA", 1e6, "4.8 uA", 50.0, (-4.0, 16.0)),
)


class PlotError(Exception):
    pass


def table(path, columns):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < max(columns) + 1:
        raise PlotError(f"{path} holds {data.shape[1]} columns of {data.shape[0]} rows")
    return [data[:, column] for column in columns]


def table_column(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=1)
    if data.size < 100:
        raise PlotError(f"{path} holds {data.size} frames, fewer than 100")
    return data


# a palette of a few dozen colours keeps each committed picture near ten kilobytes
def save(figure, output, name, source):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=COLOURS, method=Image.Quantize.MEDIANCUT)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "tools/datasheet_plots.py")
    info.add_text("Description", f"drawn from {source}")
    path = output / f"{name}.png"
    image.save(path, optimize=True, pnginfo=info)
    return path


def folder_at_70c(run, scale, corner):
    # ff_hot is already at 70 C, and the sign-off gives it no run of its own there
    return run / (f"{corner}{scale.folder_suffix}" if corner == "ff_hot" else f"{corner}{scale.folder_suffix}_temp_70")


def transfer(run, output, scale):
    figure, (curve, inl) = plt.subplots(1, 2)
    for corner in CORNERS:
        current, count = table(run / f"{corner}{scale.folder_suffix}" / "transfer.txt", (0, 1))
        curve.plot(current * scale.current_scale, count, label=corner)
        inl.plot(current * scale.current_scale, endpoint_curve(current, count, FULL_SCALE_COUNTS), label=corner)
    axis = f"photocurrent ({scale.current_unit})"
    curve.set(xlabel=axis, ylabel="count in 10 ms", title=f"transfer curve, {scale.name}")
    inl.set(xlabel=axis, ylabel="deviation (% FS)", title="INL, end-point line")
    inl.axhline(0.2, color="k", lw=0.8, ls="--")
    inl.axhline(-0.2, color="k", lw=0.8, ls="--")
    curve.legend()
    return save(figure, output, f"transfer{scale.file_suffix}",
                f"the model bench's transfer.txt at each corner, {scale.name}")


def floor(run, output, scale):
    figure, axes = plt.subplots()
    for corner in CORNERS:
        counts = table_column(folder_at_70c(run, scale, corner) / "zero_counts.txt")
        rms = np.std(counts - counts.mean(), ddof=1)
        dr_db = 20 * np.log10(FULL_SCALE_COUNTS / rms)
        axes.plot(np.arange(counts.size), counts - counts.mean(), ".", ms=3 if counts.size < 200 else 1.5,
                  label=f"{corner} at 70 C: {rms:.2f} count rms, {dr_db:.1f} dB")
    axes.set(xlabel="zero-input frame", ylabel="count - mean", title=f"zero-input floor, 10 ms frames, {scale.name}")
    axes.legend(fontsize=7)
    return save(figure, output, f"zero_floor{scale.file_suffix}",
                f"the model bench's zero_counts.txt at 70 C, {scale.name}")


def loop_gain(run, output, scale):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True)
    for corner in CORNERS:
        frequency, gain_db, _, phase_deg = table(run / f"{corner}{scale.folder_suffix}" / "loop_gain.txt", (0, 1, 2, 3))
        gain.semilogx(frequency, gain_db, label=corner)
        phase.semilogx(frequency, phase_deg, label=corner)
    gain.set(ylabel="loop gain (dB)", title=f"integrator loop, VINT at VREF, photodiode at IN, {scale.name}")
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    gain.legend()
    return save(figure, output, f"loop_gain{scale.file_suffix}",
                f"the model bench's loop_gain.txt at each corner, {scale.name}")


def packet(run, output, scale):
    time, summing, _, vint, _, meter = table(run / f"tt{scale.folder_suffix}" / "packet.txt", (0, 1, 2, 3, 4, 5))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True)
    top.plot(time * 1e6, vint)
    top.set(ylabel="VINT (V)", title=f"packets of 1, 2 and 4 slots at {scale.packet_input}, tt, {scale.name}")
    bottom.plot(time * 1e6, (summing - 0.6) * 1e3, color="C0")
    bottom.set(xlabel="time (us)", ylabel="IN - VCM (mV)", ylim=(-scale.summing_limit_mv, scale.summing_limit_mv))
    current = bottom.twinx()
    current.plot(time * 1e6, meter * 1e6, color="C1", lw=0.8)
    current.set(ylabel="DAC current into IN (uA)", ylim=scale.dac_limits_ua)
    current.grid(False)
    return save(figure, output, f"packet{scale.file_suffix}", f"the model bench's packet.txt at tt, {scale.name}")


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(argv[1])
    output = Path(argv[2]) if len(argv) == 3 else Path(__file__).resolve().parents[1] / "doc"
    plt.rcParams.update(STYLE)
    try:
        for scale in RANGES:
            for draw in (transfer, floor, loop_gain, packet):
                print(draw(run, output, scale))
    except (PlotError, ValueError) as error:  # ParameterError is a ValueError
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
