import math

import numpy as np
import pytest

from mustel.measure import (MeasurementError, agreement_pct, crossings, edge_offsets, frequency,
                            lock_report, phase_spacing, quadrature_error_deg, spur_dbc,
                            zero_charge_offset)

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
