# ============================================================================
# tone.py  single-bin DFT of clock-rate samples
# ============================================================================
import numpy as np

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
    onto a uniform grid first.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s lies outside the record")
    grid = start + (stop - start) * np.arange(count) / count
    return single_bin(np.interp(grid, time, signal), periods / count)
