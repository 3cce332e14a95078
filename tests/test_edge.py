import numpy as np
import pytest

from mustel.benches import edge
from mustel.measure import MeasurementError

VDD = 0.7
PERIOD = edge.REFERENCE_PERIOD
STEP = edge.SLOW_RATE


def sweep(sign, trip, release):
    """Samples of a slow sweep up through +trip and back down (sign +1), or its mirror (sign -1), with the
    flag a comparator of that trip and release would give."""
    up = np.arange(0.185, 0.2151, STEP)
    down = np.arange(0.215, 0.1649, -STEP)
    vz = np.concatenate([[0.0], up, down, [0.0]])
    flag, state = [], False
    for value in vz:
        state = value > trip if not state else value > release
        flag.append(state)
    return sign * vz, np.array(flag)


# THRESHOLDS

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("trip, release", [(0.2012, 0.1813), (0.1937, 0.1788)])
def test_thresholds_known_answer(sign, trip, release):
    vz, flag = sweep(sign, trip, release)
    found_trip, found_release = edge.thresholds(vz, flag, sign, 1.01 * STEP)
    assert abs(found_trip - sign * trip) <= STEP / 2 + 1e-12
    assert abs(found_release - sign * release) <= STEP / 2 + 1e-12
    assert sign * (found_trip - found_release) > 0


def test_thresholds_exact_midpoints():
    vz = np.array([0.0, 0.185, 0.19, 0.195, 0.2, 0.205, 0.2, 0.195, 0.19, 0.185, 0.18, 0.0])
    flag = np.array([0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 0, 0], dtype=bool)
    assert edge.thresholds(vz, flag, 1, 1.01 * STEP) == pytest.approx((0.2025, 0.1825))
    assert edge.thresholds(-vz, flag, -1, 1.01 * STEP) == pytest.approx((-0.2025, -0.1825))


def test_thresholds_refuse_the_wrong_sign():
    vz, flag = sweep(1, 0.2, 0.18)
    with pytest.raises(MeasurementError):
        edge.thresholds(vz, flag, -1, 1.01 * STEP)


@pytest.mark.parametrize("garble", ["never", "stays", "thrice", "start", "jump", "nan", "short", "shape"])
def test_thresholds_refuse(garble):
    vz, flag = sweep(1, 0.2, 0.18)
    if garble == "never":
        flag[:] = False
    elif garble == "stays":
        flag[np.argmax(flag):] = True
    elif garble == "thrice":
        flag[-4] = False
        flag[-3] = True
    elif garble == "start":
        flag[0] = True
    elif garble == "jump":
        vz, flag = sweep(1, 0.17, 0.16)  # trips on the move from zero to the slow sweep
    elif garble == "nan":
        vz[5] = np.nan
    elif garble == "short":
        vz, flag = vz[:2], flag[:2]
    else:
        flag = flag[:-1]
    with pytest.raises(MeasurementError):
        edge.thresholds(vz, flag, 1, 1.01 * STEP)


# SAMPLES

def test_samples_read_each_edge_and_the_state_before_the_next():
    time = np.linspace(0, 10 * PERIOD, 100001)
    phase = np.mod(time, PERIOD) / PERIOD
    clock = VDD * ((phase >= 0.5) & (phase < 1.0))
    vz = 0.01 * time / PERIOD
    edges = (np.arange(10) + 0.5) * PERIOD
    flag = np.zeros_like(time)
    flag[time >= edges[4] + 0.1e-9] = VDD  # set by the fifth edge
    taken, held = edge.samples(time, clock, vz, flag, VDD / 2)
    assert taken == pytest.approx(0.01 * (np.arange(taken.size) + 0.5), abs=1e-4)
    assert list(held[:6]) == [False, False, False, False, True, True]


def test_samples_refuse_a_stopped_clock():
    time = np.linspace(0, 4 * PERIOD, 1001)
    with pytest.raises(MeasurementError):
        edge.samples(time, np.zeros_like(time), time, time, VDD / 2)


# WORST AND RAMP

@pytest.mark.parametrize("values, target, expected", [
    ([0.195, 0.212, 0.2], 0.2, (0.212, 1)), ([0.212, 0.195, 0.2], 0.2, (0.212, 0)),
    ([0.191, 0.205], 0.2, (0.191, 0)), ([0.205, 0.191], 0.2, (0.191, 1)),
    ([-0.19, -0.215], -0.2, (-0.215, 1)), ([-0.215, -0.19], -0.2, (-0.215, 0))])
def test_worst_in_both_orders(values, target, expected):
    assert edge.worst(values, target) == pytest.approx(expected)


@pytest.mark.parametrize("values", [[], [0.2, np.nan]])
def test_worst_refuses(values):
    with pytest.raises(MeasurementError):
        edge.worst(values, 0.2)


@pytest.mark.parametrize("vdd", [0.665, 0.7, 0.735])
def test_ramp_covers_both_thresholds_slowly(vdd):
    corners = edge.ramp(vdd)
    times = np.array([time for time, _ in corners])
    values = np.array([value for _, value in corners])
    assert np.all(np.diff(times) > 0)
    samples = (np.arange(int(times[-1] / PERIOD)) + 0.5) * PERIOD
    assert not np.any(np.isclose(samples[:, None], times[None, :], atol=1e-12))
    vz = np.interp(samples, times, values)
    trip = edge.TRIP * vdd
    slow = np.abs(np.diff(vz)) <= 1.01 * STEP
    for sign in (1, -1):
        near = slow & (np.abs(sign * vz[1:] - trip) <= edge.WINDOW)
        assert np.count_nonzero(near) >= 2 * (2 * edge.WINDOW / STEP) - 2
        below = slow & (sign * vz[1:] < trip - edge.WINDOW) & (sign * vz[1:] >= trip - edge.WINDOW - edge.HYSTERESIS)
        assert np.count_nonzero(below) >= edge.HYSTERESIS / STEP - 1
    assert vz.max() >= trip + edge.WINDOW - STEP and vz.min() <= -(trip + edge.WINDOW - STEP)
    assert vz.max() < 0.25 and vz.min() > -0.25
