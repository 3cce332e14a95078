"""Waveform measurements shared by the benches."""

from typing import NamedTuple

import numpy as np


class MeasurementError(ValueError):
    pass


LOCK_OFFSET = 50e-12  # s, largest edge offset of a locked loop
LOCK_DRIFT = 1e-12  # s per reference cycle
SETTLE_BAND = 10e-12  # s, either side of the final offset
REFERENCE_PERIOD = 4e-9  # s, 250 MHz


# CHECKS

def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if time.size < 3:
        raise MeasurementError("waveform has fewer than three points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def _window(time, start, stop):
    """Start and stop as floats, defaulting to the ends of the waveform, which must cover them."""
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise MeasurementError(f"window {start} to {stop} is empty or not finite")
    slack = 1e-6 * (time[-1] - time[0])  # the simulator's last point can round below tstop
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s lies outside the waveform "
                               f"({time[0]:.6g} to {time[-1]:.6g} s)")
    return start, stop


def _series(name, values, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasurementError(f"{name} must be one-dimensional with at least {least} values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a non-finite value")
    return values


def _edge_times(name, edges, least=1):
    edges = _series(f"{name} edges", edges, least)
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} edges do not increase")
    return edges


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number") from None
    if not (np.isfinite(value) and value > 0):
        raise MeasurementError(f"{name} must be positive and finite")
    return value


def _whole(name, value, least):
    try:
        whole = int(value)
    except (TypeError, ValueError, OverflowError):
        raise MeasurementError(f"{name} is not a whole number") from None
    if whole != value or whole < least:
        raise MeasurementError(f"{name} must be a whole number of at least {least}")
    return whole


def _pair(names, first, second, least):
    first = _series(names[0], first, least)
    second = _series(names[1], second, least)
    if first.shape != second.shape:
        raise MeasurementError(f"{first.size} {names[0]} against {second.size} {names[1]}")
    return first, second


