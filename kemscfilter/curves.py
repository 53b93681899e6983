# ============================================================================
# curves.py  datasheet curves from signoff sim output
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from kemscfilter import pole
from kemscfilter.waveform import MeasureError, print_report

LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<params>(?: \w+=\S+?)*): (?P<figures>.+)$")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not a finite number")
    return value


def read_runs(path, bench):
    """Parameters and figures of every run of a bench in a signoff sim log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    runs = []
    for count, text in enumerate(path.read_text().splitlines(), start=1):
        if not text.startswith(bench + " "):
            continue
        match = LINE.match(text)
        if not match:
            raise MeasureError(f"{path} line {count} cannot be read: {text!r}")
        where = f"{path} line {count}"
        params = dict(item.split("=", 1) for item in match["params"].split())
        figures = {}
        for item in match["figures"].split(", "):
            name, _, value = item.partition("=")
            if not _:
                raise MeasureError(f"{where}: {item!r} is no name=value pair")
            figures[name] = number(value, where)
        runs.append({"corner": match["corner"],
                     "params": {name: number(value, where) for name, value in params.items()},
                     "figures": figures})
    if not runs:
        raise MeasureError(f"{path} holds no run of bench {bench}")
    return runs


def column(runs, kind, name):
    try:
        return np.array([run[kind][name] for run in runs])
    except KeyError:
        raise MeasureError(f"a run has no {name}") from None


def sampled_gain_db(ratio, alpha):
    """Sampled-domain magnitude of v[n+1] = p v[n] + (1 - p) u[n]."""
    share = alpha / (1 + alpha)
    response = (1 - share) / np.abs(1 - share * np.exp(-2j * np.pi * np.asarray(ratio)))
    return 20 * np.log10(response)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def tuning_figure(runs, output):
    """f-3dB of the transistor step fit against the clock, with the equation."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    fclk = column(runs, "params", "fclk")
    measured = column(runs, "figures", "f3db_hz")
    order = np.argsort(fclk)
    clocks = np.geomspace(fclk.min(), fclk.max(), 50)

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(1e-6 * clocks, 1e-3 * pole.f3db(pole.ALPHA_DRAWN, clocks), color="0.5", lw=1,
              label="equation, alpha 15")
    axes.plot(1e-6 * fclk[order], 1e-3 * measured[order], "o", color="C0", ms=4,
              label="transistors, step fit")
    axes.set_xlabel("clock (MHz)")
    axes.set_ylabel("f-3dB (kHz)")
    axes.set_title("Cutoff against the clock", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


def response_figure(runs, output, fclk, model_alpha=None):
    """Sampled-domain gain of a transistor tone sweep, with the model's pole."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    ftone = column(runs, "figures", "ftone_hz")
    gain = column(runs, "figures", "gain_db")
    order = np.argsort(ftone)
    tones = np.geomspace(1e-3 * fclk, 0.5 * fclk, 200)

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(1e-3 * tones, sampled_gain_db(tones / fclk, pole.ALPHA_DRAWN), color="0.5",
                  lw=1, label="equation, alpha 15")
    if model_alpha is not None:
        axes.semilogx(1e-3 * tones, sampled_gain_db(tones / fclk, model_alpha), color="C3",
                      lw=1, ls="--", label=f"model, alpha {model_alpha:.3f}")
    axes.semilogx(1e-3 * ftone[order], gain[order], "o", color="C0", ms=4,
                  label="transistors, tone sweep")
    axes.set_xlabel("tone (kHz)")
    axes.set_ylabel("gain at the samples (dB)")
    axes.set_title(f"Magnitude response at a {1e-6 * fclk:g} MHz clock", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kemscfilter.curves",
                                     description="Datasheet curves from signoff sim logs.")
    parser.add_argument("kind", choices=("tuning", "response"))
    parser.add_argument("log", help="output of signoff sim")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--fclk", type=float, default=1e6, help="response: clock (Hz)")
    parser.add_argument("--model-log", help="response: signoff sim output of the agree bench, "
                        "whose alpha_eff is the model's pole")
    arguments = parser.parse_args(argv)

    def lines():
        if arguments.kind == "tuning":
            runs = read_runs(arguments.log, "step")
            tuning_figure(runs, arguments.output)
        else:
            runs = read_runs(arguments.log, "sweep")
            alpha = None
            if arguments.model_log:
                model = read_runs(arguments.model_log, "agree")
                alpha = column(model, "figures", "alpha_eff")[0]
            response_figure(runs, arguments.output, arguments.fclk, alpha)
        return [f"{arguments.output}: {len(runs)} runs"]

    return print_report(lines)


if __name__ == "__main__":
    sys.exit(main())
