# ============================================================================
# test_spread.py  statistics of mismatch samples
# ============================================================================
import pytest

from kemscfilter import spread
from kemscfilter.waveform import MeasureError

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def sample_lines(row, condition, values):
    return [f"{row},{condition} sample {number},{value},mV,schematic"
            for number, value in enumerate(values, start=1)]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_mean_sigma_and_span(tmp_path):
    path = values_file(tmp_path, ["f3db,ss temp=-40.0,0.1,%,schematic"]
                       + sample_lines("mc_offset", "ss temp=-40.0", [1.0, 3.0, 5.0]))
    groups = spread.read_samples(path, "mc_offset")
    figures = spread.spread(groups["ss temp=-40.0"])
    assert figures["count"] == 3
    assert figures["mean"] == pytest.approx(3.0)
    assert figures["sigma"] == pytest.approx(2.0)
    assert figures["span"] == pytest.approx(3.0 + 3.75 * 2.0)


def test_negative_mean_counts_by_its_size(tmp_path):
    path = values_file(tmp_path, sample_lines("mc_offset", "ss", [-1.0, -3.0, -5.0]))
    figures = spread.spread(spread.read_samples(path, "mc_offset")["ss"])
    assert figures["span"] == pytest.approx(3.0 + 3.75 * 2.0)


@pytest.mark.parametrize("values, worst, number", [
    ([2.0, -7.0, 4.0], -7.0, 2),
    ([-7.0, 2.0, 8.0], 8.0, 3),
])
def test_worst_sample_in_both_orders(tmp_path, values, worst, number):
    path = values_file(tmp_path, sample_lines("mc_offset", "ss", values))
    figures = spread.spread(spread.read_samples(path, "mc_offset")["ss"])
    assert figures["worst"] == worst
    assert figures["worst_sample"] == number


def test_conditions_kept_apart(tmp_path):
    path = values_file(tmp_path, sample_lines("mc_offset", "ss temp=-40.0", [1.0, 2.0])
                       + sample_lines("mc_offset", "ss temp=125.0", [10.0, 20.0]))
    groups = spread.read_samples(path, "mc_offset")
    assert spread.spread(groups["ss temp=-40.0"])["mean"] == pytest.approx(1.5)
    assert spread.spread(groups["ss temp=125.0"])["mean"] == pytest.approx(15.0)


def test_each_sample_printed_in_order(tmp_path, capsys):
    path = values_file(tmp_path, sample_lines("mc_offset2", "ss temp=125.0", [0.5, -2.25, 1.0]))
    assert spread.main([str(path), "mc_offset2", "--each"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["mc_offset2 ss temp=125.0 sample 1: 0.5",
                         "mc_offset2 ss temp=125.0 sample 2: -2.25",
                         "mc_offset2 ss temp=125.0 sample 3: 1"]
    assert "worst -2.25 (sample 2)" in lines[3]


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        spread.read_samples(tmp_path / "absent.csv", "mc_offset")


def test_garbled_value(tmp_path):
    path = values_file(tmp_path, ["mc_offset,ss sample 1,abc,mV,schematic"])
    with pytest.raises(MeasureError, match="no number"):
        spread.read_samples(path, "mc_offset")


def test_wrong_header(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(MeasureError, match="no header"):
        spread.read_samples(path, "mc_offset")


def test_row_without_samples(tmp_path):
    path = values_file(tmp_path, ["f3db,ss,0.1,%,schematic"])
    with pytest.raises(MeasureError, match="no samples"):
        spread.read_samples(path, "f3db")


def test_single_sample_has_no_sigma(tmp_path):
    path = values_file(tmp_path, sample_lines("mc_offset", "ss", [1.0]))
    with pytest.raises(MeasureError, match="at least 2"):
        spread.spread(spread.read_samples(path, "mc_offset")["ss"])


def test_command_line_failure(tmp_path, capsys):
    assert spread.main([str(tmp_path / "absent.csv"), "mc_offset"]) == 1
    assert capsys.readouterr().out.startswith("Error: ")
