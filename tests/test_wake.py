# ============================================================================
# test_wake.py  wake deck measurements on ideal waveforms
# ============================================================================
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "wake.sp"

VDD      = 1.8
T_EN_ON  = 115.01e-6
EN_MID   = T_EN_ON + 1e-9
T_FINAL  = T_EN_ON + 100e-6
T_END    = T_EN_ON + 101e-6
VBP_LAST = 1.23
EDGE     = 2e-9


def phase_source(name, release, rise_after=0.4e-6):
    """Held high from test mode exit, then released after EN rises."""
    points = [(0, VDD), (5.5e-6, VDD), (5.5e-6 + EDGE, 0), (15.02e-6, 0), (15.02e-6 + EDGE, VDD)]
    if release is not None:
        fall = EN_MID + release
        points += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0),
                   (fall + rise_after, 0), (fall + rise_after + EDGE, VDD)]
    return pwl_line(name, points)


def pwl_line(node, points):
    pairs = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    return f"v{node} {node} 0 pwl({pairs})"


def stub_deck(tmp_path, vbp_points, vout_points, release1, release2):
    """wake.sp with the filter replaced by ideal sources on the probed nodes."""
    stub = "\n".join([
        ".param vdd = 1.8",
        ".subckt kemscfilter vout",
        phase_source("phi1", release1),
        phase_source("phi2", release2),
        pwl_line("vbp", vbp_points),
        pwl_line("out", vout_points),
        "rout out vout 1",
        ".ends",
        "xdut vout kemscfilter",
        "rvout vout 0 1meg",
    ])
    text = DECK.read_text()
    assert '.include "fixture.spice"' in text
    path = tmp_path / "wake_stub.sp"
    path.write_text(text.replace('.include "fixture.spice"', stub))
    return path


def run_deck(path):
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent,
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + result.stderr


def vbp_points(step_mv, at=1e-6, settle=3e-6):
    """VDD until EN, a line to VBP_LAST plus step_mv, then a line to VBP_LAST."""
    return [(0, VDD), (T_EN_ON, VDD), (T_EN_ON + at, VBP_LAST + step_mv / 1e3),
            (T_EN_ON + settle, VBP_LAST), (T_END, VBP_LAST)]


def vbp_expected_mv(points, release):
    times, values = zip(*points)
    return 1e3 * (np.interp(EN_MID + release, times, values) - VBP_LAST)


VOUT_SETTLED = [(0, 0.0), (T_EN_ON, 0.0), (T_EN_ON + 1.0e-6, 0.41),
                (T_EN_ON + 1.2e-6, 0.4), (T_END, 0.4)]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("release1, release2", [(1.5e-6, 1.9e-6), (1.9e-6, 1.5e-6)])
def test_release_is_the_first_phase_to_fall(tmp_path, release1, release2):
    points = vbp_points(100)
    figures, log = run_deck(stub_deck(tmp_path, points, VOUT_SETTLED, release1, release2))
    assert figures["release_us"] == pytest.approx(1.5, abs=2e-3), log
    assert figures["vbp_release_mv"] == pytest.approx(vbp_expected_mv(points, 1.5e-6), abs=0.2), log
    assert figures["vbp_1us_mv"] == pytest.approx(vbp_expected_mv(points, 1e-6), abs=0.2), log


def test_vbp_error_keeps_its_sign(tmp_path):
    points = vbp_points(-30)
    figures, log = run_deck(stub_deck(tmp_path, points, VOUT_SETTLED, 1.2e-6, 1.2e-6))
    expected = vbp_expected_mv(points, 1.2e-6)
    assert expected < -10
    assert figures["vbp_release_mv"] == pytest.approx(expected, abs=0.2), log
    assert figures["vbp_1us_mv"] == pytest.approx(-30, abs=0.2), log


def test_vbp_settled_before_release_reads_zero(tmp_path):
    figures, log = run_deck(stub_deck(tmp_path, vbp_points(100), VOUT_SETTLED, 4.0e-6, 4.5e-6))
    assert figures["release_us"] == pytest.approx(4.0, abs=2e-3), log
    assert figures["vbp_release_mv"] == pytest.approx(0, abs=0.01), log
    assert figures["vbp_1us_mv"] == pytest.approx(100, abs=0.2), log


def test_wake_unchanged_by_vbp(tmp_path):
    # VOUT leaves the 1 mV band 1.18 us after EN; the deck keeps the last grid
    # point outside it, at most one 50 ns step earlier.
    figures, log = run_deck(stub_deck(tmp_path, vbp_points(100), VOUT_SETTLED, 1.5e-6, 1.5e-6))
    assert 1.125 <= figures["wake_us"] <= 1.181, log


# ----------------------------------------------------------------------------
# A missing release must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("release1, release2", [(None, 1.5e-6), (1.5e-6, None), (None, None)])
def test_missing_release_prints_no_figure(tmp_path, release1, release2):
    figures, log = run_deck(stub_deck(tmp_path, vbp_points(100), VOUT_SETTLED, release1, release2))
    assert "release_us" not in figures
    assert "vbp_release_mv" not in figures
    assert "failed" in log and "Error" in log
