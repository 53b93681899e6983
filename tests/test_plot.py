# ============================================================================
# test_plot.py  step response pictures
# ============================================================================
import numpy as np
import pytest

from kemscfilter import plot

PNG = b"\x89PNG\r\n\x1a\n"


def test_writes_a_png(step_file, tmp_path):
    output = tmp_path / "step.png"
    figures = plot.step_figure(step_file(), output, fclk=1e6)
    assert figures["alpha"] == pytest.approx(15, rel=0.003)
    assert output.read_bytes()[:8] == PNG


def test_missing_record(tmp_path, capsys):
    assert plot.main([str(tmp_path / "absent.dat"), str(tmp_path / "step.png")]) == 1
    assert capsys.readouterr().out.startswith("Error: ")
    assert not (tmp_path / "step.png").exists()


# ----------------------------------------------------------------------------
# kemscfilter2
# ----------------------------------------------------------------------------

def test_writes_a_step2_png(step2_file, tmp_path):
    output = tmp_path / "step2.png"
    figures = plot.step_figure(step2_file(), output, fclk=1e6, bench="step2",
                               note="synthetic record of two ideal sections")
    assert figures["f3db_hz"] == pytest.approx(3704.7, abs=0.1)
    assert figures["f3db2_err_pct"] == pytest.approx(0, abs=0.05)
    assert output.read_bytes()[:8] == PNG


@pytest.mark.parametrize("alpha_a, alpha_b", [(14, 16), (16, 14)])
def test_drawn_recursion_follows_the_samples(step2_file, alpha_a, alpha_b):
    path = step2_file(sections=((1, alpha_a), (1, alpha_b)))
    figures, fit, model, label, title = plot.second_order_fit(path, None, 1e6)
    assert np.max(np.abs(model - fit["samples"])) < 1e-6
    assert f"f-3dB {figures['f3db_hz']:.0f} Hz" in title
    assert f"({figures['f3db2_err_pct']:+.2f} % against the equation)" in title
    assert abs(figures["f3db2_err_pct"]) > 2


def test_step2_command_line(step2_file, tmp_path, capsys):
    output = tmp_path / "step2.png"
    assert plot.main([str(step2_file()), str(output), "--bench", "step2", "--fclk", "1e6",
                      "--note", "synthetic record"]) == 0
    assert capsys.readouterr().out.startswith(f"{output}: f-3dB 3704.7 Hz")
    assert output.read_bytes()[:8] == PNG


def test_step2_of_a_single_pole(step_file, tmp_path, capsys):
    output = tmp_path / "step2.png"
    assert plot.main([str(step_file(after=160)), str(output), "--bench", "step2"]) == 1
    assert capsys.readouterr().out.startswith("Error: ")
    assert not output.exists()
