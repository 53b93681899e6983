# ============================================================================
# test_post.py  step and tone figures and the command line
# ============================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import Clock, step_record
from kemscfilter import clock, pole, post, tone
from kemscfilter.waveform import MeasureError, read_waveform

ROOT      = Path(__file__).resolve().parents[1]
CASES     = Path(__file__).parent / "cases"
TOLERANCE = 0.003    # pole fit error budget


def cutoff_error(figures):
    return figures["f3db_hz"] / pole.f3db(15, 1e6) - 1


# ----------------------------------------------------------------------------
# Step: known answers
# ----------------------------------------------------------------------------

def test_drawn_ratio(step_file):
    figures = post.measure_step(step_file())
    assert abs(cutoff_error(figures)) < TOLERANCE
    assert figures["alpha"] == pytest.approx(15, rel=TOLERANCE)
    assert figures["f3db_err_pct"] == pytest.approx(0, abs=100 * TOLERANCE)
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("alpha", [7.5, 14.5])
def test_other_ratio_fails_the_tolerance(step_file, alpha):
    figures = post.measure_step(step_file(alpha=alpha))
    assert figures["alpha"] == pytest.approx(alpha, rel=1e-6)
    assert abs(cutoff_error(figures)) > TOLERANCE


def test_step_down(step_file):
    figures = post.measure_step(step_file(levels=(0.5, 0.3)))
    assert figures["alpha"] == pytest.approx(15, rel=TOLERANCE)


def test_inverted_output_is_rejected(step_file):
    # The pole alone fits 15 here, so only the direction check stops it.
    with pytest.raises(MeasureError, match="not a follower"):
        post.measure_step(step_file(inverted=True))


def test_diverging_staircase_is_rejected(step_file):
    with pytest.raises(MeasureError, match="outside 0 to 1"):
        post.measure_step(step_file(share_pole=16 / 15))


def test_offset_sign(step_file):
    figures = post.measure_step(step_file(offset=5e-3))
    assert figures["offset_mv"] == pytest.approx(5, abs=1e-3)
    assert figures["alpha"] == pytest.approx(15, rel=TOLERANCE)


def test_gap_and_dead_time(step_file):
    gaps = np.full(140, 5e-9)
    gaps[[20, 90]] = [3e-9, 9e-9]
    figures = post.measure_step(step_file(gaps12=gaps))
    assert figures["gap_ns"] == pytest.approx(3, abs=1e-3)
    assert figures["dead_ns"] == pytest.approx(9, abs=1e-3)


# ----------------------------------------------------------------------------
# Step: buffer lag and a late step
# ----------------------------------------------------------------------------

def alpha_from_first_share(path):
    data = read_waveform(path, post.COLUMNS)
    ends = clock.ends_of_phi1(data["time"], data["phi1"], clock.threshold(data["phi1"]))
    first_end = np.searchsorted(ends, post.first_crossing(data["time"], data["vin"], 0.4))
    samples = clock.sample(data["time"], data["vout"], ends[first_end:])
    return pole.alpha_from_pole(pole.least_squares_pole(samples)[0])


@pytest.mark.parametrize("options", [
    {"fclk": 2e6, "lag": 160e-9},
    {"late": 1},
    {"fclk": 2e6, "lag": 160e-9, "late": 1},
], ids=["lagged", "late", "lagged-late"])
def test_fit_from_third_share(step_file, options):
    path = step_file(**options)
    assert post.measure_step(path)["alpha"] == pytest.approx(15, rel=TOLERANCE)
    # A fit from the first end of phi1 after the step misses the tolerance,
    # so these records do exercise the fit start.
    assert abs(alpha_from_first_share(path) / 15 - 1) > TOLERANCE


@pytest.mark.parametrize("phase", [1, 2])
def test_both_phases_fit_a_lagged_staircase(step_file, phase):
    path = step_file(fclk=2e6, lag=160e-9)
    figures = post.measure_step(path, fclk=2e6, phase=phase)
    assert figures["alpha"] == pytest.approx(15, rel=TOLERANCE)


def test_phase_two_is_read_from_phi2(step_file):
    path = step_file()
    data = np.loadtxt(path, skiprows=1)
    data[:, 4] = 0.0
    np.savetxt(path, data, header=" time vin vout phi1 phi2", comments="")
    with pytest.raises(MeasureError, match="no end of phi2"):
        post.measure_step(path, phase=2)


def test_unknown_phase(step_file):
    with pytest.raises(MeasureError, match="neither 1 nor 2"):
        post.measure_step(step_file(), phase=3)


