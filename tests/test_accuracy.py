# ============================================================================
# test_accuracy.py  comparison of runs at three settings
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

from kemscfilter import accuracy
from kemscfilter.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# old, new and reference figures of the issue's step run and the thd run
STEP = {"f3db_hz": (10374.3, 10364.0, 10364.5), "f3db_err_pct": (0.965, 0.866, 0.871),
        "offset_mv": (-0.178, -0.249, -0.254), "alpha": (14.72, 14.75, 14.75)}
THD = {"c1_ff": (201.0, 201.0, 201.0), "thd_db": (-93.1, -93.4, -93.42)}
SECONDS = {"step": (112.0, 61.0, 196.0), "capacitance": (1.0, 1.0, 1.0), "injection": (20.0, 9.0, 35.0),
           "thd": (24.5, 12.0, 40.0)}
SETTINGS = ("old", "new", "reference")
TOLD = {"old": "_reltol_0.001_tmax_2n", "new": "", "reference": "_reltol_1e-05_tmax_2n"}


def ngspice_log(figures, seconds):
    lines = ["Circuit: kemscfilter", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name:<20}=  {value:.6e} from=  1.0e-05 to=  2.0e-05" for name, value in figures.items()]
    lines += [f"Total analysis time (seconds) = {seconds}", "Total elapsed time (seconds) = 1.0 ",
              "Stack = 0 bytes."]
    return "\n".join(lines) + "\n"


def write_setting(folder, index, setting, step=STEP, thd=THD):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     f"f3db,tt fclk=1000000.0,{step['f3db_err_pct'][index]},%,configured\n")

    # deck with a post script
    run = spec / "step" / f"tt_fclk_1000000.0{TOLD[setting]}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(ngspice_log({}, SECONDS["step"][index]))
    (run / "post.log").write_text("".join(f"{name} = {values[index]}\n" for name, values in step.items()))

    # command with decks of its own
    run = spec / "thd" / f"tt_fclk_1000000.0{TOLD[setting]}"
    run.mkdir(parents=True)
    (run / "command.log").write_text("200 tone periods of 5000 Hz, model\n"
                                     + "".join(f"{name} = {values[index]}\n" for name, values in thd.items())
                                     + f"ngspice CPU time {SECONDS['thd'][index]} s in 3 runs\n")
    for deck in ("capacitance", "injection"):
        (run / deck).mkdir()
        (run / deck / f"{deck}.log").write_text(ngspice_log({}, SECONDS[deck][index]))
    (run / "transfer").mkdir()
    (run / "transfer" / "transfer.log").write_text("Circuit: transfer\nNo. of Data Rows : 41\n")
    return folder


@pytest.fixture
def three(tmp_path):
    def make(step=STEP, thd=THD):
        return [write_setting(tmp_path / setting, index, setting, step, thd)
                for index, setting in enumerate(SETTINGS)]
    return make


def row(lines, bench, name):
    found = [line.split() for line in lines if line.split()[:1] == [bench] and line.split()[2] == name]
    assert len(found) == 1, (bench, name)
    return found[0]


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_issue_figures(three):
    lines = accuracy.compare(three())
    cutoff = row(lines, "step", "f3db_err_pct")
    assert [float(value) for value in cutoff[3:7]] == pytest.approx([0.965, 0.866, 0.871, -0.005])
    assert cutoff[-1] == "met"
    offset = row(lines, "step", "offset_mv")
    assert float(offset[6]) == pytest.approx(0.005)
    assert offset[-1] == "met"
    assert row(lines, "step", "alpha")[-2:] == ["no", "tolerance"]
    assert row(lines, "thd", "thd_db")[-1] == "met"
    assert [float(value) for value in row(lines, "step", "cpu_s")[3:6]] == [112, 61, 196]
    assert lines[-1] == "4 met, 0 missed, 2 without a tolerance"


def test_command_seconds_deck_by_deck(three):
    lines = accuracy.compare(three())
    assert [float(value) for value in row(lines, "thd", "cpu_s[injection]")[3:6]] == [20, 9, 35]
    assert [float(value) for value in row(lines, "thd", "cpu_s")[3:6]] == [24.5, 12, 40]
    assert not any("cpu_s[transfer]" in line for line in lines)


