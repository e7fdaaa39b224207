"""Plots of the datasheet from one sign-off run folder of lo6g and the drawn core's GDS."""

import argparse
import csv
import io
import math
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lo6g import fit, sweep_report

ROOT = Path(__file__).resolve().parents[2]

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
WAVEFORM = "startup_waveform.txt"
WAVEFORM_COLUMNS = ["time", "difference", "level_trace"]
# row: its bench, and its marker in the swing plot
SWING_ROWS = {"amplitude": ("lo", "o", "circles"), "amplitude_code_extremes": ("swing_settled", "s", "squares")}
STARTUP_CORNER = "slow_cold"
STARTUP_CODE = 63
# middle of enable's edge in benches/lo6g_drive.spice, from which benches/startup.spice counts t90
ENABLE_S = 1.05e-9
CORE_CELLS = ("lo_pair", "lo_trim_bank")

# 800 x 500 pixels
FIGURE_INCHES = (8, 5)
DPI = 100
COLOURS = 256

# Runs in the kit's KLayout Python, which the plotting Python may lack.
SNAPSHOT = """
import sys
import klayout.db as db
sys.path.insert(0, sys.argv[1])
import snapshots
layout = db.Layout()
layout.read(sys.argv[2])
box = layout.top_cell().dbbox()
snapshots.snapshot(sys.argv[2], sys.argv[3])
print(box.left, box.bottom, box.right, box.top)
"""


class PlotError(ValueError):
    """A missing or garbled input of the datasheet's plots."""


@dataclass
class Corner:
    vdd: float
    temperature: float


@dataclass
class Frequencies:
    """One corner's model frequencies at every code and its transistor points."""
    model_hz: np.ndarray
    codes: list
    transistor_hz: list


@dataclass
class Waveform:
    time_s: np.ndarray
    difference_v: np.ndarray
    level_v: float


@dataclass
class Picture:
    cell: str
    png: Path
    box_um: tuple


# Readers

def _read_toml(path):
    try:
        import tomllib
    except ImportError:
        raise PlotError("reading the configuration needs Python 3.11 or later (tomllib)") from None
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no configuration {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path} can't be read: {error}") from None


def read_config(path):
    """Corner conditions and the rows of the specification, from a sign-off configuration and the files
    it includes (their paths count from the project's root)."""
    content = _read_toml(path)
    includes = content.get("include", [])
    entries = {"corner": list(content.get("corner", [])), "spec": list(content.get("spec", []))}
    for include in [includes] if isinstance(includes, str) else includes:
        included = _read_toml(include)
        for key in entries:
            entries[key] += included.get(key, [])
    corners = {}
    for entry in entries["corner"]:
        try:
            corners[entry["name"]] = Corner(float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path} or its includes hold a corner without a name, vdd and temp") from None
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise PlotError(f"{path} and its includes have no corner {missing[0]}")
    rows = {entry.get("name"): entry for entry in entries["spec"]}
    return corners, rows


def limit(rows, name, side):
    """The min or max of one row of the specification."""
    try:
        value = float(rows[name][side])
    except KeyError:
        raise PlotError(f"the configuration has no {side} of the row {name}") from None
    except (TypeError, ValueError):
        raise PlotError(f"the {side} of the row {name} is not a number") from None
    return value


