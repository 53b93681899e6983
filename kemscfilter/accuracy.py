# ============================================================================
# accuracy.py  bench figures at three simulator settings
# ============================================================================
import argparse
import csv
import math
import re
import sys
from pathlib import Path

from kemscfilter.extract import NUMBER, TOLD
from kemscfilter.waveform import MeasureError, print_report

SETTINGS    = ("old", "new", "reference")
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
FIGURE      = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*(.*)$")
ANALYSIS    = re.compile(rf"^Total analysis time \(seconds\) = ({NUMBER})\s*$", re.MULTILINE)
COMMAND_CPU = re.compile(rf"^ngspice CPU time ({NUMBER}) s in (\d+) runs\s*$", re.MULTILINE)

# Tolerance of the new settings against the reference, by the unit that
# ends a figure's name: (unit, relative, amount).
TOLERANCES = {
    "pct": ("points", False, 0.02),
    "hz":  ("%",      True,  0.02),
    "mv":  ("mV",     False, 0.02),
    "db":  ("dB",     False, 0.05),
    "na":  ("%",      True,  0.5),
    "ua":  ("%",      True,  0.5),
    "ma":  ("%",      True,  0.5),
    "us":  ("us",     False, 0.05),
}


def tolerance(name):
    unit = name.lower().rsplit("_", 1)[-1] if "_" in name else ""
    return TOLERANCES.get(unit)


# ----------------------------------------------------------------------------
# Reading one signoff sim folder
# ----------------------------------------------------------------------------

def point_key(folder_name):
    """Run folder name without the settings, so that the three runs pair up."""
    return re.sub(rf"_(?:{'|'.join(TOLD)})_[^_]+", "", folder_name)


def read_figures(path):
    """'name = number' lines of a log, as ngspice's measures and the scripts print them."""
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line)
        # ngspice's closing "Stack = 0 bytes." is no figure
        if not match or match[3].strip() == "bytes.":
            continue
        name, text = match[1].lower(), match[2]
        if not re.fullmatch(NUMBER, text):
            raise MeasureError(f"{path} line {number}: {name} is {text!r}, not a number")
        value = float(text)
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number}: {name} is not finite")
        if name in figures and figures[name] != value:
            raise MeasureError(f"{path} prints {name} twice with different values")
        figures[name] = value
    return figures


def analysis_seconds(path):
    found = ANALYSIS.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise MeasureError(f"{path} holds {len(found)} lines of ngspice's total analysis time, not one")
    return float(found[0])


def command_seconds(path):
    found = COMMAND_CPU.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise MeasureError(f"{path} holds {len(found)} lines of the command's ngspice CPU time, not one")
    return float(found[0][0])


def read_run(folder):
    """Figures and CPU seconds of one run folder of a deck or a command bench.

    The seconds are {"": the run's} for a deck. A command bench runs decks
    of its own, each in a folder of its own, and prints the CPU time of
    them all; each of its decks that prints ngspice's analysis time is
    listed by name as well.
    """
    deck_log, command_log = folder / "run.log", folder / "command.log"
    if deck_log.is_file():
        figures = read_figures(deck_log)
        post_log = folder / "post.log"
        if post_log.is_file():
            figures.update(read_figures(post_log))
        seconds = {"": analysis_seconds(deck_log)}
    elif command_log.is_file():
        figures = read_figures(command_log)
        seconds = {"": command_seconds(command_log)}
        for log in sorted(folder.glob("*/*.log")):
            if log.stem == log.parent.name and ANALYSIS.search(log.read_text(errors="replace")):
                seconds[log.stem] = analysis_seconds(log)
    else:
        raise MeasureError(f"{folder} holds neither run.log nor command.log")
    if not figures:
        raise MeasureError(f"{folder} printed no figure")
    return figures, seconds


