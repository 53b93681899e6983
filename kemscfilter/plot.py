# ============================================================================
# plot.py  step response with the fitted pole or recursion
# ============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

from kemscfilter import post
from kemscfilter.waveform import MeasureError, print_report


def first_order_fit(record, vdd, fclk):
    figures, fit = post.fit_step(record, vdd, fclk)
    cycles = np.arange(len(fit["samples"]))
    model = fit["vout_final"] + (fit["samples"][0] - fit["vout_final"]) * fit["pole"] ** cycles
    label = f"fitted pole, alpha {figures['alpha']:.3f}"
    title = (f"Step response, f-3dB {figures['f3db_hz']:.0f} Hz "
             f"({figures['f3db_err_pct']:+.2f} % against the equation)")
    return figures, fit, model, label, title


def second_order_fit(record, vdd, fclk):
    figures, fit = post.fit_step2(record, vdd, fclk)
    a1, a2, samples = fit["a1"], fit["a2"], fit["samples"]

    # fitted recursion from the first two samples on
    model = np.empty(len(samples))
    model[:2] = samples[:2]
    constant = fit["vout_final"] * (1 - a1 + a2)
    for index in range(2, len(samples)):
        model[index] = a1 * model[index - 1] - a2 * model[index - 2] + constant

    label = f"fitted recursion, a1 {a1:.4f}, a2 {a2:.4f}"
    title = (f"kemscfilter2 step response, f-3dB {figures['f3db_hz']:.0f} Hz "
             f"({figures['f3db2_err_pct']:+.2f} % against the equation)")
    return figures, fit, model, label, title


FITS = {"step": first_order_fit, "step2": second_order_fit}


def step_figure(record, output, vdd=None, fclk=None, bench="step", note=None):
    """PNG of VIN and VOUT after the step, with the fit to the samples at the end of phi1."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figures, fit, model, label, title = FITS[bench](record, vdd, fclk)
    data, start = fit["data"], fit["time_step"]
    shown = (data["time"] >= start - 5e-6)
    instants, samples = fit["instants"], fit["samples"]

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(1e6 * (data["time"][shown] - start), data["vin"][shown], color="0.6", lw=1, label="VIN")
    axes.plot(1e6 * (data["time"][shown] - start), data["vout"][shown], color="C0", lw=1, label="VOUT")
    axes.plot(1e6 * (instants - start), samples, "o", ms=2.5, color="C1", label="end of phi1")
    axes.plot(1e6 * (instants - start), model, color="C3", lw=1, label=label)
    axes.set_xlabel("time after the step (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    finish(figure, output, note)
    pyplot.close(figure)
    return figures


def finish(figure, output, note):
    """Lay out and write the figure, with note as a line at its foot."""
    if note:
        figure.text(0.01, 0.01, note, fontsize=6.5, color="0.35", ha="left", va="bottom")
        figure.tight_layout(rect=(0, 0.04, 1, 1))
    else:
        figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kemscfilter.plot",
                                     description="Plot a step record with its fitted pole or recursion.")
    parser.add_argument("record", help="step.dat or step2.dat of a bench run")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--bench", choices=sorted(FITS), default="step",
                        help="step: kemscfilter's pole (default), step2: kemscfilter2's recursion")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--fclk", type=float)
    parser.add_argument("--note", help="line at the foot of the figure naming its run")
    arguments = parser.parse_args(argv)

    def lines():
        if not Path(arguments.record).is_file():
            raise MeasureError(f"{arguments.record} does not exist")
        figures = step_figure(arguments.record, arguments.output, arguments.vdd, arguments.fclk,
                              arguments.bench, arguments.note)
        if arguments.bench == "step2":
            return [f"{arguments.output}: f-3dB {figures['f3db_hz']:.1f} Hz, "
                    f"{figures['f3db2_err_pct']:+.3f} % against the equation, "
                    f"a1 {figures['a1']:.6f}, a2 {figures['a2']:.6f}"]
        return [f"{arguments.output}: f-3dB {figures['f3db_hz']:.1f} Hz, alpha {figures['alpha']:.4f}"]

    return print_report(lines)

if __name__ == "__main__":
    sys.exit(main())