def read_agreement(path):
    """(code, transistor_hz, model_hz) from the model bench, one 'code transistor_hz model_hz' a line."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no agreement file {path}")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 3:
            raise PlotError(f"{path} line {number} has {len(words)} words, expected code, transistor_hz and model_hz")
        try:
            code, transistor, model = int(words[0]), float(words[1]), float(words[2])
        except ValueError:
            raise PlotError(f"{path} line {number} holds a word that is not a number") from None
        if not 0 <= code < fit.CODES:
            raise PlotError(f"{path} line {number} has code {code}, outside 0 to {fit.CODES - 1}")
        if not all(math.isfinite(value) and value > 0 for value in (transistor, model)):
            raise PlotError(f"{path} line {number} holds a frequency that is not a positive number")
        points.append((code, transistor, model))
    if not points:
        raise PlotError(f"{path} holds no codes")
    return points


def model_frequencies(path, corner):
    try:
        return fit.Model.read(path).frequencies(corner.vdd, corner.temperature)
    except fit.FitError as error:
        raise PlotError(str(error)) from None


def read_frequencies(run, corners, bench=None):
    """Each corner's model and transistor points: the model bench's where the run holds it, else the steps bench's."""
    spec = Path(run) / "spec"
    if bench is None:
        bench = "model" if (spec / "model").is_dir() else "steps"
    found = {}
    for name in CORNERS:
        folder = spec / bench / name
        corner = corners[name]
        model_hz = model_frequencies(folder / "model.txt", corner)
        if bench == "model":
            points = [(code, transistor) for code, transistor, _ in read_agreement(folder / "agreement.txt")]
        else:
            try:
                runs = fit.read_runs(folder / "runs.txt")
            except fit.FitError as error:
                raise PlotError(str(error)) from None
            points = [(entry.code, entry.frequency) for entry in runs
                      if math.isclose(entry.vdd, corner.vdd, abs_tol=1e-6)
                      and math.isclose(entry.temperature, corner.temperature, abs_tol=1e-6)]
            if not points:
                raise PlotError(f"{folder / 'runs.txt'} holds no run at {corner.vdd:g} V and {corner.temperature:g} C")
        found[name] = Frequencies(model_hz, [code for code, _ in points], [hz for _, hz in points])
    return bench, found


def read_swing(run):
    """{corner: {code: volts}} of the rows amplitude and amplitude_code_extremes."""
    path = Path(run) / "spec" / "values.csv"
    rows = list(SWING_ROWS)
    try:
        found = sweep_report.read(path, rows)
    except sweep_report.SweepError as error:
        raise PlotError(str(error)) from None
    for row in rows:
        for name in CORNERS:
            if not found[row].get(name):
                raise PlotError(f"{path} holds no {row} at {name}")
    return {row: {name: dict(found[row][name]) for name in CORNERS} for row in rows}


