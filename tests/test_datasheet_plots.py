import sys

import numpy as np
import pytest

from lo6g import datasheet_plots as plots
from lo6g import fit
from lo6g.datasheet_plots import Corner, PlotError

CORNER = Corner(1.2, 27.0)
CODES = np.arange(fit.CODES)
MODEL = fit.Model(1.25e-9, 1.07e-9, 0.72, 141e-15, 60e-15, 3e-12, 0.0, 0.0, 397e-15 + 4.05e-15 * CODES,
                  100e-6 * (22 + CODES / 4))

VALUES_HEAD = "row,where,value,unit,netlist\n"
CONFIG = """include = "limits.toml"

[[spec]]
name = "amplitude_code_extremes"
min = 0.6
"""
LIMITS = "".join(f'[[corner]]\nname = "{name}"\nvdd = 1.2\ntemp = 27\n\n' for name in plots.CORNERS) + """
[[spec]]
name = "trim_step"
max = 25
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def swing_lines():
    return [f"{row},{corner} code={code},0.9,V,schematic" for row, codes in
            (("amplitude", (0, 63)), ("amplitude_code_extremes", (24, 52))) for corner in plots.CORNERS
            for code in codes]


def steps_run(tmp_path):
    """A run folder that the steps bench would leave, with a model and four runs at each corner."""
    run = tmp_path / "run"
    for corner in plots.CORNERS:
        folder = run / "spec" / "steps" / corner
        folder.mkdir(parents=True)
        MODEL.write(folder / "model.txt")
        fit.write_runs([fit.Run(code, MODEL.frequency(code)) for code in (0, 21, 42, 63)], folder / "runs.txt")
    return run


def model_run(run):
    """The model bench's files beside the steps bench's."""
    for corner in plots.CORNERS:
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        write(folder / "model.txt", f"# parameters at {corner}\n")
        with (folder / "model.txt").open("a") as stream:
            stream.write((run / "spec" / "steps" / corner / "model.txt").read_text())
        write(folder / "agreement.txt", "".join(f"{code} {MODEL.frequency(code) + 1e6:.9e} {MODEL.frequency(code):.9e}\n"
                                                for code in (4, 12, 20, 28, 35, 43, 51, 59)))
    return run


# Agreement of the model bench

def test_agreement_read(tmp_path):
    path = write(tmp_path / "agreement.txt", "# code transistor model\n4 6.4e9 6.401e9\n\n12 6.2e9 6.2e9\n")
    assert plots.read_agreement(path) == [(4, 6.4e9, 6.401e9), (12, 6.2e9, 6.2e9)]


def test_agreement_missing(tmp_path):
    with pytest.raises(PlotError, match="no agreement file"):
        plots.read_agreement(tmp_path / "agreement.txt")


@pytest.mark.parametrize("line, message", [("4 6.4e9", "2 words"), ("4 6.4e9 six", "not a number"),
                                           ("64 6.4e9 6.4e9", "outside 0 to 63"), ("4 nan 6.4e9", "not a positive")])
def test_agreement_garbled(tmp_path, line, message):
    path = write(tmp_path / "agreement.txt", f"0 6.5e9 6.5e9\n{line}\n")
    with pytest.raises(PlotError, match=message):
        plots.read_agreement(path)


# Start-up waveform

WAVEFORM = (" time         difference   level_trace \n"
            " 0.00000e+00  0.00000e+00  8.86196e-01 \n"
            " 1.00000e-11 -4.49870e-05  8.86196e-01 \n"
            " 2.00000e-11  3.00000e-04  8.86196e-01 \n")


def test_waveform_read(tmp_path):
    waveform = plots.read_waveform(write(tmp_path / "startup_waveform.txt", WAVEFORM))
    assert waveform.level_v == pytest.approx(0.886196)
    assert list(waveform.time_s) == pytest.approx([0, 1e-11, 2e-11])
    assert waveform.difference_v[2] == pytest.approx(3e-4)


def test_waveform_missing(tmp_path):
    with pytest.raises(PlotError, match="no waveform file"):
        plots.read_waveform(tmp_path / "startup_waveform.txt")


@pytest.mark.parametrize("old, new, message", [
    ("level_trace", "level", "does not begin with the columns"),
    ("-4.49870e-05", "-4.49870e-05x", "not a number"),
    ("-4.49870e-05", "", "2 words"),
    ("2.00000e-11", "1.00000e-11", "does not rise"),
    ("3.00000e-04  8.86196e-01", "3.00000e-04  8.9e-01", "not one positive value"),
])
def test_waveform_garbled(tmp_path, old, new, message):
    path = write(tmp_path / "startup_waveform.txt", WAVEFORM.replace(old, new, 1))
    with pytest.raises(PlotError, match=message):
        plots.read_waveform(path)


# values.csv

def test_swing_and_figure_read(tmp_path):
    write(tmp_path / "spec" / "values.csv", VALUES_HEAD + "\n".join(swing_lines() + ["startup,slow_cold,13.22015,ns,schematic"]) + "\n")
    swing = plots.read_swing(tmp_path)
    assert swing["amplitude_code_extremes"]["fast_hot"] == {24: 0.9, 52: 0.9}
    assert plots.read_figure(tmp_path, "startup", "slow_cold") == pytest.approx(13.22015)


def test_values_missing(tmp_path):
    with pytest.raises(PlotError, match="no file"):
        plots.read_swing(tmp_path)
    with pytest.raises(PlotError, match="no file"):
        plots.read_figure(tmp_path, "startup", "slow_cold")


def test_swing_corner_missing(tmp_path):
    lines = [line for line in swing_lines() if not line.startswith("amplitude,fast_hot")]
    write(tmp_path / "spec" / "values.csv", VALUES_HEAD + "\n".join(lines) + "\n")
    with pytest.raises(PlotError, match="no amplitude at fast_hot"):
        plots.read_swing(tmp_path)


@pytest.mark.parametrize("line, message", [("amplitude,slow_hot at code 0,0.9,V,schematic", "can't read the place"),
                                           ("amplitude,slow_hot code=0,n/a,V,schematic", "has no number")])
def test_swing_garbled(tmp_path, line, message):
    write(tmp_path / "spec" / "values.csv", VALUES_HEAD + "\n".join(swing_lines() + [line]) + "\n")
    with pytest.raises(PlotError, match=message):
        plots.read_swing(tmp_path)


@pytest.mark.parametrize("lines, message", [(["startup,slow_cold,n/a,ns,schematic"], "has no number"),
                                            ([], "0 values"),
                                            (["startup,slow_cold,13.2,ns,schematic"] * 2, "2 values")])
def test_figure_garbled_or_absent(tmp_path, lines, message):
    write(tmp_path / "spec" / "values.csv", VALUES_HEAD + "".join(line + "\n" for line in lines))
    with pytest.raises(PlotError, match=message):
        plots.read_figure(tmp_path, "startup", "slow_cold")


# Configuration

@pytest.mark.skipif(sys.version_info < (3, 11), reason="tomllib")
def test_config_read_with_its_include(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write(tmp_path / "limits.toml", LIMITS)
    corners, rows = plots.read_config(write(tmp_path / "config.toml", CONFIG))
    assert corners["slow_cold"] == CORNER
    assert plots.limit(rows, "trim_step", "max") == 25
    assert plots.limit(rows, "amplitude_code_extremes", "min") == 0.6
    with pytest.raises(PlotError, match="no min of the row amplitude"):
        plots.limit(rows, "amplitude", "min")


@pytest.mark.skipif(sys.version_info < (3, 11), reason="tomllib")
def test_config_missing_or_garbled(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(PlotError, match="no configuration"):
        plots.read_config(write(tmp_path / "config.toml", CONFIG))
    write(tmp_path / "limits.toml", LIMITS.replace("vdd = 1.2", "vdd = 1.2 V", 1))
    with pytest.raises(PlotError, match="can't be read"):
        plots.read_config(tmp_path / "config.toml")


# Frequencies: the model bench first, the steps bench until it exists

CORNERS = {name: CORNER for name in plots.CORNERS}


def test_frequencies_from_the_steps_bench(tmp_path):
    bench, found = plots.read_frequencies(steps_run(tmp_path), CORNERS)
    assert bench == "steps"
    assert found["fast_hot"].codes == [0, 21, 42, 63]
    assert found["fast_hot"].model_hz == pytest.approx(MODEL.frequencies(1.2, 27.0))


def test_frequencies_prefer_the_model_bench(tmp_path):
    bench, found = plots.read_frequencies(model_run(steps_run(tmp_path)), CORNERS)
    assert bench == "model"
    assert found["typical"].codes == [4, 12, 20, 28, 35, 43, 51, 59]
    assert found["typical"].transistor_hz[0] == pytest.approx(MODEL.frequency(4) + 1e6)


def test_model_bench_without_a_corner_fails(tmp_path):
    run = model_run(steps_run(tmp_path))
    (run / "spec" / "model" / "slow_hot" / "agreement.txt").unlink()
    with pytest.raises(PlotError, match="no agreement file"):
        plots.read_frequencies(run, CORNERS)


def test_runs_at_other_conditions_fail(tmp_path):
    with pytest.raises(PlotError, match="no run at 1.08 V"):
        plots.read_frequencies(steps_run(tmp_path), {**CORNERS, "slow_cold": Corner(1.08, 27.0)})


def test_garbled_model_fails(tmp_path):
    run = steps_run(tmp_path)
    path = run / "spec" / "steps" / "slow_hot" / "model.txt"
    path.write_text(path.read_text().replace("km ", "km seven ", 1))
    with pytest.raises(PlotError, match="line 3 can't be read"):
        plots.read_frequencies(run, CORNERS)


def test_missing_run_writes_nothing(tmp_path):
    assert plots.main(["--run", str(tmp_path / "absent"), "--out", str(tmp_path / "plots")]) == 1
    assert not (tmp_path / "plots").exists()
