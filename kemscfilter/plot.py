# ============================================================================
# plot.py  step response with the fitted pole
# ============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

from kemscfilter import post
from kemscfilter.waveform import MeasureError, print_report


def step_figure(record, output, vdd=None, fclk=None):
    """PNG of VIN and VOUT after the step, with the fitted per-cycle pole."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figures, fit = post.fit_step(record, vdd, fclk)
    data, start = fit["data"], fit["time_step"]
    shown = (data["time"] >= start - 5e-6)
    instants, samples = fit["instants"], fit["samples"]
    cycles = np.arange(len(samples))
    model = fit["vout_final"] + (samples[0] - fit["vout_final"]) * fit["pole"] ** cycles

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(1e6 * (data["time"][shown] - start), data["vin"][shown], color="0.6", lw=1, label="VIN")
    axes.plot(1e6 * (data["time"][shown] - start), data["vout"][shown], color="C0", lw=1, label="VOUT")
    axes.plot(1e6 * (instants - start), samples, "o", ms=2.5, color="C1", label="end of phi1")
    axes.plot(1e6 * (instants - start), model, color="C3", lw=1,
              label=f"fitted pole, alpha {figures['alpha']:.3f}")
    axes.set_xlabel("time after the step (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"Step response, f-3dB {figures['f3db_hz']:.0f} Hz "
                   f"({figures['f3db_err_pct']:+.2f} % against the equation)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kemscfilter.plot",
                                     description="Plot a step record with its fitted pole.")
    parser.add_argument("record", help="step.dat of a step bench run")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--fclk", type=float)
    arguments = parser.parse_args(argv)

    def lines():
        if not Path(arguments.record).is_file():
            raise MeasureError(f"{arguments.record} does not exist")
        figures = step_figure(arguments.record, arguments.output, arguments.vdd, arguments.fclk)
        return [f"{arguments.output}: f-3dB {figures['f3db_hz']:.1f} Hz, alpha {figures['alpha']:.4f}"]

    return print_report(lines)

if __name__ == "__main__":
    sys.exit(main())
