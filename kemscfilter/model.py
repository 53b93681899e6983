# ============================================================================
# model.py  behavioural difference equation of the filter
# ============================================================================
"""Charge-sharing pole of kemscfilter as a difference equation.

The state x[n] is node X at the end of phi1 of cycle n, and the output is
the buffer's DC transfer of it:

    x[n+1] = p x[n] + (1 - p) u[n] + e[n]
    v[n]   = G(x[n])

Pole (capacitance deck, bufcap deck, top wire estimate)

    alpha_eff = (C2 + Cx) / (C1 + Cc),   p = alpha_eff / (1 + alpha_eff)

    C1   two drawn MIM units, simulated alone at the corner
    C2   15 C1, the same unit
    Cc   everything on CTOP besides C1, the CTOP to X coupling included
    Cx   everything on X besides C2 and the coupling, plus the buffer's input
         capacitance and the top level's wire estimate on X

Input with injection (injection deck)

    u[n] = vin[n] + q(vin[n]) / (C1 + Cc)

    q is the net charge that one clocked cycle of the core leaves on X,
    referred to the sampling side, so the steady state is x = u.

Buffer (transfer deck)

    G is the closed follower's DC transfer from 0.2 to 0.6 V, offset and
    gain included. For a straight G(x) = a + b x the two lines above are
    v[n+1] = p v[n] + (1 - p) G(u[n]) + b e[n], the form of the derivation.

Sampled noise (kT/C, no simulation)

    With D = C1 + Cc and N = C2 + Cx, sampling VIN on D leaves kT/D, which
    the share scales by (1 - p) = D / (D + N). S2's own noise moves a charge
    of variance kT D N / (D + N) between the two sides when it opens, which
    is kT D / (N (D + N)) on X. So

        var(e) = (1 - p)^2 kT / D + kT D / (N (D + N))
               = kT D (D + 2 N) / (N (D + N)^2)

    and the stationary variance var(e) / (1 - p^2) is kT / N, kT/C2 with
    the parasitics counted.

Second-order variant (kemscfilter2)

    Core B samples XA through its S1, so each phase is a charge share. With
    D = C1 + Cc of a core and N its held side (C2 + Cx), the states at the
    end of phi2 follow

        phi1:  xa1 = m xa + (1 - m) xb            m = Na / (Na + Db)
        phi2:  xa' = k xa1 + (1 - k) u            k = Na / (Na + Da)
               xb' = q xb + (1 - q) xa1           q = Nb / (Nb + Db)

    Na holds core A's own Cx, core B's VIN side with S1 open and the wire
    on XA. Nb holds core B's own Cx, the buffer's input and the wire on XB.
    The state matrix has a1 = k m + q + (1 - q)(1 - m) as its trace and
    a2 = k m q as its determinant, which for identical ideal sections are
    the equation's (2 alpha^2 + alpha + 1)/(alpha + 1)^2 and
    alpha^3/(alpha + 1)^3. Injection is counted on core A's input as in the
    single pole. Core B's S1 joins two floating nodes and has a dummy on
    either side, so its net charge per cycle is left out.
"""
import json
from dataclasses import dataclass, field, asdict
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from kemscfilter import pole2
from kemscfilter.waveform import MeasureError

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15
C2_UNITS  = 15