def test_command_without_its_cpu_time(three):
    folders = three()
    log = next((folders[2] / "spec" / "thd").glob("*/command.log"))
    log.write_text(log.read_text().replace("ngspice CPU time", "CPU time"))
    with pytest.raises(MeasureError, match="command's ngspice CPU time"):
        accuracy.compare(folders)


@pytest.mark.parametrize("name, reference, new, verdict", [
    ("offset_mv",    -0.254, -0.233, "missed"),
    ("offset_mv",    -0.254, -0.275, "missed"),
    ("offset_mv",    -0.254, -0.239, "met"),
    ("offset_mv",    -0.254, -0.269, "met"),
    ("f3db_err_pct", 0.871,  0.895,  "missed"),
    ("f3db_err_pct", 0.895,  0.871,  "missed"),
    ("f3db_hz",      10000,  10003,  "missed"),
    ("f3db_hz",      10003,  10000,  "missed"),
    ("f3db_hz",      10000,  10001,  "met"),
    ("idd_ua",       60.0,   60.2,   "met"),
    ("idd_ua",       60.2,   60.0,   "met"),
    ("idd_ua",       60.0,   60.4,   "missed"),
    ("idd_ua",       60.4,   60.0,   "missed"),
    ("atten_db",     29.70,  29.76,  "missed"),
    ("atten_db",     29.76,  29.70,  "missed"),
    ("wake_us",      1.38,   1.42,   "met"),
    ("wake_us",      1.42,   1.36,   "missed"),
])
def test_tolerance_either_side(name, reference, new, verdict):
    assert accuracy.judge(name, new, reference)[1] == verdict


@pytest.mark.parametrize("name", ["alpha", "gap_ns", "dead_ns", "drift_mv_per_ms", "idd", "cx_ff"])
def test_figures_without_a_tolerance(name):
    assert accuracy.judge(name, 1.0, 2.0) == ("none", "no tolerance")


def test_a_miss_is_listed(three):
    step = dict(STEP, offset_mv=(-0.178, -0.210, -0.254))
    lines = accuracy.compare(three(step=step))
    assert row(lines, "step", "offset_mv")[-1] == "missed"
    assert lines[-2:] == ["3 met, 1 missed, 2 without a tolerance",
                          "missed: step tt_fclk_1000000.0 offset_mv"]


# ----------------------------------------------------------------------------
# Missing and garbled runs
# ----------------------------------------------------------------------------

def test_unfinished_run(three):
    folders = three()
    (folders[2] / "spec" / "values.csv").unlink()
    with pytest.raises(MeasureError, match="did not finish"):
        accuracy.compare(folders)


def test_run_missing_at_one_setting(three, tmp_path):
    folders = three()
    for path in sorted((folders[1] / "spec" / "thd").rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    with pytest.raises(MeasureError, match="new runs differ"):
        accuracy.compare(folders)


def test_failed_measure(three):
    folders = three()
    log = next((folders[0] / "spec" / "step").glob("*/post.log"))
    log.write_text(log.read_text().replace("offset_mv = -0.178", "offset_mv = failed"))
    with pytest.raises(MeasureError, match="offset_mv is 'failed'"):
        accuracy.compare(folders)


def test_figure_missing_at_one_setting(three):
    folders = three()
    log = next((folders[2] / "spec" / "step").glob("*/post.log"))
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "alpha" not in line))
    with pytest.raises(MeasureError, match="other figures"):
        accuracy.compare(folders)


def test_log_without_cpu_time(three):
    folders = three()
    log = next((folders[1] / "spec" / "step").glob("*/run.log"))
    log.write_text(log.read_text().replace("Total analysis time", "Total time"))
    with pytest.raises(MeasureError, match="analysis time"):
        accuracy.compare(folders)


def test_garbled_values_file(three):
    folders = three()
    (folders[0] / "spec" / "values.csv").write_text("garbage\n")
    with pytest.raises(MeasureError, match="does not start with"):
        accuracy.compare(folders)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(*folders):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "kemscfilter.accuracy", *map(str, folders)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_command_line(three):
    result = run(*three())
    assert result.returncode == 0, result.stdout
    assert "f3db_err_pct" in result.stdout


def test_command_line_missing_folder(three, tmp_path):
    folders = three()
    result = run(folders[0], tmp_path / "absent", folders[2])
    assert result.returncode == 1
    assert result.stdout.startswith("Error: ")
