# ============================================================================
# test_post2.py  step2, tone2 and sweep2 figures of two sections in cascade
# ============================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kemscfilter import pole2, post
from kemscfilter.waveform import MeasureError

ROOT        = Path(__file__).resolve().parents[1]
CASES       = Path(__file__).parent / "cases"
DRAWN       = ((1, 15), (1, 15))
DRAWN_POLES = (0.84375, 0.9765625)
NOISE_PCT   = 0.25     # f3db2 tolerance with 3 uV rms of sample noise


def section_pole(alpha):
    return alpha / (1 + alpha)


def sections(alpha_a, alpha_b):
    return ((1, alpha_a), (1, alpha_b))


def hold_droop_db(ratio):
    return -20 * np.log10(abs(np.sinc(ratio)))


# ----------------------------------------------------------------------------
# Step: known answers
# ----------------------------------------------------------------------------

def test_drawn_sections(step2_file):
    figures = post.measure_step2(step2_file())
    assert figures["f3db2_err_pct"] == pytest.approx(0, abs=0.05)
    assert figures["f3db_hz"] == pytest.approx(3704.7, abs=0.1)
    assert (figures["a1"], figures["a2"]) == pytest.approx((233 / 128, 3375 / 4096), abs=1e-7)
    assert figures["alpha_a"] == pytest.approx(15, rel=1e-6)
    assert figures["alpha_b"] == pytest.approx(15, rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("alpha_a, alpha_b", [(14, 16), (16, 14)])
def test_unequal_sections_in_both_orders(step2_file, alpha_a, alpha_b):
    figures = post.measure_step2(step2_file(sections=sections(alpha_a, alpha_b)))
    assert figures["alpha_a"] == pytest.approx(alpha_a, rel=1e-6)
    assert figures["alpha_b"] == pytest.approx(alpha_b, rel=1e-6)
    k, q = section_pole(alpha_a), section_pole(alpha_b)
    expected = pole2.recursion_f3db(*pole2.section_coefficients(k, k, q), 1e6)
    assert figures["f3db_hz"] == pytest.approx(expected, rel=1e-6)
    # the second section sets the slow pole, so 14, 16 is the slower order
    assert (figures["f3db2_err_pct"] > 2) == (alpha_a > alpha_b)


@pytest.mark.parametrize("moved", [(1.01, 1), (0.99, 1), (1, 1.01)], ids=["fast-up", "fast-down", "slow-up"])
def test_moved_poles_read_their_own_cutoff(step2_file, moved):
    fast, slow = DRAWN_POLES[0] * moved[0], DRAWN_POLES[1] * moved[1]
    figures = post.measure_step2(step2_file(poles=(fast, slow)))
    expected = pole2.recursion_f3db(fast + slow, fast * slow, 1e6)
    assert figures["f3db_hz"] == pytest.approx(expected, rel=1e-6)
    assert abs(figures["f3db_hz"] / pole2.f3db2(15, 1e6) - 1) > 1e-3


def test_moved_slow_pole_without_sections(step2_file):
    # no two equal-C1 sections give this recursion, so the ratios are left
    # out and the cutoff is still read
    slow = 0.99 * DRAWN_POLES[1]
    with pytest.raises(MeasureError, match="no two sections"):
        pole2.section_ratios(DRAWN_POLES[0] + slow, DRAWN_POLES[0] * slow)
    figures = post.measure_step2(step2_file(poles=(DRAWN_POLES[0], slow)))
    assert "alpha_a" not in figures and "alpha_b" not in figures
    expected = pole2.recursion_f3db(DRAWN_POLES[0] + slow, DRAWN_POLES[0] * slow, 1e6)
    assert figures["f3db_hz"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_sample_noise(step2_file, seed):
    figures = post.measure_step2(step2_file(noise=3e-6, seed=seed))
    assert figures["f3db2_err_pct"] == pytest.approx(0, abs=NOISE_PCT)
    # 157 fitted samples spread the final value by about 25 uV rms
    assert figures["offset_mv"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("offset", [5e-3, -5e-3])
def test_offset_sign(step2_file, offset):
    figures = post.measure_step2(step2_file(offset=offset))
    assert figures["offset_mv"] == pytest.approx(1000 * offset, abs=1e-3)
    assert figures["f3db2_err_pct"] == pytest.approx(0, abs=0.05)


def test_step_down(step2_file):
    figures = post.measure_step2(step2_file(levels=(0.5, 0.3)))
    assert figures["f3db2_err_pct"] == pytest.approx(0, abs=0.05)
    assert figures["alpha_b"] == pytest.approx(15, rel=1e-6)


def test_lagged_buffer_at_two_megahertz(step2_file):
    figures = post.measure_step2(step2_file(fclk=2e6, lag=160e-9), fclk=2e6)
    assert figures["f3db_hz"] == pytest.approx(2 * 3704.74, rel=1e-4)
    assert figures["f3db2_err_pct"] == pytest.approx(0, abs=0.05)


def test_clock_rate_against_signoff(step2_file):
    path = step2_file(fclk=2e6)
    assert post.measure_step2(path, fclk=2.01e6)["f3db2_err_pct"] == pytest.approx(0, abs=0.05)
    with pytest.raises(MeasureError, match="SIGNOFF_FCLK"):
        post.measure_step2(path, fclk=1e6)


def test_gap_and_dead_time(step2_file):
    gaps = np.full(180, 5e-9)
    gaps[[20, 150]] = [3e-9, 9e-9]
    figures = post.measure_step2(step2_file(gaps12=gaps))
    assert figures["gap_ns"] == pytest.approx(3, abs=1e-3)
    assert figures["dead_ns"] == pytest.approx(9, abs=1e-3)


# ----------------------------------------------------------------------------
# Step: refused records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("options, message", [
    ({"inverted": True}, "not a follower"),
    ({"poles": (DRAWN_POLES[0], 1.01)}, "between 0 and 1"),
    ({"poles": (0.9 + 0.05j, 0.9 - 0.05j)}, "complex"),
    ({"sections": ((1, 15),), "noise": 3e-6}, "between 0 and 1"),
    ({"after": 90}, "at least 100"),
    ({"levels": (0.4, 0.4)}, "no step"),
], ids=["inverted", "diverging", "complex", "single-section", "short", "no-step"])
def test_refused_step(step2_file, options, message):
    with pytest.raises(MeasureError, match=message):
        post.measure_step2(step2_file(**options))


@pytest.mark.parametrize("case", ["absent.dat", "empty.dat", "garbled.dat", "nan.dat"])
def test_unreadable_step(tmp_path, case):
    path = tmp_path / "step2.dat"
    if (CASES / case).exists():
        shutil.copy(CASES / case, path)
    with pytest.raises(MeasureError):
        post.measure_step2(path)


# ----------------------------------------------------------------------------
# Tone
# ----------------------------------------------------------------------------

def sampled_atten_db(a1, a2):
    return -20 * np.log10(abs(pole2.response(a1, a2, 0.45)))


@pytest.mark.parametrize("shift", [0, 0.25, 0.5, 0.75])
def test_drawn_stop_band_at_every_tone_phase(tone2_file, shift):
    figures = post.measure_tone2(tone2_file(shift=shift))
    expected = sampled_atten_db(*pole2.coefficients(15))
    assert expected == pytest.approx(59.74, abs=0.005)
    assert figures["atten_db"] == pytest.approx(expected, abs=0.05)
    assert figures["dc_gain"] == pytest.approx(1, abs=1e-4)
    assert figures["vout_atten_db"] == pytest.approx(expected + hold_droop_db(0.45), abs=0.05)
    assert figures["image_atten_db"] == pytest.approx(expected + hold_droop_db(0.55), abs=0.05)


# The slow pole of two sections of 15.75 leaves 1.1e-4 of the DC step
# unsettled after 400 cycles.
@pytest.mark.parametrize("alpha, settle", [(14.25, 1e-4), (15.75, 1.2e-4)])
@pytest.mark.parametrize("shift", [0, 0.5])
def test_stop_band_at_a_ratio_error(tone2_file, alpha, settle, shift):
    figures = post.measure_tone2(tone2_file(sections=sections(alpha, alpha), shift=shift))
    assert figures["atten_db"] == pytest.approx(sampled_atten_db(*pole2.coefficients(alpha)), abs=0.05)
    assert figures["dc_gain"] == pytest.approx(1, abs=settle)


def test_single_pole_output(tone2_file):
    p = section_pole(15)
    expected = 20 * np.log10(abs(1 - p * np.exp(-2j * np.pi * 0.45)) / (1 - p))
    figures = post.measure_tone2(tone2_file(sections=((1, 15),)))
    assert expected == pytest.approx(29.72, abs=0.01)
    assert figures["atten_db"] == pytest.approx(expected, abs=0.05)
    assert figures["dc_gain"] == pytest.approx(1, abs=1e-6)


def test_output_offset_leaves_the_dc_gain(tone2_file):
    figures = post.measure_tone2(tone2_file(offset=3e-3))
    assert figures["dc_gain"] == pytest.approx(1, abs=1e-4)


def test_uneven_tone_record(tone2_file):
    even = post.measure_tone2(tone2_file("even.dat", shift=0.25))
    uneven = post.measure_tone2(tone2_file("uneven.dat", shift=0.25, max_step=50e-9))
    assert set(uneven) == set(even)
    assert uneven["dc_gain"] == pytest.approx(even["dc_gain"], rel=1e-6)
    for name in ("atten_db", "vout_atten_db", "image_atten_db"):
        assert uneven[name] == pytest.approx(even[name], abs=0.01), name


def test_uneven_step_record(step2_file):
    even = post.measure_step2(step2_file("even.dat", offset=5e-3))
    uneven = post.measure_step2(step2_file("uneven.dat", offset=5e-3, max_step=50e-9))
    assert uneven["f3db_hz"] == pytest.approx(even["f3db_hz"], rel=2e-4)
    assert uneven["offset_mv"] == pytest.approx(even["offset_mv"], abs=1e-3)
    assert uneven["alpha_a"] == pytest.approx(even["alpha_a"], rel=1e-3)
    assert uneven["alpha_b"] == pytest.approx(even["alpha_b"], rel=1e-3)


# ----------------------------------------------------------------------------
# Tone: refused records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("options, message", [
    ({"hold": 100}, "100 clocked cycles at the first DC level"),
    ({"tone_cycles": 410}, "before 420 cycles of tone"),
    ({"tone_cycles": 420}, "before 421 cycles of tone"),
    ({"amplitude": 0.0}, "no tone in vin"),
    ({"levels": (0.4, 0.4), "amplitude": 0.0}, "no step or tone"),
    ({"levels": (0.4, 0.4)}, "no DC step"),
    ({"inverted": True}, "not positive"),
], ids=["early-tone", "short", "one-cycle-short", "no-tone", "no-change", "no-dc-step", "inverted"])
def test_refused_tone(tone2_file, options, message):
    with pytest.raises(MeasureError, match=message):
        post.measure_tone2(tone2_file(**options))


