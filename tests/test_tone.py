# ============================================================================
# test_tone.py  single-bin DFT
# ============================================================================
import numpy as np
import pytest

from kemscfilter.tone import single_bin, waveform_bin
from kemscfilter.waveform import MeasureError


@pytest.mark.parametrize("amplitude, phase", [(0.15, 0.0), (0.0375, 1.2), (0.002, -2.5)])
def test_known_amplitude_and_phase(amplitude, phase):
    index = np.arange(20)
    samples = 0.4 + amplitude * np.cos(2 * np.pi * 0.45 * index + phase)
    value = single_bin(samples, 0.45)
    assert abs(value) == pytest.approx(amplitude, rel=1e-9)
    assert np.angle(value) == pytest.approx(phase, abs=1e-9)


def test_sine_reads_quarter_turn_late():
    index = np.arange(20)
    value = single_bin(0.15 * np.sin(2 * np.pi * 0.45 * index), 0.45)
    assert abs(value) == pytest.approx(0.15, rel=1e-9)
    assert np.angle(value) == pytest.approx(-np.pi / 2, abs=1e-9)


def test_partial_bin_is_rejected():
    with pytest.raises(MeasureError, match="DFT bin"):
        single_bin(np.zeros(21), 0.45)


# ----------------------------------------------------------------------------
# Whole waveform
# ----------------------------------------------------------------------------

def sparse_sine(step, amplitude=0.15, cycles=0.45e6):
    time = np.arange(0, 30e-6 + step, step)
    return time, 0.4 + amplitude * np.sin(2 * np.pi * cycles * time)


def test_waveform_bin_on_50ns_points():
    time, signal = sparse_sine(50e-9)
    value = waveform_bin(time, signal, 2e-6, 22e-6, 9, 8000)
    assert abs(value) == pytest.approx(0.15, rel=2e-4)


def test_waveform_bin_with_a_repeated_point():
    time, signal = sparse_sine(50e-9)
    time = np.insert(time, 200, time[200])
    signal = np.insert(signal, 200, signal[200])
    value = waveform_bin(time, signal, 2e-6, 22e-6, 9, 8000)
    assert abs(value) == pytest.approx(0.15, rel=2e-4)


def test_waveform_bin_of_a_doubled_sine():
    time, signal = sparse_sine(50e-9, amplitude=0.3)
    value = waveform_bin(time, signal, 2e-6, 22e-6, 9, 8000)
    assert abs(value) == pytest.approx(0.3, rel=2e-4)


def test_waveform_window_outside_the_record():
    time, signal = sparse_sine(50e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        waveform_bin(time, signal, 20e-6, 40e-6, 9, 8000)