def test_clock_rate_against_signoff(step_file):
    path = step_file(fclk=2e6)
    assert post.measure_step(path, fclk=2.01e6)["alpha"] == pytest.approx(15, rel=TOLERANCE)
    with pytest.raises(MeasureError, match="SIGNOFF_FCLK"):
        post.measure_step(path, fclk=1e6)


def test_short_record(step_file):
    with pytest.raises(MeasureError, match="at least"):
        post.measure_step(step_file(after=15))


def test_no_step(step_file):
    with pytest.raises(MeasureError, match="no step"):
        post.measure_step(step_file(levels=(0.4, 0.4)))


# ----------------------------------------------------------------------------
# Tone
# ----------------------------------------------------------------------------

def test_known_attenuation(tone_file):
    figures = post.measure_tone(tone_file(atten_db=30, gain=0.998))
    assert figures["dc_gain"] == pytest.approx(0.998, rel=1e-6)
    assert figures["atten_db"] == pytest.approx(30, abs=0.1)


def test_doubled_output_tone_is_caught(tone_file):
    figures = post.measure_tone(tone_file(atten_db=30 - 20 * np.log10(2)))
    assert abs(figures["atten_db"] - 30) > 0.1
    assert figures["atten_db"] == pytest.approx(30 - 6.02, abs=0.1)


def test_tone_cut_short(tone_file):
    with pytest.raises(MeasureError, match="cycles of tone"):
        post.measure_tone(tone_file(tone_cycles=90))


# ----------------------------------------------------------------------------
# Tone: the whole VOUT waveform
# ----------------------------------------------------------------------------

def hold_droop_db(ratio):
    """Loss of a one-cycle zero-order hold at ratio fclk."""
    return -20 * np.log10(abs(np.sinc(ratio)))


def test_held_staircase_droop_and_image(tone_file):
    figures = post.measure_tone(tone_file(held=True, atten_db=30))
    assert figures["atten_db"] == pytest.approx(30, abs=1e-3)
    assert figures["vout_atten_db"] == pytest.approx(30 + hold_droop_db(0.45), abs=0.01)
    assert figures["image_atten_db"] == pytest.approx(30 + hold_droop_db(0.55), abs=0.01)
    # 3.12 and 4.86 dB apart, so the two bins are not read from one another
    assert hold_droop_db(0.55) - hold_droop_db(0.45) > 1.5


def test_continuous_tone_has_no_droop(tone_file):
    figures = post.measure_tone(tone_file(atten_db=30, image_atten_db=45))
    assert figures["vout_atten_db"] == pytest.approx(30, abs=0.01)
    assert figures["image_atten_db"] == pytest.approx(45, abs=0.01)


def test_doubled_held_tone_is_caught(tone_file):
    single = post.measure_tone(tone_file(held=True, atten_db=30))
    double = post.measure_tone(tone_file(held=True, atten_db=30 - 20 * np.log10(2)))
    assert single["vout_atten_db"] - double["vout_atten_db"] == pytest.approx(6.02, abs=0.01)
    assert single["image_atten_db"] - double["image_atten_db"] == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("tone_db, image_db", [(32.0, 38.0), (38.0, 32.0)])
def test_tone_and_image_are_not_swapped(tone_file, tone_db, image_db):
    figures = post.measure_tone(tone_file(atten_db=tone_db, image_atten_db=image_db))
    assert figures["vout_atten_db"] == pytest.approx(tone_db, abs=0.01)
    assert figures["image_atten_db"] == pytest.approx(image_db, abs=0.01)


def test_sampled_row_figure_ignores_the_hold(tone_file):
    sampled = post.measure_tone(tone_file(atten_db=30))
    held = post.measure_tone(tone_file(atten_db=30, held=True))
    assert held["atten_db"] == pytest.approx(sampled["atten_db"], abs=1e-3)


def test_waveform_window_one_cycle_short(tone_file):
    # 100 cycles of tone hold the 20 sampled ends of phi1 but not the fall
    # that closes the whole-waveform window.
    with pytest.raises(MeasureError, match="101 cycles of tone"):
        post.measure_tone(tone_file(tone_cycles=100))


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, gain_db", [(0.005, -0.4), (0.05, -14.0), (0.45, -29.7)])
def test_known_sweep_gain(sweep_file, ratio, gain_db):
    figures = post.measure_sweep(sweep_file(ratio=ratio, gain_db=gain_db), ratio=ratio)
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.05)
    assert figures["ftone_hz"] == pytest.approx(ratio * 1e6, rel=1e-3)


