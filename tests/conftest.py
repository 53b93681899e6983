# ============================================================================
# conftest.py  synthetic step and tone records in wrdata format
# ============================================================================
import numpy as np
import pytest

VDD       = 1.8
EDGE      = 2e-9
TEST_MODE = 5e-6
COLUMNS   = ("time", "vin", "vout", "phi1", "phi2")


@pytest.fixture(autouse=True)
def clean_environment(monkeypatch):
    for name in ("SIGNOFF_VDD", "SIGNOFF_FCLK", "SIGNOFF_DIR", "SIGNOFF_RATIO", "SIGNOFF_RELTOL",
                 "SIGNOFF_TMAX"):
        monkeypatch.delenv(name, raising=False)


# ----------------------------------------------------------------------------
# Clock phases
# ----------------------------------------------------------------------------

class Clock:
    """Phase edges at VDD/2 for a run that starts in test mode.

    Cycle k starts when PHI1 rises. gaps12[k] runs from PHI1 falling to PHI2
    rising and gaps21[k] from PHI2 falling to the next PHI1 rising.
    """

    def __init__(self, fclk, cycles, gap=4e-9, gaps12=None, gaps21=None, release=TEST_MODE):
        self.period = 1 / fclk
        gaps12 = np.full(cycles, gap) if gaps12 is None else np.asarray(gaps12, dtype=float)
        gaps21 = np.full(cycles, gap) if gaps21 is None else np.asarray(gaps21, dtype=float)
        self.release = release
        self.starts = release + gap + self.period * np.arange(cycles)
        self.phi2_rise = self.starts + self.period / 2
        self.phi1_fall = self.phi2_rise - gaps12
        self.phi2_fall = self.starts + self.period - gaps21
        self.stop = self.starts[-1] + self.period + 10e-9

    def phase_edges(self, number):
        if number == 1:
            return np.concatenate([[self.release], np.column_stack(
                [self.starts, self.phi1_fall]).ravel()])
        return np.concatenate([[self.release], np.column_stack(
            [self.phi2_rise, self.phi2_fall]).ravel()])

    def breaks(self):
        edges = np.concatenate([self.phase_edges(1), self.phase_edges(2)])
        return np.concatenate([edges - EDGE / 2, edges, edges + EDGE / 2])

    def grid(self, extra=(), points_per_cycle=20, max_step=None):
        if max_step is not None:
            return self.uneven_grid(extra, max_step)
        uniform = np.arange(0, self.stop, self.period / points_per_cycle)
        times = np.concatenate([uniform, self.breaks(), np.asarray(extra, dtype=float), [self.stop]])
        return np.unique(times[(times >= 0) & (times <= self.stop)])

    def uneven_grid(self, extra, max_step, fine=0.25e-9, near=5e-9, seed=7):
        """Time points as ngspice writes them with a maximum step.

        Steps are fine within near of every edge and mostly max_step
        between edges, with some shorter ones. No point lands on an edge
        itself, so every crossing is interpolated.
        """
        random = np.random.default_rng(seed)
        edges = np.unique(np.concatenate([self.breaks(), np.asarray(extra, dtype=float), [self.stop]]))
        times, now = [0.0], 0.0
        while now < self.stop:
            following = edges[np.searchsorted(edges, now, side="right"):]
            preceding = edges[:np.searchsorted(edges, now, side="right")]
            ahead = following[0] - now if len(following) else np.inf
            behind = now - preceding[-1] if len(preceding) else np.inf
            if min(ahead, behind) < near:
                step = fine * random.uniform(0.4, 1.0)
            else:
                step = max_step * random.choice([1.0] * 7 + [0.5])
                step = max(min(step, ahead - near * random.uniform(0.3, 0.9)), fine)
            now = min(now + step, self.stop)
            times.append(now)
        return np.unique(times)

    def phase(self, number, time):
        """Phase voltage with linear edges, high from the start (test mode)."""
        points, values, level = [0.0], [VDD], VDD
        for edge in self.phase_edges(number):
            points += [edge - EDGE / 2, edge + EDGE / 2]
            values += [level, VDD - level]
            level = VDD - level
        return np.interp(time, points, values)


