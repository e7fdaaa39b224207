import math
from pathlib import Path

import numpy as np
import pytest

from lo6g import fit, steps
from lo6g.spice import SpiceError
from lo6g.steps import StepsError

CASES = Path(__file__).parent / "cases"
HEADER = (CASES / "header_typical.spice").read_text()
NO_CELLS = CASES / "no_cells.spice"


@pytest.mark.parametrize("code, milliamps", [(0, 2.2), (1, 2.225), (2, 2.25), (32, 3.0), (31, 2.975), (63, 3.775)])
def test_tail_current(code, milliamps):
    assert steps.tail_current(code) == pytest.approx(milliamps * 1e-3, rel=1e-12)


def test_conditions_from_header():
    assert steps.conditions("* corner\n.lib models.lib mos_ss\n.temp -40\n.param vdd=1.08\n") == (1.08, -40.0)
    assert steps.conditions(HEADER) == (1.2, 27.0)


@pytest.mark.parametrize("header, missing", [(".temp 27\n", ".param vdd"), (".param vdd=1.2\n", ".temp")])
def test_header_without_conditions(header, missing):
    with pytest.raises(StepsError, match=missing):
        steps.conditions(header)


# Frequency reading

def sine(frequency, amplitude, stop=8e-9, step=0.8e-12):
    time = np.arange(0, stop, step)
    return time, amplitude(time) * np.sin(2 * math.pi * frequency * time + 0.3)


def test_steady_sine():
    reading = steps.read_frequency(*sine(6.1e9, lambda time: 0.9 + 0 * time))
    assert reading.frequency == pytest.approx(6.1e9, rel=1e-6)
    assert reading.amplitude == pytest.approx(0.9, rel=1e-3)
    assert reading.settle_pct < 0.01
    assert reading.start == pytest.approx(8e-9 - steps.CYCLES / 6.1e9, abs=1 / 6.1e9)


def test_growing_sine():
    # The swing grows by 3 % every 20 cycles.
    reading = steps.read_frequency(*sine(5.5e9, lambda time: 0.9 * (1 + 0.03 * time / (20 / 5.5e9))))
    assert reading.frequency == pytest.approx(5.5e9, rel=1e-5)
    growth = 0.03 * (steps.CYCLES - 1) / 20
    assert reading.settle_pct == pytest.approx(100 * growth / (1 + 0.03 * 8e-9 * 5.5e9 / 20), rel=0.05)


def test_too_few_cycles():
    with pytest.raises(StepsError, match=f"fewer than the {steps.CYCLES} "):
        steps.read_frequency(*sine(1e9, lambda time: 1 + 0 * time, stop=10e-9))