def read_setting(out):
    """{(bench, point): (figures, deck seconds)} and the netlists of one --out folder."""
    spec = Path(out) / "spec"
    values = spec / "values.csv"
    if not values.is_file():
        raise MeasureError(f"{values} not found; the run did not finish")
    with values.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUES_HEAD:
        raise MeasureError(f"{values} does not start with {','.join(VALUES_HEAD)}")
    netlists = {row[4] for row in rows[1:] if len(row) == len(VALUES_HEAD)}
    if any(len(row) != len(VALUES_HEAD) for row in rows[1:]):
        raise MeasureError(f"{values} has a line that is not {len(VALUES_HEAD)} fields")

    runs = {}
    for folder in sorted(spec.glob("*/*")):
        if folder.is_dir():
            key = (folder.parent.name, point_key(folder.name))
            if key in runs:
                raise MeasureError(f"{out} holds two runs of {key[0]} at {key[1]}")
            runs[key] = read_run(folder)
    if not runs:
        raise MeasureError(f"{spec} holds no run")
    return runs, netlists


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def judge(name, new, reference):
    """Tolerance text and verdict of the new figure against the reference."""
    rule = tolerance(name)
    if rule is None:
        return "none", "no tolerance"
    unit, relative, amount = rule
    allowed = amount / 100 * abs(reference) if relative else amount
    verdict = "met" if abs(new - reference) <= allowed else "missed"
    return f"{amount:g} {unit}", verdict


def compare(folders):
    """Lines of the comparison of the old, new and reference folders."""
    settings = [read_setting(folder) for folder in folders]
    keys = [set(runs) for runs, _ in settings]
    for label, found in zip(SETTINGS, keys):
        if found != keys[0]:
            missing = sorted(keys[0] - found) + sorted(found - keys[0])
            raise MeasureError(f"the {label} runs differ from the old ones at "
                               f"{', '.join(' '.join(key) for key in missing)}")
    netlists = set.union(*(netlist for _, netlist in settings))

    header = (f"{'Bench':<9} {'Where':<30} {'Figure':<22} {'Old':>12} {'New':>12} "
              f"{'Reference':>12} {'New - ref':>11} {'Tolerance':>11}  Verdict")
    lines = [f"Netlists: {', '.join(sorted(netlists)) or 'no row'}", header]
    missed, counted = [], {"met": 0, "missed": 0, "no tolerance": 0}
    for bench, where in sorted(keys[0]):
        runs = [runs[(bench, where)] for runs, _ in settings]
        names = [set(figures) for figures, _ in runs]
        if any(found != names[0] for found in names):
            raise MeasureError(f"{bench} at {where} prints other figures at other settings")

        # figures
        for name in runs[0][0]:
            old, new, reference = (figures[name] for figures, _ in runs)
            text, verdict = judge(name, new, reference)
            counted[verdict] += 1
            if verdict == "missed":
                missed.append(f"{bench} {where} {name}")
            lines.append(f"{bench:<9} {where:<30} {name:<22} {old:>12.6g} {new:>12.6g} "
                         f"{reference:>12.6g} {new - reference:>11.4g} {text:>11}  {verdict}")

        # CPU seconds of the run and of a command's decks
        decks = [set(seconds) for _, seconds in runs]
        if any(found != decks[0] for found in decks):
            raise MeasureError(f"{bench} at {where} runs other decks at other settings")
        for deck in sorted(decks[0]):
            label = f"cpu_s[{deck}]" if deck else "cpu_s"
            seconds = [found[deck] for _, found in runs]
            lines.append(f"{bench:<9} {where:<30} {label:<22} {seconds[0]:>12.1f} {seconds[1]:>12.1f} "
                         f"{seconds[2]:>12.1f} {'':>11} {'':>11}  ngspice CPU")

    lines.append(f"{counted['met']} met, {counted['missed']} missed, "
                 f"{counted['no tolerance']} without a tolerance")
    lines += [f"missed: {name}" for name in missed]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m kemscfilter.accuracy",
        description="Compare the figures of signoff sim runs at the old, new and reference settings.")
    for label in SETTINGS:
        parser.add_argument(label, help=f"--out folder of the run at the {label} settings")
    arguments = parser.parse_args(argv)
    return print_report(lambda: compare([getattr(arguments, label) for label in SETTINGS]))


if __name__ == "__main__":
    sys.exit(main())
