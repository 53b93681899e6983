# ============================================================================
# test_plot.py  step response picture
# ============================================================================
import pytest

from kemscfilter import plot


def test_writes_a_png(step_file, tmp_path):
    output = tmp_path / "step.png"
    figures = plot.step_figure(step_file(), output, fclk=1e6)
    assert figures["alpha"] == pytest.approx(15, rel=0.003)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_record(tmp_path, capsys):
    assert plot.main([str(tmp_path / "absent.dat"), str(tmp_path / "step.png")]) == 1
    assert capsys.readouterr().out.startswith("Error: ")
    assert not (tmp_path / "step.png").exists()
