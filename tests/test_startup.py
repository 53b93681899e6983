# ============================================================================
# test_startup.py  release, gaps, pulses and settling after a supply ramp
# ============================================================================
import numpy as np
import pytest

from kemscfilter import startup
from kemscfilter.waveform import MeasureError

VDD     = 1.8
RAMP    = 10e-6
EDGE    = 0.2e-9
PERIOD  = 1e-6
DELAY   = 2e-9       # CLK edge to the falling phase
GAP     = 4e-9
HOLD    = 3e-6       # both phases closed from here
RELEASE = 12e-6 + DELAY
VIN     = 0.4
ERROR   = 50e-3      # VOUT below VIN at the release
TAU     = 1e-6
STOP    = 40e-6


# ----------------------------------------------------------------------------
# Synthetic record
# ----------------------------------------------------------------------------

class Record:
    """VDD ramp, both phases held from HOLD, released together at RELEASE and
    clocked after it, and VOUT settling exponentially onto VIN."""

    def __init__(self):
        self.phi1 = [HOLD, RELEASE, RELEASE + GAP]
        self.phi2 = [HOLD, RELEASE]
        for k in range(12, 39):
            for start, falling, rising in ((k * PERIOD + PERIOD / 2, self.phi1, self.phi2),
                                           ((k + 1) * PERIOD, self.phi2, self.phi1)):
                falling.append(start + DELAY)
                rising.append(start + DELAY + GAP)
        self.ramp = RAMP
        self.start = 0.0
        self.error = ERROR
        self.release = RELEASE

    @staticmethod
    def move(phase, near, to):
        """Move the edge of phase nearest to near onto to."""
        phase.pop(int(np.argmin(np.abs(np.array(phase) - near))))
        phase.append(to)

    def level(self, edge_times, time):
        points, values, high = [0.0], [0.0], False
        for edge in sorted(edge_times):
            points += [edge - EDGE / 2, edge + EDGE / 2]
            values += [float(high), float(not high)]
            high = not high
        points.append(STOP)
        values.append(values[-1])
        return np.interp(time, points, values)

    def write(self, path, columns=("time", "v(vdd)", "v(xdut.phi1)", "v(xdut.phi2)",
                                   "v(vout)", "v(vsig)")):
        breaks = np.concatenate([self.phi1, self.phi2])
        time = np.unique(np.concatenate([np.arange(0, STOP, 10e-9), breaks - EDGE / 2,
                                         breaks, breaks + EDGE / 2, [STOP]]))
        vdd = self.start + (VDD - self.start) * np.clip(time / self.ramp, 0, 1)
        settling = time > self.release
        vout = np.where(settling, VIN - self.error * np.exp(-(time - self.release) / TAU), 0.0)
        values = {"time": time, "v(vdd)": vdd,
                  "v(xdut.phi1)": vdd * self.level(self.phi1, time),
                  "v(xdut.phi2)": vdd * self.level(self.phi2, time),
                  "v(vout)": vout, "v(vsig)": np.full_like(time, VIN)}
        header = "".join(f" {name:<16}" for name in columns)
        table = np.column_stack([values[name] for name in columns])
        np.savetxt(path, table, fmt=" %.12e", header=header, comments="")
        return path


def measure(tmp_path, record):
    return startup.measure_startup(record.write(tmp_path / "startup.dat"))


def settled_at():
    return RELEASE + TAU * np.log(ERROR / startup.TOLERANCE)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_start(tmp_path):
    figures = measure(tmp_path, Record())
    assert figures["release_us"] == pytest.approx(1e6 * RELEASE, abs=1e-6)
    assert figures["vdd_release"] == pytest.approx(VDD, abs=1e-6)
    assert figures["gap_ns"] == pytest.approx(4.0, abs=1e-3)
    assert figures["overlap_ns"] == 0
    assert figures["pulse_ns"] == pytest.approx(500 - 4, abs=1e-3)
    assert figures["settle_us"] == pytest.approx(1e6 * settled_at(), abs=2e-3)


def test_release_during_the_ramp(tmp_path):
    record = Record()
    record.ramp = 24e-6
    figures = measure(tmp_path, record)
    assert figures["vdd_release"] == pytest.approx(VDD * RELEASE / 24e-6, abs=1e-3)


