# ============================================================================
# post.py  step and tone figures from the bench waveforms
# ============================================================================
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from kemscfilter import clock, pole, pole2, tone
from kemscfilter.waveform import MeasureError, read_waveform

COLUMNS       = ("time", "vin", "vout", "phi1", "phi2")
FIT_START     = 3        # first share after the step used by the fit
LEVEL_CHANGE  = 1e-3     # V, VIN leaving a DC level
TONE_SETTLE   = 80       # cycles from the tone start to the DFT
TONE_SAMPLES  = 20
TONE_CYCLES   = 0.45     # tone cycles per clock cycle
TONE_PERIODS  = 9        # tone periods in the DFT window of 20 cycles
IMAGE_PERIODS = 11       # 0.55 fclk, the image about fclk/2
TONE_POINTS   = 400      # uniform points per clock cycle
SWEEP_SETTLE  = 100      # cycles from the tone start to the DFT
SWEEP_SAMPLES = 200

# Two sections in cascade. The slow pole leaves 7e-5 of the DC step in the
# window after TONE2_SETTLE cycles at alpha 15 and 1.1e-4 at alpha 15.75.
TONE2_HOLD    = 150      # clocked cycles at the first DC level
TONE2_SETTLE  = 400      # cycles from the tone start to the DFT
SWEEP2_SETTLE = 400      # cycles from the tone start to the DFT


# ----------------------------------------------------------------------------
# Common
# ----------------------------------------------------------------------------

def environment_value(name):
    text = os.environ.get(name, "").strip()
    if not text:
        return None
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} is not a number ({text!r})") from None
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be a positive number ({text!r})")
    return value


def clocked_record(path, vdd, fclk):
    data = read_waveform(path, COLUMNS)
    level = clock.threshold(data["phi1"], vdd)
    ends = clock.ends_of_phi1(data["time"], data["phi1"], level)
    period = clock.clock_period(ends)
    clock.check_rate(period, fclk)
    return data, level, ends, period


def first_crossing(time, signal, level):
    rising = clock.crossings(time, signal, level, rising=True)
    falling = clock.crossings(time, signal, level, rising=False)
    found = np.concatenate([rising, falling])
    return found.min() if len(found) else None


# ----------------------------------------------------------------------------
# Step
# ----------------------------------------------------------------------------

def measure_step(path, vdd=None, fclk=None, phase=1):
    """Step figures from output samples taken at the end of phi1 or phi2."""
    return fit_step(path, vdd, fclk, phase)[0]


def step_samples(path, vdd, fclk, phase):
    """Record, VIN step and the VOUT samples from the third share after it."""
    data, level, ends, period = clocked_record(path, vdd, fclk)
    time, vin, vout = data["time"], data["vin"], data["vout"]
    if phase == 2:
        ends = clock.crossings(time, data["phi2"], level, rising=False)
    elif phase != 1:
        raise MeasureError(f"phase {phase} is neither 1 nor 2")

    # step at VIN's midpoint
    vin_start, vin_end = vin[0], vin[-1]
    if abs(vin_end - vin_start) < LEVEL_CHANGE:
        raise MeasureError("no step found in vin")
    time_step = first_crossing(time, vin, (vin_start + vin_end) / 2)
    if time_step is None:
        raise MeasureError("no step found in vin")

    # fit from the third share on
    first_end = int(np.searchsorted(ends, time_step, side="right"))
    if first_end >= len(ends):
        raise MeasureError(f"no end of phi{phase} after the step in vin")
    fitted = ends[first_end + FIT_START:]
    return {
        "data":         data,
        "level":        level,
        "period":       period,
        "time_step":    time_step,
        "instants":     fitted,
        "samples":      clock.sample(time, vout, fitted),
        "vin_start":    vin_start,
        "vin_final":    float(np.median(clock.sample(time, vin, fitted))),
        "vout_before":  float(clock.sample(time, vout, ends[first_end])),
    }


def check_direction(record, vout_final):
    vout_move = vout_final - record["vout_before"]
    vin_move = record["vin_final"] - record["vin_start"]
    if vout_move * vin_move <= 0 or abs(vout_move) < abs(vin_move) / 2:
        raise MeasureError(f"vout moves {1000 * vout_move:.4g} mV for a "
                           f"{1000 * vin_move:.4g} mV step in vin, not a follower response")


