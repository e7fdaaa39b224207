"""The steps bench: f1 at every code from the coupled-tank fit to transistor runs of one corner."""

import argparse
import math
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lo6g import fit, tank
from lo6g.spice import SpiceError, quoted, run

BENCHES = Path(__file__).resolve().parents[2] / "benches"

# tail of lo_pair in units of 100 uA, a base leg and one leg on each of code[0] to code[5]
TAIL_UNIT_A = 100e-6
TAIL_BASE_UNITS = 22
TAIL_LEG_UNITS = (0.25, 0.5, 1, 2, 4, 8)

FIT_CODES = (0, 21, 42, 63)
# The bank is read through its feed's series inductance across the band, and the capacitance
# that the tank sees at each code is taken at that code's own frequency, since 1/C falls
# linearly with the square of the frequency through a series inductance. ngspice's "ac lin 2"
# gives one point, so the band is read at three.
BANK_BAND_HZ = (5.4e9, 6.0e9, 6.6e9)
BANK_HZ = 6e9
FOLD_ROUNDS = 3

# transient frequency reading
STEP_S = 0.8e-12
# At slow_cold code 63, where the swing settles slowest, the last 10 cycles of 7.5 ns read
# 0.11 MHz above the last 10 cycles of 8.5 ns, with the swing moving by 0.45 % over them.
STOP_S = 7.5e-9
# one longer run where the swing still moves at the end of the first, as at slow_hot code 63,
# where the bias takes about 10 ns to recover from the kick
LONGER_STOP_S = 13e-9
CYCLES = 10
SETTLE_LIMIT_PCT = 1.0


class StepsError(SpiceError):
    """A run or a reading that the bench can't use."""


def tail_current(code):
    """Itail(code) from the leg weights."""
    return TAIL_UNIT_A * (TAIL_BASE_UNITS + sum(units for bit, units in enumerate(TAIL_LEG_UNITS) if code >> bit & 1))


def conditions(header_text):
    """The supply and temperature that the header sets."""
    vdd = re.search(r"(?im)^\s*\.param\b.*?\bvdd\s*=\s*\{?\s*([-+0-9.eE]+)", header_text)
    temperature = re.search(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)\s*$", header_text)
    if not vdd or not temperature:
        raise StepsError(f"the header sets no {'.param vdd' if not vdd else '.temp'}")
    try:
        return float(vdd[1]), float(temperature[1])
    except ValueError:
        raise StepsError("the header's vdd or temperature is not a number") from None


def _body(header_text, netlist, deck, *parameters):
    return "\n".join([header_text.rstrip(), f".include {quoted(Path(netlist).resolve())}", *parameters,
                      tank.circuit(deck), *tank.header_parameters(header_text, parameters)])


# Bank

def bank_deck(header_text, netlist, deck, band=BANK_BAND_HZ):
    lines = [_body(header_text, netlist, deck), ".control", "set appendwrite", "set wr_singlescale"]
    for code in range(fit.CODES):
        lines += [f"alterparam code = {code}", "reset", f"ac lin {len(band)} {band[0]:.9g} {band[-1]:.9g}",
                  "let admittance = 1 / (v(gp) - v(gn))", "wrdata bank.dat admittance"]
    return "\n".join(lines + [".endc", ".end", ""])


