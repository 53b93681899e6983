# ============================================================================
# ratio_spread.py  alpha and f-3dB under drawn MIM unit spread
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from kemscfilter import pole
from kemscfilter.waveform import MeasureError, print_report

C1_UNITS   = 2
C2_UNITS   = 30
UNIT_SIGMA = 0.28     # %, per 10 x 10 um unit
DRAWS      = 80
WINDOW     = 5.0      # %, f-3dB against the equation
FCLK       = 1e6
FIGURES    = ("c1_ff", "cc_ff", "cx_ff")
PRINTED    = re.compile(r"^\s*(?P<name>[a-z_][a-z0-9_]*)\s*=\s*(?P<value>\S+)", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Core capacitances
# ----------------------------------------------------------------------------

def read_corecap(folder):
    """C1 unit, Cc and Cx in farads from the run.log of one corecap run."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path} ({error})") from None

    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match["name"].lower() in FIGURES:
            try:
                found[match["name"].lower()] = float(match["value"])
            except ValueError:
                raise MeasureError(f"{path}: {match['name']} = {match['value']!r} "
                                   "is no number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasureError(f"{path} prints no {', '.join(missing)}, so it is no corecap run")
    if not all(np.isfinite(value) for value in found.values()):
        raise MeasureError(f"{path} holds a capacitance that is not finite")
    if not found["c1_ff"] > 0:
        raise MeasureError(f"{path}: C1 of {found['c1_ff']:g} fF is not positive")
    if found["cc_ff"] < 0 or found["cx_ff"] < 0:
        raise MeasureError(f"{path}: a parasitic capacitance is negative")

    return {
        "unit":   1e-15 * found["c1_ff"] / C1_UNITS,
        "ctop":   1e-15 * found["cc_ff"],
        "x":      1e-15 * found["cx_ff"],
    }


# ----------------------------------------------------------------------------
# Ratio and cutoff
# ----------------------------------------------------------------------------

def alpha(c1_units, c2_units, ctop, x):
    """Effective ratio (C2 + Cx) / (C1 + Cc) of one set of unit values."""
    return (np.sum(c2_units) + x) / (np.sum(c1_units) + ctop)


def cutoff_error(value):
    """f-3dB of a ratio against the equation at the drawn ratio, in %."""
    return 100 * (pole.f3db(value, FCLK) / pole.f3db(pole.ALPHA_DRAWN, FCLK) - 1)


def analytic_sigma(unit, ctop, x, unit_sigma):
    """First-order relative sigma of alpha for a relative unit sigma."""
    c2_side = unit / (C2_UNITS * unit + x)
    c1_side = unit / (C1_UNITS * unit + ctop)
    return unit_sigma * np.sqrt(C2_UNITS * c2_side ** 2 + C1_UNITS * c1_side ** 2)


def worst(errors):
    """Index of the error farthest from zero."""
    errors = np.asarray(errors, dtype=float)
    if not len(errors):
        raise MeasureError("no draws to pick the worst from")
    return int(np.argmax(np.abs(errors)))


def draw(capacitances, unit_sigma, draws):
    """Alpha and f-3dB error of each draw, unit values at unit_sigma (relative).

    Draw k takes its 32 unit values from default_rng(k), k = 1 to draws, so a
    draw keeps its values when the count or the sigma changes.
    """
    if not unit_sigma >= 0:
        raise MeasureError(f"unit sigma {unit_sigma:g} is negative")
    if draws < 2:
        raise MeasureError(f"{draws} draws, at least 2 are needed")
    unit, ctop, x = capacitances["unit"], capacitances["ctop"], capacitances["x"]

    ratios = np.empty(draws)
    for index in range(draws):
        deviation = np.random.default_rng(index + 1).standard_normal(C1_UNITS + C2_UNITS)
        units = unit * (1 + unit_sigma * deviation)
        ratios[index] = alpha(units[:C1_UNITS], units[C1_UNITS:], ctop, x)
    errors = np.array([cutoff_error(value) for value in ratios])
    return ratios, errors


def spread(capacitances, unit_sigma_pct=UNIT_SIGMA, draws=DRAWS):
    unit, ctop, x = capacitances["unit"], capacitances["ctop"], capacitances["x"]
    nominal = alpha(np.full(C1_UNITS, unit), np.full(C2_UNITS, unit), ctop, x)
    ratios, errors = draw(capacitances, unit_sigma_pct / 100, draws)
    index = worst(errors)
    return {
        "nominal_alpha":     nominal,
        "nominal_error_pct": cutoff_error(nominal),
        "alpha_mean":        float(ratios.mean()),
        "alpha_sigma_pct":   100 * float(ratios.std(ddof=1) / ratios.mean()),
        "analytic_pct":      100 * analytic_sigma(unit, ctop, x, unit_sigma_pct / 100),
        "f3db_sigma_pct":    float(errors.std(ddof=1)),
        "worst_error_pct":   float(errors[index]),
        "worst_draw":        index + 1,
        "margin_pct":        WINDOW - abs(float(errors[index])),
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def report(folders, unit_sigma_pct, draws):
    yield (f"{draws} draws of {C1_UNITS} C1 and {C2_UNITS} C2 units at "
           f"{unit_sigma_pct:g} % sigma per unit, seed k for draw k")
    for folder in folders:
        capacitances = read_corecap(folder)
        figures = spread(capacitances, unit_sigma_pct, draws)
        yield (f"{Path(folder).name}: C1 unit {1e15 * capacitances['unit']:.2f} fF, "
               f"Cc {1e15 * capacitances['ctop']:.2f} fF, Cx {1e15 * capacitances['x']:.2f} fF "
               f"(corecap, {folder})")
        yield (f"  alpha nominal {figures['nominal_alpha']:.4f}, "
               f"f-3dB error {figures['nominal_error_pct']:+.3f} %")
        yield (f"  alpha mean {figures['alpha_mean']:.4f}, "
               f"sigma {figures['alpha_sigma_pct']:.4f} % "
               f"(first order {figures['analytic_pct']:.4f} %)")
        yield f"  f-3dB sigma {figures['f3db_sigma_pct']:.4f} %"
        yield (f"  worst draw {figures['worst_draw']}: f-3dB error "
               f"{figures['worst_error_pct']:+.3f} %, {figures['margin_pct']:.2f} % "
               f"inside the +-{WINDOW:g} % window")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kemscfilter.ratio_spread",
                                     description="Print alpha's and f-3dB's spread for "
                                                 "seeded draws of the MIM unit values.")
    parser.add_argument("folders", nargs="+", help="corecap run folders, one for each corner")
    parser.add_argument("--unit-sigma", type=float, default=UNIT_SIGMA,
                        help=f"sigma per unit in %% (default {UNIT_SIGMA})")
    parser.add_argument("--draws", type=int, default=DRAWS, help=f"default {DRAWS}")
    arguments = parser.parse_args(argv)
    return print_report(lambda: list(report(arguments.folders, arguments.unit_sigma,
                                            arguments.draws)))


if __name__ == "__main__":
    sys.exit(main())
