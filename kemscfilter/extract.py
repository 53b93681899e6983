# ============================================================================
# extract.py  model parameters from block simulations
# ============================================================================
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from kemscfilter import clock, netcap
from kemscfilter.model import C2_UNITS, Parameters, integrate_density, pole
from kemscfilter.waveform import MeasureError, read_waveform

ROOT    = Path(__file__).resolve().parents[1]
DECKS   = ROOT / "benches" / "model"
TOP     = ROOT / "spice" / "kemscfilter.spice"
TOP2    = ROOT / "spice" / "kemscfilter2.spice"
CELLS   = ROOT / "build" / "netlist"
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)")
FAILURE = re.compile(r"^\s*(error|fatal)\b|transient op|stepping failed|simulation interrupted|"
                     r"analysis .* failed|no such vector|singular matrix", re.IGNORECASE)
# ngspice tries dynamic gmin, then true gmin, then source stepping; a warning
# that one of them failed is harmless once a later one completes
STEP_WARNING   = re.compile(r"^\s*warning: (dynamic |true )?(gmin|source) stepping failed", re.IGNORECASE)
STEP_COMPLETED = re.compile(r"^\s*note: (true )?(gmin|source) stepping completed", re.IGNORECASE)

PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.IGNORECASE)
# tolerance and maximum step of the long decks, which an accuracy run sets
# with signoff sim --at reltol=... --at tmax=...
TOLD = ("reltol", "tmax")

INJECTION_LEVELS = (0.2, 0.3, 0.4, 0.5, 0.6)
INJECTION_FROM   = 30        # first cycle used, well past the release from test mode
FOLLOW_WINDOW    = (50.0, 105.0)


# ----------------------------------------------------------------------------
# Simulator
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasureError(f"{name} is not set; run this through signoff")
    return value


def environment_number(name):
    text = environment(name)
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} is not a number ({text!r})") from None


def spice_number(text, name):
    """A positive SPICE number such as 1e-05, 2n or 2ns."""
    if not re.fullmatch(rf"{NUMBER}(meg|[tgkmunpf])?s?", text.strip().lower()):
        raise MeasureError(f"{name} is not a number ({text!r})")
    value = netcap.spice_value(text)
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be a positive number ({text!r})")
    return value


def told_settings():
    """reltol and tmax that signoff sets for this run, if it sets them."""
    told = {}
    for name in TOLD:
        text = os.environ.get(f"SIGNOFF_{name.upper()}", "").strip()
        if text:
            told[name] = spice_number(text, f"SIGNOFF_{name.upper()}")
    return told


class Simulator:
    """ngspice in batch mode on decks made of the header, the cells and a bench."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path} not found")
        self.cpu_seconds = 0.0
        self.runs = 0

    @classmethod
    def from_environment(cls):
        return cls(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"),
                   environment("SIGNOFF_NETLIST"))

    def compose(self, title, body, parameters):
        """Deck text with the given parameters in place of the deck's own
        defaults of the same names."""
        given = {name.lower() for name in parameters}
        kept = [line for line in body
                if not ((match := PARAMETER.match(line)) and match[1].lower() in given)]
        lines = [title, f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f".param {name} = {value:.12g}" for name, value in parameters.items()]
        return "\n".join(lines + kept) + "\n"

    def run(self, name, text):
        """Run one deck in a folder of its own; return the folder and the log."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                    text=True, errors="replace")
        except OSError as error:
            raise MeasureError(f"ngspice could not start ({error})") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.runs += 1
        log = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise MeasureError(f"ngspice failed on {name} with status {result.returncode}: "
                               f"{first_failure(log) or 'see ' + str(folder / (name + '.log'))}")
        failure = first_failure(log)
        if failure:
            raise MeasureError(f"ngspice reported on {name}: {failure}")
        return folder, log

    def run_deck(self, name, parameters=None):
        path = DECKS / f"{name}.sp"
        if not path.is_file():
            raise MeasureError(f"deck {path} not found")
        lines = path.read_text().splitlines()
        return self.run(name, self.compose(lines[0], lines[1:], parameters or {}))


def first_failure(log):
    lines = log.splitlines()
    for index, line in enumerate(lines):
        if not FAILURE.search(line):
            continue
        if STEP_WARNING.search(line) and any(STEP_COMPLETED.search(later) for later in lines[index + 1:]):
            continue
        return line.strip()
    return None


