# ============================================================================
# test_curves.py  datasheet curves from signoff sim output
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from kemscfilter import curves, pole, pole2
from kemscfilter.waveform import MeasureError

CASES = Path(__file__).parent / "cases" / "curves"


def test_read_runs():
    runs = curves.read_runs(CASES / "sweep.log", "sweep")
    assert [run["params"]["ratio"] for run in runs] == [0.05, 0.005]
    assert runs[0]["figures"]["gain_db"] == pytest.approx(-13.813)
    assert runs[1]["corner"] == "tt"


def test_no_run_of_the_bench():
    with pytest.raises(MeasureError, match="no run of bench step"):
        curves.read_runs(CASES / "sweep.log", "step")


def test_garbled_figure(tmp_path):
    path = tmp_path / "sweep.log"
    path.write_text("sweep tt ratio=0.05: ftone_hz=50000, gain_db=low\n")
    with pytest.raises(MeasureError, match="not a number"):
        curves.read_runs(path, "sweep")


def test_missing_log(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        curves.read_runs(tmp_path / "absent.log", "sweep")


def test_sampled_gain_known_answers():
    assert curves.sampled_gain_db(0.0, 15) == pytest.approx(0, abs=1e-12)
    # the cutoff of the equation is 3 dB down
    ratio = pole.f3db(15, 1e6) / 1e6
    assert curves.sampled_gain_db(ratio, 15) == pytest.approx(-3.0103, abs=1e-3)
    # at 0.45 fs the sampled response is 29.7 dB down
    assert curves.sampled_gain_db(0.45, 15) == pytest.approx(-29.7, abs=0.05)
    assert curves.sampled_gain_db(0.45, 7.5) > curves.sampled_gain_db(0.45, 15) + 5


def test_figures_are_written(tmp_path):
    assert curves.main(["tuning", str(CASES / "step.log"), str(tmp_path / "tuning.png")]) == 0
    assert curves.main(["response", str(CASES / "sweep.log"), str(tmp_path / "response.png"),
                        "--model-log", str(CASES / "agree.log")]) == 0
    assert (tmp_path / "tuning.png").stat().st_size > 1000
    assert (tmp_path / "response.png").stat().st_size > 1000


def test_model_log_without_agree_run(tmp_path):
    status = curves.main(["response", str(CASES / "sweep.log"), str(tmp_path / "response.png"),
                          "--model-log", str(CASES / "step.log")])
    assert status == 1
    assert not (tmp_path / "response.png").exists()


# ----------------------------------------------------------------------------
# kemscfilter2
# ----------------------------------------------------------------------------

def test_read_sweep2_runs():
    runs = curves.read_runs(CASES / "sweep2.log", "sweep2")
    assert [run["params"]["ratio"] for run in runs] == [0.005, 0.05, 0.45]
    assert runs[2]["figures"]["gain_db"] == pytest.approx(-59.6)
    # the single-pole bench's name is a prefix of sweep2's
    with pytest.raises(MeasureError, match="no run of bench sweep"):
        curves.read_runs(CASES / "sweep2.log", "sweep")


def test_sampled_gain2_known_answers():
    a1, a2 = pole2.coefficients(15)
    assert curves.sampled_gain2_db(0.0, a1, a2) == pytest.approx(0, abs=1e-12)
    ratio = pole2.f3db2(15, 1e6) / 1e6
    assert curves.sampled_gain2_db(ratio, a1, a2) == pytest.approx(-3.0103, abs=1e-3)
    assert curves.sampled_gain2_db(0.05, a1, a2) == pytest.approx(-28.849, abs=1e-3)
    # the ideal stop band of the atten2 row
    assert curves.sampled_gain2_db(0.45, a1, a2) == pytest.approx(-59.74, abs=0.005)
    assert curves.sampled_gain2_db(0.45, *pole2.coefficients(7.5)) == pytest.approx(-48.58, abs=0.01)


def test_gain_table():
    runs = curves.read_runs(CASES / "sweep2.log", "sweep2")
    lines = curves.gain_table(list(reversed(runs)), pole2.coefficients(14.9))
    assert lines[0].split() == ["ratio", "measured_db", "equation_db", "less_equation_db",
                                "model_db", "less_model_db"]
    assert [float(line.split()[0]) for line in lines[1:]] == [0.005, 0.05, 0.45]
    assert [float(value) for value in lines[3].split()] == pytest.approx(
        [0.45, -59.6, -59.743, 0.143, -59.633, 0.033], abs=1e-3)
    assert len(curves.gain_table(runs)[1].split()) == 4


def test_response2_is_written(tmp_path):
    output = tmp_path / "response2.png"
    assert curves.main(["response2", str(CASES / "sweep2.log"), str(output),
                        "--model-log", str(CASES / "agree2_command.log"), "--note", "test logs"]) == 0
    assert output.stat().st_size > 1000


def test_response2_without_model(tmp_path):
    output = tmp_path / "response2.png"
    assert curves.main(["response2", str(CASES / "sweep2.log"), str(output)]) == 0
    assert output.stat().st_size > 1000


@pytest.mark.parametrize("kind, log, model", [
    ("response2", "sweep2.log", "agree.log"),
    ("response2", "sweep.log", "agree2.log"),
    ("response", "sweep.log", "agree2_command.log"),
], ids=["agree-for-agree2", "sweep-for-sweep2", "agree2-for-agree"])
def test_logs_of_the_other_filter(tmp_path, kind, log, model):
    output = tmp_path / "response.png"
    assert curves.main([kind, str(CASES / log), str(output), "--model-log", str(CASES / model)]) == 1
    assert not output.exists()


def test_model_at_another_corner(tmp_path, capsys):
    model = tmp_path / "agree.log"
    model.write_text((CASES / "agree.log").read_text().replace("agree tt ", "agree ss "))
    output = tmp_path / "response.png"
    assert curves.main(["response", str(CASES / "sweep.log"), str(output),
                        "--model-log", str(model)]) == 1
    assert "0 agree runs at tt" in capsys.readouterr().out
    assert not output.exists()


def test_model_coefficients_to_eight_digits():
    a1, a2 = curves.model_coefficients(CASES / "agree2_command.log")
    assert (a1, a2) == (1.8192318, 0.8229386)


@pytest.mark.parametrize("text, message", [
    ("model_f3db_hz = 3727.9\n", "no model_a1 and no model_a2"),
    ("model_a1 = 1.8192318\n", "no model_a2"),
    ("model_a1 = 1.8192318\nmodel_a2 = nan\n", "not"),
    ("Error: agree2 bench failed (the step did not settle)\n", "error line"),
], ids=["no-coefficients", "no-a2", "nan", "failed-run"])
def test_refused_model_log(tmp_path, capsys, text, message):
    model = tmp_path / "command.log"
    model.write_text(text)
    output = tmp_path / "response2.png"
    assert curves.main(["response2", str(CASES / "sweep2.log"), str(output),
                        "--model-log", str(model)]) == 1
    assert message in capsys.readouterr().out
    assert not output.exists()


def test_missing_model_log(tmp_path, capsys):
    assert curves.main(["response2", str(CASES / "sweep2.log"), str(tmp_path / "response2.png"),
                        "--model-log", str(tmp_path / "absent.log")]) == 1
    assert "does not exist" in capsys.readouterr().out


def test_sweep2_run_without_its_ratio(tmp_path, capsys):
    log = tmp_path / "sweep2.log"
    log.write_text("sweep2 tt: ftone_hz=5000, gain_db=-4.51\n")
    output = tmp_path / "response2.png"
    assert curves.main(["response2", str(log), str(output)]) == 1
    assert "no ratio" in capsys.readouterr().out
    assert not output.exists()
