# ============================================================================
# startup.py  phases and VOUT after a supply ramp
# ============================================================================
import sys

import numpy as np

from kemscfilter import edges
from kemscfilter.post import Parser, print_figures, run_folder
from kemscfilter.waveform import MeasureError, read_waveform

COLUMNS   = ("time", "vdd", "xdut.phi1", "xdut.phi2", "vout", "vsig")
TOLERANCE = 1e-3     # VOUT settled within 1 mV of VIN
QUIET     = 10e-6    # settled record needed after the last excursion
POWERED   = 0.25     # fraction of the final VDD above which logic levels count
CYCLES    = 4        # phase rises needed after the release, per phase


# ----------------------------------------------------------------------------
# Release of the phases
# ----------------------------------------------------------------------------

def release_time(time, vdd, phases):
    """First fall of either phase after both phases were high together. The
    phases are given as their distance above VDD/2."""
    closed = (phases[0] > 0) & (phases[1] > 0) & (vdd > POWERED * vdd.max())
    held = np.flatnonzero(closed)
    if not len(held):
        raise MeasureError("the phases are never held closed together")
    falls = [falls[falls > time[held[0]]] for _, falls in
             (edges.edges(time, phase, 0.0) for phase in phases)]
    if not any(len(found) for found in falls):
        raise MeasureError("the phases stay closed to the end of the record")
    return min(found[0] for found in falls if len(found))


def gaps_after(time, phases, release):
    """Gap before every phase rise after the release, negative for an
    overlap."""
    rises, falls = zip(*(edges.edges(time, phase, 0.0) for phase in phases))
    gaps = []
    for this, other in ((0, 1), (1, 0)):
        late = rises[this][rises[this] > release]
        if len(late) < CYCLES:
            raise MeasureError(f"phase {this + 1} rises only {len(late)} times "
                               f"after the release, {CYCLES} are needed")
        gaps += [edges.gap_before(rise, rises[other], falls[other]) for rise in late]
    return np.array(gaps)


# ----------------------------------------------------------------------------
# Settling of VOUT
# ----------------------------------------------------------------------------

def settle_time(time, vout, source):
    """Last time that VOUT lies more than TOLERANCE away from the VIN source,
    which the pin's 1 kohm and the S1 kicks leave out."""
    error = np.abs(vout - source)
    outside = np.flatnonzero(error > TOLERANCE)
    if not len(outside):
        raise MeasureError("vout never leaves 1 mV of the input, so the record "
                           "holds no start-up")
    index = outside[-1]
    if index + 1 == len(time):
        raise MeasureError("vout is more than 1 mV away from the input at the end of the record")
    last = np.interp(TOLERANCE, [error[index + 1], error[index]], [time[index + 1], time[index]])
    if time[-1] - last < QUIET:
        raise MeasureError(f"vout is settled for only {1e6 * (time[-1] - last):.3g} us "
                           f"at the end of the record, {1e6 * QUIET:.3g} us are needed")
    return last


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def measure_startup(path):
    data = read_waveform(path, COLUMNS)
    time, vdd = data["time"], data["vdd"]
    if vdd[0] > 0.1 * vdd.max():
        raise MeasureError("vdd does not start from 0 V, so the record holds no ramp")
    phases = tuple(data[name] - vdd / 2 for name in ("xdut.phi1", "xdut.phi2"))

    release = release_time(time, vdd, phases)
    gaps = gaps_after(time, phases, release)
    pulse = edges.shortest_pulse(time, phases, 0.0, release)
    if pulse is None:
        raise MeasureError("no complete phase pulse after the release")
    return {
        "release_us":  1e6 * release,
        "vdd_release": float(np.interp(release, time, vdd)),
        "gap_ns":      1e9 * gaps.min(),
        "overlap_ns":  1e9 * max(0.0, -gaps.min()),
        "pulse_ns":    1e9 * pulse,
        "settle_us":   1e6 * settle_time(time, data["vout"], data["vsig"]),
    }


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(prog="python3 -m kemscfilter.startup",
                    description="Print the figures of a startup bench run.")
    parser.add_argument("--dir", help="run folder holding startup.dat (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    return print_figures("startup", lambda: measure_startup(run_folder(arguments.dir) / "startup.dat"))


if __name__ == "__main__":
    sys.exit(main())
