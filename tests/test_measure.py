import math

import numpy as np
import pytest

from mustel.measure import (MeasurementError, mean_level, agreement_pct, clock_frequency, control_voltage, crossings,
                            current_mismatch_pct, cycle_charges, edge_counts, edge_offsets, frequency,
                            gain_ratio, lock_report, nearest_band, overlap_pct, phase_spacing, preceding,
                            pulse_widths, quadrature_error_deg, relative_gain, reset_pulse_width, slope,
                            spur_dbc, static_offset, supply_power, wrong_periods, zero_charge_offset)

VDD = 0.7
LEVEL = VDD / 2
EDGE = 20e-12
F_OUT = 4.0e9
F_REF = 250e6
T_OUT = 1 / F_OUT
T_REF = 1 / F_REF
PS = 1e-12


# SIGNALS

def timebase(stop, start=0.0, step=1e-12, seed=1):
    """Uneven steps between half and one and a half times step, as a simulator writes them."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * (stop - start) / step) + 10)
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def clock(time, period, delay=0.0, edge=EDGE, duty=0.5):
    """Clock with linear edges, rising from delay. It crosses VDD/2 at delay + edge/2 + k period."""
    phase = np.mod(time - delay, period)
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - duty * period) / edge, 0, 1))


def quadrature(time, errors_deg=(0, 0, 0), period=T_OUT):
    """clk0 to clk270, each of the last three moved by its error in degrees from k x 90.

    The duty cycles differ, so spacings taken from falling edges would be wrong by several degrees.
    """
    delays = [0.0] + [(90 * k + error) / 360 * period for k, error in zip((1, 2, 3), errors_deg)]
    return [clock(time, period, delay, duty=duty) for delay, duty in zip(delays, (0.5, 0.46, 0.5, 0.53))]


def trapezoids(time, pulses, rise=EDGE):
    """Pulses given as (start, top, height): up over rise, flat for top, down over rise.

    Each pulse holds height x (top + rise) of area and is top + rise wide at half its height.
    """
    value = np.zeros_like(time)
    for start, top, height in pulses:
        corners = [start, start + rise, start + rise + top, start + 2 * rise + top]
        value += np.interp(time, corners, [0.0, height, height, 0.0])
    return value


def corners_grid(stop, pulses, rise=EDGE, start=0.0, step=1e-12):
    """timebase with every corner of the pulses added, so that linear pieces are exact."""
    corners = [point for begin, top, _ in pulses for point in (begin, begin + rise, begin + rise + top,
                                                                begin + 2 * rise + top)]
    corners = [point for point in corners if start < point < stop]
    return np.union1d(timebase(stop, start, step), corners)


def bessel_ratio(beta):
    """J1(beta) / J0(beta) from their power series, exact to double precision for beta below 0.1."""
    terms = range(6)
    j0 = sum((-1) ** k * (beta / 2) ** (2 * k) / math.factorial(k) ** 2 for k in terms)
    j1 = sum((-1) ** k * (beta / 2) ** (2 * k + 1) / (math.factorial(k) * math.factorial(k + 1)) for k in terms)
    return j1 / j0


# CROSSINGS AND FREQUENCY

def test_crossings_rise_and_fall():
    time = timebase(3e-9)
    delay = 37 * PS
    rises = crossings(time, clock(time, T_OUT, delay), LEVEL, "rise")
    falls = crossings(time, clock(time, T_OUT, delay), LEVEL, "fall")
    assert rises == pytest.approx(delay + EDGE / 2 + T_OUT * np.arange(rises.size), abs=0.01 * PS)
    assert falls == pytest.approx(delay + T_OUT / 2 + EDGE / 2 + T_OUT * np.arange(falls.size), abs=0.01 * PS)
    assert rises.size == 12


def test_crossing_on_a_sample():
    assert crossings([0.0, 1.0, 2.0], [0.0, LEVEL, VDD], LEVEL, "rise") == pytest.approx([1.0])


def test_frequency():
    time = timebase(5e-9)
    assert frequency(time, clock(time, T_OUT, 10 * PS), LEVEL, 0.3e-9, 4.8e-9) == pytest.approx(F_OUT, rel=1e-6)
    slow = clock(time, 2 * T_OUT, 10 * PS)
    assert frequency(time, slow, LEVEL) == pytest.approx(F_OUT / 2, rel=1e-6)


@pytest.mark.parametrize("garble", ["nan", "backwards", "length", "empty", "truncated", "missing", "few",
                                    "level"])
def test_frequency_refuses(garble):
    time = timebase(5e-9)
    value = clock(time, T_OUT)
    level, edge, stop = LEVEL, "rise", 4.8e-9
    if garble == "nan":
        value[100] = np.nan
    elif garble == "backwards":
        time[[200, 201]] = time[[201, 200]]
    elif garble == "length":
        value = value[:-1]
    elif garble == "empty":
        time, value = np.array([]), np.array([])
    elif garble == "truncated":
        stop = 6e-9
    elif garble == "missing":
        value[(time > 2.0e-9) & (time < 2.25e-9)] = 0.0
    elif garble == "few":
        stop = 0.6e-9
    elif garble == "level":
        level = np.nan
    with pytest.raises(MeasurementError):
        frequency(time, value, level, 0.0, stop)


def test_crossings_refuse_an_unknown_edge():
    time = timebase(1e-9)
    with pytest.raises(MeasurementError):
        crossings(time, clock(time, T_OUT), LEVEL, "up")


# CLOCK FREQUENCY

@pytest.mark.parametrize("period", [T_OUT, 2 * T_OUT, 0.75 * T_OUT])
def test_clock_frequency(period):
    time = timebase(3e-9)
    clocks = quadrature(time, period=period)
    assert clock_frequency(time, clocks, LEVEL, 0.3e-9, 2.8e-9) == pytest.approx(1 / period, rel=1e-6)


def test_clock_frequency_averages_the_trains():
    # one clock at 4 GHz and one at 4.4 GHz: the mean of the two periods, not of the frequencies
    time = timebase(3e-9)
    clocks = [clock(time, T_OUT), clock(time, T_OUT / 1.1)]
    expected = 1 / ((T_OUT + T_OUT / 1.1) / 2)
    assert clock_frequency(time, clocks, LEVEL, 0.3e-9, 2.8e-9) == pytest.approx(expected, rel=1e-6)


def test_clock_frequency_uses_both_edges():
    # the high time grows by 2 ps a cycle, so the falling edges are 2 ps a period slower than the rising
    starts = T_OUT * np.arange(12)
    pulses = [(start, 0.4 * T_OUT + index * 2 * PS - EDGE, VDD) for index, start in enumerate(starts)]
    time = corners_grid(3e-9, pulses)
    wave = trapezoids(time, pulses)
    assert clock_frequency(time, [wave], LEVEL, 0.1e-9, 2.9e-9) == pytest.approx(1 / (T_OUT + 1 * PS), rel=1e-9)


@pytest.mark.parametrize("garble", ["stuck", "missing", "glitch", "nan", "length", "none", "short",
                                    "truncated", "backwards", "level"])
def test_clock_frequency_refuses(garble):
    time = timebase(3e-9)
    clocks = quadrature(time)
    level, start, stop = LEVEL, 0.3e-9, 2.8e-9
    if garble == "stuck":
        clocks[2] = np.zeros_like(time)
    elif garble == "missing":
        clocks[1][(time > 1.2e-9) & (time < 1.5e-9)] = 0.0
    elif garble == "glitch":
        clocks[3][(time > 1.36e-9) & (time < 1.38e-9)] = VDD  # clk270 is low here
    elif garble == "nan":
        clocks[0][500] = np.nan
    elif garble == "length":
        clocks[2] = clocks[2][:-1]
    elif garble == "none":
        clocks = []
    elif garble == "short":
        stop = start + 0.8 * T_OUT
    elif garble == "truncated":
        stop = 3.5e-9
    elif garble == "backwards":
        time = time[::-1].copy()
    elif garble == "level":
        level = np.nan
    with pytest.raises(MeasurementError):
        clock_frequency(time, clocks, level, start, stop)


# PHASE SPACING

def test_phase_spacing_ideal():
    time = timebase(4e-9)
    spacing = phase_spacing(time, quadrature(time), LEVEL, 0.1e-9, 3.9e-9)
    assert spacing == pytest.approx([90, 90, 90, 90], abs=0.01)
    assert quadrature_error_deg(time, quadrature(time), LEVEL, 0.1e-9, 3.9e-9) < 0.01


@pytest.mark.parametrize("errors, spacings", [
    ((2.5, 0, 0), [92.5, 87.5, 90, 90]),
    ((0, 0, -2.5), [90, 90, 87.5, 92.5]),
    ((0, 1.0, 0), [90, 91, 89, 90]),
])
def test_phase_spacing_known_errors(errors, spacings):
    time = timebase(4e-9)
    spacing = phase_spacing(time, quadrature(time, errors), LEVEL, 0.1e-9, 3.9e-9)
    assert spacing == pytest.approx(spacings, abs=0.01)
    assert spacing.sum() == pytest.approx(360, abs=1e-9)


@pytest.mark.parametrize("errors, worst", [((3.0, 0, -1.0), 3.0), ((-1.0, 0, 3.0), 3.0),
                                           ((0.5, 0, -2.0), 2.0), ((-2.0, 0, 0.5), 2.0),
                                           ((1.0, 2.0, 3.0), 3.0), ((-1.0, -2.0, -3.0), 3.0)])
def test_quadrature_error_is_the_worst_spacing(errors, worst):
    time = timebase(4e-9)
    error = quadrature_error_deg(time, quadrature(time, errors), LEVEL, 0.1e-9, 3.9e-9)
    assert error == pytest.approx(worst, abs=0.01)


def test_phase_spacing_follows_the_local_period():
    # Five cycles at 4 GHz, then five at 2 GHz, with skews fixed in seconds: each spacing is a share
    # of its own cycle, which differs from a share of the mean period by about 0.6 degrees here.
    fast, slow, switch = T_OUT, 2 * T_OUT, 6 * T_OUT
    skews = np.array([0, 5, -3, 2]) * PS
    time = timebase(4.5e-9)
    phases = []
    for index, (skew, duty) in enumerate(zip(skews, (0.5, 0.46, 0.5, 0.53))):
        early = clock(time, fast, index * fast / 4 + skew + 10 * PS, duty=duty)
        late = clock(time - switch, slow, index * slow / 4 + skew + 10 * PS, duty=duty)
        phases.append(np.where(time < switch, early, late))
    spacing = phase_spacing(time, phases, LEVEL, 0.1e-9, 4.4e-9)
    steps = np.diff(np.append(skews, 0.0))
    assert spacing == pytest.approx(90 + 360 * steps * (1 / fast + 1 / slow) / 2, abs=0.01)


@pytest.mark.parametrize("order", [(0, 3, 2, 1), (0, 2, 1, 3), (2, 1, 0, 3), (0, 1, 3, 2)])
def test_phase_spacing_refuses_wrong_order(order):
    time = timebase(4e-9)
    phases = quadrature(time)
    with pytest.raises(MeasurementError):
        phase_spacing(time, [phases[index] for index in order], LEVEL, 0.1e-9, 3.9e-9)


@pytest.mark.parametrize("garble", ["stuck", "gap", "glitch", "nan", "length", "three", "truncated",
                                    "backwards", "empty"])
def test_phase_spacing_refuses(garble):
    time = timebase(4e-9)
    phases = quadrature(time)
    stop = 3.9e-9
    if garble == "stuck":
        phases[2] = np.zeros_like(time)
    elif garble == "gap":
        phases[1][(time > 1.5e-9) & (time < 1.8e-9)] = 0.0
    elif garble == "glitch":
        phases[3][(time > 1.61e-9) & (time < 1.62e-9)] = VDD  # clk270 is low here
    elif garble == "nan":
        phases[1][50] = np.nan
    elif garble == "length":
        phases[3] = phases[3][:-5]
    elif garble == "three":
        phases = phases[:3]
    elif garble == "truncated":
        stop = 4.5e-9
    elif garble == "backwards":
        time = time[::-1]
    elif garble == "empty":
        time, phases = np.array([]), [np.array([])] * 4
    with pytest.raises(MeasurementError):
        phase_spacing(time, phases, LEVEL, 0.1e-9, stop)


# TUNING

LEVELS = np.linspace(-0.25, 0.25, 5)


@pytest.mark.parametrize("levels", [LEVELS, np.array([-0.25, -0.2, 0.0, 0.05, 0.25])])
def test_slope_of_a_quadratic(levels):
    # f = 4 GHz + 0.8 GHz/V v + 0.5 GHz/V^2 v^2, exact at the ends too
    frequencies = 4e9 + 0.8e9 * levels + 0.5e9 * levels ** 2
    assert slope(levels, frequencies) == pytest.approx(0.8e9 + 1e9 * levels, rel=1e-9)


def test_slope_sign():
    assert slope(LEVELS, 4e9 - 0.6e9 * LEVELS) == pytest.approx(np.full(5, -0.6e9), rel=1e-9)


@pytest.mark.parametrize("levels, frequencies", [
    (LEVELS[:2], [4e9, 4.1e9]), (LEVELS[::-1], 4e9 + LEVELS), ([-0.25, 0, 0, 0.25], [3e9, 4e9, 4e9, 5e9]),
    (LEVELS, [4e9, np.nan, 4.2e9, 4.3e9, 4.4e9]), (LEVELS, [4e9, 4.1e9, 4.2e9, 4.3e9]), ([], []),
])
def test_slope_refuses(levels, frequencies):
    with pytest.raises(MeasurementError):
        slope(levels, frequencies)


def test_overlap_of_known_bands():
    # bands from 5.0-6.0, 4.6-5.4 and 4.3-4.9 GHz: 0.4 of 1.0 and 0.3 of 0.8
    f_min, f_max = np.array([5.0, 4.6, 4.3]) * 1e9, np.array([6.0, 5.4, 4.9]) * 1e9
    assert overlap_pct(f_min, f_max) == pytest.approx([40.0, 37.5], abs=1e-9)


def test_overlap_keeps_the_pair_order():
    # the smaller overlap first here, last above
    f_min, f_max = np.array([5.0, 4.7, 4.3]) * 1e9, np.array([6.0, 5.3, 5.0]) * 1e9
    assert overlap_pct(f_min, f_max) == pytest.approx([30.0, 50.0], abs=1e-9)


def test_overlap_of_a_gap_is_negative():
    assert overlap_pct([5.0e9, 4.5e9], [6.0e9, 4.9e9]) == pytest.approx([-10.0], abs=1e-9)


@pytest.mark.parametrize("f_min, f_max", [
    ([4.3, 4.6, 5.0], [4.9, 5.4, 6.0]),  # codes in rising order
    ([6.0, 5.4, 4.9], [5.0, 4.6, 4.3]),  # window edges swapped
    ([5.0, 4.6, 4.6], [6.0, 5.4, 4.9]),
    ([5.0, 4.6, 4.3], [6.0, 6.0, 4.9]),
    ([5.0, 4.6, 4.3], [6.0, 5.4]),
    ([5.0, np.nan, 4.3], [6.0, 5.4, 4.9]),
    ([5.0], [6.0]),
    ([], []),
])
def test_overlap_refuses(f_min, f_max):
    with pytest.raises(MeasurementError):
        overlap_pct(np.array(f_min) * 1e9, np.array(f_max) * 1e9)


def test_relative_gain():
    gains, frequencies = np.array([0.8e9, 0.5e9]), np.array([5e9, 2.5e9])
    assert relative_gain(gains, frequencies) == pytest.approx([0.16, 0.2], rel=1e-12)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2), (1, 2, 0)])
def test_gain_ratio(order):
    # Kvco / f of 0.16, 0.20 and 0.18 per volt
    gains, frequencies = np.array([0.8e9, 0.5e9, 0.72e9]), np.array([5e9, 2.5e9, 4e9])
    assert gain_ratio(gains[list(order)], frequencies[list(order)]) == pytest.approx(1.25, rel=1e-12)


@pytest.mark.parametrize("gains, frequencies", [([0.8, -0.5], [5, 2.5]), ([0.8, 0.5], [5, 0]),
                                                ([0.8, 0.5], [5, 2.5, 3]), ([0.8, np.nan], [5, 2.5]),
                                                ([], [])])
def test_gain_ratio_refuses(gains, frequencies):
    with pytest.raises(MeasurementError):
        gain_ratio(np.array(gains) * 1e9, np.array(frequencies) * 1e9)


def centre_of(code, top=8e9, bottom=2e9, last=31):
    return 1 / (1 / top + code / last * (1 / bottom - 1 / top))


@pytest.mark.parametrize("target, code", [(centre_of(12), 12), (centre_of(12.4), 12), (centre_of(12.6), 13),
                                          (centre_of(0.3), 0), (centre_of(30.8), 31)])
def test_nearest_band(target, code):
    assert nearest_band(target, 8e9, 2e9, 31) == code


@pytest.mark.parametrize("target, top, bottom, last", [(4e9, 2e9, 8e9, 31), (9e9, 8e9, 2e9, 31),
                                                       (1e9, 8e9, 2e9, 31), (4e9, 8e9, np.nan, 31),
                                                       (4e9, 8e9, 2e9, 0), (4e9, 8e9, 2e9, 7.5),
                                                       (4e9, 8e9, 2e9, np.nan)])
def test_nearest_band_refuses(target, top, bottom, last):
    with pytest.raises(MeasurementError):
        nearest_band(target, top, bottom, last)


@pytest.mark.parametrize("target", [3.8e9, 4.0e9, 4.1e9, 4.2e9])
def test_control_voltage(target):
    # f = 4 GHz + 1 GHz/V v + 0.4 GHz/V^2 v^2, so v = (-1 + sqrt(1 + 1.6 (target - 4 GHz) / 1 GHz)) / 0.8
    levels = np.array([-0.25, 0.0, 0.25])
    frequencies = 4e9 + 1e9 * levels + 0.4e9 * levels ** 2
    expected = (-1 + np.sqrt(1 + 1.6 * (target - 4e9) / 1e9)) / 0.8
    assert control_voltage(levels, frequencies, target) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("target", [3.9375e9, 4.0e9, 4.1e9])
def test_control_voltage_straight(target):
    # A straight curve, where the closed-form roots of the fit lose the one inside the window
    levels = np.array([-0.25, 0.0, 0.25])
    frequencies = 4e9 + 0.75e9 * levels
    assert control_voltage(levels, frequencies, target) == pytest.approx((target - 4e9) / 0.75e9, abs=1e-9)


@pytest.mark.parametrize("garble", ["above", "below", "falling", "nan", "two", "backwards", "target"])
def test_control_voltage_refuses(garble):
    levels = np.array([-0.25, 0.0, 0.25])
    frequencies = 4e9 + 1e9 * levels
    target = 4.1e9
    if garble == "above":
        target = 4.3e9
    elif garble == "below":
        target = 3.7e9
    elif garble == "falling":
        frequencies = frequencies[::-1]
    elif garble == "nan":
        frequencies[1] = np.nan
    elif garble == "two":
        levels, frequencies = levels[:2], frequencies[:2]
    elif garble == "backwards":
        levels = levels[::-1]
    elif garble == "target":
        target = np.nan
    with pytest.raises(MeasurementError):
        control_voltage(levels, frequencies, target)


# REFERENCE SPUR

SPUR_WINDOW = (436e-9, 500e-9)


def modulated_clock(beta, f_out=F_OUT):
    time = timebase(500e-9, start=430e-9, step=0.5e-12)
    shift = beta / (2 * np.pi * f_out) * np.sin(2 * np.pi * F_REF * time)
    return time, clock(time + shift, 1 / f_out)


@pytest.mark.parametrize("beta", [0.02, 0.04, 0.1])
def test_spur_of_phase_modulation(beta):
    time, value = modulated_clock(beta)
    expected = 20 * np.log10(bessel_ratio(beta))
    assert expected == pytest.approx(20 * np.log10(beta / 2), abs=0.02)
    assert spur_dbc(time, value, F_REF, *SPUR_WINDOW) == pytest.approx(expected, abs=0.05)


def test_spur_with_carrier_off_bin():
    # 1 MHz off 4.0 GHz, about a sixteenth of a bin, as a loop still drifting slowly would give
    time, value = modulated_clock(0.02, F_OUT + 1e6)
    assert spur_dbc(time, value, F_REF, *SPUR_WINDOW) == pytest.approx(20 * np.log10(bessel_ratio(0.02)), abs=0.1)


def test_spur_of_clean_clock():
    time, value = modulated_clock(0.0)
    assert spur_dbc(time, value, F_REF, *SPUR_WINDOW) < -80


@pytest.mark.parametrize("upper, lower", [(0.01, 0.001), (0.001, 0.01), (0.003, 0.0)])
def test_spur_picks_the_larger_sideband(upper, lower):
    time = timebase(500e-9, start=430e-9, step=0.5e-12)
    carrier = 0.35
    value = 0.35 + carrier * np.cos(2 * np.pi * F_OUT * time) \
        + upper * np.cos(2 * np.pi * (F_OUT + F_REF) * time + 0.3) \
        + lower * np.cos(2 * np.pi * (F_OUT - F_REF) * time + 1.1)
    expected = 20 * np.log10(max(upper, lower) / carrier)
    assert spur_dbc(time, value, F_REF, *SPUR_WINDOW) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("garble", ["partial", "truncated", "nan", "backwards", "length", "empty",
                                    "coarse", "flat", "short", "reference"])
def test_spur_refuses(garble):
    time, value = modulated_clock(0.02)
    start, stop, f_ref = SPUR_WINDOW + (F_REF,)
    if garble == "partial":
        stop = 498e-9
    elif garble == "truncated":
        keep = time < 480e-9
        time, value = time[keep], value[keep]
    elif garble == "nan":
        value[1000] = np.nan
    elif garble == "backwards":
        time = time[::-1].copy()
    elif garble == "length":
        time = time[1:]
    elif garble == "empty":
        time, value = np.array([]), np.array([])
    elif garble == "coarse":
        time = np.linspace(430e-9, 500e-9, 2000)
        value = clock(time, T_OUT)
    elif garble == "flat":
        value = np.zeros_like(time)
    elif garble == "short":
        start = stop - 3 * T_REF
    elif garble == "reference":
        f_ref = 0.0
    with pytest.raises(MeasurementError):
        spur_dbc(time, value, f_ref, start, stop)


# STATIC PHASE ERROR

def reference_edges(count=20, first=2e-9):
    return first + T_REF * np.arange(count)


@pytest.mark.parametrize("offset", [30 * PS, -30 * PS, 1.7e-9, -1.7e-9])
def test_edge_offsets_sign(offset):
    ref = reference_edges()
    assert edge_offsets(ref, ref + offset) == pytest.approx(np.full(ref.size, offset), abs=1e-6 * PS)


def test_edge_offsets_from_waveforms():
    time = timebase(40e-9, step=2e-12)
    ref = crossings(time, clock(time, T_REF, 1e-9), LEVEL)
    fb = crossings(time, clock(time, T_REF, 1e-9 + 42 * PS), LEVEL)
    assert edge_offsets(ref, fb) == pytest.approx(np.full(ref.size, 42 * PS), abs=0.01 * PS)
    assert edge_offsets(fb, ref) == pytest.approx(np.full(ref.size, -42 * PS), abs=0.01 * PS)


@pytest.mark.parametrize("early, late, expected", [(30, 40, -30), (40, 30, 30), (10, 1990, -10),
                                                    (1990, 10, 10)])
def test_edge_offsets_pick_the_nearest(early, late, expected):
    ref = reference_edges(6)
    fb = np.sort(np.concatenate([ref - early * PS, ref + late * PS]))
    assert edge_offsets(ref, fb) == pytest.approx(np.full(ref.size, expected * PS), abs=1e-6 * PS)


def test_edge_offsets_varying():
    ref = reference_edges(5)
    offsets = np.array([400, -120, 35, -8, 2]) * PS
    assert edge_offsets(ref, ref + offsets) == pytest.approx(offsets, abs=1e-6 * PS)


@pytest.mark.parametrize("garble", ["missing", "missing_last", "nan", "backwards", "empty_ref", "empty_fb",
                                    "two_dimensional"])
def test_edge_offsets_refuse(garble):
    ref = reference_edges()
    fb = ref + 20 * PS
    if garble == "missing":
        fb = np.delete(fb, 7)
    elif garble == "missing_last":
        fb = fb[:-1]
    elif garble == "nan":
        fb[3] = np.nan
    elif garble == "backwards":
        ref = ref[::-1]
    elif garble == "empty_ref":
        ref = np.array([])
    elif garble == "empty_fb":
        fb = np.array([])
    elif garble == "two_dimensional":
        ref = ref.reshape(4, 5)
    with pytest.raises(MeasurementError):
        edge_offsets(ref, fb)


@pytest.mark.parametrize("slope", [2e3, -2e3])
def test_zero_charge_offset_of_a_line(slope):
    # charge per cycle in coulombs, slope in C/s
    offsets = np.linspace(-100, 100, 11) * PS
    root = 13.7 * PS
    assert zero_charge_offset(offsets, slope * (offsets - root)) == pytest.approx(root, abs=1e-6 * PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_zero_charge_offset_interpolates_between_brackets(sign):
    offsets = np.array([-20, -10, 0, 10, 20]) * PS
    charge = sign * np.array([-3, -1, 2, 5, 9]) * 1e-15
    assert zero_charge_offset(offsets, charge) == pytest.approx(-10 * PS + 10 * PS / 3, abs=1e-6 * PS)


def test_zero_charge_offset_on_a_point():
    offsets = np.array([-20, -10, 0, 10]) * PS
    assert zero_charge_offset(offsets, [-2e-15, 0.0, 1e-15, 3e-15]) == pytest.approx(-10 * PS, abs=1e-9 * PS)


@pytest.mark.parametrize("charge", [[1, 2, 3, 4, 5], [-5, -4, -3, -2, -1], [-1, 1, -1, 1, 2],
                                    [-2, 0, 0, 1, 2], [0, 0, 0, 0, 0], [1, 0, 1, 2, 3],
                                    [-1, -1, np.nan, 1, 1], [-1, 1, 2, 3]])
def test_zero_charge_offset_refuses(charge):
    offsets = np.linspace(-20, 20, 5) * PS
    with pytest.raises(MeasurementError):
        zero_charge_offset(offsets, np.array(charge) * 1e-15)


@pytest.mark.parametrize("offsets", [[-20, -10, -10, 0, 10], [10, 0, -10, -20, -30], [], [0]])
def test_zero_charge_offset_refuses_offsets(offsets):
    charge = np.linspace(-2, 2, len(offsets)) * 1e-15
    with pytest.raises(MeasurementError):
        zero_charge_offset(np.array(offsets, dtype=float) * PS, charge)


# CHARGE PUMP

UA = 1e-6
FC = 1e-15
CENTRES = 2e-9 + T_REF * np.arange(5)


def test_cycle_charges_of_a_constant_current():
    time = timebase(23e-9, step=10e-12)
    charges = cycle_charges(time, np.full(time.size, 10 * UA), CENTRES, T_REF)
    assert charges == pytest.approx(np.full(5, 40 * FC), rel=1e-12)


def test_cycle_charges_are_centred_on_each_edge():
    # a positive pulse 0.3 period after each centre and a negative one 0.3 period before it, each
    # different, so that a window starting at the centre would mix cycles
    after = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 0.5 * FC
    before = -np.array([0.3, 0.1, 0.7, 0.2, 0.4]) * 0.5 * FC
    pulses = [(centre + 0.3 * T_REF, 30 * PS, area / (50 * PS)) for centre, area in zip(CENTRES, after)]
    pulses += [(centre - 0.3 * T_REF, 30 * PS, area / (50 * PS)) for centre, area in zip(CENTRES, before)]
    time = corners_grid(23e-9, pulses, step=5e-12)
    current = trapezoids(time, pulses)
    assert cycle_charges(time, current, CENTRES, T_REF) == pytest.approx(after + before, abs=1e-6 * FC)
    assert cycle_charges(time, -current, CENTRES, T_REF) == pytest.approx(-(after + before), abs=1e-6 * FC)


@pytest.mark.parametrize("garble", ["early", "late", "order", "empty", "nan_centre", "nan_current", "period",
                                    "zero_period", "length", "backwards"])
def test_cycle_charges_refuse(garble):
    time = timebase(23e-9, step=10e-12)
    current = np.full(time.size, 10 * UA)
    centres, period = CENTRES.copy(), T_REF
    if garble == "early":
        centres[0] = 1.9e-9
    elif garble == "late":
        centres = np.append(centres, 21.5e-9)
    elif garble == "order":
        centres = centres[::-1]
    elif garble == "empty":
        centres = np.array([])
    elif garble == "nan_centre":
        centres[2] = np.nan
    elif garble == "nan_current":
        current[100] = np.nan
    elif garble == "period":
        period = -T_REF
    elif garble == "zero_period":
        period = 0.0
    elif garble == "length":
        current = current[1:]
    elif garble == "backwards":
        time = time[::-1].copy()
    with pytest.raises(MeasurementError):
        cycle_charges(time, current, centres, period)


def pump_run(offsets, leak=0.1 * FC, drift=0.0, icp=20 * UA, rise=1 * PS, leak_at=1e-9):
    """Reference and feedback edges and a pump current of icp for |fb - ref| each cycle, so that
    cycle k carries icp (fb - ref) - (leak + k drift) of charge, the leak 20 ps wide from leak_at
    after the reference edge."""
    ref = 2e-9 + T_REF * np.arange(len(offsets))
    fb = ref + np.asarray(offsets)
    pulses = [(min(r, f), abs(f - r) - rise, icp * np.sign(f - r)) for r, f in zip(ref, fb)]
    pulses += [(r + leak_at, 20 * PS, -(leak + k * drift) / (20 * PS + rise)) for k, r in enumerate(ref)]
    time = corners_grid(ref[-1] + 2.1e-9, pulses, rise=rise, start=ref[0] - 2.1e-9, step=5e-12)
    return time, trapezoids(time, pulses, rise=rise), ref, fb


PATTERN = np.array([-20, 20, 20, -20]) * PS


def test_static_offset_known_answer():
    # 0.1 fC lost each cycle against 20 uA: the edges settle 5 ps apart, feedback late
    time, current, ref, fb = pump_run(PATTERN)
    assert static_offset(time, current, ref, fb, T_REF) == pytest.approx(5 * PS, abs=1e-4 * PS)


def test_static_offset_of_swapped_edges():
    time, current, ref, fb = pump_run(PATTERN)
    assert static_offset(time, current, fb, ref, T_REF) == pytest.approx(-5 * PS, abs=1e-4 * PS)


@pytest.mark.parametrize("leak, icp, expected", [(-0.1 * FC, 20 * UA, -5), (0.3 * FC, 20 * UA, 15),
                                                 (0.1 * FC, 10 * UA, 10)])
def test_static_offset_scales(leak, icp, expected):
    time, current, ref, fb = pump_run(PATTERN, leak=leak, icp=icp)
    assert static_offset(time, current, ref, fb, T_REF) == pytest.approx(expected * PS, abs=1e-4 * PS)


@pytest.mark.parametrize("leak_at", [-T_REF / 2 + 2 * PS, T_REF / 2 - 25 * PS])
def test_static_offset_takes_periods_around_the_reference_edge(leak_at):
    # a leak just inside either end of the reference period, which a period centred on the feedback
    # edge would move to a neighbouring cycle
    time, current, ref, fb = pump_run(PATTERN, drift=0.02 * FC, leak_at=leak_at)
    assert static_offset(time, current, ref, fb, T_REF) == pytest.approx(6.5 * PS, abs=1e-4 * PS)


def test_static_offset_cancels_a_linear_drift():
    # the leak grows by 0.02 fC a cycle, 0.13 fC on average over both offsets
    time, current, ref, fb = pump_run(PATTERN, drift=0.02 * FC)
    assert static_offset(time, current, ref, fb, T_REF) == pytest.approx(6.5 * PS, abs=1e-4 * PS)


@pytest.mark.parametrize("garble", ["one_offset", "missing", "nan", "window", "no_zero"])
def test_static_offset_refuses(garble):
    offsets = PATTERN
    if garble == "one_offset":
        offsets = np.full(4, 20 * PS)
    elif garble == "no_zero":
        offsets = np.array([30, 40, 40, 30]) * PS
    time, current, ref, fb = pump_run(offsets)
    if garble == "missing":
        fb = np.delete(fb, 2)
    elif garble == "nan":
        current[len(current) // 2] = np.nan
    elif garble == "window":
        keep = time < ref[-1] + 1.5e-9
        time, current = time[keep], current[keep]
    with pytest.raises(MeasurementError):
        static_offset(time, current, ref, fb, T_REF)


def pulse_wave(widths, starts, high_at_start=False, high_at_end=False, stop=3e-9):
    """Pulses of VDD whose width at VDD/2 is each of widths, plus an incomplete pulse at either end."""
    pulses = [(start, width - EDGE, VDD) for start, width in zip(starts, widths)]
    if high_at_start:
        pulses.append((-1e-9, 1.1e-9, VDD))
    if high_at_end:
        pulses.append((stop - 0.1e-9, 1e-9, VDD))
    time = corners_grid(stop, pulses)
    return time, trapezoids(time, pulses)


@pytest.mark.parametrize("high_at_start, high_at_end", [(False, False), (True, False), (False, True),
                                                        (True, True)])
def test_pulse_widths(high_at_start, high_at_end):
    widths = np.array([30, 45, 60]) * PS
    time, value = pulse_wave(widths, [0.5e-9, 1.2e-9, 2.0e-9], high_at_start, high_at_end)
    assert pulse_widths(time, value, LEVEL) == pytest.approx(widths, abs=1e-6 * PS)


@pytest.mark.parametrize("garble", ["low", "high", "rise_only", "nan", "length"])
def test_pulse_widths_refuse(garble):
    time = timebase(3e-9)
    value = np.zeros_like(time)
    if garble == "high":
        value[:] = VDD
    elif garble == "rise_only":
        value = np.where(time > 1e-9, VDD, 0.0)
    elif garble == "nan":
        time, value = pulse_wave([30 * PS], [1e-9])
        value[10] = np.nan
    elif garble == "length":
        time, value = pulse_wave([30 * PS], [1e-9])
        value = value[:-1]
    with pytest.raises(MeasurementError):
        pulse_widths(time, value, LEVEL)


CYCLE_STARTS = 0.3e-9 + 0.5e-9 * np.arange(6)


def pfd_outputs(lead, reset, missing=None):
    """up and dn of six cycles. up leads by lead[k] (dn leads when negative), and both fall reset[k]
    after the later rising edge. missing drops one dn pulse."""
    up, down = [], []
    for start, ahead, width in zip(CYCLE_STARTS, lead, reset):
        later = start + abs(ahead)
        if ahead >= 0:
            up.append((start, abs(ahead) + width))
            down.append((later, width))
        else:
            up.append((later, width))
            down.append((start, abs(ahead) + width))
    if missing is not None:
        del down[missing]
    time = corners_grid(3.3e-9, [(start, width - EDGE, VDD) for start, width in up + down])
    up, down = ([(start, width - EDGE, VDD) for start, width in pulses] for pulses in (up, down))
    return time, trapezoids(time, up), trapezoids(time, down)


def test_reset_pulse_width():
    # the last four cycles have reset pulses of 35, 31, 33 and 29 ps, with up leading in two of them
    lead = np.array([100, -100, 20, -15, -30, 25]) * PS
    reset = np.array([80, 80, 35, 31, 33, 29]) * PS
    time, up, down = pfd_outputs(lead, reset)
    assert reset_pulse_width(time, up, down, LEVEL, 4) == pytest.approx(32 * PS, abs=1e-6 * PS)
    assert reset_pulse_width(time, down, up, LEVEL, 4) == pytest.approx(32 * PS, abs=1e-6 * PS)
    assert reset_pulse_width(time, up, down, LEVEL, 1) == pytest.approx(29 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("garble", ["missing", "few", "zero", "fraction", "nan_cycles", "nan"])
def test_reset_pulse_width_refuses(garble):
    lead = np.array([20, -20, 20, -20, 20, -20]) * PS
    reset = np.full(6, 30 * PS)
    time, up, down = pfd_outputs(lead, reset, missing=3 if garble == "missing" else None)
    cycles = {"few": 7, "zero": 0, "fraction": 2.5, "nan_cycles": np.nan}.get(garble, 4)
    if garble == "nan":
        down[40] = np.nan
    with pytest.raises(MeasurementError):
        reset_pulse_width(time, up, down, LEVEL, cycles)


@pytest.mark.parametrize("up, down, expected", [
    ([10.1, 9.9, 10.0], [9.9, 10.1, 10.0], 2.0),
    ([9.9, 10.1, 10.0], [10.1, 9.9, 10.0], 2.0),
    ([10.2, 10.0], [9.8, 10.0], 100 * 0.04 / np.sqrt(2)),
    ([20.4, 20.0], [19.6, 20.0], 100 * 0.04 / np.sqrt(2)),
])
def test_current_mismatch(up, down, expected):
    assert current_mismatch_pct(np.array(up) * UA, np.array(down) * UA) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("up, down", [([10.0], [10.0]), ([10.0, 10.1], [10.0]), ([10.0, np.nan], [10.0, 9.9]),
                                      ([10.0, -10.1], [10.0, 9.9]), ([10.0, 10.1], [0.0, 9.9]), ([], [])])
def test_current_mismatch_refuses(up, down):
    with pytest.raises(MeasurementError):
        current_mismatch_pct(np.array(up) * UA, np.array(down) * UA)


# LOCK

RUN_END = 500e-9
WINDOW = (372e-9, 500e-9)


def loop_run(offset_of_time, run_end=RUN_END, first=1.3e-9):
    """Reference edges of a whole run and feedback edges displaced by offset_of_time(ref)."""
    ref = np.arange(first, run_end, T_REF)
    fb = ref + offset_of_time(ref)
    return ref, fb[fb <= run_end]


def ripple(ref, size):
    return size * (-1.0) ** np.arange(ref.size)


def test_lock_of_a_settled_loop():
    # 300 ps until 150 ns, then a static 20 ps with 0.5 ps of ripple
    ref, fb = loop_run(lambda t: np.where(t < 150e-9, 300 * PS, 20 * PS) + ripple(t, 0.5 * PS))
    report = lock_report(RUN_END, ref, fb, WINDOW, RUN_END)
    assert report.locked
    assert report.mean_offset == pytest.approx(20 * PS, abs=0.1 * PS)
    assert abs(report.largest_offset) == pytest.approx(20.5 * PS, abs=0.01 * PS)
    assert abs(report.drift) < 0.1 * PS
    assert report.settle_time == pytest.approx(ref[ref >= 150e-9][0])
    assert report.offsets.size == 32
    assert report.extra_edges == 0


def test_lock_settling_of_an_exponential():
    tau, start = 40e-9, 500 * PS
    ref, fb = loop_run(lambda t: -12 * PS + start * np.exp(-t / tau))
    report = lock_report(RUN_END, ref, fb)
    assert report.locked
    assert report.mean_offset == pytest.approx(-12 * PS, abs=0.05 * PS)
    expected = tau * np.log(start / (10 * PS))
    assert expected <= report.settle_time < expected + T_REF


@pytest.mark.parametrize("last", [499.99e-9, 498.01e-9, 497.99e-9])
def test_lock_with_a_reference_edge_at_the_end(last):
    # the feedback edge of a reference edge this close to the end falls after the run
    ref, fb = loop_run(lambda t: 30 * PS, first=last - 124 * T_REF)
    assert ref[-1] == pytest.approx(last)
    report = lock_report(RUN_END, ref, fb)
    assert report.locked
    assert report.offsets.size == 31 + (last < 498e-9)


def test_lock_ignores_ripple_without_trend():
    # 3 ps either way from cycle to cycle: the cycle-to-cycle change is 6 ps, the trend zero
    ref, fb = loop_run(lambda t: 5 * PS + ripple(t, 3 * PS))
    report = lock_report(RUN_END, ref, fb)
    assert report.locked
    assert abs(report.drift) < 0.05 * PS


@pytest.mark.parametrize("rate", [1.5 * PS, -1.5 * PS, 0.6 * PS])
def test_lock_drift(rate):
    # offset crosses zero mid-window so only the drift can fail the lock
    ref, fb = loop_run(lambda t: rate * (t - 436e-9) / T_REF)
    report = lock_report(RUN_END, ref, fb)
    assert report.drift == pytest.approx(rate, rel=1e-6)
    assert report.locked == (abs(rate) < 1 * PS)
    assert np.max(np.abs(report.offsets)) < 50 * PS


@pytest.mark.parametrize("where, size", [(380e-9, 60 * PS), (380e-9, -60 * PS), (495e-9, 60 * PS),
                                         (495e-9, -60 * PS), (495e-9, 49 * PS)])
def test_lock_largest_offset(where, size):
    def offsets(t):
        values = np.full(t.size, 10 * PS)
        values[np.argmin(np.abs(t - where))] = size
        return values
    ref, fb = loop_run(offsets)
    report = lock_report(RUN_END, ref, fb)
    assert report.largest_offset == pytest.approx(size, abs=1e-6 * PS)
    assert report.locked == (abs(size) <= 50 * PS)


@pytest.mark.parametrize("where, size", [(450e-9, 25 * PS), (450e-9, -5 * PS), (499e-9, 25 * PS)])
def test_lock_settling_after_a_late_excursion(where, size):
    # every offset 10 ps but one, which leaves the 10 ps band
    def offsets(t):
        values = np.full(t.size, 10 * PS)
        values[np.argmin(np.abs(t - where))] = size
        return values
    ref, fb = loop_run(offsets)
    report = lock_report(RUN_END, ref, fb)
    assert report.locked
    later = ref[ref > where + T_REF / 2]
    assert report.settle_time == (later[0] if later.size else None)


def test_lock_refuses_extra_feedback_edges():
    ref, fb = loop_run(lambda t: 10 * PS)
    fb = np.sort(np.concatenate([fb, fb[(fb > 400e-9) & (fb < 420e-9)] + T_REF / 2]))
    report = lock_report(RUN_END, ref, fb)
    assert not report.locked
    assert report.extra_edges == 5


@pytest.mark.parametrize("garble", ["truncated_time", "truncated_edges", "missing_fb", "missing_ref",
                                    "few_ref", "nan_time", "nan_edge", "window", "empty"])
def test_lock_refuses(garble):
    ref, fb = loop_run(lambda t: 10 * PS)
    time_end, window = RUN_END, WINDOW
    if garble == "truncated_time":
        time_end = 450e-9
    elif garble == "truncated_edges":
        ref, fb = loop_run(lambda t: 10 * PS, run_end=450e-9)
    elif garble == "missing_fb":
        fb = np.delete(fb, np.searchsorted(fb, 420e-9))
    elif garble == "missing_ref":
        ref = np.delete(ref, np.searchsorted(ref, 420e-9))
    elif garble == "few_ref":
        ref = ref[::2]
    elif garble == "nan_time":
        time_end = np.nan
    elif garble == "nan_edge":
        fb[-3] = np.nan
    elif garble == "window":
        window = (372e-9, 520e-9)
    elif garble == "empty":
        fb = np.array([])
    with pytest.raises(MeasurementError):
        lock_report(time_end, ref, fb, window, RUN_END)


# AGREEMENT

def test_agreement():
    reference = np.array([500, 300, 120, 40, 10]) * PS
    other = np.array([490, 320, 125, 40, 12]) * PS
    assert agreement_pct(reference, other) == pytest.approx(4.0, abs=1e-9)
    assert agreement_pct(other, reference) == pytest.approx(100 * 20 / 490, abs=1e-9)


@pytest.mark.parametrize("reference, other, expected", [
    ([-500, -200, 0], [-460, -200, 0], 8.0),
    ([-500, -200, 0], [-500, -200, 40], 8.0),
    ([200, -400, 100], [200, -400, 130], 7.5),
    ([200, -400, 100], [170, -400, 100], 7.5),
])
def test_agreement_worst_difference(reference, other, expected):
    assert agreement_pct(np.array(reference) * PS, np.array(other) * PS) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("reference, other", [([1, 2, 3], [1, 2]), ([], []), ([0, 0, 0], [1, 2, 3]),
                                              ([1, np.nan, 3], [1, 2, 3]), ([1, 2, 3], [1, 2, np.inf])])
def test_agreement_refuses(reference, other):
    with pytest.raises(MeasurementError):
        agreement_pct(np.array(reference, dtype=float) * PS, np.array(other, dtype=float) * PS)


# DIVIDER

T_IN = 1 / 5.8e9


def divided(ratio, periods=10, delay=15 * PS):
    """Input edges and the output edges of a clean divide-by-ratio, delay after every ratio-th input edge."""
    inputs = T_IN * np.arange(ratio * periods + ratio)
    return inputs, inputs[::ratio][:periods + 1] + delay


@pytest.mark.parametrize("ratio", [2, 12, 14, 16])
def test_edge_counts_of_a_clean_divider(ratio):
    inputs, outputs = divided(ratio)
    assert edge_counts(inputs, outputs).tolist() == [ratio] * 10
    assert wrong_periods(inputs, outputs, ratio, 8)[0] == 0


def test_edge_counts_with_a_missing_input_edge():
    inputs, outputs = divided(12)
    counts = edge_counts(np.delete(inputs, 40), outputs)
    assert counts.tolist() == [12, 12, 12, 11] + [12] * 6
    assert wrong_periods(np.delete(inputs, 40), outputs, 12, 8)[0] == 1


def test_edge_counts_with_a_missing_output_edge():
    inputs, outputs = divided(14)
    counts = edge_counts(inputs, np.delete(outputs, 5))
    assert counts.tolist() == [14] * 4 + [28] + [14] * 4
    assert wrong_periods(inputs, np.delete(outputs, 5), 14, 8)[0] == 1
    assert wrong_periods(inputs, np.delete(outputs, 5), 14, 10)[0] == 2


def test_edge_counts_of_a_wrong_ratio():
    inputs, outputs = divided(16)
    assert wrong_periods(inputs, outputs, 14, 8)[0] == 10
    assert wrong_periods(inputs, outputs, 12, 8)[0] == 10


def test_edge_counts_on_an_edge():
    # an input edge at exactly an output edge ends that output's period
    assert edge_counts([1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 3.0, 5.0]).tolist() == [2, 2]
    assert edge_counts([1.0, 2.0, 3.0, 4.0, 5.0], [0.5, 3.0, 5.5]).tolist() == [3, 2]


@pytest.mark.parametrize("outputs, expected", [([], 8), ([0.1e-9], 8), ([0.1e-9, 2.1e-9], 7)])
def test_wrong_periods_of_a_stopped_output(outputs, expected):
    inputs, _ = divided(12)
    assert wrong_periods(inputs, np.array(outputs), 12, 8)[0] == expected


@pytest.mark.parametrize("garble", ["nan_in", "nan_out", "backwards_in", "backwards_out", "empty_in",
                                    "one_out", "two_dimensional"])
def test_edge_counts_refuse(garble):
    inputs, outputs = divided(12)
    if garble == "nan_in":
        inputs[7] = np.nan
    elif garble == "nan_out":
        outputs[3] = np.nan
    elif garble == "backwards_in":
        inputs = inputs[::-1]
    elif garble == "backwards_out":
        outputs[[2, 3]] = outputs[[3, 2]]
    elif garble == "empty_in":
        inputs = np.array([])
    elif garble == "one_out":
        outputs = outputs[:1]
    elif garble == "two_dimensional":
        outputs = outputs[:10].reshape(2, 5)
    with pytest.raises(MeasurementError):
        edge_counts(inputs, outputs)


@pytest.mark.parametrize("garble", ["nan_out", "backwards_out", "empty_in", "ratio", "fraction", "least",
                                    "nan_ratio"])
def test_wrong_periods_refuse(garble):
    inputs, outputs = divided(12)
    ratio, least = 12, 8
    if garble == "nan_out":
        outputs = np.array([np.nan])
    elif garble == "backwards_out":
        outputs = outputs[::-1]
    elif garble == "empty_in":
        inputs = np.array([])
    elif garble == "ratio":
        ratio = 0
    elif garble == "fraction":
        ratio = 12.5
    elif garble == "least":
        least = -1
    elif garble == "nan_ratio":
        ratio = np.nan
    with pytest.raises(MeasurementError):
        wrong_periods(inputs, outputs, ratio, least)


def test_preceding():
    edges = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    times = np.array([1.5, 3.0, 3.7, 9.0]) * 1e-9
    assert preceding(edges, times) == pytest.approx(np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9)


@pytest.mark.parametrize("edges, times", [([1.0, 2.0], [0.5, 1.5]), ([1.0, 2.0], [1.0]), ([2.0, 1.0], [2.5]),
                                          ([1.0, np.nan], [1.5]), ([], [1.5]), ([1.0, 2.0], [])])
def test_preceding_refuses(edges, times):
    with pytest.raises(MeasurementError):
        preceding(np.array(edges) * 1e-9, np.array(times) * 1e-9)


def test_supply_power():
    # 20 uA before 1 ns, 10 uA from then on, drawn out of a 0.7 V source
    time = timebase(5e-9, step=5e-12)
    time = np.union1d(time, [1e-9])
    current = np.where(time < 1e-9, -20 * UA, -10 * UA)
    assert supply_power(time, current, VDD, 1e-9) == pytest.approx(7e-6, rel=1e-12)
    assert supply_power(time, -current, VDD, 1e-9) == pytest.approx(-7e-6, rel=1e-12)


def test_supply_power_of_pulses():
    # 100 uA pulses of 50 ps area each 250 ps over 4 ns: 20 uA on average
    pulses = [(0.5e-9 + 0.25e-9 * k, 30 * PS, -100 * UA) for k in range(16)]
    time = corners_grid(4.5e-9, pulses)
    current = trapezoids(time, pulses)
    assert supply_power(time, current, VDD, 0.5e-9) == pytest.approx(0.7 * 20e-6, rel=1e-9)


@pytest.mark.parametrize("garble", ["nan", "late", "early", "vdd", "length", "backwards"])
def test_supply_power_refuses(garble):
    time = timebase(5e-9, step=5e-12)
    current = np.full(time.size, -10 * UA)
    vdd, start = VDD, 1e-9
    if garble == "nan":
        current[-5] = np.nan
    elif garble == "late":
        start = 6e-9
    elif garble == "early":
        start = -1e-9
    elif garble == "vdd":
        vdd = 0.0
    elif garble == "length":
        current = current[:-1]
    elif garble == "backwards":
        time = time[::-1].copy()
    with pytest.raises(MeasurementError):
        supply_power(time, current, vdd, start)


def test_mean_level_interpolates_the_window_ends():
    time = np.linspace(0.0, 1.0, 11)
    assert mean_level(time, time, 0.25, 0.75) == pytest.approx(0.5)
    assert mean_level(time, 2 * time + 1, 0.0, 1.0) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        mean_level(time, time, 0.5, 1.5)