# step record, as benches/step.sp
STEP_LEVELS = (0.3, 0.5)
STEP_CYCLES = 20
STEP_AFTER  = 81
STEP2_AFTER = 161       # benches/step2.sp
STEP2_CYCLES = 20
STEP_DELAY  = 10e-9
EDGE        = 2e-9
GAP         = 8e-9


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass
class Parameters:
    """Model parameters of one corner, in farads, coulombs, volts and C."""
    c1:            float
    cc:            float
    cx:            float
    cin:           float
    temperature:   float
    injection_vin: list = field(default_factory=list)
    injection_q:   list = field(default_factory=list)
    transfer_vin:  list = field(default_factory=list)
    transfer_vout: list = field(default_factory=list)

    @property
    def c2(self):
        return C2_UNITS * self.c1

    def check(self):
        for name in ("c1", "cc", "cx", "cin", "temperature"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not np.isfinite(value):
                raise MeasureError(f"parameter {name} is not a finite number ({value!r})")
        if not self.c1 > 0:
            raise MeasureError(f"C1 of {self.c1:.4g} F is not positive")
        if self.temperature < -KELVIN:
            raise MeasureError(f"temperature {self.temperature} C is below absolute zero")
        for first, second in (("injection_vin", "injection_q"), ("transfer_vin", "transfer_vout")):
            points, values = getattr(self, first), getattr(self, second)
            if len(points) != len(values):
                raise MeasureError(f"{first} and {second} differ in length")
            if len(points) and not np.all(np.isfinite(np.asarray(points + values, dtype=float))):
                raise MeasureError(f"{first} or {second} holds a value that is not finite")
            if len(points) > 1 and np.any(np.diff(points) <= 0):
                raise MeasureError(f"{first} does not rise")
        return self

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")
        return path

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"parameter file {path} not found")
        try:
            data = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise MeasureError(f"parameter file {path} is garbled ({error})") from None
        if not isinstance(data, dict):
            raise MeasureError(f"parameter file {path} holds no table of parameters")
        known = set(cls.__dataclass_fields__)
        unknown = sorted(set(data) - known)
        missing = sorted(name for name in ("c1", "cc", "cx", "cin", "temperature") if name not in data)
        if unknown or missing:
            raise MeasureError(f"parameter file {path}: missing {', '.join(missing) or 'nothing'}, "
                               f"unknown {', '.join(unknown) or 'nothing'}")
        return cls(**data).check()


# ----------------------------------------------------------------------------
# Pole and noise
# ----------------------------------------------------------------------------

def alpha_eff(parameters):
    return (parameters.c2 + parameters.cx) / (parameters.c1 + parameters.cc)


def pole(parameters):
    alpha = alpha_eff(parameters)
    if not alpha > 0:
        raise MeasureError(f"alpha_eff {alpha:.4g} gives no low-pass pole")
    return alpha / (1 + alpha)


def share_noise_variance(sampling, shared, temperature):
    """var(e): kT D (D + 2 N) / (N (D + N)^2), D on CTOP and N on X."""
    kt = BOLTZMANN * (temperature + KELVIN)
    total = sampling + shared
    return kt * sampling * (sampling + 2 * shared) / (shared * total ** 2)


def sampled_noise_variance(parameters):
    """Stationary variance of x: var(e) / (1 - p^2), which is kT / (C2 + Cx)."""
    sampling = parameters.c1 + parameters.cc
    shared = parameters.c2 + parameters.cx
    variance = share_noise_variance(sampling, shared, parameters.temperature)
    return variance / (1 - pole(parameters) ** 2)


def band_fraction(p, f_low, fclk):
    """Share of the sampled pole's noise power between f_low and fclk/2.

    The one-sided density is var(e) / (1 - 2 p cos(theta) + p^2) with
    theta = 2 pi f / fclk, whose integral from 0 to theta is
    2 atan((1 + p) / (1 - p) tan(theta / 2)) / (1 - p^2).
    """
    if not 0 <= f_low < fclk / 2:
        raise MeasureError(f"band from {f_low:g} Hz to fclk/2 is empty")
    theta = 2 * np.pi * f_low / fclk
    below = 2 / np.pi * np.arctan((1 + p) / (1 - p) * np.tan(theta / 2))
    return 1 - below


# ----------------------------------------------------------------------------
# Difference equation
# ----------------------------------------------------------------------------

class Sampled:
    """Input with the injected charge and the buffer's output, shared by
    the single pole and the cascade."""

    def input_term(self, vin):
        vin = np.asarray(vin, dtype=float)
        if self.charge is None:
            return vin
        return vin + self.charge(vin) / self.sampling

    def output(self, x):
        return x if self.buffer is None else self.buffer(x)


