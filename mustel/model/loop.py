"""Phase-domain model of the charge-pump loop: crossover, phase margin and the sampled step response."""

import math
from dataclasses import dataclass, fields

import numpy as np


class ModelError(ValueError):
    pass


# PARAMETERS

@dataclass(frozen=True)
class LoopParameters:
    """Block figures of one lock point, in SI units.

    The filter is one network from each line to vss: r in series with c1, in parallel with c2 and the
    line's load c_line. The pump sinks icp from one line at a time, so the differential loop sees one
    line's impedance. kvco is in Hz per differential volt (vc_p - vc_n). pole_hz is the follower pole
    of the tuning input, None for none. delay_s holds the PFD and divider delays only; the model adds
    the sampling delay of half a reference period itself.

    The slow path integrates the C1 nodes' difference z_p - z_n into the ring's supply. slow_rate is the
    rate of the oscillator frequency per volt of that difference (Hz/s/V, df/dvr times d(vr)/dt per
    volt), 0 for no slow path. slow_leak_hz is the pole of its leaky integrator, 0 for none, and
    reg_pole_hz the regulator's closed-loop pole behind it, None for none.
    """

    icp: float  # A
    r: float  # Ohm
    c1: float  # F
    c2: float  # F
    c_line: float  # F
    kvco: float  # Hz/V
    n: int
    f_ref: float  # Hz
    pole_hz: float | None
    delay_s: float  # s
    slow_rate: float = 0.0  # Hz/s/V
    slow_leak_hz: float = 0.0
    reg_pole_hz: float | None = None

    def __post_init__(self):
        for name in ("icp", "r", "c1", "kvco", "f_ref"):
            _check(name, getattr(self, name), positive=True)
        for name in ("c2", "c_line", "delay_s", "slow_rate", "slow_leak_hz"):
            _check(name, getattr(self, name), positive=False)
        for name in ("pole_hz", "reg_pole_hz"):
            if getattr(self, name) is not None:
                _check(name, getattr(self, name), positive=True)
        if isinstance(self.n, bool) or not isinstance(self.n, (int, np.integer)) or self.n < 1:
            raise ModelError(f"n must be a whole number of at least 1, not {self.n!r}")

    @classmethod
    def from_figures(cls, figures):
        """Parameters from a mapping with one entry per field. The slow path's fields may be left out,
        which leaves no slow path; any other missing key, and every unknown key, raises."""
        names = {field.name for field in fields(cls)}
        missing = sorted(names - set(figures) - set(SLOW_FIELDS))
        extra = sorted(set(figures) - names)
        if missing or extra:
            raise ModelError(f"block figures: missing {missing}, unknown {extra}")
        return cls(**{name: figures[name] for name in names if name in figures})

    @property
    def c2_total(self):
        return self.c2 + self.c_line

    @property
    def loop_delay(self):
        """Sampling delay of the PFD (half a reference period) plus the PFD and divider delays."""
        return 0.5 / self.f_ref + self.delay_s

    @property
    def slow_corner(self):
        """w_s = slow_rate / Kvco (rad/s): the slow path's unity gain against Kvco alone, without its leak."""
        return self.slow_rate / self.kvco


SLOW_FIELDS = ("slow_rate", "slow_leak_hz", "reg_pole_hz")


def _check(name, value, positive):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    if value < 0 or (positive and value == 0):
        raise ModelError(f"{name} must be {'positive' if positive else 'zero or more'}, not {value:g}")


# OPEN LOOP

def impedance(p, s):
    """Z(s) of one line: c2 + c_line in parallel with r in series with c1."""
    s = np.asarray(s, dtype=complex)
    return 1 / (s * p.c2_total + 1 / (p.r + 1 / (s * p.c1)))


def fast_path(p, s):
    """Frequency per volt of the line (Hz/V) through the followers: Kvco H_follower(s)."""
    gain = p.kvco * np.ones_like(s)
    if p.pole_hz is not None:
        gain = gain / (1 + s / (2 * math.pi * p.pole_hz))
    return gain