def clock_figures(record):
    data = record["data"]
    gap, dead = clock.nonoverlap(data["time"], data["phi1"], data["phi2"], record["level"])
    return {"gap_ns": 1e9 * gap, "dead_ns": 1e9 * dead}


def fitted_record(record, **fit):
    """The record's fitted samples with the fit's own values, for a plot."""
    names = ("data", "time_step", "instants", "samples")
    return {**{name: record[name] for name in names}, **fit}


def fit_step(path, vdd=None, fclk=None, phase=1):
    """Step figures, and the record with the fitted samples for a plot."""
    record = step_samples(path, vdd, fclk, phase)
    p, vout_final = pole.fit_pole(record["samples"])
    check_direction(record, vout_final)

    alpha = pole.alpha_from_pole(p)
    rate = 1 / record["period"]
    cutoff = pole.f3db(alpha, rate)
    figures = {
        "f3db_hz":      cutoff,
        "f3db_err_pct": 100 * (cutoff / pole.f3db(pole.ALPHA_DRAWN, rate) - 1),
        "offset_mv":    1000 * (vout_final - record["vin_final"]),
        "alpha":        alpha,
        **clock_figures(record),
    }
    return figures, fitted_record(record, pole=p, vout_final=vout_final)


def measure_step2(path, vdd=None, fclk=None):
    """Figures of two sections in cascade from VOUT at the end of phi1."""
    return fit_step2(path, vdd, fclk)[0]


def fit_step2(path, vdd=None, fclk=None):
    """Figures of two sections in cascade, and the record with the fitted samples."""
    record = step_samples(path, vdd, fclk, 1)
    a1, a2, vout_final = pole2.fit_recursion(record["samples"])
    check_direction(record, vout_final)

    rate = 1 / record["period"]
    cutoff = pole2.recursion_f3db(a1, a2, rate)
    figures = {
        "f3db_hz":       cutoff,
        "f3db2_err_pct": 100 * (cutoff / pole2.f3db2(pole.ALPHA_DRAWN, rate) - 1),
        "offset_mv":     1000 * (vout_final - record["vin_final"]),
        "a1":            a1,
        "a2":            a2,
    }

    # The section ratios are left out where no pair of equal-C1 sections
    # gives the fitted recursion, so that the cutoff is still judged.
    try:
        figures["alpha_a"], figures["alpha_b"] = pole2.section_ratios(a1, a2)
    except MeasureError:
        pass
    fit = fitted_record(record, a1=a1, a2=a2, vout_final=vout_final)
    return {**figures, **clock_figures(record)}, fit


# ----------------------------------------------------------------------------
# Tone
# ----------------------------------------------------------------------------

def measure_tone(path, vdd=None, fclk=None):
    data, level, ends, period = clocked_record(path, vdd, fclk)
    time, vin, vout = data["time"], data["vin"], data["vout"]

    # DC step, read as the level after the first move of vin
    level_start = vin[0]
    moved = np.flatnonzero(np.abs(vin - level_start) > LEVEL_CHANGE)
    if not len(moved):
        raise MeasureError("no step found in vin")
    settled_end = int(np.searchsorted(ends, time[moved[0]], side="right"))
    if settled_end >= len(ends):
        raise MeasureError("no end of phi1 after the step in vin")
    level_step = clock.sample(time, vin, ends[settled_end])
    if abs(level_step - level_start) < LEVEL_CHANGE:
        raise MeasureError("no DC step in vin before the tone")
    time_step = first_crossing(time, vin, (level_start + level_step) / 2)
    if time_step is None:
        raise MeasureError("no step found in vin")

    # tone start
    leaving = np.flatnonzero((time > ends[settled_end])
                             & (np.abs(vin - level_step) > LEVEL_CHANGE))
    if not len(leaving):
        raise MeasureError("no tone found in vin after the step")
    time_tone = time[leaving[0]]

    # DC gain from the settled levels
    before_step = int(np.searchsorted(ends, time_step, side="left")) - 1
    before_tone = int(np.searchsorted(ends, time_tone, side="left")) - 1
    if before_step < 0:
        raise MeasureError("no end of phi1 before the step in vin")
    if before_tone <= before_step:
        raise MeasureError("no end of phi1 between the step and the tone start")
    levels = ends[[before_step, before_tone]]
    vin_levels = clock.sample(time, vin, levels)
    vout_levels = clock.sample(time, vout, levels)
    gain = (vout_levels[1] - vout_levels[0]) / (vin_levels[1] - vin_levels[0])
    if not gain > 0:
        raise MeasureError(f"DC gain {gain:.4g} is not positive")

    # single-bin DFT after settling
    first = int(np.searchsorted(ends, time_tone, side="right")) + TONE_SETTLE
    window = tone_window(time, vin, vout, ends, first, TONE_SETTLE)
    return tone_figures(gain, window)


