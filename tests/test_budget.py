import math

import pytest

from lo6g.budget import BudgetError, bank, peak_ratio, peaks, secondary_for

LP, LS, KM, CP, CS = 1.25e-9, 1.07e-9, 0.72, 156e-15, 549e-15


def test_peak_ratio_at_x3():
    # (1 + X +- sqrt((1 + X)^2 - 4 (1 - km^2) X)) with X = 3: 4 +- sqrt(10.2208), ratio sqrt(7.19700 / 0.80300)
    assert peak_ratio(KM, 3.0) == pytest.approx(2.99376, abs=1e-5)


def test_peaks_known_answer():
    # Lp Cp = 1.95e-22 s^2, Ls Cs = 5.8743e-22 s^2, sum 7.8243e-22, 1 - km^2 = 0.4816
    # discriminant 3.9152980026e-43, root 6.25723421537e-22
    # w1^2 = 2 / 1.40816342154e-21, w2^2 = 2 / 1.5670578463e-22
    f1, f2 = peaks(LP, LS, KM, CP, CS)
    assert f1 == pytest.approx(5.998050834e9, rel=1e-9)
    assert f2 == pytest.approx(17.980075677e9, rel=1e-9)


def test_uncoupled_windings_resonate_alone():
    f1, f2 = peaks(LP, LS, 0.0, CP, CS)
    assert f1 == pytest.approx(1 / (2 * math.pi * math.sqrt(LS * CS)), rel=1e-12)
    assert f2 == pytest.approx(1 / (2 * math.pi * math.sqrt(LP * CP)), rel=1e-12)


def test_secondary_for_inverts_peaks():
    cs = secondary_for(LP, LS, KM, CP, 6e9)
    assert peaks(LP, LS, KM, CP, cs)[0] == pytest.approx(6e9, rel=1e-12)
    assert cs == pytest.approx(CS, rel=0.01)


def test_secondary_for_unreachable_target():
    with pytest.raises(BudgetError, match="primary alone"):
        secondary_for(LP, LS, KM, CP, 12e9)


def test_bank_steps_and_nearest_code():
    unit = 3.84e-15
    result = bank(LP, LS, KM, CP, CS - 32 * unit, unit)
    assert len(result.frequencies) == 64
    assert all(b < a for a, b in zip(result.frequencies, result.frequencies[1:]))
    assert result.largest_step == pytest.approx(result.frequencies[0] - result.frequencies[1], rel=1e-12)
    assert result.smallest_step == pytest.approx(result.frequencies[62] - result.frequencies[63], rel=1e-12)
    assert result.largest_step > result.smallest_step
    nearest = min(range(64), key=lambda code: abs(result.frequencies[code] - 6e9))
    assert result.nearest_code == nearest == 32


@pytest.mark.parametrize("values", [(LP, LS, 1.0, CP, CS), (LP, LS, KM, 0.0, CS), (-LP, LS, KM, CP, CS)])
def test_no_tank(values):
    with pytest.raises(BudgetError):
        peaks(*values)


def test_bank_needs_codes():
    with pytest.raises(BudgetError):
        bank(LP, LS, KM, CP, CS, 3.84e-15, codes=[5])
