# ============================================================================
# routes.py  estimated top-level wire loads against the drawn routes
# ============================================================================
import argparse
import sys

from kemscfilter import netcap
from kemscfilter.waveform import MeasureError, print_report

ESTIMATE_PREFIX = "cw_"


def top_level(path, cell):
    """Instances (cell, nets) and estimated loads (name, net, farads) of a
    hand-written subcircuit."""
    instances, estimates, inside = [], [], False
    for number, text in netcap.logical_lines(path):
        fields = text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword.startswith("x"):
            instances.append((fields[-1].lower(), [net.lower() for net in fields[1:-1]]))
        elif inside and keyword.startswith(ESTIMATE_PREFIX):
            if len(fields) < 4:
                raise MeasureError(f"{path} line {number}: {fields[0]} has no value")
            estimates.append((fields[0], fields[1].lower(), netcap.spice_value(fields[3])))
    if not inside:
        raise MeasureError(f"{path} holds no subcircuit {cell}")
    if not estimates:
        raise MeasureError(f"{path} holds no {ESTIMATE_PREFIX} estimates in {cell}")
    return instances, estimates


def subcircuit_ports(path):
    for number, text in netcap.logical_lines(path):
        fields = text.split()
        if fields[0].lower() == ".subckt":
            return fields[1].lower(), [port.lower() for port in fields[2:]]
    raise MeasureError(f"{path} holds no .subckt line")


def wiring_by_net(path):
    """Total wiring capacitance of every net of a netlist, by lower-case name."""
    totals = {}
    for first, second, value in netcap.capacitors(path):
        ends = (first.lower(), second.lower())
        if ends[0] == ends[1]:
            continue
        for net in ends:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def compare(top_extracted, handwritten, leaves, cell="kemscfilter"):
    """Per estimate: (name, net, estimate, route, top total, leaf share)."""
    instances, estimates = top_level(handwritten, cell)
    ports = {}
    for path in leaves:
        name, names = subcircuit_ports(path)
        ports[name] = (names, wiring_by_net(path))
    missing = sorted({child for child, nets in instances if child not in ports})
    if missing:
        raise MeasureError(f"no extracted netlist of {', '.join(missing)}")
    top = wiring_by_net(top_extracted)

    rows = []
    for name, net, estimate in estimates:
        if net not in top:
            raise MeasureError(f"no capacitor of {top_extracted} touches net {net}")
        share = 0.0
        for child, nets in instances:
            names, totals = ports[child]
            if len(nets) != len(names):
                raise MeasureError(f"{child} has {len(names)} ports, its instance {len(nets)} nets")
            share += sum(totals.get(port, 0.0) for port, joined in zip(names, nets) if joined == net)
        rows.append((name, net, estimate, top[net] - share, top[net], share))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kemscfilter.routes",
                                     description="Compare estimated wire loads with drawn routes.")
    parser.add_argument("top", help="extracted netlist of the drawn top cell")
    parser.add_argument("handwritten", help="hand-written top with its estimated loads")
    parser.add_argument("leaves", nargs="+", help="extracted netlists of the leaf cells")
    parser.add_argument("--cell", default="kemscfilter", help="top subcircuit (default kemscfilter)")
    arguments = parser.parse_args(argv)

    def lines():
        rows = compare(arguments.top, arguments.handwritten, arguments.leaves, arguments.cell)
        for name, net, estimate, route, total, share in rows:
            verdict = "covers it" if estimate >= route else "below it, raise"
            yield (f"{name} {net.upper()}: estimate {1e15 * estimate:.2f} fF, route "
                   f"{1e15 * route:.2f} fF (top {1e15 * total:.2f} less leaves "
                   f"{1e15 * share:.2f}), {verdict}")

    return print_report(lambda: list(lines()))


if __name__ == "__main__":
    sys.exit(main())
