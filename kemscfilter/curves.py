# ============================================================================
# curves.py  datasheet curves from signoff sim output
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from kemscfilter import accuracy, plot, pole, pole2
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


def model_run(model, runs, bench):
    """The model's run at the corner of every run of a curve."""
    corners = sorted({run["corner"] for run in runs})
    if len(corners) != 1:
        raise MeasureError(f"the runs of the curve are at corners {', '.join(corners)}, not one")
    found = [run for run in model if run["corner"] == corners[0]]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {bench} runs at {corners[0]}, one is needed")
    return found[0]


def model_coefficients(path):
    """model_a1 and model_a2 of an agree2 run's own log.

    The command prints them to 8 digits. The signoff sim summary keeps 5,
    which moves the recursion's cutoff by up to 1.5 %, so it is not read.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    text = path.read_text(errors="replace")
    if any(line.startswith("Error:") for line in text.splitlines()):
        raise MeasureError(f"{path} holds an error line, the agree2 run failed")
    figures = accuracy.read_figures(path)
    missing = [name for name in ("model_a1", "model_a2") if name not in figures]
    if missing:
        raise MeasureError(f"{path} prints no {' and no '.join(missing)}, so it is no agree2 log")
    return figures["model_a1"], figures["model_a2"]


def sampled_gain_db(ratio, alpha):
    """Sampled-domain magnitude of v[n+1] = p v[n] + (1 - p) u[n]."""
    share = alpha / (1 + alpha)
    response = (1 - share) / np.abs(1 - share * np.exp(-2j * np.pi * np.asarray(ratio)))
    return 20 * np.log10(response)


def sampled_gain2_db(ratio, a1, a2):
    """Sampled-domain magnitude of the two-section recursion of a1 and a2."""
    return 20 * np.log10(np.abs(pole2.response(a1, a2, ratio)))


def gain_table(runs, model=None):
    """Lines of each sweep2 run's gain against the equation and the model."""
    equation = pole2.coefficients(pole.ALPHA_DRAWN)
    names = ["ratio", "measured_db", "equation_db", "less_equation_db"]
    if model is not None:
        names += ["model_db", "less_model_db"]
    widths = [max(len(name), 8) for name in names]
    lines = ["  ".join(f"{name:>{width}}" for name, width in zip(names, widths))]
    for run in sorted(runs, key=lambda run: column([run], "params", "ratio")[0]):
        ratio = run["params"]["ratio"]
        gain = run["figures"]["gain_db"]
        expected = sampled_gain2_db(ratio, *equation)
        values = [gain, expected, gain - expected]
        if model is not None:
            modelled = sampled_gain2_db(ratio, *model)
            values += [modelled, gain - modelled]
        texts = [f"{ratio:g}", *(f"{value:.3f}" for value in values)]
        lines.append("  ".join(f"{text:>{width}}" for text, width in zip(texts, widths)))
    return lines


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


def magnitude_figure(runs, output, fclk, lines, title, note=None):
    """Sampled-domain gain of a transistor tone sweep over the given lines,
    each a gain function of the ratio, a label and a style."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    ftone = column(runs, "figures", "ftone_hz")
    gain = column(runs, "figures", "gain_db")
    order = np.argsort(ftone)
    tones = np.geomspace(1e-3 * fclk, 0.5 * fclk, 200)

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for gain_of_ratio, label, style in lines:
        axes.semilogx(1e-3 * tones, gain_of_ratio(tones / fclk), lw=1, label=label, **style)
    axes.semilogx(1e-3 * ftone[order], gain[order], "o", color="C0", ms=4,
                  label="transistors, tone sweep")
    axes.set_xlabel("tone (kHz)")
    axes.set_ylabel("gain at the samples (dB)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="lower left", fontsize=8)
    plot.finish(figure, output, note)
    pyplot.close(figure)


def response_figure(runs, output, fclk, model_alpha=None, note=None):
    """Sampled-domain gain of a transistor tone sweep, with the model's pole."""
    lines = [(lambda ratio: sampled_gain_db(ratio, pole.ALPHA_DRAWN), "equation, alpha 15",
              {"color": "0.5"})]
    if model_alpha is not None:
        lines.append((lambda ratio: sampled_gain_db(ratio, model_alpha),
                      f"model, alpha {model_alpha:.3f}", {"color": "C3", "ls": "--"}))
    magnitude_figure(runs, output, fclk, lines,
                     f"Magnitude response at a {1e-6 * fclk:g} MHz clock", note=note)


def response2_figure(runs, output, fclk, model=None, note=None):
    """kemscfilter2's sampled-domain gain of a transistor tone sweep, with the
    model's recursion."""
    a1, a2 = pole2.coefficients(pole.ALPHA_DRAWN)
    lines = [(lambda ratio: sampled_gain2_db(ratio, a1, a2), "equation, alpha 15",
              {"color": "0.5"})]
    if model is not None:
        model_a1, model_a2 = model
        lines.append((lambda ratio: sampled_gain2_db(ratio, model_a1, model_a2),
                      f"model, a1 {model_a1:.4f}, a2 {model_a2:.4f}", {"color": "C3", "ls": "--"}))
    magnitude_figure(runs, output, fclk, lines,
                     f"kemscfilter2 magnitude response at a {1e-6 * fclk:g} MHz clock", note=note)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kemscfilter.curves",
                                     description="Datasheet curves from signoff sim logs.")
    parser.add_argument("kind", choices=("tuning", "response", "response2"))
    parser.add_argument("log", help="output of signoff sim")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--fclk", type=float, default=1e6, help="response: clock (Hz)")
    parser.add_argument("--model-log", help="response: signoff sim output of the agree bench, "
                        "whose alpha_eff is the model's pole; response2: command.log of an "
                        "agree2 run, whose model_a1 and model_a2 are the model's recursion")
    parser.add_argument("--note", help="line at the foot of the figure naming its runs")
    arguments = parser.parse_args(argv)

    def lines():
        if arguments.kind == "tuning":
            runs = read_runs(arguments.log, "step")
            tuning_figure(runs, arguments.output)
        elif arguments.kind == "response":
            runs = read_runs(arguments.log, "sweep")
            alpha = None
            if arguments.model_log:
                model = model_run(read_runs(arguments.model_log, "agree"), runs, "agree")
                alpha = column([model], "figures", "alpha_eff")[0]
            response_figure(runs, arguments.output, arguments.fclk, alpha, arguments.note)
        else:
            runs = read_runs(arguments.log, "sweep2")
            coefficients = None
            if arguments.model_log:
                coefficients = model_coefficients(arguments.model_log)
            table = gain_table(runs, coefficients)
            response2_figure(runs, arguments.output, arguments.fclk, coefficients, arguments.note)
            heading = f"{arguments.output}: {len(runs)} runs"
            if coefficients is not None:
                heading += f", model a1 {coefficients[0]:.8g}, a2 {coefficients[1]:.8g}"
            return [heading, *table]
        return [f"{arguments.output}: {len(runs)} runs"]

    return print_report(lines)


if __name__ == "__main__":
    sys.exit(main())