# EDGES AND FREQUENCY

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated. edge is 'rise' or 'fall'."""
    time, value = _checked(time, value)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")
    level = float(level)
    if not np.isfinite(level):
        raise MeasurementError("level is not finite")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, start=None, stop=None, least_cycles=3):
    """Mean frequency in Hz from the rising crossings between start and stop.

    A period outside half to one and a half times the median means a missing or extra edge and raises.
    """
    edges = crossings(time, value, level, "rise")
    start, stop = _window(np.asarray(time, dtype=float), start, stop)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least_cycles + 1:
        raise MeasurementError(f"{edges.size} rising edges, at least {least_cycles + 1} needed")
    periods = np.diff(edges)
    median = np.median(periods)
    if np.any(periods < 0.5 * median) or np.any(periods > 1.5 * median):
        raise MeasurementError("irregular periods: an edge is missing or extra")
    return (edges.size - 1) / (edges[-1] - edges[0])


def clock_frequency(time, clocks, level, start=None, stop=None):
    """Frequency in Hz of clocks of one frequency, from the rising and falling edges of each.

    Every edge train gives its mean period over the whole periods between start and stop, and the
    result is the inverse of the mean of these periods. Averaging the trains cancels most of the error
    that the time step puts into a single crossing. A period outside half to one and a half times the
    median of all periods means a missing or extra edge and raises.
    """
    if len(clocks) == 0:
        raise MeasurementError("no clock given")
    trains = [(index, edge, crossings(time, wave, level, edge))
              for index, wave in enumerate(clocks) for edge in ("rise", "fall")]
    start, stop = _window(np.asarray(time, dtype=float), start, stop)

    periods, steps = [], []
    for index, edge, edges in trains:
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size < 2:
            raise MeasurementError(f"clock {index}: {edges.size} {edge} edges from {start:.4e} to {stop:.4e} s")
        periods.append((edges[-1] - edges[0]) / (edges.size - 1))
        steps.append(np.diff(edges))
    steps = np.concatenate(steps)
    median = np.median(steps)
    if np.any(steps < 0.5 * median) or np.any(steps > 1.5 * median):
        raise MeasurementError("irregular periods: an edge is missing or extra")
    return float(1 / np.mean(periods))


# QUADRATURE

def phase_spacing(time, phases, level, start=None, stop=None, least_cycles=3):
    """Spacings in degrees between the rising edges of clk0, clk90, clk180, clk270 and the next clk0.

    phases holds the four waveforms in that order. Each cycle of clk0 between start and stop must hold
    exactly one rising edge of every other phase, in order, and each spacing is taken as a share of
    that cycle before the whole cycles are averaged. The four spacings add up to 360.
    """
    if len(phases) != 4:
        raise MeasurementError(f"{len(phases)} phases given, four needed")
    edges = [crossings(time, wave, level, "rise") for wave in phases]
    start, stop = _window(np.asarray(time, dtype=float), start, stop)
    anchors = edges[0][(edges[0] >= start) & (edges[0] <= stop)]
    if anchors.size < least_cycles + 1:
        raise MeasurementError(f"{anchors.size} rising edges of clk0, at least {least_cycles + 1} needed")

    spacings = []
    for begin, end in zip(anchors[:-1], anchors[1:]):
        cycle = [begin]
        for index, phase in enumerate(edges[1:], 1):
            inside = phase[(phase > begin) & (phase < end)]
            if inside.size != 1:
                raise MeasurementError(f"clk{90 * index} has {inside.size} rising edges in the cycle "
                                       f"at {begin:.6g} s")
            cycle.append(inside[0])
        cycle.append(end)
        steps = np.diff(cycle)
        if np.any(steps <= 0):
            raise MeasurementError(f"phases out of order in the cycle at {begin:.6g} s")
        spacings.append(360.0 * steps / (end - begin))
    return np.mean(spacings, axis=0)


def quadrature_error_deg(time, phases, level, start=None, stop=None):
    """Largest |spacing - 90| in degrees over the four spacings of phase_spacing."""
    return float(np.max(np.abs(phase_spacing(time, phases, level, start, stop) - 90.0)))


# TUNING

def slope(levels, frequencies):
    """Tuning gain df/dv in Hz/V at each control level, to second order at every point.

    levels are differential control voltages (vc_p - vc_n) and must increase. The gain is positive
    where the frequency rises with the control voltage.
    """
    levels, frequencies = _pair(("control levels", "frequencies"), levels, frequencies, 3)
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("control levels do not increase")
    return np.gradient(frequencies, levels, edge_order=2)


def overlap_pct(f_min, f_max):
    """Overlap in percent of each band with the next band down.

    The definition follows Collins, A Fully Differential Phase-Locked Loop With Reduced Loop Bandwidth
    Variation (section 5.3.3 and appendix A.18). f_min and f_max hold each band's frequency at the low
    and high edge of the control window, by code. Code c + 1 is the next band down, so entry c is
    (f_max(c + 1) - f_min(c)) / (f_max(c) - f_min(c)) x 100, negative where the bands leave a gap.
    Bands out of that order raise rather than give an overlap of the wrong pairs.
    """
    f_min, f_max = _pair(("low window edges", "high window edges"), f_min, f_max, 2)
    if np.any(f_min <= 0) or np.any(f_max <= f_min):
        raise MeasurementError("a band's frequency is not positive or does not rise over the window")
    if np.any(np.diff(f_min) >= 0) or np.any(np.diff(f_max) >= 0):
        raise MeasurementError("bands do not fall in frequency from code to code")
    return (f_max[1:] - f_min[:-1]) / (f_max[:-1] - f_min[:-1]) * 100


def relative_gain(gains, frequencies):
    """Kvco / f in 1/V of each band, from its gain (Hz/V) and frequency (Hz) at one control level."""
    gains, frequencies = _pair(("gains", "frequencies"), gains, frequencies, 1)
    if np.any(gains <= 0) or np.any(frequencies <= 0):
        raise MeasurementError("gains and frequencies must be positive")
    return gains / frequencies


def gain_ratio(gains, frequencies):
    """Largest over smallest Kvco / f across the bands, at least 1."""
    relative = relative_gain(gains, frequencies)
    return float(relative.max() / relative.min())


def nearest_band(target, top, bottom, last):
    """Code whose centre frequency lies nearest target, from the centres (Hz) of code 0 (top) and
    code last (bottom).

    1/f is taken as linear in the code, which holds when every branch adds the same load.
    """
    target, top, bottom = (_positive(name, value) for name, value in
                           (("target", target), ("top centre", top), ("bottom centre", bottom)))
    last = _whole("last code", last, 1)
    if not bottom < target < top:
        raise MeasurementError(f"{target / 1e9} GHz lies outside the bank's centres, {bottom / 1e9:.3f} "
                               f"to {top / 1e9:.3f} GHz")
    return int(round((1 / target - 1 / top) / (1 / bottom - 1 / top) * last))


def control_voltage(levels, frequencies, target):
    """Control voltage in V at which a quadratic through the frequencies (Hz) gives target.

    levels must increase, and the frequencies at the first and last level must bracket target. Exactly
    one root must fall between the first and last level.
    """
    levels, frequencies = _pair(("control levels", "frequencies"), levels, frequencies, 3)
    target = _positive("target", target)
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("control levels do not increase")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasurementError(f"frequencies span {frequencies[0] / 1e9:.3f} to {frequencies[-1] / 1e9:.3f} "
                               f"GHz, without {target / 1e9} GHz")
    curve = np.polynomial.Polynomial.fit(levels, frequencies - target, 2)

    # Roots in the cancellation-free form, since the textbook formula loses the root inside the window when
    # the curve is nearly straight.
    c, b, a = np.pad(curve.convert().coef, (0, 3))[:3]
    discriminant = b * b - 4 * a * c
    candidates = []
    if discriminant >= 0:
        q = -(b + np.copysign(np.sqrt(discriminant), b)) / 2
        candidates = [c / q] if q != 0 else []
        if a != 0:
            candidates.append(q / a)
    roots = sorted({float(root) for root in candidates if levels[0] <= root <= levels[-1]})
    if len(roots) != 1:
        raise MeasurementError(f"{len(roots)} control voltages give {target / 1e9} GHz")
    return float(roots[0])


# REFERENCE SPUR

def spur_dbc(time, value, f_ref, start, stop, points=2**16):
    """Larger of the sidebands at f0 - f_ref and f0 + f_ref relative to the carrier f0, in dBc.

    The window must hold a whole number M of reference cycles (at least four). The waveform is
    resampled at `points` uniform steps across it (about 1 ps for a 64 ns window), its mean removed
    and a periodic Hann window applied. Bins are then 1 / (stop - start) apart (15.6 MHz for 64 ns),
    the carrier is the largest bin above 2 f_ref, and its sidebands lie exactly M bins either side.
    The Hann window keeps the carrier's leakage out of the sideband bins when f0 falls slightly off a
    bin, and scales carrier and sidebands alike.
    """
    time, value = _checked(time, value)
    start, stop = _window(time, start, stop)
    f_ref = float(f_ref)
    if not (np.isfinite(f_ref) and f_ref > 0):
        raise MeasurementError("reference frequency must be positive")
    cycles = (stop - start) * f_ref
    spacing = int(round(cycles))
    if abs(cycles - spacing) > 1e-6 * cycles or spacing < 4:
        raise MeasurementError(f"window holds {cycles:.6g} reference cycles, a whole number of at "
                               "least 4 needed")

    grid = start + (stop - start) * np.arange(points) / points
    sampled = np.interp(grid, time, value)
    sampled -= sampled.mean()
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    spectrum = np.abs(np.fft.rfft(sampled * hann))

    top = spectrum.size - 1 - spacing
    if top <= 2 * spacing:
        raise MeasurementError("too few points for the reference sidebands")
    carrier = 2 * spacing + int(np.argmax(spectrum[2 * spacing:top + 1]))
    held = np.count_nonzero((time >= start) & (time <= stop))
    if held < 8 * carrier:
        raise MeasurementError(f"{held} samples in the window, fewer than 8 a carrier cycle")
    if 4 * spectrum[carrier] / points <= 0.1 * np.ptp(sampled):
        raise MeasurementError("no carrier stands out of the spectrum")
    sideband = max(spectrum[carrier - spacing], spectrum[carrier + spacing])
    return float(20 * np.log10(sideband / spectrum[carrier]))


# STATIC PHASE ERROR

def _nearest(ref_edges, fb_edges):
    """Index of the feedback edge nearest to each reference edge."""
    if fb_edges.size == 1:
        return np.zeros(ref_edges.size, dtype=int)
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    before = after - 1
    return np.where(ref_edges - fb_edges[before] <= fb_edges[after] - ref_edges, before, after)


def edge_offsets(ref_edges, fb_edges):
    """Offset in seconds of the nearest feedback edge from each reference edge, fb - ref.

    A positive offset means the feedback edge comes after the reference edge. A feedback edge that is
    nearest to two reference edges means an edge is missing, which raises.
    """
    ref_edges = _edge_times("reference", ref_edges)
    fb_edges = _edge_times("feedback", fb_edges)
    nearest = _nearest(ref_edges, fb_edges)
    if np.any(np.diff(nearest) == 0):
        raise MeasurementError("a feedback edge is nearest to two reference edges: edges are missing")
    return fb_edges[nearest] - ref_edges


def zero_charge_offset(offsets, net_charge):
    """Edge offset in seconds at which the net charge per cycle crosses zero.

    offsets follow the convention of edge_offsets (positive when the feedback edge comes after the
    reference edge) and must increase. The root is interpolated linearly between the two bracketing
    points, so it does not depend on the sign convention of the charge. The charge must change sign
    exactly once along the sweep, with at most one point at exactly zero, or no single root is
    bracketed and the call raises.
    """
    offsets = _series("offsets", offsets, least=2)
    net_charge = _series("net charge", net_charge, least=2)
    if offsets.shape != net_charge.shape:
        raise MeasurementError("offsets and net charge differ in length")
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("offsets do not increase")

    sign = np.sign(net_charge)
    if not (np.any(sign > 0) and np.any(sign < 0)):
        raise MeasurementError("net charge does not change sign")
    if not (np.all(np.diff(sign) >= 0) or np.all(np.diff(sign) <= 0)):
        raise MeasurementError("net charge changes sign more than once")
    zeros = np.nonzero(sign == 0)[0]
    if zeros.size > 1:
        raise MeasurementError("net charge is zero over a range of offsets")
    if zeros.size == 1:
        return float(offsets[zeros[0]])

    index = np.nonzero(sign[:-1] != sign[1:])[0][0]
    x0, x1 = offsets[index], offsets[index + 1]
    q0, q1 = net_charge[index], net_charge[index + 1]
    return float(x0 - q0 * (x1 - x0) / (q1 - q0))


# CHARGE PUMP

def cycle_charges(time, current, centres, period):
    """Charge in C of current (A) over one period (s) centred on each of the increasing centres.

    The trapezoidal rule is used, and the charge has the sign of the current.
    """
    time, current = _checked(time, current)
    centres = _edge_times("centre", centres)
    period = _positive("period", period)
    if centres[0] - period / 2 < time[0] or centres[-1] + period / 2 > time[-1]:
        raise MeasurementError("a charge window lies outside the waveform")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return np.interp(centres + period / 2, time, charge) - np.interp(centres - period / 2, time, charge)


def static_offset(time, current, reference_edges, feedback_edges, period):
    """Edge offset in seconds, fb - ref as in edge_offsets, at which the net charge per period is zero.

    current is the differential pump current into the filter. Each period is centred on a reference
    edge, and the periods that share an applied offset (equal within 1 ps) are averaged before the
    zero is interpolated. A locked loop settles at this offset.
    """
    offsets = edge_offsets(reference_edges, feedback_edges)
    charges = cycle_charges(time, current, reference_edges, period)
    order = np.argsort(offsets)
    groups = np.split(order, np.nonzero(np.diff(offsets[order]) > 1e-12)[0] + 1)
    return zero_charge_offset([offsets[group].mean() for group in groups],
                              [charges[group].mean() for group in groups])


def _pulses(time, value, level):
    """Rise and fall times of each complete high pulse of value at level."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size:
        falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    if count == 0:
        raise MeasurementError("no complete pulse")
    return rises[:count], falls[:count]