def write_record(path, columns):
    table = np.column_stack([columns[name] for name in COLUMNS])
    header = "".join(f" {name:<16}" for name in COLUMNS)
    np.savetxt(path, table, fmt=" %.10e", delimiter=" ", header=header, comments="")
    return path


def lagged(time, node, tau):
    """First-order lag of a node that is constant between grid points."""
    if tau <= 0:
        return node.copy()
    output = np.empty_like(node)
    output[0] = node[0]
    decay = np.exp(-np.diff(time) / tau)
    for index in range(1, len(node)):
        output[index] = node[index - 1] + (output[index - 1] - node[index - 1]) * decay[index - 1]
    return output


# ----------------------------------------------------------------------------
# Step record
# ----------------------------------------------------------------------------

def step_record(path, fclk=1e6, alpha=15.0, levels=(0.3, 0.5), before=40, after=100,
                lag=0.0, late=0, offset=0.0, inverted=False, share_pole=None, max_step=None,
                **clock_options):
    """Charge-sharing staircase after a VIN step at the start of a phi1.

    late delays the staircase by whole cycles against the VIN step, lag is
    the buffer time constant and share_pole overrides C2/(C1 + C2).
    max_step gives the uneven time points of an ngspice run.
    """
    clock = Clock(fclk, before + after, **clock_options)
    step = clock.starts[before]
    time = clock.grid(extra=[step, step + EDGE], max_step=max_step)

    def vin_at(when):
        return np.interp(when, [0, step, step + EDGE, clock.stop], [levels[0], levels[0], levels[1], levels[1]])

    # shares at each PHI2 rise
    pole_value = alpha / (1 + alpha) if share_pole is None else share_pole
    sampled = vin_at(clock.phi1_fall - late * clock.period)
    node_levels = [levels[0]]
    for value in sampled:
        node_levels.append(pole_value * node_levels[-1] + (1 - pole_value) * value)
    node = np.asarray(node_levels)[np.searchsorted(clock.phi2_rise, time, side="right")]
    if inverted:
        node = 2 * levels[0] - node

    columns = {
        "time": time,
        "vin":  vin_at(time),
        "vout": lagged(time, node, lag) + offset,
        "phi1": clock.phase(1, time),
        "phi2": clock.phase(2, time),
    }
    return write_record(path, columns)


# ----------------------------------------------------------------------------
# Cascaded sections
# ----------------------------------------------------------------------------

def charge_shares(sampled, start, sections):
    """Last node X after each PHI2 of cores in cascade, sections being (C1, C2)
    from the input on and sampled the VIN held by the first C1 in each cycle.

    On phi1 the first C1 takes VIN while each X shares with the next core's
    C1. On phi2 each C1 shares with its own X. Test mode starts every node
    at start.
    """
    first = np.array([section[0] for section in sections], dtype=float)
    second = np.array([section[1] for section in sections], dtype=float)
    tops = np.full(len(sections), float(start))
    nodes = np.full(len(sections), float(start))
    levels = [float(start)]
    for value in sampled:
        # phi1
        tops[0] = value
        shared = (second[:-1] * nodes[:-1] + first[1:] * tops[1:]) / (second[:-1] + first[1:])
        nodes[:-1], tops[1:] = shared, shared

        # phi2
        shared = (first * tops + second * nodes) / (first + second)
        nodes[:], tops[:] = shared, shared
        levels.append(nodes[-1])
    return np.asarray(levels)


def recursion(sampled, start, poles):
    """Output after each PHI2 of y[n] = a1 y[n-1] - a2 y[n-2] + (1 - a1 + a2) u[n-1],
    the two-section timing with the given poles, real or a conjugate pair."""
    a1, a2 = np.real(poles[0] + poles[1]), np.real(poles[0] * poles[1])
    inputs = np.concatenate([[start], sampled])
    levels = [float(start), float(start)]
    for index in range(len(sampled)):
        levels.append(a1 * levels[-1] - a2 * levels[-2] + (1 - a1 + a2) * inputs[index])
    return np.asarray(levels[1:])