def read_bank(path, band=BANK_BAND_HZ):
    """Differential capacitance of the bank at each code and frequency of the band, from rows of
    frequency and admittance, as an array of codes by frequencies."""
    path = Path(path)
    if not path.is_file():
        raise StepsError(f"no bank file {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    points = len(band)
    if len(rows) != points * fit.CODES:
        raise StepsError(f"{path} holds {len(rows)} rows, expected {points} for each of {fit.CODES} codes")
    try:
        table = np.array([[float(word) for word in row] for row in rows if len(row) == 3])
    except ValueError:
        raise StepsError(f"{path} holds a word that is not a number") from None
    if table.shape != (points * fit.CODES, 3) or not np.all(np.isfinite(table)):
        raise StepsError(f"{path} must hold frequency, real and imaginary admittance, finite, on every row")
    table = table.reshape(fit.CODES, points, 3)
    if not np.allclose(table[:, :, 0], band, rtol=1e-6):
        raise StepsError(f"{path} was not taken at {', '.join(f'{value:.6g}' for value in band)} Hz")
    capacitance = table[:, :, 2] / (2 * math.pi * table[:, :, 0])
    if np.any(capacitance <= 0):
        raise StepsError(f"{path} gives a bank that is not capacitive")
    return capacitance


def bank_seen(bank, frequencies, band=BANK_BAND_HZ):
    """The capacitance that the tank sees at each code at that code's frequency, from a line of 1/C
    against f^2 through the band's points."""
    squares = np.square(np.asarray(band, dtype=float))
    slope, offset = np.polyfit(squares, (1.0 / bank).T, 1)
    seen = 1.0 / (offset + slope * np.square(np.broadcast_to(frequencies, len(bank))))
    if np.any(seen <= 0) or not np.all(np.isfinite(seen)):
        raise StepsError("the bank's feed resonates within the band")
    return seen


def fit_seen(windings, bank, itail, runs, vdd, temperature, cp=None):
    """The coupled-tank fit with each code's bank taken at that code's own frequency."""
    cbank = bank_seen(bank, BANK_HZ)
    for _ in range(FOLD_ROUNDS):
        result = fit.fit(*windings, cbank, itail, runs, cp=cp)
        cbank = bank_seen(bank, result.model.frequencies(vdd, temperature))
    return fit.fit(*windings, cbank, itail, runs, cp=cp)


def bank_capacitance(header_text, netlist, folder, deck=BENCHES / "steps_bank.spice"):
    run(bank_deck(header_text, netlist, deck), folder, "bank", outputs=("bank.dat",))
    return read_bank(Path(folder) / "bank.dat")


# Transistor runs

def transient_deck(header_text, netlist, deck, code, stop=STOP_S):
    return "\n".join([
        _body(header_text, netlist, deck, f".param code={code}"),
        ".option method=trap",
        f".tran {STEP_S:.6g} {stop:.6g} 0 {STEP_S:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(dp) v(dn)",
        "reset",
        "run",
        "let difference = v(dp) - v(dn)",
        "wrdata tran.dat difference",
        ".endc",
        ".end",
        "",
    ])


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise StepsError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["time", "difference"]:
        raise StepsError(f"{path} does not start with the columns time and difference")
    if any(len(row) != 2 for row in lines[1:]):
        raise StepsError(f"{path} must hold two finite columns")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise StepsError(f"{path} holds a word that is not a number") from None
    if len(table) < 4 or not np.all(np.isfinite(table)):
        raise StepsError(f"{path} must hold two finite columns")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise StepsError(f"{path} has times that are not increasing")
    return table[:, 0], table[:, 1]


@dataclass
class Reading:
    frequency: float
    amplitude: float
    settle_pct: float
    start: float


def read_frequency(time, voltage, cycles=CYCLES):
    """Frequency over the last cycles (rising zero crossings), and how far the swing moved over them."""
    below = np.nonzero((voltage[:-1] < 0) & (voltage[1:] >= 0))[0]
    crossings = time[below] - voltage[below] * (time[below + 1] - time[below]) / (voltage[below + 1] - voltage[below])
    if len(crossings) < cycles + 1:
        raise StepsError(f"the run shows {max(len(crossings) - 1, 0)} cycles, fewer than the {cycles} to read")
    window = crossings[-cycles - 1:]
    swings = [np.ptp(voltage[(time >= start) & (time < stop)]) / 2 for start, stop in zip(window, window[1:])]
    settle_pct = 100 * abs(swings[-1] - swings[0]) / swings[-1]
    return Reading(cycles / (window[-1] - window[0]), float(swings[-1]), float(settle_pct), float(window[0]))


def oscillator(header_text, netlist, folder, code, deck=BENCHES / "steps_tran.spice"):
    for stop in (STOP_S, LONGER_STOP_S):
        run(transient_deck(header_text, netlist, deck, code, stop), folder, "tran", outputs=("tran.dat",))
        reading = read_frequency(*read_waveform(Path(folder) / "tran.dat"))
        if reading.settle_pct <= SETTLE_LIMIT_PCT:
            break
    if reading.settle_pct > SETTLE_LIMIT_PCT:
        raise StepsError(f"the swing at code {code} moved by {reading.settle_pct:.3g} % over the reading, "
                         f"more than {SETTLE_LIMIT_PCT:g} %")
    return reading


# Bench

class Clock:
    """CPU seconds of each simulation, from the children's usage around it."""

    def __init__(self, path):
        self.path, self.lines = Path(path), []

    def __call__(self, name, action, *arguments):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = action(*arguments)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.lines.append(f"{name} {seconds:.1f}")
        self.path.write_text("\n".join(self.lines) + "\n")
        return result


@dataclass
class Corner:
    """What every fit of one corner starts from: its header and conditions, the bank and the tank."""
    header_text: str
    vdd: float
    temperature: float
    folder: Path
    clock: Clock
    bank: np.ndarray
    peaks: dict
    itail: np.ndarray

    @property
    def windings(self):
        """Lp, Ls and km in H, H and 1."""
        return self.peaks["lp_nh"] * 1e-9, self.peaks["ls_nh"] * 1e-9, self.peaks["km"]


def corner(header, netlist, folder, tank_deck, xfmr, bank_deck, oscillator_deck):
    """Check the inputs, read the corner's conditions and run the bank's and the tank's AC sweeps."""
    for path in (header, netlist, tank_deck, xfmr, bank_deck, oscillator_deck):
        if not Path(path).is_file():
            raise StepsError(f"no file {path}")
    header_text = Path(header).read_text()
    vdd, temperature = conditions(header_text)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    clock = Clock(folder / "cpu_seconds.txt")

    bank = clock("bank", bank_capacitance, header_text, netlist, folder / "bank", bank_deck)
    peaks = clock("tank", tank.measure, header, netlist, tank_deck, folder / "tank", xfmr, folder / "xfmr")
    itail = np.array([tail_current(code) for code in range(fit.CODES)])
    return Corner(header_text, vdd, temperature, folder, clock, bank, peaks, itail)


def measure(header, netlist, folder, tank_deck, xfmr, bank_deck=BENCHES / "steps_bank.spice",
            oscillator_deck=BENCHES / "steps_tran.spice", codes=FIT_CODES):
    start = corner(header, netlist, folder, tank_deck, xfmr, bank_deck, oscillator_deck)
    vdd, temperature, folder = start.vdd, start.temperature, start.folder
    lp, ls, km = start.windings
    cp, _ = fit.primary_from_peaks(lp, ls, km, start.peaks["f1_ghz"] * 1e9, start.peaks["f2_ghz"] * 1e9)

    runs, settle = [], []
    for code in codes:
        reading = start.clock(f"code_{code:02d}", oscillator, start.header_text, netlist, folder / f"code_{code:02d}",
                              code, oscillator_deck)
        runs.append(fit.Run(code, reading.frequency, vdd, temperature))
        settle.append(reading.settle_pct)
    fit.write_runs(runs, folder / "runs.txt")

    result = fit_seen(start.windings, start.bank, start.itail, runs, vdd, temperature, cp=cp)
    result.model.write(folder / "model.txt")
    step = fit.steps(result.model.frequencies(vdd, temperature))

    return {
        "max_step_mhz": float(np.max(step)) / 1e6,
        "min_step_mhz": float(np.min(step)) / 1e6,
        "fit_residual_mhz": result.residual_max / 1e6,
        "lp_nh": lp * 1e9,
        "ls_nh": ls * 1e9,
        "km": km,
        "cp_ff": result.model.cp * 1e15,
        "cs0_ff": result.model.cs0 * 1e15,
        "ki_ff_per_ma": result.model.ki * 1e12,
        "settle_max_pct": max(settle),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lo6g.steps",
        description="Largest and smallest step of f1 between adjacent codes, from the coupled-tank model "
                    "fitted to transistor runs of one corner and fed by the bank's AC capacitance.")
    parser.add_argument("--header", required=True, help="models, .temp and .param vdd of the corner")
    parser.add_argument("--netlist", required=True, help="leaf cells")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--tank-deck", default=str(BENCHES / "tank.spice"), help="the tank circuit, for Cp")
    parser.add_argument("--bank-deck", default=str(BENCHES / "steps_bank.spice"), help="the bank circuit")
    parser.add_argument("--oscillator-deck", default=str(BENCHES / "steps_tran.spice"),
                        help="the oscillator circuit, with nodes dp dn and .param code")
    parser.add_argument("--xfmr", default="spice/lo_xfmr.spice", help="the transformer model")
    arguments = parser.parse_args(argv)

    try:
        figures = measure(arguments.header, arguments.netlist, arguments.dir, arguments.tank_deck, arguments.xfmr,
                          arguments.bank_deck, arguments.oscillator_deck)
    except (SpiceError, fit.FitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