def measures(log, names, deck):
    """Values of .meas lines by name; each one must be there exactly once."""
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match and match[1].lower() in names:
            if match[1].lower() in found:
                raise MeasureError(f"{deck} prints {match[1]} twice")
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{deck} printed no {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Core and buffer capacitance
# ----------------------------------------------------------------------------

def core_capacitance(simulator):
    """C1, Cc and the core's Cx in farads, from the capacitance deck.

    share is the joined node of phi2 (C2 + Cx + C1 + Cc), hold is X in phi1
    with CTOP driven (C2 + Cx + K) and K the CTOP to X coupling. X floats
    in phi1, so K divides its move, and the charge that X brings to the
    share per volt of X is (hold - K)^2 / hold, about hold - 2 K.
    """
    _, log = simulator.run_deck("capacitance")
    names = ("share_ff", "hold_ff", "coupling_ff", "vin_side_ff", "c1_ff")
    values = measures(log, names, "capacitance deck")
    share, hold, coupling, side, c1 = (1e-15 * values[name] for name in names)
    if not (c1 > 0 and hold > C2_UNITS * c1 * 0.9 and share > hold and coupling >= 0
            and 0 < side < c1):
        raise MeasureError(f"capacitance deck gives C1 {1e15 * c1:.4g}, hold {1e15 * hold:.4g}, "
                           f"share {1e15 * share:.4g}, coupling {1e15 * coupling:.4g} and "
                           f"VIN side {1e15 * side:.4g} fF, which no core has")
    shared = (hold - coupling) ** 2 / hold
    return {
        "c1":       c1,
        "cc":       share - shared - c1,
        "cx_core":  shared - C2_UNITS * c1,
        "coupling": coupling,
        "vin_side": side,
    }


def buffer_input(simulator):
    _, log = simulator.run_deck("bufcap")
    values = measures(log, ("cin_ff", "follow_pct"), "bufcap deck")
    if not FOLLOW_WINDOW[0] <= values["follow_pct"] <= FOLLOW_WINDOW[1]:
        raise MeasureError(f"the buffer follows {values['follow_pct']:.4g} % of the step in "
                           "half a period, so it is no working follower")
    if not values["cin_ff"] > 0:
        raise MeasureError(f"buffer input capacitance {values['cin_ff']:.4g} fF is not positive")
    return 1e-15 * values["cin_ff"]


def top_wire(net="X", top=TOP):
    """A top level's estimated wire load on a net (cw_x), in farads."""
    return sum(netcap.net_capacitance(top, net).values())


# ----------------------------------------------------------------------------
# Buffer transfer and injection
# ----------------------------------------------------------------------------

def buffer_transfer(simulator):
    folder, _ = simulator.run_deck("transfer")
    data = read_waveform(folder / "transfer.dat", ("inp", "out"), scale=None)
    vin, vout = data["inp"], data["out"]
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("transfer.dat: the input does not rise")
    slope = np.diff(vout) / np.diff(vin)
    if np.any(slope < 0.5) or np.any(slope > 1.5):
        raise MeasureError(f"the buffer's small-signal gain runs from {slope.min():.4g} to "
                           f"{slope.max():.4g}, so it is no follower over 0.2 to 0.6 V")
    return vin, vout


def injection(simulator, p, sampling, load, vdd):
    """Net charge per cycle against VIN, referred to the sampling side (C1 + Cc).

    Each cycle obeys e[n+1] = p e[n] + (1 - p) q / (C1 + Cc) for the error
    e = x - VIN at the end of phi1, so q follows from two successive
    samples without waiting for the release transient to die out.
    """
    folder, _ = simulator.run_deck("injection", {"cload": load, **told_settings()})
    columns = ("time", "phi1") + tuple(f"x{index}" for index in range(1, 6))
    data = read_waveform(folder / "injection.dat", columns)
    ends = clock.ends_of_phi1(data["time"], data["phi1"], vdd / 2)
    if len(ends) < INJECTION_FROM + 10:
        raise MeasureError(f"injection.dat holds {len(ends)} ends of phi1, "
                           f"at least {INJECTION_FROM + 10} are needed")
    charges = []
    for index, level in enumerate(INJECTION_LEVELS, start=1):
        error = clock.sample(data["time"], data[f"x{index}"], ends[INJECTION_FROM:]) - level
        steady = (error[1:] - p * error[:-1]) / (1 - p)
        charges.append(sampling * float(np.mean(steady)))
    return np.array(INJECTION_LEVELS), np.array(charges)


# ----------------------------------------------------------------------------
# Buffer noise
# ----------------------------------------------------------------------------

def read_ascii_raw(path):
    """Vectors of an ngspice ASCII raw file of real data, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} not found")
    lines = path.read_text(errors="replace").splitlines()
    header, names, values_at = {}, [], None
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            names = [lines[number + 1 + index].split()[1] for index in range(count)]
        elif line.startswith("Values:"):
            values_at = number + 1
            break
        elif ":" in line and not line.startswith(("\t", " ")):
            key, _, value = line.partition(":")
            header[key.strip().lower()] = value.strip()
    if values_at is None or not names:
        raise MeasureError(f"{path} is no ASCII raw file")
    if "complex" in header.get("flags", ""):
        raise MeasureError(f"{path} holds complex data")
    points = int(header.get("no. points", "0"))
    tokens = " ".join(lines[values_at:]).split()
    if points < 2 or len(tokens) != points * (len(names) + 1):
        raise MeasureError(f"{path} holds {len(tokens)} numbers for {points} points "
                           f"of {len(names)} vectors")
    try:
        table = np.array(tokens, dtype=float).reshape(points, len(names) + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{path} holds a value that is no number") from None
    return {name: table[:, index] for index, name in enumerate(names)}


RESISTOR = re.compile(r"^onoise_r\.(x[^.]+)\.(.+)$", re.IGNORECASE)


def resistor_densities(vectors, instance):
    """Summed power density of every resistor element under an instance.

    Names follow the instance path (onoise_r.xbuffer.xrz.x0.rbody), and an
    extraction keeps the instance while it renames the devices below it.
    """
    total, found = None, 0
    for name, density in vectors.items():
        match = RESISTOR.match(name)
        if not match or match[1].lower() != instance or name.lower().endswith(("_1overf", "_thermal")):
            continue
        found += 1
        total = density ** 2 if total is None else total + density ** 2
    return total, found


def buffer_noise(simulator, fclk, f_low):
    folder, log = simulator.run_deck("noise")
    if not re.search(r"using sparse", log, re.IGNORECASE) or re.search(r"\bklu\b", log, re.IGNORECASE):
        raise MeasureError("the noise deck did not run on the Sparse solver")
    vectors = read_ascii_raw(folder / "noise.raw")
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise MeasureError(f"noise.raw has no vector {name}")
    frequency = vectors["frequency"]
    figures = {"buffer": integrate_density(frequency, vectors["onoise_spectrum"], f_low, fclk / 2)}
    for label, instance in (("rz", "xbuffer"), ("rb", "xbias")):
        power, count = resistor_densities(vectors, instance)
        if power is None:
            raise MeasureError(f"no resistor under {instance} makes noise in .noise")
        figures[label] = integrate_density(frequency, np.sqrt(power), f_low, fclk / 2)
        figures[f"{label}_count"] = count
    return figures


# ----------------------------------------------------------------------------
# All parameters of one corner
# ----------------------------------------------------------------------------

def parameters(simulator, vdd, temperature, with_injection=True, with_transfer=True):
    core = core_capacitance(simulator)
    cin = buffer_input(simulator)
    wire = top_wire()
    model = Parameters(c1=core["c1"], cc=core["cc"], cx=core["cx_core"] + cin + wire, cin=cin,
                       temperature=temperature)
    if with_transfer:
        vin, vout = buffer_transfer(simulator)
        model.transfer_vin, model.transfer_vout = vin.tolist(), vout.tolist()
    if with_injection:
        levels, charges = injection(simulator, pole(model), model.c1 + model.cc, cin + wire, vdd)
        model.injection_vin, model.injection_q = levels.tolist(), charges.tolist()
    return model.check(), core, wire


def cascade_parameters(simulator, vdd, temperature, with_injection=True):
    """Parameters of kemscfilter2's two sections, each from the extracted core.

    XA carries core A's Cx, core B's VIN side and the top's wire on XA; XB
    carries core B's Cx, the buffer's input and the wire on XB.
    """
    core = core_capacitance(simulator)
    cin = buffer_input(simulator)
    wire_a, wire_b = top_wire("XA", TOP2), top_wire("XB", TOP2)
    first = Parameters(c1=core["c1"], cc=core["cc"], cx=core["cx_core"] + core["vin_side"] + wire_a,
                       cin=0.0, temperature=temperature)
    second = Parameters(c1=core["c1"], cc=core["cc"], cx=core["cx_core"] + cin + wire_b, cin=cin,
                        temperature=temperature)
    vin, vout = buffer_transfer(simulator)
    second.transfer_vin, second.transfer_vout = vin.tolist(), vout.tolist()
    if with_injection:
        load = core["vin_side"] + wire_a
        levels, charges = injection(simulator, pole(first), first.c1 + first.cc, load, vdd)
        first.injection_vin, first.injection_q = levels.tolist(), charges.tolist()
    return first.check(), second.check(), core, (wire_a, wire_b)