def test_sweep_at_the_wrong_ratio_is_caught(sweep_file):
    path = sweep_file(ratio=0.1, gain_db=-20.0)
    with pytest.raises(MeasureError, match="no tone in vin"):
        post.measure_sweep(path, ratio=0.05)


def test_sweep_without_ratio(sweep_file):
    with pytest.raises(MeasureError, match="SIGNOFF_RATIO"):
        post.measure_sweep(sweep_file())


def test_sweep_cut_short(sweep_file):
    with pytest.raises(MeasureError, match="cycles of tone"):
        post.measure_sweep(sweep_file(cycles=250), ratio=0.05)


# ----------------------------------------------------------------------------
# Uneven time points
# ----------------------------------------------------------------------------
# The long benches run with a maximum step of a twentieth of the clock
# period, so ngspice writes a few points per microsecond between edges and
# many at each edge. Each record below is compared with the even record of
# the same signal.

STEP_LIMITS = {"f3db_hz": ("rel", 2e-4), "f3db_err_pct": ("abs", 0.02), "offset_mv": ("abs", 1e-3),
               "alpha": ("rel", 4e-4), "gap_ns": ("abs", 1e-3), "dead_ns": ("abs", 1e-3)}
TONE_LIMITS = {"dc_gain": ("rel", 1e-6), "atten_db": ("abs", 0.01), "vout_atten_db": ("abs", 0.01),
               "image_atten_db": ("abs", 0.01)}
SWEEP_LIMITS = {"ftone_hz": ("rel", 1e-6), "gain_db": ("abs", 0.01)}


def assert_same_figures(uneven, even, limits):
    assert set(uneven) == set(even) == set(limits)
    for name, (kind, amount) in limits.items():
        if kind == "rel":
            assert uneven[name] == pytest.approx(even[name], rel=amount), name
        else:
            assert uneven[name] == pytest.approx(even[name], abs=amount), name


def test_uneven_record_is_sparse_between_edges():
    record = Clock(1e6, 30)
    time = record.grid(max_step=50e-9)
    spacing = np.diff(time)
    assert spacing.max() == pytest.approx(50e-9, rel=1e-9)
    assert spacing.min() < 0.25e-9
    quiet = (time > record.starts[10] + 100e-9) & (time < record.phi1_fall[10] - 100e-9)
    assert 5 < np.count_nonzero(quiet) < 15
    assert not np.any(np.isin(record.phi1_fall, time))


@pytest.mark.parametrize("options", [
    {},
    {"offset": 5e-3},
    {"levels": (0.5, 0.3)},
    {"alpha": 7.5},
    {"fclk": 2e6, "lag": 160e-9, "late": 1},
    {"gaps12": np.where(np.arange(140) == 90, 9e-9, 5e-9)},
], ids=["drawn", "offset", "step-down", "half-ratio", "lagged-late", "long-gap"])
def test_uneven_step_record(step_file, options):
    fclk = options.get("fclk", 1e6)
    even = post.measure_step(step_file("even.dat", **options), fclk=fclk)
    uneven = post.measure_step(step_file("uneven.dat", max_step=0.05 / fclk, **options), fclk=fclk)
    assert_same_figures(uneven, even, STEP_LIMITS)


@pytest.mark.parametrize("options", [
    {"held": True},
    {"image_atten_db": 45.0},
    {"held": True, "atten_db": 30 - 20 * np.log10(2)},
], ids=["held", "image", "held-doubled"])
def test_uneven_tone_record(tone_file, options):
    even = post.measure_tone(tone_file("even.dat", **options))
    uneven = post.measure_tone(tone_file("uneven.dat", max_step=50e-9, **options))
    assert_same_figures(uneven, even, TONE_LIMITS)


def test_straight_lines_read_the_held_tone_low(tone_file):
    # The reason for the cubic: linear interpolation of VIN between points
    # 50 ns apart misses the held tone's tolerance.
    path = tone_file("uneven.dat", held=True, max_step=50e-9)
    figures = post.measure_tone(path)
    data = read_waveform(path, post.COLUMNS)
    ends = clock.ends_of_phi1(data["time"], data["phi1"], clock.threshold(data["phi1"]))
    start = ends[np.searchsorted(ends, 5e-6 + 70.3e-6) + post.TONE_SETTLE]
    stop = start + post.TONE_SAMPLES * 1e-6
    grid = start + (stop - start) * np.arange(8000) / 8000
    straight = abs(tone.single_bin(np.interp(grid, data["time"], data["vin"]), 9 / 8000))
    cubic = abs(tone.waveform_bin(data["time"], data["vin"], start, stop, 9, 8000))
    assert abs(20 * np.log10(cubic / 0.15)) < 0.002
    assert 20 * np.log10(0.15 / straight) > 0.01
    assert figures["vout_atten_db"] == pytest.approx(30 + hold_droop_db(0.45), abs=0.01)