def write_waveform(path, rows, header="time difference"):
    path.write_text(header + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    return path


def test_waveform_read(tmp_path):
    time, voltage = steps.read_waveform(write_waveform(tmp_path / "tran.dat", [("0", "0"), ("1e-12", "0.1"),
                                                                                ("2e-12", "0.2"), ("3e-12", "0.1")]))
    assert list(voltage) == [0, 0.1, 0.2, 0.1]


@pytest.mark.parametrize("rows, header, message", [
    ([("0", "0"), ("1e-12", "0.1"), ("2e-12", "0.x"), ("3e-12", "0")], "time difference", "not a number"),
    ([("0", "0"), ("2e-12", "0.1"), ("1e-12", "0.2"), ("3e-12", "0")], "time difference", "not increasing"),
    ([("0", "0"), ("1e-12", "0.1"), ("2e-12",), ("3e-12", "0")], "time difference", "two finite columns"),
    ([("0", "0"), ("1e-12", "0.1"), ("2e-12", "0.2"), ("3e-12", "0")], "time v(dp)", "columns time and difference"),
])
def test_garbled_waveform(tmp_path, rows, header, message):
    with pytest.raises(StepsError, match=message):
        steps.read_waveform(write_waveform(tmp_path / "tran.dat", rows, header))


def test_missing_waveform(tmp_path):
    with pytest.raises(StepsError, match="no waveform file"):
        steps.read_waveform(tmp_path / "tran.dat")


# Bank file

def write_bank(path, rows):
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def bank_rows(capacitance, band=steps.BANK_BAND_HZ, inductance=0.0):
    """Rows of the bank file for a bank of the given capacitance behind a series inductance."""
    rows = []
    for value in capacitance:
        for frequency in band:
            omega = 2 * math.pi * frequency
            rows.append((frequency, 1e-6, omega * value / (1 - omega ** 2 * inductance * value)))
    return rows


def test_bank_read(tmp_path):
    capacitance = 400e-15 + 4e-15 * np.arange(64)
    found = steps.read_bank(write_bank(tmp_path / "bank.dat", bank_rows(capacitance)))
    assert found.shape == (64, 3)
    assert found == pytest.approx(np.column_stack([capacitance] * 3), rel=1e-8)


def test_bank_seen_through_inductance(tmp_path):
    # 400 fF to 652 fF behind 40 pH, read at the band's ends, then seen at 6.2 GHz
    capacitance, inductance = 400e-15 + 4e-15 * np.arange(64), 40e-12
    bank = steps.read_bank(write_bank(tmp_path / "bank.dat", bank_rows(capacitance, inductance=inductance)))
    omega = 2 * math.pi * 6.2e9
    exact = capacitance / (1 - omega ** 2 * inductance * capacitance)
    assert steps.bank_seen(bank, 6.2e9) == pytest.approx(exact, rel=1e-9)
    assert steps.bank_seen(bank, np.full(64, 6.2e9)) == pytest.approx(exact, rel=1e-9)


def test_bank_seen_resonance(tmp_path):
    bank = steps.read_bank(write_bank(tmp_path / "bank.dat", bank_rows(np.full(64, 400e-15), inductance=0.5e-9)))
    with pytest.raises(StepsError, match="resonates"):
        steps.bank_seen(bank, 12e9)


@pytest.mark.parametrize("rows, message", [
    (bank_rows(400e-15 + 4e-15 * np.arange(63)), "holds 189 rows"),
    (bank_rows(400e-15 + 4e-15 * np.arange(64), band=(5e9, 6e9, 7e9)), "not taken at 5.4e"),
    (bank_rows(-4e-15 * np.arange(64)), "not capacitive"),
    ([row[:2] for row in bank_rows(400e-15 + 4e-15 * np.arange(64))], "every row"),
])
def test_garbled_bank(tmp_path, rows, message):
    with pytest.raises(StepsError, match=message):
        steps.read_bank(write_bank(tmp_path / "bank.dat", rows))


def test_missing_bank(tmp_path):
    with pytest.raises(StepsError, match="no bank file"):
        steps.read_bank(tmp_path / "bank.dat")


# ngspice runs on stand-ins

def test_bank_stand_in(tmp_path):
    found = steps.bank_capacitance(HEADER, NO_CELLS, tmp_path, CASES / "bank_stand_in.spice")
    expected = 100e-15 + 4e-15 * np.arange(64)
    assert found == pytest.approx(np.column_stack([expected] * 3), rel=1e-6)


@pytest.mark.parametrize("code", [0, 2])
def test_lc_ring(tmp_path, code):
    exact = 1 / (2 * math.pi * math.sqrt(1e-9 * (703.6e-15 + 100e-15 * code)))
    reading = steps.oscillator(HEADER, NO_CELLS, tmp_path, code, CASES / "lc_ring.spice")
    # The trapezoidal rule reads an LC low by (wh)^2/12, 0.45 MHz at 6 GHz and the 0.8 ps step.
    trapezoidal = exact * (1 - (2 * math.pi * exact * 0.8e-12) ** 2 / 12)
    assert reading.frequency == pytest.approx(trapezoidal, abs=0.02e6)
    assert reading.settle_pct < 0.1


def test_initial_condition_on_a_missing_node(tmp_path):
    deck = tmp_path / "lc_ring.spice"
    deck.write_text((CASES / "lc_ring.spice").read_text().replace(".end", ".ic v(xcore.xpair.tail)=0.58\n.end"))
    with pytest.raises(SpiceError, match="IC on non-existent node"):
        steps.oscillator(HEADER, NO_CELLS, tmp_path / "run", 0, deck)


def test_swing_not_settled(tmp_path):
    with pytest.raises(StepsError, match="moved by"):
        steps.oscillator(HEADER, NO_CELLS, tmp_path, 0, CASES / "lc_lossy.spice")


# Command line

def test_missing_header(tmp_path, capsys):
    code = steps.main(["--header", str(tmp_path / "none.spice"), "--netlist", str(NO_CELLS), "--dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code != 0 and out == ""
    assert "no file" in err and err.count("\n") == 1


def test_header_without_supply(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* no supply\n.temp 27\n")
    code = steps.main(["--header", str(header), "--netlist", str(NO_CELLS), "--dir", str(tmp_path / "run"),
                       "--xfmr", str(Path(__file__).parent.parent / "spice" / "lo_xfmr.spice")])
    out, err = capsys.readouterr()
    assert code != 0 and out == ""
    assert ".param vdd" in err


def test_swing_settled_only_in_the_longer_run(tmp_path):
    reading = steps.oscillator(HEADER, NO_CELLS, tmp_path, 0, CASES / "lc_slow_start.spice")
    assert reading.settle_pct <= steps.SETTLE_LIMIT_PCT
    assert reading.start > steps.STOP_S


def test_fit_seen_through_a_series_inductance():
    # an ideal coupled tank whose bank of 397 fF to 652 fF sits behind 40 pH of loop
    from lo6g.fit import Model, Run

    codes, loop = np.arange(64), 40e-12
    bank = 397e-15 + 4.05e-15 * codes
    itail = 100e-6 * (22 + codes / 4)
    truth = []
    for code in codes:
        frequency = 6e9
        for _ in range(50):
            seen = bank[code] / (1 - (2 * math.pi * frequency) ** 2 * loop * bank[code])
            model = Model(1.25e-9, 1.07e-9, 0.72, 141e-15, 60e-15, 3e-12, 0.0, 0.0, np.full(64, seen), itail,
                          (1.08, 1.32), (-40, 85))
            frequency = model.frequency(int(code), 1.2, 27.0)
        truth.append(frequency)
    truth = np.array(truth)
    read = np.array([[value / (1 - (2 * math.pi * f) ** 2 * loop * value) for f in steps.BANK_BAND_HZ] for value in bank])
    runs = [Run(int(code), truth[code], 1.2, 27.0) for code in (0, 21, 42, 63)]
    result = steps.fit_seen((1.25e-9, 1.07e-9, 0.72), read, itail, runs, 1.2, 27.0, cp=141e-15)
    assert np.max(np.abs(result.model.frequencies(1.2, 27.0) - truth)) < 0.2e6
    # the same bank taken at 6 GHz alone leaves 2.2 MHz between the fit codes
    plain = fit.fit(1.25e-9, 1.07e-9, 0.72, steps.bank_seen(read, 6e9), itail, runs, cp=141e-15)
    assert np.max(np.abs(plain.model.frequencies(1.2, 27.0) - truth)) > 2e6