def pulse_widths(time, value, level):
    """Width in seconds of each complete high pulse of value at level, in order."""
    rises, falls = _pulses(time, value, level)
    return falls - rises


def reset_pulse_width(time, up, down, level, cycles):
    """Width in seconds of the shorter of the up and down pulses, averaged over the last cycles.

    The pulse of the later input lasts for the reset alone. Each up pulse must overlap the down pulse
    of its cycle, so that a pulse missing from one output cannot pair pulses of different cycles.
    """
    cycles = _whole("cycles", cycles, 1)
    up_rises, up_falls = _pulses(time, up, level)
    down_rises, down_falls = _pulses(time, down, level)
    if up_rises.size < cycles or down_rises.size < cycles:
        raise MeasurementError(f"{up_rises.size} up and {down_rises.size} down pulses, {cycles} needed")
    up_rises, up_falls = up_rises[-cycles:], up_falls[-cycles:]
    down_rises, down_falls = down_rises[-cycles:], down_falls[-cycles:]
    if np.any(up_rises >= down_falls) or np.any(down_rises >= up_falls):
        raise MeasurementError("up and down pulses of a cycle do not overlap")
    return float(np.mean(np.minimum(up_falls - up_rises, down_falls - down_rises)))


def current_mismatch_pct(up, down):
    """Sample standard deviation in percent of (up - down) / mean(up, down) over a set of pumps.

    up and down hold each pump's two tail currents (A), both positive.
    """
    up, down = _pair(("up currents", "down currents"), up, down, 2)
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasurementError("tail currents must be positive")
    return float(np.std((up - down) / ((up + down) / 2), ddof=1) * 100)