def test_tone_clock_rate_against_signoff(tone2_file):
    with pytest.raises(MeasureError, match="SIGNOFF_FCLK"):
        post.measure_tone2(tone2_file(), fclk=2e6)


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def sampled_gain_db(ratio, alpha=15):
    return 20 * np.log10(abs(pole2.response(*pole2.coefficients(alpha), ratio)))


@pytest.mark.parametrize("ratio, gain_db", [(0.01, -9.595), (0.2, -50.786)])
def test_known_sweep2_gain(sweep2_file, ratio, gain_db):
    assert sampled_gain_db(ratio) == pytest.approx(gain_db, abs=1e-3)
    figures = post.measure_sweep2(sweep2_file(ratio=ratio), ratio=ratio)
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures["ftone_hz"] == pytest.approx(ratio * 1e6, rel=1e-6)


def test_sweep2_needs_its_own_settling(sweep2_file):
    # 100 cycles, the single pole's settling, leave the slow pole's start
    # in the window.
    path = sweep2_file(ratio=0.01)
    short = post.measure_sweep(path, ratio=0.01)
    assert abs(short["gain_db"] - sampled_gain_db(0.01)) > 0.03


def test_sweep2_of_other_sections(sweep2_file):
    figures = post.measure_sweep2(sweep2_file(ratio=0.05, sections=sections(7.5, 7.5)), ratio=0.05)
    assert figures["gain_db"] == pytest.approx(sampled_gain_db(0.05, 7.5), abs=0.01)
    assert figures["gain_db"] > sampled_gain_db(0.05) + 5


