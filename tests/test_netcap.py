# ============================================================================
# test_netcap.py  wiring capacitance from a netlist
# ============================================================================
from pathlib import Path

import pytest

from kemscfilter import netcap
from kemscfilter.waveform import MeasureError

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("text, value", [
    ("2f", 2e-15), ("0.5e-15", 0.5e-15), ("4.0E-16", 4e-16), ("1.2pF", 1.2e-12),
    ("3meg", 3e6), ("7", 7.0),
])
def test_spice_values(text, value):
    assert netcap.spice_value(text) == pytest.approx(value)


def test_known_cell():
    totals = netcap.net_capacitance(CASES / "wiring.spice", "a")
    assert totals == {"VSS": pytest.approx(2e-15), "Y": pytest.approx(0.5e-15)}


def test_continuation_and_either_end():
    totals = netcap.net_capacitance(CASES / "wiring.spice", "Y")
    assert totals["vss"] == pytest.approx(1.5e-15)
    assert totals["a"] == pytest.approx(0.5e-15)


def test_largest_first():
    totals = netcap.net_capacitance(CASES / "wiring.spice", "VSS")
    assert list(totals.values()) == sorted(totals.values(), reverse=True)


def test_unknown_net():
    with pytest.raises(MeasureError, match="touches net"):
        netcap.net_capacitance(CASES / "wiring.spice", "Z")


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        netcap.capacitors(tmp_path / "absent.spice")


def test_garbled_value(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("C1 A B one\n")
    with pytest.raises(MeasureError, match="no SPICE number"):
        netcap.capacitors(path)


def test_command_line(capsys):
    assert netcap.main([str(CASES / "wiring.spice"), "A"]) == 0
    assert capsys.readouterr().out.startswith("C(A) = 2.500 fF: VSS 2.000, Y 0.500")
