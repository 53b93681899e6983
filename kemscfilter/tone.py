# ============================================================================
# tone.py  single-bin DFT of clock-rate samples
# ============================================================================
import numpy as np
from scipy.interpolate import PchipInterpolator

from kemscfilter.waveform import MeasureError


def single_bin(samples, cycles_per_sample):
    """Complex amplitude A exp(j phi) of A cos(2 pi f n + phi) in the samples.

    The record must hold a whole number of tone periods, and of double-tone
    periods, or DC and the image leak into the bin.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    periods = cycles_per_sample * count
    if count < 2 or abs(periods - round(periods)) > 1e-9 or round(2 * periods) % count == 0:
        raise MeasureError(f"{count} samples at {cycles_per_sample:g} cycles per sample "
                           "do not form one DFT bin")
    index = np.arange(count)
    return 2 / count * np.sum(samples * np.exp(-2j * np.pi * cycles_per_sample * index))


def waveform_bin(time, signal, start, stop, periods, count):
    """Complex amplitude of the component with a whole number of periods
    between start and stop, from count uniform points of the waveform.

    ngspice's time steps are not uniform, so the waveform is interpolated
    onto a uniform grid first. Straight lines between points 50 ns apart
    read a 0.45 fclk sine 0.013 dB low, so a monotone cubic is used, which
    also keeps the edges of a held staircase from ringing.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s lies outside the record")
    grid = start + (stop - start) * np.arange(count) / count

    # points of the window and three either side
    first = max(int(np.searchsorted(time, start, side="right")) - 3, 0)
    last = min(int(np.searchsorted(time, stop, side="left")) + 3, len(time))
    window_time, window_signal = time[first:last], signal[first:last]
    if np.any(np.diff(window_time) <= 0):
        keep = np.concatenate([[True], np.diff(window_time) > 0])
        window_time, window_signal = window_time[keep], window_signal[keep]
    values = PchipInterpolator(window_time, window_signal)(grid)
    return single_bin(values, periods / count)
