# ============================================================================
# test_pole2.py  two-section equation, recursion fit and section ratios
# ============================================================================
from fractions import Fraction

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import charge_shares, recursion
from kemscfilter import pole, pole2
from kemscfilter.waveform import MeasureError

DRAWN_POLES = (0.84375, 0.9765625)


def section_pole(alpha):
    return alpha / (1 + alpha)


def direct_f3db(a1, a2, fclk, points=4000):
    """First -3 dB point of |H| from DC, bracketed on a grid and solved by brentq."""
    def excess(w):
        z = np.exp(-1j * w)
        return abs((1 - a1 + a2) * z ** 2 / (1 - a1 * z + a2 * z ** 2)) ** 2 - 0.5

    grid = np.linspace(1e-9, np.pi, points)
    values = np.array([excess(w) for w in grid])
    below = np.flatnonzero(values < 0)[0]
    return fclk / (2 * np.pi) * brentq(excess, grid[below - 1], grid[below], xtol=1e-14)


# ----------------------------------------------------------------------------
# Equation
# ----------------------------------------------------------------------------

def test_coefficients_at_the_drawn_ratio():
    assert pole2.coefficients(Fraction(15)) == (Fraction(233, 128), Fraction(3375, 4096))
    assert pole2.coefficients(15.0) == (233 / 128, 3375 / 4096)
    assert np.sort(np.roots([1, -233 / 128, 3375 / 4096])) == pytest.approx(DRAWN_POLES, abs=1e-12)


@pytest.mark.parametrize("alpha_a, alpha_b", [(15, 15), (14, 16), (16, 14)])
def test_coefficients_are_those_of_the_state_matrix(alpha_a, alpha_b):
    k, q = section_pole(alpha_a), section_pole(alpha_b)
    matrix = np.array([[k * k, k * (1 - k)], [(1 - q) * k, q + (1 - q) * (1 - k)]])
    a1, a2 = pole2.section_coefficients(k, k, q)
    assert a1 == pytest.approx(np.trace(matrix), abs=1e-15)
    assert a2 == pytest.approx(np.linalg.det(matrix), abs=1e-15)
    if alpha_a == alpha_b:
        assert (a1, a2) == pytest.approx(pole2.coefficients(alpha_a), abs=1e-15)


def test_cutoff_at_one_megahertz():
    assert pole2.f3db2(15, 1e6) == pytest.approx(3704.7, abs=0.1)


@pytest.mark.parametrize("fclk", [0.25e6, 2e6])
def test_cutoff_tunes_with_the_clock(fclk):
    assert pole2.f3db2(15, fclk) == pytest.approx(pole2.f3db2(15, 1e6) * fclk / 1e6, rel=1e-12)


@pytest.mark.parametrize("a1, a2", [
    pole2.coefficients(15),
    pole2.coefficients(7.5),
    pole2.section_coefficients(14 / 15, 14 / 15, 16 / 17),
    (1.8, 0.9 ** 2 + 0.2 ** 2),
], ids=["drawn", "half-ratio", "unequal", "peaking"])
def test_cutoff_against_the_magnitude(a1, a2):
    assert pole2.recursion_f3db(a1, a2, 1e6) == pytest.approx(direct_f3db(a1, a2, 1e6), rel=1e-9)


def test_first_order_recursion_gives_the_single_pole_cutoff():
    cutoff = pole2.recursion_f3db(section_pole(15), 0.0, 1e6)
    assert cutoff == pytest.approx(pole.f3db(15, 1e6), rel=1e-12)


@pytest.mark.parametrize("alpha_a, alpha_b", [(15, 15), (14, 16), (16, 14)])
def test_dc_gain_is_one(alpha_a, alpha_b):
    k, q = section_pole(alpha_a), section_pole(alpha_b)
    a1, a2 = pole2.section_coefficients(k, k, q)
    assert abs(pole2.response(a1, a2, 0.0)) == pytest.approx(1, abs=1e-12)
    assert (1 - k) * (1 - q) * k / pole2.dc_gain(a1, a2) == pytest.approx(1, abs=1e-12)


@pytest.mark.parametrize("scale, move_pct", [(0.95, 4.89), (1.05, -4.45)])
def test_cutoff_move_for_a_ratio_error(scale, move_pct):
    # A smaller ratio gives a faster section and a higher cutoff.
    move = 100 * (pole2.f3db2(15 * scale, 1e6) / pole2.f3db2(15, 1e6) - 1)
    assert move == pytest.approx(move_pct, abs=0.005)


