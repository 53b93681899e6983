# ============================================================================
# test_ratio_spread.py  alpha and f-3dB under MIM unit spread
# ============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kemscfilter import pole, ratio_spread
from kemscfilter.waveform import MeasureError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases"
NO_PARASITICS = {"unit": 200e-15, "ctop": 0.0, "x": 0.0}
EXTRACTED     = {"unit": 206.045e-15, "ctop": 9.374e-15, "x": 78.816e-15}


def corecap_folder(tmp_path, text, name="tt"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "run.log").write_text(text)
    return folder


def corecap_log(c1_ff=412.09, cc_ff=9.37374, cx_ff=78.8159):
    return ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "qa                  =   -6.68163e-14 from=  9.00000e-08 to=  3.00000e-07\n"
            f"c1_ff               =  {c1_ff:.5e}\n"
            f"cc_ff               =  {cc_ff:.5e}\n"
            f"cx_ff               =  {cx_ff:.5e}\n"
            "alpha_core          =  1.48534e+01\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_zero_spread_gives_the_drawn_ratio():
    figures = ratio_spread.spread(NO_PARASITICS, unit_sigma_pct=0.0)
    assert figures["nominal_alpha"] == 15.0
    assert figures["alpha_mean"] == 15.0
    assert figures["alpha_sigma_pct"] == 0.0
    assert figures["nominal_error_pct"] == 0.0


def test_parasitics_enter_both_sides():
    figures = ratio_spread.spread(EXTRACTED, unit_sigma_pct=0.0)
    expected = (30 * 206.045 + 78.816) / (2 * 206.045 + 9.374)
    assert figures["nominal_alpha"] == pytest.approx(expected, rel=1e-12)
    cutoff = pole.f3db(expected, 1e6) / pole.f3db(15, 1e6) - 1
    assert figures["nominal_error_pct"] == pytest.approx(100 * cutoff, rel=1e-9)


def test_large_spread_matches_first_order():
    # 4,000 draws hold the sample sigma within about 1 % of the true one.
    figures = ratio_spread.spread(EXTRACTED, unit_sigma_pct=2.0, draws=4000)
    assert figures["alpha_sigma_pct"] == pytest.approx(figures["analytic_pct"], rel=0.04)


def test_first_order_without_parasitics():
    figures = ratio_spread.spread(NO_PARASITICS, unit_sigma_pct=2.0, draws=2)
    assert figures["analytic_pct"] == pytest.approx(2.0 * np.sqrt(1 / 2 + 1 / 30), rel=1e-12)


def test_spread_at_the_plan_budget():
    figures = ratio_spread.spread(EXTRACTED, unit_sigma_pct=0.28)
    assert figures["analytic_pct"] == pytest.approx(0.20, abs=0.005)
    assert figures["f3db_sigma_pct"] == pytest.approx(figures["alpha_sigma_pct"], rel=0.05)


def test_doubled_unit_sigma_doubles_alpha_sigma():
    single = ratio_spread.spread(EXTRACTED, unit_sigma_pct=0.28)
    double = ratio_spread.spread(EXTRACTED, unit_sigma_pct=0.56)
    assert double["alpha_sigma_pct"] == pytest.approx(2 * single["alpha_sigma_pct"], rel=0.01)
    assert double["f3db_sigma_pct"] == pytest.approx(2 * single["f3db_sigma_pct"], rel=0.01)
    assert double["worst_draw"] == single["worst_draw"]


def test_draws_are_seeded():
    first = ratio_spread.draw(EXTRACTED, 0.0028, 80)
    second = ratio_spread.draw(EXTRACTED, 0.0028, 80)
    assert np.array_equal(first[0], second[0])
    shorter = ratio_spread.draw(EXTRACTED, 0.0028, 40)
    assert np.array_equal(first[0][:40], shorter[0])


# ----------------------------------------------------------------------------
# Worst draw
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("errors, index", [
    ([1.0, -3.0, 2.0], 1),
    ([-1.0, 2.0, 3.5], 2),
    ([4.0, -3.0], 0),
    ([-3.0, 4.0], 1),
])
def test_worst_in_both_orders(errors, index):
    assert ratio_spread.worst(errors) == index


def test_worst_of_nothing():
    with pytest.raises(MeasureError, match="no draws"):
        ratio_spread.worst([])


def test_worst_draw_is_reported_with_its_sign():
    figures = ratio_spread.spread(EXTRACTED, unit_sigma_pct=0.28)
    ratios, errors = ratio_spread.draw(EXTRACTED, 0.0028, 80)
    farthest = errors[np.argmax(np.abs(errors))]
    assert figures["worst_error_pct"] == farthest
    assert figures["margin_pct"] == pytest.approx(5.0 - abs(farthest))


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def test_reads_a_corecap_log(tmp_path):
    capacitances = ratio_spread.read_corecap(corecap_folder(tmp_path, corecap_log()))
    assert capacitances["unit"] == pytest.approx(206.045e-15, rel=1e-6)
    assert capacitances["ctop"] == pytest.approx(9.37374e-15, rel=1e-6)
    assert capacitances["x"] == pytest.approx(78.8159e-15, rel=1e-6)


def test_missing_run_log(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        ratio_spread.read_corecap(tmp_path)


def test_log_without_figures(tmp_path):
    folder = corecap_folder(tmp_path, corecap_log().replace("cx_ff", "cy_ff"))
    with pytest.raises(MeasureError, match="no cx_ff"):
        ratio_spread.read_corecap(folder)


def test_garbled_figure(tmp_path):
    folder = corecap_folder(tmp_path, corecap_log().replace("7.88159e+01", "7.8x8e+01"))
    with pytest.raises(MeasureError, match="is no number"):
        ratio_spread.read_corecap(folder)


@pytest.mark.parametrize("values", [{"c1_ff": 0.0}, {"cx_ff": -1.0}])
def test_impossible_capacitance(tmp_path, values):
    folder = corecap_folder(tmp_path, corecap_log(**values))
    with pytest.raises(MeasureError):
        ratio_spread.read_corecap(folder)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "kemscfilter.ratio_spread", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line(tmp_path):
    result = run(corecap_folder(tmp_path, corecap_log()), "--unit-sigma", "0.28")
    assert result.returncode == 0, result.stdout
    assert "alpha nominal 14.8534" in result.stdout
    assert "worst draw" in result.stdout


@pytest.mark.parametrize("case", ["absent", "empty.dat", "garbled.dat"])
def test_command_line_failure(tmp_path, case):
    folder = tmp_path / "tt"
    folder.mkdir()
    if (CASES / case).exists():
        (folder / "run.log").write_text((CASES / case).read_text())
    result = run(folder)
    assert result.returncode != 0
    assert result.stdout.startswith("Error: ")
