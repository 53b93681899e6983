# ============================================================================
# test_curves.py  datasheet curves from signoff sim output
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from kemscfilter import curves, pole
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