# LOCK

class LockReport(NamedTuple):
    locked: bool
    largest_offset: float  # s, largest |fb - ref| in the window, signed
    mean_offset: float  # s, over the window
    drift: float  # s per reference cycle, fitted slope over the window
    settle_time: float | None  # s, None when the last offset lies outside the band
    extra_edges: int  # feedback edges in the window that no reference edge claims
    offsets: np.ndarray  # s, per reference edge in the window


def lock_report(time_end, ref_edges, fb_edges, window=(372e-9, 500e-9), run_end=500e-9,
                reference_period=REFERENCE_PERIOD):
    """Lock judgement of a closed-loop run from its reference and feedback rising edges.

    Offsets follow edge_offsets (fb - ref, positive when feedback is late). The loop is locked when,
    over the reference edges of the window less its last half period, every offset is within
    LOCK_OFFSET, the drift is below LOCK_DRIFT a cycle and no extra feedback edge appears. Drift is
    the slope of a least-squares line through offset against cycle number. A locked charge-pump loop
    keeps a ripple of a picosecond or more from cycle to cycle (pump switching, the reset pulse, the
    time step), which the largest cycle-to-cycle change would read as drift, while the slope averages
    it out over the window and still shows a loop that is settling or slipping.

    The settling time is the reference edge from which on every offset up to the end of the window
    stays within SETTLE_BAND of the mean offset over the window. Pass the edges of the whole run.

    A waveform that ends before run_end, fewer reference edges in the window than it holds reference
    periods, an irregular reference or a missing feedback edge raises.
    """
    ref_edges = _edge_times("reference", ref_edges)
    fb_edges = _edge_times("feedback", fb_edges)
    begin, end = (float(limit) for limit in window)
    time_end, run_end = float(time_end), float(run_end)
    if not np.all(np.isfinite([time_end, begin, end, run_end])):
        raise MeasurementError("run end or window is not finite")
    if not 0 <= begin < end <= run_end:
        raise MeasurementError(f"window {begin:.6g} to {end:.6g} s does not lie within the run")
    if time_end < run_end * (1 - 1e-6):
        raise MeasurementError(f"waveform ends at {time_end:.6g} s, before the end of the run at "
                               f"{run_end:.6g} s")

    # REFERENCE EDGES IN THE WINDOW
    # Edges in the last half period are left out, because a late feedback edge of theirs can fall
    # after the end of the run.
    last = end - reference_period / 2
    inside = ref_edges[(ref_edges >= begin) & (ref_edges <= last)]
    expected = int(np.floor((last - begin) / reference_period + 1e-6))
    if inside.size < max(expected, 3):
        raise MeasurementError(f"{inside.size} reference edges in the window, {expected} expected")
    if np.any(np.abs(np.diff(inside) / reference_period - 1) > 0.01):
        raise MeasurementError("reference edges in the window are not one period apart")

    # OFFSETS, DRIFT AND EXTRA EDGES
    offsets = edge_offsets(inside, fb_edges)
    largest = offsets[np.argmax(np.abs(offsets))]
    drift = np.polyfit(np.arange(offsets.size), offsets, 1)[0]
    span = (fb_edges >= inside[0] - reference_period / 2) & (fb_edges <= inside[-1] + reference_period / 2)
    extra = np.setdiff1d(np.nonzero(span)[0], _nearest(inside, fb_edges)).size
    locked = bool(abs(largest) <= LOCK_OFFSET and abs(drift) < LOCK_DRIFT and extra == 0)

    # SETTLING
    # Early edges can lack a feedback edge of their own, so they are matched without the missing-edge
    # check. Such a cycle lies far outside the band anyway.
    run = ref_edges[ref_edges <= last]
    signed = fb_edges[_nearest(run, fb_edges)] - run
    mean = float(np.mean(offsets))
    outside = np.nonzero(np.abs(signed - mean) > SETTLE_BAND)[0]
    if outside.size == 0:
        settle = float(run[0])
    elif outside[-1] + 1 < run.size:
        settle = float(run[outside[-1] + 1])
    else:
        settle = None

    return LockReport(locked, float(largest), mean, float(drift), settle, extra, offsets)


