# ============================================================================
# test_extract.py  simulator output read by the model benches
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kemscfilter import extract, modelbench
from kemscfilter.waveform import MeasureError, read_waveform

ROOT = Path(__file__).resolve().parents[1]


def raw_file(path, vectors, points=3, flags="real"):
    names = list(vectors)
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.6e}")
        lines += [f"\t{vectors[name][point]:.6e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Measures and logs
# ----------------------------------------------------------------------------

def test_measures_by_name():
    log = "share_ff            =  6.681600e+03\nhold_ff = 6.26e3 from= 9e-08\n"
    assert extract.measures(log, ("share_ff", "hold_ff"), "deck") == {"share_ff": 6681.6, "hold_ff": 6260.0}


def test_missing_measure():
    with pytest.raises(MeasureError, match="printed no hold_ff"):
        extract.measures("share_ff = 1\n", ("share_ff", "hold_ff"), "deck")


def test_measure_printed_twice():
    with pytest.raises(MeasureError, match="twice"):
        extract.measures("cin_ff = 1\ncin_ff = 2\n", ("cin_ff",), "deck")


@pytest.mark.parametrize("line", [
    "Error: measure settled find(AT) : out of interval",
    "Warning: Transient op started",
    "doAnalyses: iteration limit reached; stepping failed",
])
def test_failures_in_the_log(line):
    assert extract.first_failure(f"Circuit: x\n{line}\nNo. of Data Rows : 4\n") == line.strip()


RECOVERED = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
             "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")


def test_recovered_operating_point():
    assert extract.first_failure(f"Circuit: x\n{RECOVERED}Initial Transient Solution\n") is None


def test_unrecovered_operating_point():
    log = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
           "Warning: source stepping failed\nWarning: Transient op started\n")
    assert extract.first_failure(log) == "Warning: Dynamic gmin stepping failed"


def test_completion_before_the_failure_does_not_clear_it():
    log = "Note: True gmin stepping completed\nWarning: Dynamic gmin stepping failed\n"
    assert extract.first_failure(log) == "Warning: Dynamic gmin stepping failed"


def test_recovery_clears_no_other_failure():
    log = f"{RECOVERED}Error: measure settled find(AT) : out of interval\n"
    assert extract.first_failure(log) == "Error: measure settled find(AT) : out of interval"


def test_clean_log():
    assert extract.first_failure("Circuit: x\nUsing SPARSE 1.3 as Direct Linear Solver\n") is None


# ----------------------------------------------------------------------------
# Tables and raw files
# ----------------------------------------------------------------------------

def test_transfer_table(tmp_path):
    path = tmp_path / "transfer.dat"
    path.write_text(" v-sweep v(inp) v(out)\n 0.2 0.2 0.1999\n 0.3 0.3 0.2999\n")
    data = read_waveform(path, ("inp", "out"), scale=None)
    assert np.allclose(data["out"], [0.1999, 0.2999])


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    (" v-sweep v(inp)\n 0.2 0.2\n 0.3 0.3\n", "no column out"),
    (" v-sweep v(inp) v(out)\n 0.2 0.2 x\n 0.3 0.3 0.3\n", "not numeric"),
    (" v-sweep v(inp) v(out)\n 0.2 0.2 nan\n 0.3 0.3 0.3\n", "NaN or infinite"),
    (" v-sweep v(inp) v(out)\n 0.2 0.2 0.2\n", "fewer than two rows"),
    (" v-sweep v(inp) v(out)\n 0.3 0.3 0.3\n 0.2 0.2 0.2\n", "runs backwards"),
])
def test_garbled_transfer_table(tmp_path, text, reason):
    path = tmp_path / "transfer.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        read_waveform(path, ("inp", "out"), scale=None)