@pytest.mark.parametrize("cycles, message", [(302, "600 cycles of tone"), (598, "600 cycles of tone")],
                         ids=["single-pole-length", "one-cycle-short"])
def test_sweep2_cut_short(sweep2_file, cycles, message):
    with pytest.raises(MeasureError, match=message):
        post.measure_sweep2(sweep2_file(cycles=cycles), ratio=0.05)


def test_sweep2_ratio_without_whole_periods(sweep2_file):
    # 0.002 puts 0.4 tone periods in 200 samples
    with pytest.raises(MeasureError, match="one DFT bin"):
        post.measure_sweep2(sweep2_file(ratio=0.002), ratio=0.002)


def test_sweep2_at_the_wrong_ratio_is_caught(sweep2_file):
    with pytest.raises(MeasureError, match="no tone in vin"):
        post.measure_sweep2(sweep2_file(ratio=0.1), ratio=0.05)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(bench, folder, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    arguments = [sys.executable, "-m", "kemscfilter.post", bench, "--dir", str(folder)]
    return subprocess.run(arguments, cwd=ROOT, env=env, capture_output=True, text=True)


def test_command_line_step2(step2_file):
    path = step2_file(sections=sections(14, 16))
    result = run("step2", path.parent, SIGNOFF_VDD="1.8", SIGNOFF_FCLK="1000000.0")
    assert result.returncode == 0, result.stdout
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "f3db_hz", "f3db2_err_pct", "offset_mv", "a1", "a2", "alpha_a", "alpha_b", "gap_ns", "dead_ns"]
    values = dict(line.split(" = ") for line in lines)
    assert float(values["alpha_a"]) == pytest.approx(14, rel=1e-6)
    assert float(values["alpha_b"]) == pytest.approx(16, rel=1e-6)