# AGREEMENT

def agreement_pct(reference_offsets, other_offsets):
    """Largest difference of two per-cycle offset sequences, in percent of the largest |reference|.

    Both sequences cover the same reference cycles of the settling, first cycle first.
    """
    reference = _series("reference offsets", reference_offsets)
    other = _series("other offsets", other_offsets)
    if reference.shape != other.shape:
        raise MeasurementError(f"{reference.size} reference offsets against {other.size} others")
    scale = np.max(np.abs(reference))
    if scale == 0:
        raise MeasurementError("reference offsets are all zero")
    return float(100 * np.max(np.abs(other - reference)) / scale)


# DIVIDER

def edge_counts(input_edges, output_edges):
    """Input edges in each output period, the period from output_edges[i] to output_edges[i + 1].

    An input edge at exactly an output edge belongs to the period that this output edge ends.
    """
    input_edges = _edge_times("input", input_edges)
    output_edges = _edge_times("output", output_edges, least=2)
    return np.diff(np.searchsorted(input_edges, output_edges, side="right"))


def wrong_periods(input_edges, output_edges, ratio, least):
    """Number of output periods whose input count differs from ratio, and the counts.

    Every period short of least also counts as wrong, so an output that stops gives errors rather
    than no result.
    """
    ratio = _whole("ratio", ratio, 1)
    least = _whole("least", least, 0)
    input_edges = _edge_times("input", input_edges)
    output_edges = _edge_times("output", output_edges, least=0)
    counts = edge_counts(input_edges, output_edges) if output_edges.size >= 2 else np.array([], dtype=int)
    return int(np.sum(counts != ratio)) + max(0, least - counts.size), counts


