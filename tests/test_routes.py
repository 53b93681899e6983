# ============================================================================
# test_routes.py  estimated wire loads against drawn routes
# ============================================================================
from pathlib import Path

import pytest

from kemscfilter import routes
from kemscfilter.waveform import MeasureError

CASES = Path(__file__).parent / "cases" / "routes"


def compared(cell="top", leaves=("leaf.spice",)):
    rows = routes.compare(CASES / "top_extracted.spice", CASES / "top.spice",
                          [CASES / leaf for leaf in leaves], cell=cell)
    return {name: row for name, *row in rows}


def test_route_is_top_less_leaves():
    rows = compared()
    net, estimate, route, total, share = rows["cw_mid"]
    assert net == "mid"
    assert estimate == pytest.approx(4e-15)
    assert total == pytest.approx(7.5e-15)
    assert share == pytest.approx(1.5e-15)
    assert route == pytest.approx(6e-15)


def test_estimate_above_route():
    net, estimate, route, total, share = compared()["cw_in"]
    assert share == pytest.approx(1e-15)
    assert route == pytest.approx(0.7e-15)
    assert estimate > route


def test_command_line_says_which_to_raise(capsys):
    status = routes.main([str(CASES / "top_extracted.spice"), str(CASES / "top.spice"),
                          str(CASES / "leaf.spice"), "--cell", "top"])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[0].startswith("cw_mid MID: estimate 4.00 fF, route 6.00 fF")
    assert lines[0].endswith("below it, raise")
    assert lines[1].endswith("covers it")


def test_missing_leaf_netlist():
    with pytest.raises(MeasureError, match="no extracted netlist of leaf"):
        routes.compare(CASES / "top_extracted.spice", CASES / "top.spice", [], cell="top")


def test_wrong_top_cell():
    with pytest.raises(MeasureError, match="no subcircuit kemscfilter"):
        compared(cell="kemscfilter")


def test_missing_top_extraction(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        routes.compare(tmp_path / "absent.spice", CASES / "top.spice", [CASES / "leaf.spice"],
                       cell="top")


def test_net_absent_from_extraction(tmp_path):
    extracted = tmp_path / "top.spice"
    extracted.write_text("* no wiring on MID\n.subckt top IN OUT VSS\nC0 IN VSS 1f\n.ends\n")
    with pytest.raises(MeasureError, match="touches net mid"):
        routes.compare(extracted, CASES / "top.spice", [CASES / "leaf.spice"], cell="top")