def read_figure(run, row, where):
    """One figure of values.csv, by row and place."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"no file {path}")
    values = []
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path} has no row, where and value columns")
        for record in reader:
            if record["row"] == row and (record["where"] or "").strip() == where:
                try:
                    values.append(float(record["value"]))
                except (TypeError, ValueError):
                    raise PlotError(f"{path}: {row} at {where} has no number") from None
    if len(values) != 1:
        raise PlotError(f"{path} holds {len(values)} values of {row} at {where}, not one")
    if not math.isfinite(values[0]):
        raise PlotError(f"{path}: {row} at {where} is not finite")
    return values[0]


def read_waveform(path):
    """Time, differential tank voltage and its 90 % level, as the startup bench writes them."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no waveform file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != WAVEFORM_COLUMNS:
        raise PlotError(f"{path} does not begin with the columns {' '.join(WAVEFORM_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(WAVEFORM_COLUMNS):
            raise PlotError(f"{path} line {number} has {len(words)} words, expected {len(WAVEFORM_COLUMNS)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PlotError(f"{path} line {number} holds a word that is not a number") from None
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path} holds a value that is not finite")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise PlotError(f"{path} has a time column that does not rise")
    level = table[:, 2]
    if not level[0] > 0 or not np.allclose(level, level[0], rtol=1e-5, atol=0):
        raise PlotError(f"{path} has a level that is not one positive value")
    return Waveform(table[:, 0], table[:, 1], float(level[0]))


def snapshot(gds, png):
    """A picture of one cell by layout/snapshots.py, and the cell's box in um."""
    gds = Path(gds)
    if not gds.is_file():
        raise PlotError(f"no layout {gds}")
    python = os.environ.get("PYTHON_EXE", sys.executable)
    try:
        done = subprocess.run([python, "-c", SNAPSHOT, str(ROOT / "layout"), str(gds), str(png)],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise PlotError(f"no Python {python} for the layout pictures") from None
    output = done.stdout.strip().splitlines()
    if done.returncode != 0 or not Path(png).is_file() or not output:
        message = (done.stderr.strip().splitlines() or ["no output"])[-1]
        raise PlotError(f"the picture of {gds} failed: {message}")
    try:
        box = tuple(float(word) for word in output[-1].split())
    except ValueError:
        raise PlotError(f"the picture of {gds} gave no box: {output[-1]}") from None
    if len(box) != 4 or not (box[2] > box[0] and box[3] > box[1]):
        raise PlotError(f"the picture of {gds} gave no box: {output[-1]}")
    return box


# Plots

def _figure():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    return pyplot, *pyplot.subplots(figsize=FIGURE_INCHES, dpi=DPI)


def _save(pyplot, figure, path, run):
    """The figure as a PNG of at most COLOURS colours, which keeps the layout picture small too."""
    from PIL import Image, PngImagePlugin

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)
    buffer.seek(0)
    picture = Image.open(buffer).convert("RGB").quantize(colors=COLOURS)
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", "python -m lo6g.datasheet_plots (make datasheet-plots)")
    text.add_text("Source", str(run))
    picture.save(path, optimize=True, pnginfo=text)


def plot_frequency(frequencies, bench, path, run):
    pyplot, figure, axis = _figure()
    codes = np.arange(fit.CODES)
    for index, name in enumerate(CORNERS):
        colour = f"C{index}"
        axis.plot(codes, frequencies[name].model_hz / 1e9, color=colour, label=name)
        axis.plot(frequencies[name].codes, np.array(frequencies[name].transistor_hz) / 1e9, "o",
                  color=colour, markersize=4)
    axis.set_title(f"Frequency against code: lines from the fitted model, points from transistor runs\n"
                   f"with the core extracted ({bench} bench)", fontsize=10)
    axis.set_xlabel("code")
    axis.set_ylabel("frequency (GHz)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    _save(pyplot, figure, path, run)


def plot_step(frequencies, bench, step_limit_hz, path, run):
    pyplot, figure, axis = _figure()
    codes = np.arange(fit.CODES - 1)
    for index, name in enumerate(CORNERS):
        axis.plot(codes, fit.steps(frequencies[name].model_hz) / 1e6, color=f"C{index}", label=name)
    axis.axhline(step_limit_hz / 1e6, color="red", linestyle="--", label=f"limit {step_limit_hz / 1e6:g} MHz")
    axis.set_title(f"Step from code to code + 1, from the fitted model ({bench} bench)", fontsize=10)
    axis.set_xlabel("code")
    axis.set_ylabel("step (MHz)")
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    _save(pyplot, figure, path, run)


def plot_swing(swing, limits_v, path, run):
    pyplot, figure, axis = _figure()
    for index, name in enumerate(CORNERS):
        values = {code: value for row in SWING_ROWS for code, value in swing[row][name].items()}
        codes = sorted(values)
        axis.plot(codes, [values[code] for code in codes], color=f"C{index}", linewidth=0.8, label=name)
        for row, (_, marker, _) in SWING_ROWS.items():
            points = sorted(swing[row][name].items())
            axis.plot([code for code, _ in points], [value for _, value in points], marker, color=f"C{index}",
                      markersize=5)
    for value in sorted(set(limits_v.values())):
        rows = " and ".join(row for row in SWING_ROWS if limits_v[row] == value)
        axis.axhline(value, color="red", linestyle="--", label=f"limit {value:g} V ({rows})")
    benches = "; ".join(f"{shapes}: {row}, {bench} bench" for row, (bench, _, shapes) in SWING_ROWS.items())
    axis.set_title(f"Differential tank swing, peak: transistor runs with the core extracted\n({benches})",
                   fontsize=10)
    axis.set_xlabel("code")
    axis.set_ylabel("swing (V)")
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    _save(pyplot, figure, path, run)


def plot_startup(waveform, t90_ns, startup_limit_ns, path, run):
    pyplot, figure, axis = _figure()
    time_ns = (waveform.time_s - ENABLE_S) * 1e9
    axis.plot(time_ns, waveform.difference_v, color="C0", linewidth=0.4, antialiased=False,
              label="differential tank voltage")
    axis.axhline(waveform.level_v, color="C1", linestyle="--", label=f"90 % level, {waveform.level_v:.3f} V")
    axis.axvline(t90_ns, color="C3", linestyle="--", label=f"t90 {t90_ns:.2f} ns")
    axis.set_title(f"Start-up from enable at {STARTUP_CORNER}, code {STARTUP_CODE}, limit {startup_limit_ns:g} ns:\n"
                   "transistor run with the core extracted (startup bench)", fontsize=10)
    axis.set_xlabel("time from enable (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_xlim(time_ns[0], time_ns[-1])
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    _save(pyplot, figure, path, run)


def plot_core(pictures, path, run):
    """The cells side by side at one scale, in um from each cell's lower left corner."""
    from matplotlib import image

    pyplot, figure, axis = _figure()
    left, gap = 0.0, 20.0
    for picture in pictures:
        width = picture.box_um[2] - picture.box_um[0]
        height = picture.box_um[3] - picture.box_um[1]
        axis.imshow(image.imread(picture.png), extent=(left, left + width, 0, height), interpolation="antialiased")
        axis.text(left + width / 2, -8, f"{picture.cell}\n{width:.1f} x {height:.1f} um", ha="center", va="top",
                  fontsize=9)
        left += width + gap
    top = max(picture.box_um[3] - picture.box_um[1] for picture in pictures)
    axis.set_xlim(-gap / 2, left - gap / 2)
    axis.set_ylim(-40, top + 5)
    axis.set_aspect("equal")
    axis.set_axis_off()
    axis.set_title("Drawn core, Magic layout as written to GDS, at one scale", fontsize=10)
    _save(pyplot, figure, path, run)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lo6g.datasheet_plots", description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/lo6g"), help="sign-off run folder")
    parser.add_argument("--layout", type=Path, default=Path("build/layout"), help="folder of the core's GDS")
    parser.add_argument("--config", type=Path, default=Path("signoff/lo6g.toml"),
                        help="sign-off configuration of the run, for the corners and the limits")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet"))
    arguments = parser.parse_args(argv)

    run = arguments.run
    with tempfile.TemporaryDirectory() as scratch:
        try:
            if not run.is_dir():
                raise PlotError(f"no run folder {run}")
            corners, rows = read_config(arguments.config)
            step_limit_hz = limit(rows, "trim_step", "max") * 1e6
            swing_limits_v = {row: limit(rows, row, "min") for row in SWING_ROWS}
            startup_limit_ns = limit(rows, "startup", "max")
            bench, frequencies = read_frequencies(run, corners)
            # the step row's own source, whose Cp comes from the tank's peaks
            _, step_frequencies = read_frequencies(run, corners, "steps")
            swing = read_swing(run)
            t90_ns = read_figure(run, "startup", STARTUP_CORNER)
            waveform = read_waveform(run / "spec" / "startup" / STARTUP_CORNER / WAVEFORM)
            pictures = []
            for cell in CORE_CELLS:
                png = Path(scratch) / f"{cell}.png"
                pictures.append(Picture(cell, png, snapshot(arguments.layout / f"{cell}.gds", png)))
        except (PlotError, OSError) as error:
            print(f"lo6g.datasheet_plots: {error}", file=sys.stderr)
            return 1

        try:
            import matplotlib  # noqa: F401
        except ImportError:
            print("lo6g.datasheet_plots: matplotlib is not installed", file=sys.stderr)
            return 1
        out = arguments.out
        out.mkdir(parents=True, exist_ok=True)
        plot_frequency(frequencies, bench, out / "frequency.png", run)
        plot_step(step_frequencies, "steps", step_limit_hz, out / "step.png", run)
        plot_swing(swing, swing_limits_v, out / "swing.png", run)
        plot_startup(waveform, t90_ns, startup_limit_ns, out / "startup.png", run)
        plot_core(pictures, out / "core.png", run)

    if bench == "steps":
        print(f"{run} holds no model bench, so frequency comes from the steps bench")
    for name in ("frequency", "step", "swing", "startup", "core"):
        png = out / f"{name}.png"
        print(f"{png}: {png.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
