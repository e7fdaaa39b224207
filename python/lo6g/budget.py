"""Resonances of the coupled two-winding tank and sizing of the trim bank."""

import math
from dataclasses import dataclass


class BudgetError(ValueError):
    """Values that give no physical tank, or a target the tank can't reach."""


def peaks(lp, ls, km, cp, cs):
    """f1 and f2 in Hz, the roots of (1 - km^2) Lp Cp Ls Cs w^4 - (Lp Cp + Ls Cs) w^2 + 1 = 0."""
    if min(lp, ls, cp, cs) <= 0 or not 0 <= km < 1:
        raise BudgetError(f"no tank with Lp {lp}, Ls {ls}, km {km}, Cp {cp}, Cs {cs}")
    primary, secondary = lp * cp, ls * cs
    total = primary + secondary
    root = math.sqrt(total * total - 4 * (1 - km * km) * primary * secondary)

    # Written as 2 / (total -+ root) so that the upper root keeps its digits when km is small.
    low = 2 / (total + root)
    high = 2 / (total - root) if total > root else math.inf
    return math.sqrt(low) / (2 * math.pi), math.sqrt(high) / (2 * math.pi)


def peak_ratio(km, ratio):
    """f2 / f1 for X = Ls Cs / (Lp Cp), which is all that the ratio depends on."""
    f1, f2 = peaks(1.0, 1.0, km, 1.0, ratio)
    return f2 / f1


def secondary_for(lp, ls, km, cp, f1):
    """The Cs that puts the lower peak at f1."""
    omega2 = (2 * math.pi * f1) ** 2
    primary = lp * cp
    if primary * omega2 >= 1:
        raise BudgetError(f"the primary alone resonates at {1 / (2 * math.pi * math.sqrt(primary)) / 1e9:.4g} GHz, "
                          f"below the target {f1 / 1e9:.4g} GHz, so no Cs puts f1 there")
    cs = (1 - primary * omega2) / (ls * omega2 * (1 - (1 - km * km) * primary * omega2))
    return cs


@dataclass
class Bank:
    codes: list
    frequencies: list
    largest_step: float
    smallest_step: float
    nearest_code: int

    @property
    def steps(self):
        return [abs(b - a) for a, b in zip(self.frequencies, self.frequencies[1:])]


def bank(lp, ls, km, cp, cs_fixed, unit, codes=range(64), target=6e9):
    """f1 at every code, with Cs = cs_fixed + code * unit, its largest and smallest step and the code nearest target."""
    codes = list(codes)
    if len(codes) < 2 or codes != sorted(set(codes)):
        raise BudgetError("the code range needs two or more codes in rising order")
    if unit <= 0:
        raise BudgetError(f"the unit step must be positive, not {unit}")
    frequencies = [peaks(lp, ls, km, cp, cs_fixed + code * unit)[0] for code in codes]
    steps = [abs(b - a) for a, b in zip(frequencies, frequencies[1:])]
    nearest = min(zip(codes, frequencies), key=lambda pair: abs(pair[1] - target))[0]
    return Bank(codes, frequencies, max(steps), min(steps), nearest)
