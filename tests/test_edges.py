# ============================================================================
# test_edges.py  hold, release, gaps and pulses around the EN edges
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kemscfilter import edges
from kemscfilter.waveform import MeasureError

ROOT   = Path(__file__).resolve().parents[1]
VDD    = 1.8
EDGE   = 0.2e-9
PERIOD = 1e-6
DELAY  = 2e-9      # CLK edge to the falling phase
GAP    = 4e-9
FALL   = 4.3e-6    # EN falls while CLK is high (PHI1 closed)
RISE   = 8.3e-6
WAKE   = 1.5e-6    # release at 9.8 us, CLK low, so PHI2 rises first
HOLD   = 1e-9
STOP   = 15.2e-6


# ----------------------------------------------------------------------------
# Synthetic record
# ----------------------------------------------------------------------------

class Record:
    """Edges at VDD/2 of EN and both phases, clocked before the EN fall and
    after the release. Edges can be moved or added by name before writing."""

    def __init__(self, tm=False):
        self.en = [FALL, RISE]
        self.phi1, self.phi2 = [], []
        for k in range(0, 5):
            self.clock_edges(k * PERIOD, until=FALL)
        self.phi2.append(FALL + HOLD)
        if tm:
            return
        self.release = RISE + WAKE
        self.phi1.append(self.release)
        self.phi2.append(self.release)
        self.phi2.append(self.release + GAP)
        for k in range(10, 15):
            self.clock_edges(k * PERIOD, after=self.release)

    def clock_edges(self, rise, until=np.inf, after=-np.inf):
        # CLK rise: PHI2 falls, then PHI1 rises; CLK fall the other way
        for start, falling, rising in ((rise, self.phi2, self.phi1),
                                       (rise + PERIOD / 2, self.phi1, self.phi2)):
            if after < start + DELAY < until:
                falling.append(start + DELAY)
                rising.append(start + DELAY + GAP)

    def wave(self, edge_times, time, start_high):
        points, values, level = [0.0], [VDD if start_high else 0.0], start_high
        for edge in sorted(edge_times):
            points += [edge - EDGE / 2, edge + EDGE / 2]
            values += [VDD if level else 0.0, 0.0 if level else VDD]
            level = not level
        points.append(STOP)
        values.append(values[-1])
        return np.interp(time, points, values)

    def write(self, path):
        breaks = np.concatenate([self.en, self.phi1, self.phi2])
        time = np.unique(np.concatenate([np.arange(0, STOP, 10e-9), breaks - EDGE / 2,
                                         breaks, breaks + EDGE / 2, [STOP]]))
        # CLK rises at 0, so PHI2 starts high
        columns = [time, self.wave(self.en, time, True), self.wave(self.phi1, time, False),
                   self.wave(self.phi2, time, True)]
        header = "".join(f" {name:<16}" for name in ("time", "v(en)", "v(phi1)", "v(phi2)"))
        np.savetxt(path, np.column_stack(columns), fmt=" %.12e", header=header, comments="")
        return path


def measure(tmp_path, record):
    return edges.measure_edges(record.write(tmp_path / "en_edge.dat"), VDD)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_edges(tmp_path):
    figures = measure(tmp_path, Record())
    assert figures["hold_ns"] == pytest.approx(1.0, abs=1e-3)
    assert figures["wake_us"] == pytest.approx(1.5, abs=1e-6)
    assert figures["skew_ns"] == pytest.approx(0, abs=1e-3)
    for cycle in range(1, 5):
        assert figures[f"gap{cycle}_ns"] == pytest.approx(4.0, abs=1e-3)
        assert figures[f"overlap{cycle}_ns"] == 0
    assert figures["gap_ns"] == pytest.approx(4.0, abs=1e-3)
    # PHI2 closes 4 ns after the release and opens 2 ns after the CLK rise at 10 us
    assert figures["pulse_ns"] == pytest.approx(200 - 4 + 2, abs=1e-3)
    assert "held" not in figures


def test_test_mode_stays_held(tmp_path):
    figures = measure(tmp_path, Record(tm=True))
    assert figures == {"hold_ns": pytest.approx(1.0, abs=1e-3), "held": 1.0}


def test_phase_left_open_in_power_down(tmp_path):
    record = Record(tm=True)
    record.phi2.remove(FALL + HOLD)
    with pytest.raises(MeasureError, match="open when en rises"):
        measure(tmp_path, record)


