# ============================================================================
# netcap.py  wiring capacitance of a net in a SPICE netlist
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

from kemscfilter.waveform import MeasureError, print_report

SCALE  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_value(text):
    """A SPICE number with its scale suffix, such as 2.5f or 1e-15."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is no SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def logical_lines(path):
    """Lines of a netlist with continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasureError(f"{path} line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    return lines


def capacitors(path):
    """(net, net, farads) of every C element."""
    found = []
    for number, text in logical_lines(path):
        fields = text.split()
        if not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise MeasureError(f"{path} line {number}: capacitor {fields[0]} has no value")
        found.append((fields[1], fields[2], spice_value(fields[3])))
    return found


def net_capacitance(path, net):
    """Capacitance from net to each other net, by the other net's name."""
    wanted = net.lower()
    totals, seen = {}, False
    for first, second, value in capacitors(path):
        ends = (first.lower(), second.lower())
        if wanted not in ends:
            continue
        seen = True
        other = second if ends[0] == wanted else first
        if other.lower() == wanted:
            continue
        totals[other] = totals.get(other, 0.0) + value
    if not seen:
        raise MeasureError(f"no capacitor of {path} touches net {net}")
    return dict(sorted(totals.items(), key=lambda item: -item[1]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kemscfilter.netcap",
                                     description="Print the wiring capacitance of nets.")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    arguments = parser.parse_args(argv)

    def lines():
        for net in arguments.nets:
            totals = net_capacitance(arguments.netlist, net)
            parts = ", ".join(f"{other} {1e15 * value:.3f}" for other, value in totals.items())
            yield f"C({net}) = {1e15 * sum(totals.values()):.3f} fF: {parts}"

    return print_report(lambda: list(lines()))

if __name__ == "__main__":
    sys.exit(main())
