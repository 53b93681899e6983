# ============================================================================
# pole2.py  two-section recursion, its fit and cutoff
# ============================================================================
import numpy as np

from kemscfilter.pole import ALPHA_DRAWN
from kemscfilter.waveform import MeasureError

MIN_FIT_SAMPLES = 100
REAL_ROOT       = 1e-9     # largest imaginary part of a real root


# ----------------------------------------------------------------------------
# Coefficients
# ----------------------------------------------------------------------------

def section_coefficients(k, m, q):
    """a1, a2 of the state matrix [[k m, k(1-m)], [(1-q) m, q + (1-q)(1-m)]].

    k = C2A/(C2A + C1A), m = C2A/(C2A + C1B) and q = C2B/(C2B + C1B).
    """
    return k * m + q + (1 - q) * (1 - m), k * m * q


def coefficients(alpha):
    """a1, a2 of two identical sections of alpha = C2/C1."""
    return ((2 * alpha ** 2 + alpha + 1) / (alpha + 1) ** 2,
            alpha ** 3 / (alpha + 1) ** 3)


def dc_gain(a1, a2):
    gain = 1 - a1 + a2
    if gain == 0:
        raise MeasureError(f"a1 {a1:.9g} and a2 {a2:.9g} put a pole at z = 1, "
                           "so the recursion has no DC gain")
    return gain


def response(a1, a2, ratio):
    """H = (1 - a1 + a2) z^-2 / (1 - a1 z^-1 + a2 z^-2) at ratio cycles per sample."""
    z = np.exp(-2j * np.pi * np.asarray(ratio, dtype=float))
    return dc_gain(a1, a2) * z ** 2 / (1 - a1 * z + a2 * z ** 2)


# ----------------------------------------------------------------------------
# Cutoff
# ----------------------------------------------------------------------------

def recursion_f3db(a1, a2, fclk):
    """First frequency from DC at which |H|^2 falls to half its DC value.

    |1 - a1 z^-1 + a2 z^-2|^2 is a quadratic in cos w, so the -3 dB points
    are the roots of that quadratic set to twice its DC value. The root
    nearest cos w = 1 is the first one met from DC.
    """
    gain = dc_gain(a1, a2)
    terms = [4 * a2,
             -2 * a1 * (1 + a2),
             1 + a1 ** 2 + a2 ** 2 - 2 * a2 - 2 * gain ** 2]
    if not all(np.isfinite(terms)):
        raise MeasureError(f"a1 {a1:.9g} and a2 {a2:.9g} are not finite")
    roots = np.roots(terms) if any(terms[:2]) else np.array([])
    cosines = [root.real for root in roots
               if abs(root.imag) <= REAL_ROOT and -1 <= root.real < 1]
    if not cosines:
        raise MeasureError(f"the recursion of a1 {a1:.9g} and a2 {a2:.9g} stays within "
                           "3 dB of its DC gain up to fclk/2, so it has no cutoff")
    return fclk / (2 * np.pi) * np.arccos(max(cosines))


def f3db2(alpha, fclk):
    """Cutoff of two identical sections in cascade with alpha = C2/C1."""
    if not alpha > 0:
        raise MeasureError(f"alpha {alpha:.6g} gives no low-pass cutoff")
    return recursion_f3db(*coefficients(alpha), fclk)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def poles(a1, a2):
    """Poles of z^2 - a1 z + a2, each real and between 0 and 1.

    The state matrix of two charge shares has no negative element and
    positive off-diagonal elements, so its poles are real, and positive
    because its trace and determinant are. Complex or negative poles mean
    that the samples are not a two-section charge-sharing response, so
    they are refused.
    """
    discriminant = a1 ** 2 - 4 * a2
    if discriminant < 0:
        radius = np.sqrt(a2) if a2 > 0 else 0.0
        raise MeasureError(f"the fitted poles are complex (radius {radius:.6g}), "
                           "which two charge-sharing sections cannot give")
    root = np.sqrt(discriminant)
    slow, fast = (a1 + root) / 2, (a1 - root) / 2
    if not (0 < fast and slow < 1):
        raise MeasureError(f"the fitted poles {fast:.6g} and {slow:.6g} do not both lie "
                           "between 0 and 1, so the output does not settle")
    return fast, slow


def least_squares_recursion(samples):
    """Unchecked fit of v[n+1] = a1 v[n] - a2 v[n-1] + c, returning a1, a2 and c.

    The samples are taken about their mean first, because the three
    columns are nearly parallel once the output has settled.
    """
    centre = float(np.mean(samples))
    moved = samples - centre
    following, present, previous = moved[2:], moved[1:-1], moved[:-2]
    matrix = np.column_stack([present, previous, np.ones_like(present)])
    (a1, minus_a2, constant), _, rank, _ = np.linalg.lstsq(matrix, following, rcond=None)
    if rank < 3:
        raise MeasureError("the output samples fit a single pole or none, "
                           "so no second-order recursion can be fitted")
    a2 = -minus_a2
    return a1, a2, constant + centre * (1 - a1 + a2)


def fit_recursion(samples):
    """a1, a2 and the final value c / (1 - a1 + a2) of the output samples."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < MIN_FIT_SAMPLES:
        raise MeasureError(f"only {len(samples)} output samples for the recursion fit, "
                           f"at least {MIN_FIT_SAMPLES} are needed")
    a1, a2, constant = least_squares_recursion(samples)
    poles(a1, a2)
    return a1, a2, constant / dc_gain(a1, a2)


# ----------------------------------------------------------------------------
# Section ratios
# ----------------------------------------------------------------------------

def section_ratios(a1, a2, drawn=ALPHA_DRAWN):
    """alpha_a and alpha_b of two sections with C1A = C1B that give a1 and a2.

    With m = k, k solves k^3 - k^2 + (1 - a1) k + a2 = 0 and q = a2 / k^2.
    Near the drawn ratio the cubic has two roots with k and q both between
    0 and 1. One is the pair near the drawn ratio and the other a pair near
    31 and 7, so the pair whose larger ratio error against drawn is the
    smaller is taken.
    """
    candidates = []
    for root in np.roots([1, -1, 1 - a1, a2]):
        if abs(root.imag) > REAL_ROOT:
            continue
        k = root.real
        if not 0 < k < 1:
            continue
        q = a2 / k ** 2
        if 0 < q < 1:
            candidates.append((k / (1 - k), q / (1 - q)))
    if not candidates:
        raise MeasureError(f"no two sections with C1A = C1B give a1 {a1:.9g} and "
                           f"a2 {a2:.9g}, so the output is no two-section charge-sharing "
                           "response")

    def error(pair):
        return max(abs(np.log(alpha / drawn)) for alpha in pair)

    return min(candidates, key=error)