def test_raw_file_and_resistor_noise(tmp_path):
    vectors = {
        "frequency":                         np.array([10.0, 100.0, 1000.0]),
        "onoise_spectrum":                   np.full(3, 5e-8),
        "onoise_r.xbuffer.xrz.x0.rbody":     np.full(3, 3e-9),
        "onoise_r.xbuffer.xrz.x0.rhead":     np.full(3, 4e-9),
        "onoise_r.xbuffer.xrz.x0.rbody_thermal": np.full(3, 3e-9),
        "onoise_r.xbias.xrb.x0.rbody":       np.full(3, 1e-9),
        "onoise.m.xbuffer.xm1.msky130_fd_pr__pfet_01v8_lvt": np.full(3, 2e-8),
    }
    read = extract.read_ascii_raw(raw_file(tmp_path / "noise.raw", vectors))
    assert np.allclose(read["frequency"], [10, 100, 1000])
    power, count = extract.resistor_densities(read, "xbuffer")
    assert count == 2
    assert np.allclose(np.sqrt(power), 5e-9)
    assert extract.resistor_densities(read, "xbias")[1] == 1
    assert extract.resistor_densities(read, "xclkgen") == (None, 0)


def test_truncated_raw_file(tmp_path):
    path = raw_file(tmp_path / "noise.raw", {"frequency": np.array([1.0, 2.0, 3.0])})
    path.write_text(path.read_text().replace("No. Points: 3", "No. Points: 4"))
    with pytest.raises(MeasureError, match="numbers for 4 points"):
        extract.read_ascii_raw(path)


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("garbage\n")
    with pytest.raises(MeasureError, match="no ASCII raw"):
        extract.read_ascii_raw(path)


# ----------------------------------------------------------------------------
# Decks and the command line
# ----------------------------------------------------------------------------

def test_step_deck_takes_cells_from_the_run():
    text = "\n".join(modelbench.inline(modelbench.STEP_BENCH))
    assert ".subckt kemscfilter " in text
    assert "xdut  vin vout clk tm en ibias vdd 0 kemscfilter" in text
    assert "build/netlist" not in text.replace("* kemscfilter_", "")
    assert ".include" not in text.lower()


def test_every_parameter_deck_has_a_title():
    for deck in sorted((ROOT / "benches" / "model").glob("*.sp")):
        assert deck.read_text().splitlines()[0].startswith("kemscfilter model"), deck.name


def test_command_without_signoff():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "kemscfilter.modelbench", "noise"], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.startswith("Error: SIGNOFF_DIR is not set")


