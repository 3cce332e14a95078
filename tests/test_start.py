import numpy as np
import pytest

from mustel import measure
from mustel.benches import start
from mustel.benches.logic import rtl_parameter

TIMING = {"bias_wait": 16, "start_wait": 56, "off_wait": 8, "retries": 3, "count": 262}
PERIOD = 4e-9


# SEQUENCE

def test_sequence_reads_the_rtl():
    timing = start.sequence()
    assert set(timing) == set(TIMING)
    assert timing["count"] == rtl_parameter("band_search", "TARGET") + 4 + start.COUNT_TAIL
    assert all(isinstance(value, int) and value > 0 for value in timing.values())


def test_attempts_follow_the_sequencer():
    steps = start.attempts(TIMING, PERIOD, enable=2e-9)
    assert len(steps) == 4
    rise, wait_end, count_end = steps[0]
    assert rise == pytest.approx(2e-9 + 16 * PERIOD)
    assert wait_end - rise == pytest.approx(56 * PERIOD)
    assert count_end - wait_end == pytest.approx(262 * PERIOD)
    assert steps[1][0] - count_end == pytest.approx(8 * PERIOD)
    # four attempts end 5.25 us after the bias enable
    assert steps[-1][2] - 2e-9 == pytest.approx((16 + 4 * (56 + 262) + 3 * 8) * PERIOD)


def test_longer_bias_wait_moves_every_attempt():
    short = start.attempts(TIMING, PERIOD)
    long = start.attempts(dict(TIMING, bias_wait=1536), PERIOD)
    for (a, b, c), (d, e, f) in zip(short, long):
        assert (d - a, e - b, f - c) == pytest.approx((1520 * PERIOD,) * 3)


def test_controls_hold_osc_en_after_the_last_attempt():
    steps = start.attempts(TIMING, PERIOD)
    enable, begin = start.controls(steps, 0.7)
    assert [level for _, level in enable] == [0.7, 0.0, 0.7, 0.0, 0.7, 0.0, 0.7]
    assert [time for time, _ in enable][:2] == [steps[0][0], steps[0][2]]
    assert [(time, level) for time, level in begin][:2] == [(steps[0][0], 0.7), (steps[0][1], 0.0)]
    assert len(begin) == 8


# EMPTY START AND FIRST EDGE

def test_largest_level_at_the_first_point():
    wave = {"time": np.array([0.0, 1e-9]), "v(a)": np.array([0.0, 0.5]), "v(b)": np.array([-2e-4, 0.1]),
            "v(x.n#dev)": np.array([0.3, 0.3]), "i(vdd)": np.array([1.0, 1.0])}
    assert start.largest_level(wave) == pytest.approx(2e-4)
    wave["v(b)"][0] = 0.02
    assert start.largest_level(wave) == pytest.approx(0.02)


@pytest.mark.parametrize("wave", [{"time": np.array([0.0])}, {"time": np.array([0.0]), "v(a)": np.array([np.nan])}])
def test_largest_level_refuses_missing_or_garbled_nodes(wave):
    with pytest.raises(measure.MeasurementError):
        start.largest_level(wave)


def clocks(time, frequency, high, low=0.0):
    wave = {"time": time}
    for index, clock in enumerate(("clk0", "clk90", "clk180", "clk270")):
        phase = 2 * np.pi * frequency * time - index * np.pi / 2
        wave[f"v({clock})"] = low + (high - low) * (np.sin(phase) > 0)
    return wave


def test_clock_edges_counts_rising_edges_in_the_window():
    time = np.linspace(0.0, 10e-9, 10001)
    wave = clocks(time, 1e9, 0.7)
    assert start.clock_edges(wave, 0.35) == 10
    assert start.clock_edges(wave, 0.35, 2.5e-9, 6.5e-9) == 4
    # a ring whose buffered outputs stay below the buffers' threshold gives no edge
    assert start.clock_edges(clocks(time, 1e9, 0.1), 0.35) == 0


def test_clock_edges_refuses_a_missing_clock():
    time = np.linspace(0.0, 10e-9, 101)
    wave = clocks(time, 1e9, 0.7)
    del wave["v(clk270)"]
    with pytest.raises(KeyError):
        start.clock_edges(wave, 0.35)


# CHARGE OF THE FILTERED LEVELS

def test_settling_is_the_last_point_outside_the_band():
    time = np.linspace(0.0, 10e-6, 1001)
    values = 0.35 * (1 - np.exp(-time / 1e-6))
    # within 0.1 mV of 0.35 V once exp(-t / 1 us) < 0.1 / 350
    expected = -np.log(0.1e-3 / 0.35) * 1e-6
    assert start.settling(time, values, 0.35) == pytest.approx(expected, abs=10e-9)
    assert start.settling(time, values, 0.35, 1e-3) == pytest.approx(-np.log(1e-3 / 0.35) * 1e-6, abs=10e-9)
    # a level that never settles gives the last point
    assert start.settling(time, values, 0.36) == pytest.approx(10e-6)
    # one that starts settled gives the first
    assert start.settling(time, np.full_like(time, 0.35), 0.35) == 0.0


@pytest.mark.parametrize("time, values", [(np.array([0.0, 1.0]), np.array([0.0])),
                                          (np.array([0.0, 0.0]), np.array([0.1, 0.2])),
                                          (np.array([0.0, 1.0]), np.array([0.1, np.nan]))])
def test_settling_refuses_garbled_input(time, values):
    with pytest.raises(measure.MeasurementError):
        start.settling(time, values, 0.35)


def test_charge_law_recovers_dead_time_and_tau():
    time = np.linspace(0.0, 6e-6, 601)
    for dead, tau in ((0.49e-6, 0.32e-6), (1.2e-6, 0.6e-6)):
        values = np.where(time > dead, 0.35 * (1 - np.exp(-(time - dead) / tau)), 0.0)
        found = start.charge_law(time, values, 0.35)
        assert found == pytest.approx((dead, tau), rel=1e-3)


def test_charge_law_refuses_a_level_that_does_not_charge():
    time = np.linspace(0.0, 6e-6, 601)
    with pytest.raises(measure.MeasurementError):
        start.charge_law(time, np.full_like(time, 0.01), 0.35)  # never within the span
    with pytest.raises(measure.MeasurementError):
        start.charge_law(time, 0.35 * (1 - np.exp(-time / 1e-6)), -0.35)
