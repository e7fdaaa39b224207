"""Frequency model of lo6g: the coupled two-winding tank fitted to transistor runs.

The lower peak f1(Lp, Ls, km, Cp, Cs) of the tank carries the whole model, with

    Cs = Cs0 + kI Itail(code) + Cbank(code) + kv (vdd - 1.2 V) + kt (T - 27 C).

Lp, Ls and km come from the tank extraction, Cbank(code) from an AC run of the bank at every
code and Itail(code) from the tail's leg weights. Cs0 and kI are fitted to transistor
frequencies at three or more codes, kv only when the runs hold two supplies and kt only when
they hold two temperatures. Otherwise Cs0 also holds the supply and temperature terms of the
runs, and the model answers only at the runs' own supply and temperature.

The steps bench takes Cp from the tank's two AC peaks and fits Cs0 and kI. On the schematic at
the typical corner, a fit of Cp, Cs0 and kI to its transistor runs at ten codes from 0 to 63
put Cp at 236 fF and Cs0 at -37 fF, where the two peaks put Cp at 141 fF. The free Cp takes up
the pull of the swing (0.99 V at code 0, 0.91 V mid-band, 0.97 V at code 63), for which the
form has no term. With Cp from the peaks the form leaves up to 3.3 MHz at those runs, a bow
that follows the swing, which moves the steps by less than 0.4 MHz.

The model bench fits Cp as well, because its agreement with the transistors is judged at codes
between the fit's. On the extracted core at slow_cold, Cp from the peaks left 4.7 MHz at code 28
against 10-cycle readings of 7.5 ns kicked runs, and a fitted Cp of 274 fF with Cs0 at -77 fF
left 1.0 MHz. Cs0 is then an offset of the secondary, not a capacitor of its own, so the fit
requires only Cp and the whole secondary to be positive.

The peaks pin Cp through f1 f2 and f1^2 + f2^2, which give Lp Cp and Ls Cs as the roots of a
quadratic. The smaller root is taken as the primary, because the design puts the large
capacitor on the secondary (Ls Cs about three times Lp Cp). The AC run holds the pair with
its tail off, and Cs0 and kI take up the difference to the running pair.

Whether the runs determine the fit is judged at the transient's reading floor, through the
Jacobian's condition number, the uncertainty of Cp and Cs0 and that of the predicted f1. The
form's own error is judged by the residual, against the specification's limit on the model's
agreement with the transistors.
"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lo6g.budget import BudgetError, peaks

CODES = 64
VDD_REFERENCE = 1.2
TEMPERATURE_REFERENCE = 27.0

# refusal limits
FREQUENCY_FLOOR_HZ = 0.2e6
CONDITION_LIMIT = 1e4
RELATIVE_LIMIT = 0.05
PREDICTION_LIMIT_HZ = 1e6
RESIDUAL_LIMIT_HZ = 5e6

# parameter scales: fF, fF/mA, fF/V and fF/K
SCALES = {"cp": 1e-15, "cs0": 1e-15, "ki": 1e-12, "kv": 1e-15, "kt": 1e-15}
UNITS = {"cp": "F", "cs0": "F", "ki": "F/A", "kv": "F/V", "kt": "F/K"}


class FitError(ValueError):
    """Input that can't determine the fit, or a fit that the form can't carry."""


@dataclass(frozen=True)
class Run:
    code: int
    frequency: float
    vdd: float = VDD_REFERENCE
    temperature: float = TEMPERATURE_REFERENCE


@dataclass
class Model:
    lp: float
    ls: float
    km: float
    cp: float
    cs0: float
    ki: float
    kv: float
    kt: float
    cbank: np.ndarray
    itail: np.ndarray
    vdd_range: tuple = (VDD_REFERENCE, VDD_REFERENCE)
    temperature_range: tuple = (TEMPERATURE_REFERENCE, TEMPERATURE_REFERENCE)
    fitted: tuple = ("cp", "cs0", "ki", "kv", "kt")
    # the supply and temperature of the corner that the model stands for, where not the range's first
    conditions: tuple = None

    def secondary(self, code, vdd, temperature):
        self._check_conditions(vdd, temperature)
        return (self.cs0 + self.ki * self.itail[code] + self.cbank[code]
                + self.kv * (vdd - VDD_REFERENCE) + self.kt * (temperature - TEMPERATURE_REFERENCE))

    def frequency(self, code, vdd=None, temperature=None):
        own_vdd, own_temperature = self.conditions or (self.vdd_range[0], self.temperature_range[0])
        vdd = own_vdd if vdd is None else vdd
        temperature = own_temperature if temperature is None else temperature
        try:
            return peaks(self.lp, self.ls, self.km, self.cp, self.secondary(code, vdd, temperature))[0]
        except BudgetError as error:
            raise FitError(f"no tank at code {code}: {error}") from None

    def frequencies(self, vdd=None, temperature=None):
        return np.array([self.frequency(code, vdd, temperature) for code in range(CODES)])

    def _check_conditions(self, vdd, temperature):
        # A term that was not fitted is folded into Cs0 at the runs' conditions.
        if "kv" not in self.fitted and not math.isclose(vdd, self.vdd_range[0], abs_tol=1e-6):
            raise FitError(f"the model was fitted at {self.vdd_range[0]:g} V alone, not at {vdd:g} V")
        if "kt" not in self.fitted and not math.isclose(temperature, self.temperature_range[0], abs_tol=1e-6):
            raise FitError(f"the model was fitted at {self.temperature_range[0]:g} C alone, not at {temperature:g} C")

    def write(self, path, comment=None):
        """The parameters as plain text, one name and value a line, in SI units, after an optional comment line."""
        lines = [f"# {comment}"] if comment else []
        lines += [f"lp_h {self.lp:.9e}", f"ls_h {self.ls:.9e}", f"km {self.km:.9e}", f"cp_f {self.cp:.9e}",
                 f"cs0_f {self.cs0:.9e}", f"ki_f_per_a {self.ki:.9e}", f"kv_f_per_v {self.kv:.9e}",
                 f"kt_f_per_k {self.kt:.9e}", f"vdd_v {self.vdd_range[0]:.6g} {self.vdd_range[1]:.6g}",
                 f"temperature_c {self.temperature_range[0]:.6g} {self.temperature_range[1]:.6g}",
                 f"fitted {' '.join(self.fitted)}"]
        if self.conditions:
            lines.append(f"conditions {self.conditions[0]:.6g} {self.conditions[1]:.6g}")
        lines += [f"cbank_f {code} {value:.9e}" for code, value in enumerate(self.cbank)]
        lines += [f"itail_a {code} {value:.9e}" for code, value in enumerate(self.itail)]
        Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FitError(f"no parameter file {path}")
        scalars, lists, ranges, fitted = {}, {"cbank_f": {}, "itail_a": {}}, {}, None
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            try:
                if words[0] in lists and len(words) == 3:
                    lists[words[0]][int(words[1])] = float(words[2])
                elif words[0] in ("vdd_v", "temperature_c", "conditions") and len(words) == 3:
                    ranges[words[0]] = (float(words[1]), float(words[2]))
                elif words[0] == "fitted":
                    fitted = tuple(words[1:])
                elif len(words) == 2:
                    scalars[words[0]] = float(words[1])
                else:
                    raise ValueError(line)
            except ValueError:
                raise FitError(f"{path} line {number} can't be read: {line.strip()}") from None
        names = ["lp_h", "ls_h", "km", "cp_f", "cs0_f", "ki_f_per_a", "kv_f_per_v", "kt_f_per_k"]
        missing = [name for name in names if name not in scalars] + sorted({"vdd_v", "temperature_c"} - ranges.keys())
        if missing or fitted is None:
            raise FitError(f"{path} lacks {missing[0] if missing else 'fitted'}")
        for name, values in lists.items():
            if sorted(values) != list(range(CODES)):
                raise FitError(f"{path} holds {name} for {len(values)} codes, not for codes 0 to {CODES - 1}")
        values = [scalars[name] for name in names]
        if not all(map(math.isfinite, values + [value for table in lists.values() for value in table.values()])):
            raise FitError(f"{path} holds a value that is not finite")
        return cls(*values, np.array([lists["cbank_f"][code] for code in range(CODES)]),
                   np.array([lists["itail_a"][code] for code in range(CODES)]),
                   ranges["vdd_v"], ranges["temperature_c"], fitted, ranges.get("conditions"))


@dataclass
class Fit:
    model: Model
    runs: list
    residuals: np.ndarray
    uncertainty: dict
    condition: float
    correlation: np.ndarray = field(repr=False)

    @property
    def residual_max(self):
        return float(np.max(np.abs(self.residuals)))


def primary_from_peaks(lp, ls, km, f1, f2):
    """Cp and Cs of the ideal coupled tank whose two peaks are f1 and f2."""
    if not 0 < f1 < f2 or not math.isfinite(f2):
        raise FitError(f"peaks at {f1:.6g} and {f2:.6g} Hz give no tank")
    w1, w2 = (2 * math.pi * f1) ** 2, (2 * math.pi * f2) ** 2
    product = 1 / ((1 - km * km) * w1 * w2)
    total = (w1 + w2) * (1 - km * km) * product
    discriminant = total * total - 4 * product
    if discriminant <= 0:
        raise FitError(f"a peak ratio of {f2 / f1:.4g} is below what km {km:.4g} allows")
    root = math.sqrt(discriminant)
    primary, secondary = (total - root) / 2, (total + root) / 2
    if secondary < 1.5 * primary:
        raise FitError(f"the peaks give Ls Cs only {secondary / primary:.3g} times Lp Cp, too near to tell the windings apart")
    return primary / lp, secondary / ls


def _unknowns(runs, cp):
    names = ["cs0", "ki"] if cp is not None else ["cp", "cs0", "ki"]
    if len({run.vdd for run in runs}) > 1:
        names.append("kv")
    if len({run.temperature for run in runs}) > 1:
        names.append("kt")
    return names


def _check_input(cbank, itail, runs):
    for name, values in (("Cbank", cbank), ("Itail", itail)):
        if values.shape != (CODES,) or not np.all(np.isfinite(values)):
            raise FitError(f"{name} must hold one finite value for each of the {CODES} codes")
    for run in runs:
        if not 0 <= run.code < CODES or int(run.code) != run.code:
            raise FitError(f"code {run.code} is outside 0 to {CODES - 1}")
        if not (math.isfinite(run.frequency) and run.frequency > 0):
            raise FitError(f"code {run.code} has the frequency {run.frequency}, not a positive number")


def _check_determined(runs, names, itail):
    if len(runs) < len(names):
        raise FitError(f"{len(runs)} runs can't determine {len(names)} unknowns ({', '.join(names)})")
    if len({float(itail[run.code]) for run in runs}) < 2:
        raise FitError("every run's code has the same Itail, so kI can't be told from Cs0")

    # Cbank enters with a fixed coefficient, so only the constant and the supply and
    # temperature terms can stand in for the tail.
    columns = {"cs0": [1.0] * len(runs), "ki": [itail[run.code] / 1e-3 for run in runs],
               "kv": [run.vdd - VDD_REFERENCE for run in runs],
               "kt": [(run.temperature - TEMPERATURE_REFERENCE) / 100 for run in runs]}
    linear = [name for name in names if name != "cp"]
    matrix = np.array([columns[name] for name in linear]).T
    if np.linalg.matrix_rank(matrix, tol=1e-9) < len(linear):
        raise FitError(f"the runs' codes, supplies and temperatures can't separate {', '.join(linear)}")


class _Problem:
    def __init__(self, lp, ls, km, cbank, itail, runs, names, cp):
        self.lp, self.ls, self.km, self.cbank, self.itail = lp, ls, km, cbank, itail
        self.runs, self.names, self.cp = runs, names, cp
        self.measured = np.array([run.frequency for run in runs])

    def model(self, scaled):
        values = {"cp": self.cp, "kv": 0.0, "kt": 0.0}
        values.update({name: value * SCALES[name] for name, value in zip(self.names, scaled)})
        vdds = [run.vdd for run in self.runs]
        temperatures = [run.temperature for run in self.runs]
        return Model(self.lp, self.ls, self.km, values["cp"], values["cs0"], values["ki"], values["kv"],
                     values["kt"], self.cbank, self.itail, (min(vdds), max(vdds)),
                     (min(temperatures), max(temperatures)), tuple(self.names))

    def predicted(self, scaled):
        model = self.model(scaled)
        return np.array([model.frequency(run.code, run.vdd, run.temperature) for run in self.runs])

    def residuals(self, scaled):
        """Model less measurement, in MHz."""
        return (self.predicted(scaled) - self.measured) / 1e6

    def jacobian(self, scaled):
        columns = []
        for index in range(len(scaled)):
            step = np.zeros(len(scaled))
            step[index] = 1e-3 * max(1.0, abs(scaled[index]))
            columns.append((self.residuals(scaled + step) - self.residuals(scaled - step)) / (2 * step[index]))
        return np.array(columns).T

    def linear_start(self, cp):
        """Cs from each run's frequency for one Cp, then the linear terms by least squares."""
        secondary = []
        for run in self.runs:
            omega2 = (2 * math.pi * run.frequency) ** 2
            primary = self.lp * cp
            if primary * omega2 >= 1:
                return None
            secondary.append((1 - primary * omega2) / (self.ls * omega2 * (1 - (1 - self.km ** 2) * primary * omega2)))
        target = (np.array(secondary) - self.cbank[[run.code for run in self.runs]]) / 1e-15
        linear = [name for name in self.names if name != "cp"]
        columns = {"cs0": [1.0] * len(self.runs), "ki": [self.itail[run.code] / 1e-3 for run in self.runs],
                   "kv": [run.vdd - VDD_REFERENCE for run in self.runs],
                   "kt": [run.temperature - TEMPERATURE_REFERENCE for run in self.runs]}
        matrix = np.array([columns[name] for name in linear]).T
        solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
        values = dict(zip(linear, solution), cp=cp / SCALES["cp"])
        return np.array([values[name] for name in self.names])

    def start(self):
        if "cp" not in self.names:
            return self.linear_start(self.cp)
        fastest = max(run.frequency for run in self.runs)
        ceiling = 1 / (self.lp * (2 * math.pi * fastest) ** 2)
        best, best_cost = None, math.inf
        for cp in np.geomspace(ceiling * 1e-3, ceiling * 0.999, 200):
            start = self.linear_start(cp)
            if start is None:
                continue
            try:
                cost = float(np.sum(self.residuals(start) ** 2))
            except FitError:
                continue
            if cost < best_cost:
                best, best_cost = start, cost
        if best is None:
            raise FitError("no primary capacitance gives a tank at the runs' frequencies")
        return best