def test_stop_band_at_045_fs():
    attenuation = -20 * np.log10(abs(pole2.response(*pole2.coefficients(15), 0.45)))
    assert attenuation == pytest.approx(59.74, abs=0.005)


def test_cutoff_needs_positive_alpha():
    with pytest.raises(MeasureError, match="no low-pass"):
        pole2.f3db2(-16, 1e6)


def test_recursion_without_cutoff():
    with pytest.raises(MeasureError, match="no cutoff"):
        pole2.recursion_f3db(0.0, 0.0, 1e6)


def test_pole_at_one():
    with pytest.raises(MeasureError, match="z = 1"):
        pole2.recursion_f3db(1.5, 0.5, 1e6)


# ----------------------------------------------------------------------------
# Poles
# ----------------------------------------------------------------------------

def test_drawn_poles():
    assert pole2.poles(*pole2.coefficients(15)) == pytest.approx(DRAWN_POLES, abs=1e-12)


@pytest.mark.parametrize("a1, a2, message", [
    (1.8, 0.9 ** 2 + 0.2 ** 2, "complex"),
    (0.84375 + 1.01, 0.84375 * 1.01, "between 0 and 1"),
    (0.9765625 - 0.3, -0.3 * 0.9765625, "between 0 and 1"),
], ids=["complex", "diverging", "negative"])
def test_poles_refused(a1, a2, message):
    with pytest.raises(MeasureError, match=message):
        pole2.poles(a1, a2)


# ----------------------------------------------------------------------------
# Recursion fit
# ----------------------------------------------------------------------------

def two_section_samples(start, final, sections=((1, 15), (1, 15)), count=200):
    sampled = np.r_[np.full(3, start), np.full(count + 3, final)]
    return charge_shares(sampled, start, sections)[6:]


def test_charge_shares_follow_the_recursion():
    sampled = 0.4 + 0.1 * np.sin(0.3 * np.arange(300))
    shares = charge_shares(sampled, 0.3, ((1, 15), (1, 15)))
    assert shares == pytest.approx(recursion(sampled, 0.3, DRAWN_POLES), abs=1e-14)


@pytest.mark.parametrize("start, final", [(0.3, 0.5), (0.5, 0.3)])
def test_fit_of_a_two_section_step(start, final):
    a1, a2, settled = pole2.fit_recursion(two_section_samples(start, final))
    assert (a1, a2) == pytest.approx(pole2.coefficients(15), abs=1e-9)
    assert settled == pytest.approx(final, abs=1e-12)


def test_single_pole_staircase_is_refused():
    samples = 0.5 - 0.2 * section_pole(15) ** np.arange(200)
    samples += 3e-6 * np.random.default_rng(4).standard_normal(200)
    with pytest.raises(MeasureError, match="between 0 and 1"):
        pole2.fit_recursion(samples)


def test_flat_output_is_refused():
    with pytest.raises(MeasureError, match="single pole or none"):
        pole2.fit_recursion(np.full(150, 0.4))


def test_short_record_is_refused():
    with pytest.raises(MeasureError, match="at least 100"):
        pole2.fit_recursion(two_section_samples(0.3, 0.5, count=90))


# ----------------------------------------------------------------------------
# Section ratios
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("alpha_a, alpha_b", [(15, 15), (14, 16), (16, 14), (14.25, 15.75)])
def test_section_ratios(alpha_a, alpha_b):
    k, q = section_pole(alpha_a), section_pole(alpha_b)
    found = pole2.section_ratios(*pole2.section_coefficients(k, k, q))
    assert found == pytest.approx((alpha_a, alpha_b), rel=1e-9)


def test_second_root_of_the_cubic_is_not_taken():
    a1, a2 = pole2.coefficients(15)
    roots = np.roots([1, -1, 1 - a1, a2]).real
    admissible = [k for k in roots if 0 < k < 1 and 0 < a2 / k ** 2 < 1]
    assert len(admissible) == 2
    other = max(admissible)
    assert pole.alpha_from_pole(other) == pytest.approx(31.6, abs=0.1)
    assert pole.alpha_from_pole(a2 / other ** 2) == pytest.approx(7.13, abs=0.01)
    assert pole2.section_ratios(a1, a2) == pytest.approx((15, 15), rel=1e-9)


def test_recursion_without_sections():
    # A slow pole 1 % below the drawn one is out of reach of two sections.
    fast, slow = DRAWN_POLES[0], 0.99 * DRAWN_POLES[1]
    with pytest.raises(MeasureError, match="no two sections"):
        pole2.section_ratios(fast + slow, fast * slow)
