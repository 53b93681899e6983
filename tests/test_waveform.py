# ============================================================================
# test_waveform.py  reading wrdata files
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from kemscfilter.waveform import MeasureError, read_waveform

CASES   = Path(__file__).parent / "cases"
COLUMNS = ("time", "vin", "vout", "phi1", "phi2")


def test_columns_by_name():
    data = read_waveform(CASES / "vector_names.dat", COLUMNS)
    assert np.allclose(data["vin"], 0.3)
    assert np.allclose(data["phi1"], 1.7)
    assert np.allclose(data["vout"], [0.2998, 0.2999])


def test_synthetic_record(step_file):
    data = read_waveform(step_file(), COLUMNS)
    assert data["time"][0] == 0
    assert data["vin"][0] == pytest.approx(0.3)
    assert data["vin"][-1] == pytest.approx(0.5)


@pytest.mark.parametrize("case, reason", [
    ("absent.dat",    "not found"),
    ("empty.dat",     "empty"),
    ("garbled.dat",   "line 4"),
    ("no_phi2.dat",   "no column phi2"),
    ("no_header.dat", "no header"),
    ("nan.dat",       "NaN"),
])
def test_bad_files(case, reason):
    with pytest.raises(MeasureError, match=reason):
        read_waveform(CASES / case, COLUMNS)


def test_time_backwards(tmp_path):
    path = tmp_path / "step.dat"
    path.write_text("time vin vout phi1 phi2\n"
                    "2e-9 0.3 0.3 1.8 1.8\n"
                    "1e-9 0.3 0.3 1.8 1.8\n")
    with pytest.raises(MeasureError, match="backwards"):
        read_waveform(path, COLUMNS)


def test_sweep_needs_its_scale_named(tmp_path):
    path = tmp_path / "transfer.dat"
    path.write_text(" v-sweep v(inp) v(out)\n 0.2 0.2 0.1999\n 0.3 0.3 0.2999\n")
    with pytest.raises(MeasureError, match="time column"):
        read_waveform(path, ("inp", "out"))
    assert np.allclose(read_waveform(path, ("inp", "out"), scale=None)["inp"], [0.2, 0.3])