def slow_path(p, s):
    """Frequency per volt of the line (Hz/V) through the slow path.

    It integrates the C1 node z = vc / (1 + s R C1): slow_rate / (s + w_leak) H_reg(s) / (1 + s R C1).
    """
    if p.slow_rate == 0:
        return np.zeros_like(s)
    gain = p.slow_rate / ((s + 2 * math.pi * p.slow_leak_hz) * (1 + s * p.r * p.c1))
    if p.reg_pole_hz is not None:
        gain = gain / (1 + s / (2 * math.pi * p.reg_pole_hz))
    return gain


def open_loop(p, frequency_hz):
    """G(j 2 pi f) = Icp Z (fast + slow path) / (s N), times the loop delay."""
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    gain = p.icp * impedance(p, s) * (fast_path(p, s) + slow_path(p, s)) / (s * p.n)
    return gain * np.exp(-s * p.loop_delay)


def open_loop_phase_deg(p, frequency_hz):
    """Phase of G in degrees, unwrapped: two integrators, the zero, the C2 pole, the follower, the delay and
    the slow path's doublet.

    The doublet's phase is that of 1 + slow / fast, taken as its principal value. That is continuous as long
    as the slow path's gain lies below the fast path's wherever the ratio's own phase passes 180 degrees,
    which holds for a slow path whose crossover lies well below the zero.
    """
    f = np.asarray(frequency_hz, dtype=float)
    w = 2 * math.pi * f
    tau_zero = p.r * p.c1
    tau_pole = p.r * p.c1 * p.c2_total / (p.c1 + p.c2_total)
    phase = -math.pi + np.arctan(w * tau_zero) - np.arctan(w * tau_pole) - w * p.loop_delay
    if p.pole_hz is not None:
        phase = phase - np.arctan(w / (2 * math.pi * p.pole_hz))
    if p.slow_rate > 0:
        s = 1j * w
        phase = phase + np.angle(1 + slow_path(p, s) / fast_path(p, s))
    return np.degrees(phase)


CROSSOVER_STEPS = 200
CROSSOVER_GRID = 20  # points a decade


def _falling_crossing(gain, low, high, what):
    """The one frequency in (low, high) where gain(f) falls through 1, by a log grid and bisection.

    The grid guards the bisection: with the slow path |G| need not fall monotonically, so every crossing on
    the grid is counted and more than one raises.
    """
    grid = np.logspace(math.log10(low), math.log10(high), int(CROSSOVER_GRID * math.log10(high / low)) + 1)
    above = np.abs(gain(grid)) > 1
    if not above[0] or above[-1]:
        raise ModelError(f"no {what} between {low:g} Hz and {high:g} Hz")
    changes = np.flatnonzero(above[:-1] != above[1:])
    if changes.size != 1:
        raise ModelError(f"{changes.size} {what}s between {low:g} Hz and {high:g} Hz")
    low, high = grid[changes[0]], grid[changes[0] + 1]
    for _ in range(CROSSOVER_STEPS):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-12:
            break
    return math.sqrt(low * high)


def crossover_hz(p):
    """Unity-gain frequency of G, the loop bandwidth."""
    return _falling_crossing(lambda f: open_loop(p, f), 1.0, 1e3 * p.f_ref, "unity-gain crossing")