def test_command_line_tone2(tone2_file):
    path = tone2_file()
    result = run("tone2", path.parent, SIGNOFF_VDD="1.8", SIGNOFF_FCLK="1000000.0")
    assert result.returncode == 0, result.stdout
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "dc_gain", "atten_db", "vout_atten_db", "image_atten_db"]
    values = dict(line.split(" = ") for line in lines)
    assert float(values["atten_db"]) == pytest.approx(59.74, abs=0.05)


@pytest.mark.parametrize("bench", ["step2", "tone2", "sweep2"])
@pytest.mark.parametrize("case", ["absent.dat", "empty.dat", "garbled.dat", "nan.dat"])
def test_command_line_failure(tmp_path, bench, case):
    if (CASES / case).exists():
        shutil.copy(CASES / case, tmp_path / f"{bench}.dat")
    result = run(bench, tmp_path, SIGNOFF_RATIO="0.05")
    assert result.returncode != 0
    assert len(result.stdout.splitlines()) == 1
    assert result.stdout.startswith("Error: ")
    assert " = " not in result.stdout


def test_command_line_sweep2(sweep2_file):
    path = sweep2_file(ratio=0.02)
    result = run("sweep2", path.parent, SIGNOFF_VDD="1.8", SIGNOFF_RATIO="0.02")
    assert result.returncode == 0, result.stdout
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["gain_db"]) == pytest.approx(sampled_gain_db(0.02), abs=0.01)


def test_command_line_sweep2_without_ratio(sweep2_file):
    path = sweep2_file()
    result = run("sweep2", path.parent)
    assert result.returncode != 0
    assert result.stdout.startswith("Error: no tone ratio")


def test_command_line_reads_its_own_record(tone2_file):
    path = tone2_file(name="tone.dat")
    result = run("tone2", path.parent)
    assert result.returncode != 0
    assert "tone2.dat not found" in result.stdout