def test_release_skew_and_first_gap(tmp_path):
    record = Record()
    record.phi1.remove(record.release)
    record.phi1.append(record.release + 0.5e-9)
    record.phi2.remove(record.release + GAP)
    record.phi2.append(record.release + 3e-9)
    figures = measure(tmp_path, record)
    assert figures["wake_us"] == pytest.approx(1.5, abs=1e-6)
    assert figures["skew_ns"] == pytest.approx(0.5, abs=1e-3)
    # PHI2 rises 2.5 ns after PHI1 has fallen
    assert figures["gap1_ns"] == pytest.approx(2.5, abs=1e-3)
    assert figures["gap_ns"] == pytest.approx(2.5, abs=1e-3)


@pytest.mark.parametrize("late_phase", [1, 2])
def test_overlap_in_the_second_cycle_in_either_order(tmp_path, late_phase):
    # In the second cycle the rising phase comes 2 ns before the other falls,
    # and in the third one rise has a 3 ns gap and the other 5 ns.
    record = Record()
    first, second = (record.phi1, record.phi2) if late_phase == 1 else (record.phi2, record.phi1)
    rise = (11 if late_phase == 1 else 10.5) * PERIOD + DELAY + GAP
    first.remove(rise)
    first.append(rise - GAP - 2e-9)
    third = (11.5 if late_phase == 1 else 12) * PERIOD + DELAY + GAP
    other = (12 if late_phase == 1 else 11.5) * PERIOD + DELAY + GAP
    second.remove(third)
    second.append(third - 1e-9)
    first.remove(other)
    first.append(other + 1e-9)
    figures = measure(tmp_path, record)
    assert figures["gap1_ns"] == pytest.approx(4.0, abs=1e-3)
    assert figures["gap2_ns"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["overlap2_ns"] == pytest.approx(2.0, abs=1e-3)
    assert figures["gap3_ns"] == pytest.approx(3.0, abs=1e-3)
    assert figures["overlap3_ns"] == 0
    assert figures["gap_ns"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["overlap_ns"] == pytest.approx(2.0, abs=1e-3)


def test_runt_pulse_after_the_release(tmp_path):
    # The release lands just before a CLK rise, so PHI2 closes for 1.5 ns only.
    record = Record()
    record.phi2.remove(record.release + GAP)
    record.phi2.remove(10 * PERIOD + DELAY)
    record.phi2 += [record.release + GAP, record.release + GAP + 1.5e-9]
    figures = measure(tmp_path, record)
    assert figures["pulse_ns"] == pytest.approx(1.5, abs=1e-3)


def test_phases_that_never_reopen_after_one_release(tmp_path):
    record = Record()
    record.phi2 = [edge for edge in record.phi2 if edge < record.release]
    with pytest.raises(MeasureError, match="only one phase opens"):
        measure(tmp_path, record)


def test_too_few_cycles_after_the_release(tmp_path):
    record = Record()
    for phase in (record.phi1, record.phi2):
        phase[:] = [edge for edge in phase if edge < 12 * PERIOD]
    with pytest.raises(MeasureError, match="phase rises after the release"):
        measure(tmp_path, record)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_en_without_both_edges(tmp_path):
    record = Record(tm=True)
    record.en = [FALL]
    with pytest.raises(MeasureError, match="not once each"):
        measure(tmp_path, record)


def test_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        edges.measure_edges(tmp_path / "en_edge.dat", VDD)


def test_missing_column(tmp_path):
    path = tmp_path / "en_edge.dat"
    path.write_text(" time v(en) v(phi1)\n 0 1.8 1.8\n 1e-9 1.8 1.8\n 2e-9 1.8 1.8\n")
    with pytest.raises(MeasureError, match="no column phi2"):
        edges.measure_edges(path, VDD)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(folder, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    arguments = [sys.executable, "-m", "kemscfilter.edges"]
    if folder is not None:
        arguments += ["--dir", str(folder)]
    return subprocess.run(arguments, cwd=ROOT, env=env, capture_output=True, text=True)


def test_command_line(tmp_path):
    Record().write(tmp_path / "en_edge.dat")
    result = run(None, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    assert result.returncode == 0, result.stdout
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["gap_ns"]) == pytest.approx(4.0, abs=1e-3)
    assert float(values["wake_us"]) == pytest.approx(1.5, abs=1e-6)


def test_command_line_failure(tmp_path):
    (tmp_path / "en_edge.dat").write_text("garbled\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert len(result.stdout.splitlines()) == 1
    assert result.stdout.startswith("Error: ")


def test_command_line_without_folder():
    result = run(None)
    assert result.returncode != 0
    assert result.stdout.startswith("Error: ")