def tone_window(time, vin, vout, ends, first, settle):
    """Tone amplitudes of the DFT window that starts at ends[first].

    vin and vout are the sampled bins, held and image those of the whole
    VOUT waveform and continuous_in that of the whole VIN waveform. The
    window's sampled means are returned too.
    """
    window = ends[first:first + TONE_SAMPLES]
    if len(window) < TONE_SAMPLES:
        raise MeasureError(f"the record ends before {settle + TONE_SAMPLES} "
                           "cycles of tone")
    samples_in = clock.sample(time, vin, window)
    samples_out = clock.sample(time, vout, window)
    amplitude_in = abs(tone.single_bin(samples_in, TONE_CYCLES))
    amplitude_out = abs(tone.single_bin(samples_out, TONE_CYCLES))
    if not amplitude_in > LEVEL_CHANGE:
        raise MeasureError("no tone in vin at 0.45 fclk")
    if not amplitude_out > 0:
        raise MeasureError("no tone in vout at 0.45 fclk")

    # whole VOUT waveform, tone and image
    if first + TONE_SAMPLES >= len(ends):
        raise MeasureError(f"the record ends before {settle + TONE_SAMPLES + 1} "
                           "cycles of tone")
    start, stop = ends[first], ends[first + TONE_SAMPLES]
    count = TONE_POINTS * TONE_SAMPLES
    continuous_in = abs(tone.waveform_bin(time, vin, start, stop, TONE_PERIODS, count))
    held = abs(tone.waveform_bin(time, vout, start, stop, TONE_PERIODS, count))
    image = abs(tone.waveform_bin(time, vout, start, stop, IMAGE_PERIODS, count))
    if not (held > 0 and image > 0):
        raise MeasureError("no tone or no image in the vout waveform")

    return {
        "vin":           amplitude_in,
        "vout":          amplitude_out,
        "continuous_in": continuous_in,
        "held":          held,
        "image":         image,
        "mean_in":       float(np.mean(samples_in)),
        "mean_out":      float(np.mean(samples_out)),
    }


def tone_figures(gain, window):
    return {
        "dc_gain":        gain,
        "atten_db":       20 * np.log10(gain * window["vin"] / window["vout"]),
        "vout_atten_db":  20 * np.log10(gain * window["continuous_in"] / window["held"]),
        "image_atten_db": 20 * np.log10(gain * window["continuous_in"] / window["image"]),
    }