def held_output(clock, time, sampled, start, sections, poles, noise, seed):
    """VOUT following the last X, which moves at each rise of PHI2, with seeded
    noise of noise V rms added to each held level."""
    if poles is None:
        levels = charge_shares(sampled, start, sections)
    else:
        levels = recursion(sampled, start, poles)
    if noise:
        levels = levels + noise * np.random.default_rng(seed).standard_normal(len(levels))
    return levels[np.searchsorted(clock.phi2_rise, time, side="right")]


def step2_record(path, fclk=1e6, sections=((1, 15), (1, 15)), poles=None, levels=(0.3, 0.5),
                 before=20, after=160, lag=0.0, offset=0.0, inverted=False, noise=0.0, seed=1,
                 max_step=None, **clock_options):
    """Response of cascaded charge-sharing sections to a VIN step 10 ns after
    a CLK rise, or of the two-pole recursion when poles are given."""
    clock = Clock(fclk, before + after, **clock_options)
    step = clock.release + before * clock.period + 10e-9
    time = clock.grid(extra=[step, step + EDGE], max_step=max_step)

    def vin_at(when):
        return np.interp(when, [0, step, step + EDGE, clock.stop], [levels[0], levels[0], levels[1], levels[1]])

    node = held_output(clock, time, vin_at(clock.phi1_fall), levels[0], sections, poles, noise, seed)
    if inverted:
        node = 2 * levels[0] - node

    columns = {
        "time": time,
        "vin":  vin_at(time),
        "vout": lagged(time, node, lag) + offset,
        "phi1": clock.phase(1, time),
        "phi2": clock.phase(2, time),
    }
    return write_record(path, columns)


def tone2_record(path, fclk=1e6, sections=((1, 15), (1, 15)), poles=None, levels=(0.3, 0.4),
                 amplitude=0.15, hold=150, tone_cycles=425, shift=0.0, offset=0.0, inverted=False,
                 max_step=None):
    """VIN steps to levels[1] and a 0.45 fclk tone starts at once, 10 ns after
    a CLK rise and shift tone periods, after hold clocked cycles at levels[0]."""
    clock = Clock(fclk, hold + tone_cycles)
    start = clock.release + hold * clock.period + 10e-9 + shift / (0.45 * fclk)
    time = clock.grid(extra=[start, start + EDGE], points_per_cycle=40, max_step=max_step)

    def vin_at(when):
        dc = np.interp(when, [0, start, start + EDGE, clock.stop], [levels[0], levels[0], levels[1], levels[1]])
        angle = 2 * np.pi * 0.45 * fclk * (when - start)
        return dc + amplitude * np.where(when >= start, np.sin(angle), 0.0)

    node = held_output(clock, time, vin_at(clock.phi1_fall), levels[0], sections, poles, 0.0, None)
    if inverted:
        node = 2 * levels[0] - node

    columns = {
        "time": time,
        "vin":  vin_at(time),
        "vout": node + offset,
        "phi1": clock.phase(1, time),
        "phi2": clock.phase(2, time),
    }
    return write_record(path, columns)


# ----------------------------------------------------------------------------
# Tone record
# ----------------------------------------------------------------------------