@pytest.mark.parametrize("ratio, gain_db", [(0.005, -0.4), (0.05, -14.0), (0.45, -29.7)])
def test_uneven_sweep_record(sweep_file, ratio, gain_db):
    even = post.measure_sweep(sweep_file("even.dat", ratio=ratio, gain_db=gain_db), ratio=ratio)
    uneven = post.measure_sweep(sweep_file("uneven.dat", ratio=ratio, gain_db=gain_db, max_step=50e-9),
                                ratio=ratio)
    assert_same_figures(uneven, even, SWEEP_LIMITS)
    assert uneven["gain_db"] == pytest.approx(gain_db, abs=0.01)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(bench, folder, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    arguments = [sys.executable, "-m", "kemscfilter.post", bench]
    if folder is not None:
        arguments += ["--dir", str(folder)]
    return subprocess.run(arguments, cwd=ROOT, env=env, capture_output=True, text=True)


def test_command_line_step(step_file):
    path = step_file()
    result = run("step", None, SIGNOFF_DIR=str(path.parent), SIGNOFF_VDD="1.8",
                 SIGNOFF_FCLK="1000000.0")
    assert result.returncode == 0, result.stdout
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "f3db_hz", "f3db_err_pct", "offset_mv", "alpha", "gap_ns", "dead_ns"]
    values = dict(line.split(" = ") for line in lines)
    assert float(values["alpha"]) == pytest.approx(15, rel=1e-6)


def test_command_line_core_reads_its_own_record(step_file):
    path = step_file(name="core.dat", alpha=7.5)
    step_file(name="step.dat")
    result = run("core", path.parent, SIGNOFF_VDD="1.8", SIGNOFF_FCLK="1000000.0")
    assert result.returncode == 0, result.stdout
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["alpha"]) == pytest.approx(7.5, rel=1e-6)


def test_command_line_core_uneven_record(tmp_path):
    (tmp_path / "uneven").mkdir()
    even = step_record(tmp_path / "core.dat", alpha=7.5)
    uneven = step_record(tmp_path / "uneven" / "core.dat", alpha=7.5, max_step=50e-9)
    figures = []
    for path in (even, uneven):
        result = run("core", path.parent, SIGNOFF_VDD="1.8", SIGNOFF_FCLK="1000000.0")
        assert result.returncode == 0, result.stdout
        figures.append({name: float(value) for name, value in
                        (line.split(" = ") for line in result.stdout.splitlines())})
    assert_same_figures(figures[1], figures[0], STEP_LIMITS)
    assert figures[1]["alpha"] == pytest.approx(7.5, rel=4e-4)


def test_command_line_core_without_record(step_file):
    path = step_file(name="step.dat")
    result = run("core", path.parent)
    assert result.returncode != 0
    assert result.stdout.startswith("Error: ")


def test_command_line_tone(tone_file):
    path = tone_file()
    result = run("tone", path.parent)
    assert result.returncode == 0, result.stdout
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "dc_gain", "atten_db", "vout_atten_db", "image_atten_db"]


@pytest.mark.parametrize("case", ["absent.dat", "empty.dat", "garbled.dat", "nan.dat"])
def test_command_line_tone_failure(tmp_path, case):
    if (CASES / case).exists():
        shutil.copy(CASES / case, tmp_path / "tone.dat")
    result = run("tone", tmp_path)
    assert result.returncode != 0
    assert result.stdout.startswith("Error: ")
    assert " = " not in result.stdout


@pytest.mark.parametrize("case", ["absent.dat", "empty.dat", "garbled.dat", "no_phi2.dat"])
def test_command_line_failure(tmp_path, case):
    if (CASES / case).exists():
        shutil.copy(CASES / case, tmp_path / "step.dat")
    result = run("step", tmp_path)
    assert result.returncode != 0
    assert len(result.stdout.splitlines()) == 1
    assert result.stdout.startswith("Error: ")
    assert " = " not in result.stdout


def test_command_line_without_folder():
    result = run("tone", None)
    assert result.returncode != 0
    assert result.stdout.startswith("Error: no run folder")


def test_command_line_sweep(sweep_file):
    path = sweep_file(ratio=0.02, gain_db=-6.0)
    result = run("sweep", path.parent, SIGNOFF_RATIO="0.02")
    assert result.returncode == 0, result.stdout
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["gain_db"]) == pytest.approx(-6.0, abs=0.05)