def measure_tone2(path, vdd=None, fclk=None):
    """Stop band of two sections, from a DC step and a tone that start at once."""
    data, level, ends, period = clocked_record(path, vdd, fclk)
    time, vin, vout = data["time"], data["vin"], data["vout"]

    # DC step and tone start, read as the first move of vin
    moved = np.flatnonzero(np.abs(vin - vin[0]) > LEVEL_CHANGE)
    if not len(moved):
        raise MeasureError("no step or tone found in vin")
    time_tone = time[moved[0]]

    # first DC level, after the clocked hold
    before_tone = int(np.searchsorted(ends, time_tone, side="left")) - 1
    starts_in_test_mode = data["phi1"][0] >= level and data["phi2"][0] >= level
    held_cycles = before_tone + (0 if starts_in_test_mode else 1)
    if held_cycles < TONE2_HOLD:
        raise MeasureError(f"only {max(held_cycles, 0)} clocked cycles at the first DC level "
                           f"before the tone, at least {TONE2_HOLD} are needed to settle")
    vin_level = clock.sample(time, vin, ends[before_tone])
    vout_level = clock.sample(time, vout, ends[before_tone])

    # single-bin DFT and second DC level after settling
    first = int(np.searchsorted(ends, time_tone, side="right")) + TONE2_SETTLE
    window = tone_window(time, vin, vout, ends, first, TONE2_SETTLE)
    vin_move = window["mean_in"] - vin_level
    if abs(vin_move) < LEVEL_CHANGE:
        raise MeasureError("no DC step in vin with the tone")
    gain = (window["mean_out"] - vout_level) / vin_move
    if not gain > 0:
        raise MeasureError(f"DC gain {gain:.4g} is not positive")

    return tone_figures(gain, window)


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def measure_sweep(path, vdd=None, fclk=None, ratio=None, settle=SWEEP_SETTLE):
    """Sampled-domain gain at one tone, ratio being tone cycles per clock cycle.

    settle counts the ends of phi1 from the start of the record to the DFT
    window.
    """
    if ratio is None:
        raise MeasureError("no tone ratio, set SIGNOFF_RATIO")
    data, level, ends, period = clocked_record(path, vdd, fclk)
    time, vin, vout = data["time"], data["vin"], data["vout"]

    window = ends[settle:settle + SWEEP_SAMPLES]
    if len(window) < SWEEP_SAMPLES:
        raise MeasureError(f"the record ends before {settle + SWEEP_SAMPLES} "
                           "cycles of tone")
    amplitude_in = abs(tone.single_bin(clock.sample(time, vin, window), ratio))
    amplitude_out = abs(tone.single_bin(clock.sample(time, vout, window), ratio))
    if not amplitude_in > LEVEL_CHANGE:
        raise MeasureError(f"no tone in vin at {ratio:g} fclk")
    if not amplitude_out > 0:
        raise MeasureError(f"no tone in vout at {ratio:g} fclk")

    return {
        "ftone_hz": ratio / period,
        "gain_db":  20 * np.log10(amplitude_out / amplitude_in),
    }


def measure_sweep2(path, vdd=None, fclk=None, ratio=None):
    """Sampled-domain gain of two sections in cascade at one tone."""
    return measure_sweep(path, vdd, fclk, ratio, settle=SWEEP2_SETTLE)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

MEASURES = {"step": measure_step, "core": measure_step, "tone": measure_tone,
            "sweep": measure_sweep, "step2": measure_step2, "tone2": measure_tone2,
            "sweep2": measure_sweep2}


def one_line(error):
    return " ".join(str(error).split())


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"Error: {message}")
        sys.exit(2)


def run_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder, give --dir or set SIGNOFF_DIR")
    return Path(folder)


def print_figures(label, measure):
    """Print the figures of measure() as name = value, or one error line.

    Faults of the script itself are caught too, so that a failed run never
    shows a traceback in place of the one error line.
    """
    try:
        with np.errstate(all="ignore"):
            figures = measure()
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as error:
        print(f"Error: {one_line(error)}")
        return 1
    except Exception as error:
        print(f"Error: {label} measurement failed ({type(error).__name__}: {one_line(error)})")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


def main(argv=None):
    parser = Parser(prog="python3 -m kemscfilter.post",
                    description="Print the figures of a step, core, tone, sweep, step2, "
                                "tone2 or sweep2 bench run.")
    parser.add_argument("bench", choices=sorted(MEASURES))
    parser.add_argument("--dir", help="run folder holding BENCH.dat (default $SIGNOFF_DIR)")
    parser.add_argument("--phase", type=int, choices=(1, 2), default=1,
                        help="step and core: sample at the end of this phase (default 1)")
    arguments = parser.parse_args(argv)

    def measure():
        path = run_folder(arguments.dir) / f"{arguments.bench}.dat"
        vdd = environment_value("SIGNOFF_VDD")
        fclk = environment_value("SIGNOFF_FCLK")
        if arguments.bench in ("tone", "tone2", "step2"):
            options = {}
        elif arguments.bench in ("sweep", "sweep2"):
            options = {"ratio": environment_value("SIGNOFF_RATIO")}
        else:
            options = {"phase": arguments.phase}
        return MEASURES[arguments.bench](path, vdd, fclk, **options)

    return print_figures(arguments.bench, measure)


if __name__ == "__main__":
    sys.exit(main())