class Filter(Sampled):
    def __init__(self, parameters):
        self.parameters = parameters.check()
        self.p = pole(parameters)
        self.sampling = parameters.c1 + parameters.cc
        self.charge = self.curve(parameters.injection_vin, parameters.injection_q, "injection")
        self.buffer = self.curve(parameters.transfer_vin, parameters.transfer_vout, "transfer")

    @staticmethod
    def curve(points, values, name):
        """Cubic spline through the simulated points, or None when there are none.

        A spline keeps the curve smooth between points, because a broken
        line would make harmonics of its own in the THD run.
        """
        if not len(points):
            return None
        if len(points) < 4:
            raise MeasureError(f"the {name} curve needs at least 4 points, it has {len(points)}")
        spline = CubicSpline(points, values)
        low, high = points[0], points[-1]

        def evaluate(voltage):
            voltage = np.asarray(voltage, dtype=float)
            if np.any(voltage < low - 1e-9) or np.any(voltage > high + 1e-9):
                raise MeasureError(f"{voltage.min():.4g} to {voltage.max():.4g} V leaves the "
                                   f"{name} curve's range of {low:.4g} to {high:.4g} V")
            return spline(voltage)
        return evaluate

    def run(self, vin, x0=None, seed=None):
        """x[n] and v[n] for the sampled inputs vin[n]; noise only with a seed."""
        inputs = self.input_term(vin)
        if seed is None:
            noise = np.zeros(len(inputs))
        else:
            sigma = np.sqrt(share_noise_variance(self.sampling, self.parameters.c2 + self.parameters.cx,
                                                 self.parameters.temperature))
            noise = np.random.default_rng(seed).normal(0.0, sigma, len(inputs))
        state = np.empty(len(inputs) + 1)
        state[0] = inputs[0] if x0 is None else x0
        for index, (value, error) in enumerate(zip(inputs, noise)):
            state[index + 1] = self.p * state[index] + (1 - self.p) * value + error
        return state, self.output(state)


class Cascade(Sampled):
    """Two sections in cascade, as kemscfilter2.

    first holds core A with everything on XA in its cx, second core B with
    everything on XB in its cx and the buffer's transfer curve.
    """

    def __init__(self, first, second):
        self.first = first.check()
        self.second = second.check()
        self.sampling = first.c1 + first.cc
        held_a = first.c2 + first.cx
        sampling_b = second.c1 + second.cc
        held_b = second.c2 + second.cx
        for name, value in (("core A's C1 side", self.sampling), ("XA", held_a),
                            ("core B's C1 side", sampling_b), ("XB", held_b)):
            if not value > 0:
                raise MeasureError(f"{name} holds {value:.4g} F, which no section has")
        self.k = held_a / (held_a + self.sampling)
        self.m = held_a / (held_a + sampling_b)
        self.q = held_b / (held_b + sampling_b)
        self.charge = Filter.curve(first.injection_vin, first.injection_q, "injection")
        self.buffer = Filter.curve(second.transfer_vin, second.transfer_vout, "transfer")

    @property
    def coefficients(self):
        """a1 and a2 of v[n+1] = a1 v[n] - a2 v[n-1] + b u[n]."""
        return pole2.section_coefficients(self.k, self.m, self.q)

    def run(self, vin, x0=None):
        """XB after each cycle and v[n] for the sampled inputs vin[n].

        Both holding nodes start at x0, as test mode leaves them.
        """
        inputs = self.input_term(vin)
        start = inputs[0] if x0 is None else x0
        held_a = start
        state = np.empty(len(inputs) + 1)
        state[0] = start
        for index, value in enumerate(inputs):
            shared = self.m * held_a + (1 - self.m) * state[index]
            held_a = self.k * shared + (1 - self.k) * value
            state[index + 1] = self.q * state[index] + (1 - self.q) * shared
        return state, self.output(state)


# ----------------------------------------------------------------------------
# Step record
# ----------------------------------------------------------------------------