def preceding(edges, times):
    """The last of edges before each of times, in seconds."""
    edges = _edge_times("preceding", edges)
    times = _series("times", times)
    index = np.searchsorted(edges, times, side="left") - 1
    if np.any(index < 0):
        raise MeasurementError("a time has no edge before it")
    return edges[index]


def supply_power(time, current, vdd, start):
    """Mean power in W drawn from a supply at vdd (V) from start to the end of the waveform.

    current is the current through the supply source as ngspice gives it, positive into its positive
    terminal, so a source that delivers power reads negative and its power comes out positive.
    """
    time, current = _checked(time, current)
    vdd = _positive("supply voltage", vdd)
    start, _ = _window(time, start, None)
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise MeasurementError("fewer than two points after start")
    charge = -np.trapezoid(current[window], time[window])
    return float(vdd * charge / (time[window][-1] - time[window][0]))


def mean_level(time, value, start, stop):
    """Time-weighted mean of value between start and stop, with the ends interpolated."""
    time, value = _checked(time, value)
    start, stop = _window(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(points, time, value)
    return float(np.trapezoid(levels, points) / (stop - start))


# REGULATOR

def loop_gain_margin(frequency, gain):
    """DC gain (dB, at the first frequency), unity-gain frequency (Hz) and phase margin (degrees) of a loop
    gain sampled at rising frequencies. The loop must be negative feedback at the first frequency, and the
    crossover is the first fall through unity, interpolated in log frequency."""
    frequency = _series("frequencies", frequency, 3)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasurementError("loop gain must be finite, non-zero and match the frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies must be positive and rise")
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise MeasurementError(f"phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz: not negative feedback")
    if magnitude[0] <= 0:
        raise MeasurementError("loop gain is below unity at the first frequency")
    below = np.nonzero(magnitude < 0)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls below unity")
    index = below[0]
    share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    log_f = np.log(frequency)
    unity = float(np.exp(log_f[index - 1] + share * (log_f[index] - log_f[index - 1])))
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(20 * magnitude[0] / np.log(10)), unity, float(180 + crossing)


def sine_amplitude(times, values, frequency):
    """Amplitude of the component of values at frequency (Hz), by least squares with an offset and a linear
    drift, over at least nine tenths of a period."""
    times = _series("times", times, 8)
    values = _series("values", values, 8)
    frequency = _positive("frequency", frequency)
    if times.size != values.size or np.any(np.diff(times) <= 0):
        raise MeasurementError("times must rise and match the values")
    if (times[-1] - times[0]) * frequency < 0.9:
        raise MeasurementError("the samples span less than nine tenths of a period")
    omega = 2 * np.pi * frequency
    centred = times - times.mean()
    basis = np.column_stack([np.ones_like(times), centred, np.sin(omega * times), np.cos(omega * times)])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return float(np.hypot(coefficients[2], coefficients[3]))


def step_ringing(time, value, edges, step_at, tolerance):
    """Response of a supply to a load step, averaged over each period between edges: the largest excursion
    from the final level (V), the number of lobes beyond tolerance (one for a settling without ringing) and
    the settling time after step_at (s). The final level is the mean of the last quarter of the periods."""
    time, value = _checked(time, value)
    edges = _edge_times("edges", edges, 3)
    tolerance = _positive("tolerance", tolerance)
    starts, stops = edges[:-1], edges[1:]
    if starts[0] < time[0] or stops[-1] > time[-1]:
        raise MeasurementError("edges lie outside the waveform")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    means = (np.interp(stops, time, integral) - np.interp(starts, time, integral)) / (stops - starts)
    after = starts >= step_at
    if np.count_nonzero(after) < 8 or np.count_nonzero(~after) < 2:
        raise MeasurementError("fewer than two periods before the step or eight after it")
    samples, centres = means[after], ((starts + stops) / 2)[after]
    final = samples[-max(2, samples.size // 4):].mean()
    deviation = samples - final
    outside = np.abs(deviation) > tolerance
    signs = np.sign(deviation[outside])
    lobes = int(signs.size and 1 + np.count_nonzero(np.diff(signs)))
    settle = float(centres[outside][-1] - step_at) if outside.any() else 0.0
    return float(np.abs(deviation).max()), lobes, settle
