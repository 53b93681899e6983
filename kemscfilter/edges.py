# ============================================================================
# edges.py  phase hold, release, gaps and pulses around the EN edges
# ============================================================================
import sys

import numpy as np

from kemscfilter import clock
from kemscfilter.post import Parser, environment_value, print_figures, run_folder
from kemscfilter.waveform import MeasureError, read_waveform

COLUMNS = ("time", "en", "phi1", "phi2")
CYCLES  = 4      # cycles after the release, two phase rises each


# ----------------------------------------------------------------------------
# Edges of one signal
# ----------------------------------------------------------------------------

def edges(time, signal, level):
    return (clock.crossings(time, signal, level, rising=True),
            clock.crossings(time, signal, level, rising=False))


def high_at(time, signal, level, instant):
    return np.interp(instant, time, signal) >= level


def enable_edges(time, en, level):
    """The one fall of EN and the one rise after it."""
    rises, falls = edges(time, en, level)
    if len(falls) != 1 or len(rises) != 1:
        raise MeasureError(f"en falls {len(falls)} and rises {len(rises)} times, "
                           f"not once each")
    if rises[0] < falls[0]:
        raise MeasureError("en rises before it falls")
    return falls[0], rises[0]


# ----------------------------------------------------------------------------
# Hold after EN falls
# ----------------------------------------------------------------------------

def hold_time(time, phases, level, enable_fall, enable_rise):
    """Time from EN falling until both phases are high and stay high until EN
    rises. A phase that is low when EN rises is no hold."""
    settled = enable_fall
    for phase in phases:
        if not high_at(time, phase, level, enable_rise):
            raise MeasureError("a phase is open when en rises, so power-down "
                               "does not hold both phases")
        rises, _ = edges(time, phase, level)
        late_rises = rises[(rises > enable_fall) & (rises < enable_rise)]
        if len(late_rises):
            settled = max(settled, late_rises[-1])
    return settled - enable_fall


# ----------------------------------------------------------------------------
# Release after EN rises
# ----------------------------------------------------------------------------

def gap_before(rise, other_rises, other_falls):
    """Time from the other phase's fall to this rise, negative while the other
    phase is still high. The other phase's fall is the one that ends its pulse
    begun before this rise."""
    begun = other_rises[other_rises < rise]
    begin = begun[-1] if len(begun) else -np.inf
    ending = other_falls[other_falls > begin]
    if not len(ending):
        raise MeasureError("a phase rises while the other stays high to the end")
    return rise - ending[0]


def release_figures(time, phases, level, enable_rise):
    """Wake delay, the gap and overlap of each cycle after the release, and
    the skew of the two falls that make the release. None if both phases stay
    high to the end of the record."""
    rises, falls = zip(*(edges(time, phase, level) for phase in phases))
    first_falls = [phase_falls[phase_falls > enable_rise] for phase_falls in falls]
    if not any(len(found) for found in first_falls):
        return None
    if not all(len(found) for found in first_falls):
        raise MeasureError("only one phase opens after en rises")
    release = min(found[0] for found in first_falls)
    skew = abs(first_falls[0][0] - first_falls[1][0])

    # each rise after the release against the other phase
    timed = []
    for this, other in ((0, 1), (1, 0)):
        for rise in rises[this][rises[this] > release]:
            timed.append((rise, gap_before(rise, rises[other], falls[other])))
    timed.sort()
    if len(timed) < 2 * CYCLES:
        raise MeasureError(f"only {len(timed)} phase rises after the release, "
                           f"{2 * CYCLES} are needed")

    figures = {"wake_us": 1e6 * (release - enable_rise), "skew_ns": 1e9 * skew}
    gaps, overlaps = [], []
    for cycle in range(CYCLES):
        pair = [gap for _, gap in timed[2 * cycle:2 * cycle + 2]]
        gaps.append(min(pair))
        overlaps.append(sum(max(0.0, -gap) for gap in pair))
        figures[f"gap{cycle + 1}_ns"] = 1e9 * gaps[-1]
        figures[f"overlap{cycle + 1}_ns"] = 1e9 * overlaps[-1]
    figures["gap_ns"] = 1e9 * min(gaps)
    figures["overlap_ns"] = 1e9 * max(overlaps)
    return figures


def shortest_pulse(time, phases, level, start):
    """Shortest complete high pulse of either phase that begins after start,
    or None."""
    widths = []
    for phase in phases:
        rises, falls = edges(time, phase, level)
        for rise in rises[rises > start]:
            ending = falls[falls > rise]
            if len(ending):
                widths.append(ending[0] - rise)
    return min(widths) if widths else None


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def measure_edges(path, vdd=None):
    data = read_waveform(path, COLUMNS)
    time, en = data["time"], data["en"]
    phases = (data["phi1"], data["phi2"])
    level = vdd / 2 if vdd is not None else en.max() / 2
    enable_fall, enable_rise = enable_edges(time, en, level)

    figures = {"hold_ns": 1e9 * hold_time(time, phases, level, enable_fall, enable_rise)}
    released = release_figures(time, phases, level, enable_rise)
    if released is None:
        figures["held"] = 1.0
        return figures
    figures.update(released)
    pulse = shortest_pulse(time, phases, level, enable_fall)
    if pulse is None:
        raise MeasureError("no complete phase pulse after the release")
    figures["pulse_ns"] = 1e9 * pulse
    return figures


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(prog="python3 -m kemscfilter.edges",
                    description="Print the figures of an en_edge bench run.")
    parser.add_argument("--dir", help="run folder holding en_edge.dat (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    return print_figures("en_edge", lambda: measure_edges(run_folder(arguments.dir) / "en_edge.dat", environment_value("SIGNOFF_VDD")))


if __name__ == "__main__":
    sys.exit(main())