def fit(lp, ls, km, cbank, itail, runs, cp=None, residual_limit=RESIDUAL_LIMIT_HZ):
    """Fit Cs0 and kI (and Cp, kv and kt where not given and the runs allow) by Levenberg-Marquardt."""
    cbank, itail, runs = np.asarray(cbank, dtype=float), np.asarray(itail, dtype=float), list(runs)
    _check_input(cbank, itail, runs)
    names = _unknowns(runs, cp)
    _check_determined(runs, names, itail)
    problem = _Problem(lp, ls, km, cbank, itail, runs, names, cp)

    scaled = problem.start()
    damping = 1e-3
    cost = float(np.sum(problem.residuals(scaled) ** 2))
    for _ in range(50):
        residuals, jacobian = problem.residuals(scaled), problem.jacobian(scaled)
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residuals
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
        try:
            trial_cost = float(np.sum(problem.residuals(scaled + step) ** 2))
        except FitError:
            trial_cost = math.inf
        if trial_cost < cost:
            scaled, cost, damping = scaled + step, trial_cost, damping / 10
            if np.max(np.abs(step)) < 1e-7:
                break
        else:
            damping *= 10
            if damping > 1e8:
                break

    residuals = problem.residuals(scaled) * 1e6
    model = problem.model(scaled)
    jacobian = problem.jacobian(scaled)
    normalised = jacobian / np.linalg.norm(jacobian, axis=0)
    condition = float(np.linalg.cond(normalised))
    if not math.isfinite(condition) or condition > CONDITION_LIMIT:
        raise FitError(f"the fit is undetermined: its Jacobian has a condition number of {condition:.3g}")

    # Whether the runs determine the parameters is judged at the transient's reading floor,
    # and the form's own error by the residual below.
    covariance = (FREQUENCY_FLOOR_HZ / 1e6) ** 2 * np.linalg.inv(jacobian.T @ jacobian)
    deviation = np.sqrt(np.diag(covariance))
    correlation = covariance / np.outer(deviation, deviation)
    uncertainty = {name: deviation[index] * SCALES[name] for index, name in enumerate(names)}
    # Cs0 is an offset of the secondary, which Cbank and the tail make up, so only Cp and the whole
    # secondary must be capacitances, and Cs0 is judged against the secondary at mid-code.
    secondaries = [model.secondary(code, *condition) for code in range(CODES)
                   for condition in [(vdd, temperature) for vdd in model.vdd_range
                                     for temperature in model.temperature_range]]
    if model.cp <= 0:
        raise FitError(f"the fit puts cp at {model.cp / 1e-15:.4g} fF, which is no capacitance")
    if min(secondaries) <= 0:
        raise FitError(f"the fit puts the secondary at {min(secondaries) / 1e-15:.4g} fF, which is no capacitance")
    scales = {"cp": model.cp, "cs0": model.secondary(CODES // 2, model.vdd_range[0], model.temperature_range[0])}
    for name, scale in scales.items():
        if name in names and uncertainty[name] > RELATIVE_LIMIT * scale:
            raise FitError(f"the fit is undetermined: {name} is {getattr(model, name) / 1e-15:.4g} fF "
                           f"+- {uncertainty[name] / 1e-15:.3g} fF")
    spread = _prediction_spread(problem, scaled, covariance)
    if spread > PREDICTION_LIMIT_HZ:
        raise FitError(f"the fit is undetermined: its prediction is uncertain by {spread / 1e6:.3g} MHz")

    worst = int(np.argmax(np.abs(residuals)))
    if abs(residuals[worst]) > residual_limit:
        raise FitError(f"the form leaves {residuals[worst] / 1e6:.3g} MHz at code {runs[worst].code}, "
                       f"more than {residual_limit / 1e6:g} MHz")
    return Fit(model, runs, residuals, uncertainty, condition, correlation)


def _prediction_spread(problem, scaled, covariance):
    """The largest 1-sigma uncertainty of f1 over every code at the corners of the runs' conditions."""
    base = problem.model(scaled)
    conditions = [(vdd, temperature) for vdd in base.vdd_range for temperature in base.temperature_range]
    rows = []
    for index in range(len(scaled)):
        step = np.zeros(len(scaled))
        step[index] = 1e-3 * max(1.0, abs(scaled[index]))
        high, low = problem.model(scaled + step), problem.model(scaled - step)
        rows.append(np.concatenate([(high.frequencies(*condition) - low.frequencies(*condition)) / (2 * step[index])
                                    for condition in conditions]) / 1e6)
    sensitivity = np.array(rows).T
    variance = np.einsum("ij,jk,ik->i", sensitivity, covariance, sensitivity)
    return float(np.sqrt(np.max(variance))) * 1e6


def steps(frequencies):
    """f(code) - f(code + 1) for codes 0 to 62, positive where the frequency falls as the code rises."""
    frequencies = np.asarray(frequencies, dtype=float)
    return frequencies[:-1] - frequencies[1:]


def read_runs(path):
    """Transistor runs from a text file, one 'code vdd temperature frequency_hz' a line."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no run file {path}")
    runs = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 4:
            raise FitError(f"{path} line {number} has {len(words)} words, expected code, vdd, temperature and frequency")
        try:
            code, vdd, temperature, frequency = int(words[0]), float(words[1]), float(words[2]), float(words[3])
        except ValueError:
            raise FitError(f"{path} line {number} holds a word that is not a number") from None
        if not all(map(math.isfinite, (vdd, temperature, frequency))):
            raise FitError(f"{path} line {number} holds a value that is not finite")
        runs.append(Run(code, frequency, vdd, temperature))
    if not runs:
        raise FitError(f"{path} holds no runs")
    return runs


def write_runs(runs, path):
    Path(path).write_text("".join(f"{run.code} {run.vdd:.6g} {run.temperature:.6g} {run.frequency:.9e}\n"
                                  for run in runs))