def test_missing_header(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        extract.Simulator(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


# ----------------------------------------------------------------------------
# Tolerance and maximum step set by signoff
# ----------------------------------------------------------------------------

class Stop(Exception):
    pass


def captured_decks(tmp_path, monkeypatch):
    """A simulator whose runs keep the deck text and stop."""
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    simulator = extract.Simulator(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    decks = []

    def run(name, text):
        decks.append(text)
        raise Stop

    monkeypatch.setattr(simulator, "run", run)
    return simulator, decks


def parameter_lines(text, name):
    return [line.split("=", 1)[1].strip() for line in text.splitlines()
            if line.lower().replace(" ", "").startswith(f".param{name}=")]


@pytest.mark.parametrize("text, value", [("1e-05", 1e-5), ("0.001", 1e-3), ("2n", 2e-9),
                                         ("50N", 5e-8), ("1meg", 1e6), ("2e-9", 2e-9)])
def test_spice_number(text, value):
    assert extract.spice_number(text, "SIGNOFF_TMAX") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["fast", "n2", "-2n", "0", "1e-5e", "2x"])
def test_garbled_setting(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_TMAX", text)
    with pytest.raises(MeasureError, match="SIGNOFF_TMAX"):
        extract.told_settings()


INJECTION_DECK = (ROOT / "benches" / "model" / "injection.sp").read_text()


def test_injection_deck_keeps_its_defaults(tmp_path, monkeypatch):
    simulator, decks = captured_decks(tmp_path, monkeypatch)
    with pytest.raises(Stop):
        extract.injection(simulator, 0.9, 2e-13, 5e-15, 1.8)
    for name in ("reltol", "tmax"):
        assert len(parameter_lines(INJECTION_DECK, name)) == 1
        assert parameter_lines(decks[0], name) == parameter_lines(INJECTION_DECK, name)
    assert parameter_lines(decks[0], "cload") == ["5e-15"]


@pytest.mark.parametrize("reltol, tmax", [("1e-06", "1n"), ("0.001", "5e-08")])
def test_injection_deck_takes_the_settings(tmp_path, monkeypatch, reltol, tmax):
    monkeypatch.setenv("SIGNOFF_RELTOL", reltol)
    monkeypatch.setenv("SIGNOFF_TMAX", tmax)
    simulator, decks = captured_decks(tmp_path, monkeypatch)
    with pytest.raises(Stop):
        extract.injection(simulator, 0.9, 2e-13, 5e-15, 1.8)
    assert [float(value) for value in parameter_lines(decks[0], "reltol")] == [float(reltol)]
    assert [float(value) for value in parameter_lines(decks[0], "tmax")] == [
        pytest.approx(extract.spice_number(tmax, "tmax"), rel=1e-12)]
    assert ".options reltol={reltol}" in decks[0]
    assert ".tran 2n {tend} 0 {tmax}" in decks[0]


def test_one_setting_alone(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TMAX", "10n")
    simulator, decks = captured_decks(tmp_path, monkeypatch)
    with pytest.raises(Stop):
        extract.injection(simulator, 0.9, 2e-13, 5e-15, 1.8)
    assert parameter_lines(decks[0], "reltol") == parameter_lines(INJECTION_DECK, "reltol")
    assert [float(value) for value in parameter_lines(decks[0], "tmax")] == [1e-8]


def test_transistor_step_takes_the_settings(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RELTOL", "1e-05")
    simulator, decks = captured_decks(tmp_path, monkeypatch)
    with pytest.raises(Stop):
        modelbench.transistor_step(simulator, 1.8, 1e6)
    assert [float(value) for value in parameter_lines(decks[0], "reltol")] == [1e-5]
    assert len(parameter_lines(decks[0], "tmax")) == 1


# ----------------------------------------------------------------------------
# Core capacitance and the cascade's loads
# ----------------------------------------------------------------------------

CAPACITANCE_LOG = """share_ff = 6681.6
hold_ff = 6260.0
coupling_ff = 3.0
vin_side_ff = 4.6
c1_ff = 412.0
"""


def logged_simulator(tmp_path, monkeypatch, log):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    simulator = extract.Simulator(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    monkeypatch.setattr(simulator, "run_deck", lambda name, parameters=None: (tmp_path, log))
    return simulator


def test_core_capacitance_known_answer(tmp_path, monkeypatch):
    core = extract.core_capacitance(logged_simulator(tmp_path, monkeypatch, CAPACITANCE_LOG))
    shared = (6260.0 - 3.0) ** 2 / 6260.0
    assert core["c1"] == pytest.approx(412e-15)
    assert core["cc"] == pytest.approx((6681.6 - shared - 412.0) * 1e-15)
    assert core["cx_core"] == pytest.approx((shared - 15 * 412.0) * 1e-15)
    assert core["vin_side"] == pytest.approx(4.6e-15)


@pytest.mark.parametrize("replacement, message", [("", "printed no vin_side_ff"),
                                                  ("vin_side_ff = -1\n", "which no core has")])
def test_core_capacitance_without_vin_side(tmp_path, monkeypatch, replacement, message):
    log = CAPACITANCE_LOG.replace("vin_side_ff = 4.6\n", replacement)
    with pytest.raises(MeasureError, match=message):
        extract.core_capacitance(logged_simulator(tmp_path, monkeypatch, log))


def test_cascade_wires_from_the_second_top():
    assert extract.top_wire("XA", extract.TOP2) > 0
    assert extract.top_wire("XB", extract.TOP2) > 0
    with pytest.raises(MeasureError, match="touches net XA"):
        extract.top_wire("XA")