def tone_record(path, fclk=1e6, levels=(0.3, 0.4), amplitude=0.15, gain=0.998, offset=3e-3,
                atten_db=30.0, phase=0.7, dc_cycles=30, step_cycles=40, tone_cycles=110,
                held=False, image_atten_db=None, image_phase=-0.4, max_step=None):
    """VIN step then a 0.45 fclk tone, with VOUT set atten_db below gain times VIN.

    held makes VOUT a staircase: VIN taken at each fall of PHI1 and held from
    the next rise of PHI2. image_atten_db adds a 0.55 fclk tone to a VOUT
    that is not held.
    """
    clock = Clock(fclk, dc_cycles + step_cycles + tone_cycles)
    step = clock.starts[dc_cycles]
    start = clock.starts[dc_cycles + step_cycles] + 0.3 * clock.period
    time = clock.grid(extra=[step, step + EDGE, start], points_per_cycle=40, max_step=max_step)

    def dc_at(when):
        return np.interp(when, [0, step, step + EDGE, clock.stop], [levels[0], levels[0], levels[1], levels[1]])

    def tone_at(when, ratio, shift):
        return np.where(when >= start, np.sin(2 * np.pi * ratio * fclk * (when - start) + shift), 0.0)

    vin = dc_at(time) + amplitude * tone_at(time, 0.45, 0.0)
    scale = 10 ** (-atten_db / 20)
    if held:
        sampled = dc_at(clock.phi1_fall) + scale * amplitude * tone_at(clock.phi1_fall, 0.45, phase)
        steps = np.concatenate([[levels[0]], sampled])
        vout = offset + gain * steps[np.searchsorted(clock.phi2_rise, time, side="right")]
    else:
        vout = offset + gain * (dc_at(time) + scale * amplitude * tone_at(time, 0.45, phase))
        if image_atten_db is not None:
            image_scale = 10 ** (-image_atten_db / 20)
            vout += gain * image_scale * amplitude * tone_at(time, 0.55, image_phase)

    columns = {
        "time": time,
        "vin":  vin,
        "vout": vout,
        "phi1": clock.phase(1, time),
        "phi2": clock.phase(2, time),
    }
    return write_record(path, columns)


# ----------------------------------------------------------------------------
# Sweep record
# ----------------------------------------------------------------------------

def sweep_record(path, fclk=1e6, ratio=0.05, amplitude=0.1, gain_db=-6.0, phase=-0.9,
                 cycles=302, max_step=None):
    """A tone from the clock start, with VOUT gain_db below VIN at every sample."""
    clock = Clock(fclk, cycles)
    time = clock.grid(points_per_cycle=40, max_step=max_step)
    angle = 2 * np.pi * ratio * fclk * (time - clock.release)
    columns = {
        "time": time,
        "vin":  0.4 + amplitude * np.sin(angle),
        "vout": 0.4 + 10 ** (gain_db / 20) * amplitude * np.sin(angle + phase),
        "phi1": clock.phase(1, time),
        "phi2": clock.phase(2, time),
    }
    return write_record(path, columns)


def sweep2_record(path, fclk=1e6, ratio=0.05, amplitude=0.1, sections=((1, 15), (1, 15)),
                  cycles=602, max_step=None):
    """A tone from the clock start through cascaded charge-sharing sections,
    every node starting at 0.4 V as test mode leaves it."""
    clock = Clock(fclk, cycles)
    time = clock.grid(points_per_cycle=40, max_step=max_step)

    def vin_at(when):
        angle = 2 * np.pi * ratio * fclk * (when - clock.release)
        return 0.4 + amplitude * np.where(when >= clock.release, np.sin(angle), 0.0)

    columns = {
        "time": time,
        "vin":  vin_at(time),
        "vout": held_output(clock, time, vin_at(clock.phi1_fall), 0.4, sections, None, 0.0, None),
        "phi1": clock.phase(1, time),
        "phi2": clock.phase(2, time),
    }
    return write_record(path, columns)


@pytest.fixture
def step_file(tmp_path):
    def make(name="step.dat", **options):
        return step_record(tmp_path / name, **options)
    return make


@pytest.fixture
def tone_file(tmp_path):
    def make(name="tone.dat", **options):
        return tone_record(tmp_path / name, **options)
    return make


@pytest.fixture
def step2_file(tmp_path):
    def make(name="step2.dat", **options):
        return step2_record(tmp_path / name, **options)
    return make


@pytest.fixture
def tone2_file(tmp_path):
    def make(name="tone2.dat", **options):
        return tone2_record(tmp_path / name, **options)
    return make


@pytest.fixture
def sweep_file(tmp_path):
    def make(name="sweep.dat", **options):
        return sweep_record(tmp_path / name, **options)
    return make


@pytest.fixture
def sweep2_file(tmp_path):
    def make(name="sweep2.dat", **options):
        return sweep2_record(tmp_path / name, **options)
    return make
