import importlib.util
import shutil
from pathlib import Path

import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "tools" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def model_run(folder, frames, full_scale):
    folder.mkdir(parents=True)
    currents = np.linspace(0.0, full_scale, 9)
    counts = np.round(currents / full_scale * 8000)
    np.savetxt(folder / "transfer.txt", np.column_stack([currents, counts, counts]), header="current_a count reading")
    zero = np.zeros(frames, dtype=int)
    zero[::7] = 1
    np.savetxt(folder / "zero_counts.txt", zero, fmt="%d", header="count of each zero-input frame")
    frequency = np.logspace(3, 8, 50)
    np.savetxt(folder / "loop_gain.txt", np.column_stack([frequency, 60 - 20 * np.log10(frequency / 1e3),
                                                          frequency, -90 + 0 * frequency]))
    time = np.linspace(0, 20e-6, 200)
    np.savetxt(folder / "packet.txt", np.column_stack([time, 0.6 + 0 * time, time, 0.9 + 0 * time, time, 0 * time]))


def both_ranges(run):
    for corner in plots.CORNERS:
        for scale, frames in ((plots.RANGES[0], 104), (plots.RANGES[1], 800)):
            full_scale = 1e-6 if scale.folder_suffix == "" else 8e-6
            model_run(run / f"{corner}{scale.folder_suffix}", frames, full_scale)
            if corner != "ff_hot":
                model_run(run / f"{corner}{scale.folder_suffix}_temp_70", frames, full_scale)


def test_both_ranges_give_eight_small_pictures(tmp_path):
    run, output = tmp_path / "model", tmp_path / "doc"
    output.mkdir()
    both_ranges(run)
    assert plots.main(["datasheet_plots.py", str(run), str(output)]) == 0
    names = sorted(path.name for path in output.glob("*.png"))
    assert names == sorted(f"{name}{suffix}.png" for name in ("transfer", "zero_floor", "loop_gain", "packet")
                           for suffix in ("", "_high"))
    for path in output.glob("*.png"):
        assert path.stat().st_size < 40_000
        assert "drawn from" in Image.open(path).info["Description"]


def test_a_missing_high_range_run_fails(tmp_path):
    run, output = tmp_path / "model", tmp_path / "doc"
    output.mkdir()
    both_ranges(run)
    shutil.rmtree(run / "ss_cold_range_hi_1")
    assert plots.main(["datasheet_plots.py", str(run), str(output)]) == 1