@pytest.mark.parametrize("late_phase", [1, 2])
def test_overlap_in_either_order(tmp_path, late_phase):
    # One rise comes 2 ns before the other phase falls, and later one rise
    # has a gap of 3 ns; the overlap is the worst, never the 3 ns.
    record = Record()
    first, second = (record.phi1, record.phi2) if late_phase == 1 else (record.phi2, record.phi1)
    rise = (15 if late_phase == 1 else 14.5) * PERIOD + DELAY + GAP
    record.move(first, rise, rise - GAP - 2e-9)
    other = (16.5 if late_phase == 1 else 17) * PERIOD + DELAY + GAP
    record.move(second, other, other - 1e-9)
    figures = measure(tmp_path, record)
    assert figures["gap_ns"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["overlap_ns"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("late_phase", [1, 2])
def test_smallest_gap_in_either_order(tmp_path, late_phase):
    record = Record()
    first, second = (record.phi1, record.phi2) if late_phase == 1 else (record.phi2, record.phi1)
    rise = (15 if late_phase == 1 else 14.5) * PERIOD + DELAY + GAP
    record.move(first, rise, rise + 1e-9)
    other = (16.5 if late_phase == 1 else 17) * PERIOD + DELAY + GAP
    record.move(second, other, other - 1e-9)
    figures = measure(tmp_path, record)
    assert figures["gap_ns"] == pytest.approx(3.0, abs=1e-3)
    assert figures["overlap_ns"] == 0


def test_runt_pulse_after_the_release(tmp_path):
    record = Record()
    record.move(record.phi1, 12.5 * PERIOD + DELAY, RELEASE + GAP + 1.5e-9)
    record.move(record.phi2, 12.5 * PERIOD + DELAY + GAP, RELEASE + GAP + 1.5e-9 + GAP)
    figures = measure(tmp_path, record)
    assert figures["pulse_ns"] == pytest.approx(1.5, abs=1e-3)


def test_settling_scales_with_the_error(tmp_path):
    record = Record()
    record.error = 2 * ERROR
    figures = measure(tmp_path, record)
    assert figures["settle_us"] == pytest.approx(1e6 * (settled_at() + TAU * np.log(2)), abs=2e-3)


def test_vout_above_vin_counts_as_well(tmp_path):
    record = Record()
    record.error = -ERROR
    figures = measure(tmp_path, record)
    assert figures["settle_us"] == pytest.approx(1e6 * settled_at(), abs=2e-3)


# ----------------------------------------------------------------------------
# Records that hold no start-up
# ----------------------------------------------------------------------------

def test_phases_never_held(tmp_path):
    record = Record()
    record.phi2 = record.phi2[2:]
    with pytest.raises(MeasureError, match="never held closed"):
        measure(tmp_path, record)


def test_phases_never_released(tmp_path):
    record = Record()
    record.phi1, record.phi2 = [HOLD], [HOLD]
    with pytest.raises(MeasureError, match="stay closed"):
        measure(tmp_path, record)


def test_too_few_cycles_after_the_release(tmp_path):
    record = Record()
    for phase in (record.phi1, record.phi2):
        phase[:] = [edge for edge in phase if edge < 14 * PERIOD]
    with pytest.raises(MeasureError, match="after the release"):
        measure(tmp_path, record)


def test_vout_not_settled_long_enough(tmp_path):
    record = Record()
    record.error = ERROR * np.exp(20)
    with pytest.raises(MeasureError, match="settled for only"):
        measure(tmp_path, record)


def test_supply_without_a_ramp(tmp_path):
    record = Record()
    record.start = VDD
    with pytest.raises(MeasureError, match="does not start from 0 V"):
        measure(tmp_path, record)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        startup.measure_startup(tmp_path / "startup.dat")


def test_missing_column(tmp_path):
    path = Record().write(tmp_path / "startup.dat",
                          columns=("time", "v(vdd)", "v(xdut.phi1)", "v(xdut.phi2)", "v(vout)"))
    with pytest.raises(MeasureError, match="no column vsig"):
        startup.measure_startup(path)


def test_garbled_record(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text(" time v(vdd) v(xdut.phi1) v(xdut.phi2) v(vout) v(vsig)\n"
                    " 0 0 0 0 0 0.4\n 1e-9 0.1 0 x 0 0.4\n 2e-9 0.2 0 0 0 0.4\n")
    with pytest.raises(MeasureError, match="not numeric"):
        startup.measure_startup(path)


def test_command_prints_the_figures(tmp_path, capsys):
    Record().write(tmp_path / "startup.dat")
    assert startup.main(["--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "gap_ns = 4" in printed
    assert "settle_us = " in printed


def test_command_fails_without_a_record(tmp_path, capsys):
    assert startup.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("Error: ")