def step_record(model, fclk, vdd, path, levels=STEP_LEVELS, before=STEP_CYCLES, after=STEP_AFTER):
    """Model step in the step bench's wrdata form, for kemscfilter.post.

    Cycle k has phi1 high from k T to (k + 1/2) T - GAP and phi2 high from
    (k + 1/2) T to (k + 1) T - GAP. VIN steps STEP_DELAY after the start of
    cycle 'before', and phi1 samples it. The share at the rise of phi2 moves
    VOUT to the next state.
    """
    period = 1 / fclk
    cycles = before + after
    starts = period * np.arange(cycles)
    step = starts[before] + STEP_DELAY

    phi1_fall = starts + period / 2 - GAP
    phi2_rise = starts + period / 2
    phi2_fall = starts + period - GAP
    vin_sampled = np.where(phi1_fall > step, levels[1], levels[0])
    _, vout = model.run(vin_sampled, x0=model.input_term(levels[0]))

    # corners of every edge, half an edge either side
    edges = np.concatenate([starts, phi1_fall, phi2_rise, phi2_fall])
    time = np.unique(np.concatenate([edges - EDGE / 2, edges + EDGE / 2, [0.0, step, step + EDGE],
                                     starts + period / 4, starts + 3 * period / 4]))
    time = time[(time >= 0) & (time <= starts[-1] + period)]

    def phase(rises, falls):
        level = np.zeros_like(time)
        for rise, fall in zip(rises, falls):
            level += np.clip((time - rise + EDGE / 2) / EDGE, 0, 1) - np.clip((time - fall + EDGE / 2) / EDGE, 0, 1)
        return level * vdd

    vin = np.interp(time, [0, step, step + EDGE, time[-1]], [levels[0], levels[0], levels[1], levels[1]])
    share = np.searchsorted(phi2_rise, time, side="right")
    columns = {
        "time": time,
        "vin":  vin,
        "vout": vout[share],
        "phi1": phase(starts, phi1_fall),
        "phi2": phase(phi2_rise, phi2_fall),
    }
    table = np.column_stack(list(columns.values()))
    header = " ".join(columns)
    np.savetxt(path, table, fmt="%.12e", header=header, comments="")
    return path


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def thd_db(samples, cycles_per_sample):
    """THD of a record of whole tone periods: harmonics 2 up to fs/2 against the fundamental."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    periods = cycles_per_sample * count
    if count < 8 or abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"{count} samples at {cycles_per_sample:g} cycles per sample "
                           "hold no whole number of tone periods")
    periods = int(round(periods))
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    fundamental = spectrum[periods]
    if not fundamental > 0:
        raise MeasureError("no tone in the record")
    harmonics = spectrum[2 * periods:count // 2:periods]
    if not len(harmonics):
        raise MeasureError("no harmonic of the tone lies below fs/2")
    return 10 * np.log10(max(harmonics.sum(), 1e-300) / fundamental)


def integrate_density(frequency, density, f_low, f_high):
    """rms of a noise density (V/rtHz) from f_low to f_high.

    Each interval is integrated as a power law between its end points, which
    is exact for white and 1/f noise. The band must lie inside the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(frequency) < 2 or len(frequency) != len(power):
        raise MeasureError("the noise sweep holds fewer than two points")
    if np.any(np.diff(frequency) <= 0) or np.any(~np.isfinite(power)):
        raise MeasureError("the noise sweep does not rise or holds a value that is not finite")
    if f_low < frequency[0] * (1 - 1e-9) or f_high > frequency[-1] * (1 + 1e-9) or not f_high > f_low:
        raise MeasureError(f"band {f_low:g} to {f_high:g} Hz is not inside the sweep "
                           f"({frequency[0]:g} to {frequency[-1]:g} Hz)")

    def at(point):
        index = int(np.clip(np.searchsorted(frequency, point) - 1, 0, len(frequency) - 2))
        return power_law(frequency[index], power[index], frequency[index + 1], power[index + 1], point)

    inside = (frequency > f_low) & (frequency < f_high)
    points = np.concatenate([[f_low], frequency[inside], [f_high]])
    values = np.concatenate([[at(f_low)], power[inside], [at(f_high)]])
    total = 0.0
    for start, stop, first, second in zip(points[:-1], points[1:], values[:-1], values[1:]):
        total += segment(start, first, stop, second)
    return np.sqrt(total)


def power_law(f0, s0, f1, s1, point):
    if s0 <= 0 or s1 <= 0:
        return s0 + (s1 - s0) * (point - f0) / (f1 - f0)
    slope = np.log(s1 / s0) / np.log(f1 / f0)
    return s0 * (point / f0) ** slope


def segment(f0, s0, f1, s1):
    if s0 <= 0 or s1 <= 0:
        return 0.5 * (s0 + s1) * (f1 - f0)
    slope = np.log(s1 / s0) / np.log(f1 / f0)
    if abs(slope + 1) < 1e-9:
        return s0 * f0 * np.log(f1 / f0)
    return s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