def slow_crossover_hz(p):
    """Frequency where the slow path's gain from the line equals the fast path's.

    |slow / fast| falls monotonically: the slow path has at least two poles more than the fast path's one.
    """
    if p.slow_rate == 0:
        raise ModelError("no slow path")

    def ratio(f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return slow_path(p, s) / fast_path(p, s)

    return _falling_crossing(ratio, 1e-3, 1e3 * p.f_ref, "slow path crossover")


def phase_margin_deg(p):
    """180 degrees plus the phase of G at the crossover."""
    return float(180 + open_loop_phase_deg(p, crossover_hz(p)))


# STEP RESPONSE

def _state_space(p, freq_error_hz, z_offset=0.0):
    """x' = A x + B [u, 1], with u the pump current into the line.

    States are the C1 node, the line (when c2 + c_line > 0), the follower output (with a pole), the slow
    integrator and the regulator's output (with a slow path and its pole), and psi, the advance of the
    feedback edges in seconds. control = c x + d u is the tuning input seen by the oscillator, relative
    to its value at lock. The slow path's states are in volts of the tuning input (frequency over Kvco),
    which keeps the matrix's entries near the loop's own rates.
    """
    slow = ["slow"] + (["regulator"] if p.reg_pole_hz else []) if p.slow_rate > 0 else []
    names = ["z"] + (["line"] if p.c2_total > 0 else []) + (["follower"] if p.pole_hz else []) + slow + ["psi"]
    size = len(names)
    index = {name: position for position, name in enumerate(names)}
    a = np.zeros((size, size))
    b = np.zeros((size, 2))
    z = index["z"]

    # FILTER
    if p.c2_total > 0:
        line = index["line"]
        a[z, line], a[z, z] = 1 / (p.r * p.c1), -1 / (p.r * p.c1)
        a[line, z], a[line, line] = 1 / (p.r * p.c2_total), -1 / (p.r * p.c2_total)
        b[line, 0] = 1 / p.c2_total
        tuning, through = np.eye(size)[line], 0.0
    else:
        b[z, 0] = 1 / p.c1
        tuning, through = np.eye(size)[z], p.r

    # FOLLOWER
    if p.pole_hz:
        follower = index["follower"]
        wp = 2 * math.pi * p.pole_hz
        a[follower] += wp * tuning
        a[follower, follower] -= wp
        b[follower, 0] += wp * through
        tuning, through = np.eye(size)[follower], 0.0

    # SLOW PATH
    # slow' = w_s (z_offset + z) - w_leak slow, then the regulator's pole.
    supply = None
    if slow:
        integrator = index["slow"]
        a[integrator, z] = p.slow_corner
        a[integrator, integrator] = -2 * math.pi * p.slow_leak_hz
        b[integrator, 1] = p.slow_corner * z_offset
        supply = np.eye(size)[integrator]
        if p.reg_pole_hz:
            regulator = index["regulator"]
            wr = 2 * math.pi * p.reg_pole_hz
            a[regulator, integrator], a[regulator, regulator] = wr, -wr
            supply = np.eye(size)[regulator]

    # OSCILLATOR
    # psi' = (f_error + Kvco (control + supply)) / (N f_ref): each extra oscillator cycle brings fb forward
    # by 1 / (N f_ref).
    psi = index["psi"]
    scale = 1 / (p.n * p.f_ref)
    a[psi] += p.kvco * scale * tuning
    if supply is not None:
        a[psi] += p.kvco * scale * supply
    b[psi, 0] += p.kvco * scale * through
    b[psi, 1] = freq_error_hz * scale
    return a, b, tuning, through, supply, psi


def _expm(m):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(m), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = m / 2**squarings
    result = np.eye(m.shape[0])
    term = np.eye(m.shape[0])
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class _Loop:
    """The loop's state between events, advanced exactly over pieces of constant pump current."""

    def __init__(self, p, freq_error_hz, z_offset=0.0):
        self.a, self.b, self.tuning, self.through, self.supply, self.psi = _state_space(p, freq_error_hz, z_offset)
        self.speed = p.kvco / (p.n * p.f_ref)
        self.error_speed = freq_error_hz / (p.n * p.f_ref)

    def advance(self, x, duration, current):
        """State after duration seconds at a constant pump current."""
        if duration <= 0:
            return x
        size = x.size
        m = np.zeros((size + 1, size + 1))
        m[:size, :size] = self.a
        m[:size, size] = self.b @ np.array([current, 1.0])
        e = _expm(m * duration)
        return e[:size, :size] @ x + e[:size, size]

    def phase(self, time, x):
        """Feedback phase in seconds: an edge falls where it reaches the next target."""
        return time + x[self.psi]

    def rate(self, x, current):
        """d(phase)/dt, the oscillator frequency over N f_ref."""
        control = self.tuning @ x + self.through * current
        if self.supply is not None:
            control = control + self.supply @ x
        return 1 + self.error_speed + self.speed * control

    def crossing(self, start, x, stop, current, target):
        """Time in (start, stop] at which the phase reaches target, by Newton steps inside a bracket."""
        low, high = start, stop
        time = min(stop, start + (target - self.phase(start, x)) / max(self.rate(x, current), 1e-3))
        for _ in range(100):
            state = self.advance(x, time - start, current)
            miss = self.phase(time, state) - target
            if abs(miss) < 1e-19:
                return time, state
            if miss > 0:
                high = time
            else:
                low = time
            rate = self.rate(state, current)
            guess = time - miss / rate if rate > 0 else low - 1
            time = guess if low < guess < high else (low + high) / 2
        return time, self.advance(x, time - start, current)


STEP_EVENTS_PER_CYCLE = 8


def step_offsets(p, phase_step_s, cycles, freq_error_hz=0.0, z_offset=0.0):
    """Edge offsets fb - ref in seconds at the first `cycles` reference edges after a phase step.

    Reference edges fall at k / f_ref. phase_step_s is the offset of the first feedback edge with the
    pump held off (positive when feedback is late), and freq_error_hz the oscillator's error from
    N f_ref at the lock state of the filter. The PFD is tri-state: UP from a reference edge and DN from
    a feedback edge, until the other edge comes. The pump delivers icp into the filter for that time,
    the filter and follower advance exactly, and the feedback phase integrates Kvco times the control.
    The reset pulse is left out, since both tails sink during it and the differential charge is nil.
    The PFD and divider delays act as one delay between the edges and the pump current, which gives
    the same offsets as delays on both sides of the PFD.

    z_offset is z_p - z_n at the lock state (V). The slow path integrates it, with the C1 node's own
    deviation, from the lock state on, so a run that starts off centre sees the slow path move the
    frequency. Without a slow path it has no effect.
    """
    for name, value in (("phase step", phase_step_s), ("frequency error", freq_error_hz),
                        ("z offset", z_offset)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) or \
                not math.isfinite(value):
            raise ModelError(f"{name} must be a finite number")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ModelError("cycles must be a whole number of at least 1")
    period = 1 / p.f_ref
    if abs(phase_step_s) >= period / 2:
        raise ModelError("phase step must be under half a reference period")
    loop = _Loop(p, float(freq_error_hz), float(z_offset))
    delay = p.delay_s

    # START
    # Lock state half a period before the first edge; the first feedback target is where the phase
    # stands at the phase step with the pump off.
    time = min(0.0, phase_step_s) - period / 2
    x = np.zeros(loop.a.shape[0])
    target = loop.phase(phase_step_s, loop.advance(x, phase_step_s - time, 0.0))

    # EVENTS
    references = 0  # reference edges that have reached the pump
    arrivals = []  # feedback edges on their way to the pump, in s
    crossings = []
    state = 0  # +1 UP, -1 DN, 0 idle
    for _ in range(STEP_EVENTS_PER_CYCLE * (cycles + 2)):
        if len(crossings) >= cycles:
            return np.array(crossings) - period * np.arange(cycles)
        current = state * p.icp
        event = min([references * period + delay] + arrivals)
        after = loop.advance(x, event - time, current)
        if loop.phase(event, after) >= target:
            time, x = loop.crossing(time, x, event, current, target)
            crossings.append(time)
            arrivals.append(time + delay)
            target += period
            continue
        time, x = event, after
        if event == references * period + delay:
            references += 1
            state = 0 if state < 0 else 1
        if event in arrivals:
            arrivals.remove(event)
            state = 0 if state > 0 else -1
    raise ModelError("step response did not reach its last cycle")
