import numpy as np
import pytest

from mustel.measure import MeasurementError, loop_gain_margin, sine_amplitude, step_ringing


# LOOP GAIN

def two_pole_loop(frequency, gain=100.0, first=1e6, second=200e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_two_pole_margin():
    frequency = np.logspace(3, 10, 701)
    dc_gain, unity, margin = loop_gain_margin(frequency, two_pole_loop(frequency))
    # |L| = 1 where w^2 (1 + w^2 / p2^2) = A^2 p1^2 for w >> p1
    expected = np.sqrt((np.sqrt(1 + 4 * (100e6) ** 2 / 200e6 ** 2) - 1) / 2) * 200e6
    assert dc_gain == pytest.approx(40.0, abs=0.01)
    assert unity == pytest.approx(expected, rel=0.01)
    phase = -np.degrees(np.arctan(expected / 1e6) + np.arctan(expected / 200e6))
    assert margin == pytest.approx(180 + phase, abs=0.3)


def test_margin_falls_with_a_nearer_second_pole():
    frequency = np.logspace(3, 10, 701)
    wide = loop_gain_margin(frequency, two_pole_loop(frequency, second=400e6))[2]
    near = loop_gain_margin(frequency, two_pole_loop(frequency, second=100e6))[2]
    assert wide > near + 10


def test_margin_refuses_positive_feedback():
    frequency = np.logspace(3, 10, 101)
    with pytest.raises(MeasurementError):
        loop_gain_margin(frequency, -two_pole_loop(frequency))


@pytest.mark.parametrize("garble", ["short", "nan", "unsorted", "never_unity", "below_unity"])
def test_margin_refuses(garble):
    frequency = np.logspace(3, 10, 101)
    gain = two_pole_loop(frequency)
    if garble == "short":
        frequency, gain = frequency[:2], gain[:2]
    elif garble == "nan":
        gain[5] = np.nan
    elif garble == "unsorted":
        frequency = frequency[::-1]
    elif garble == "never_unity":
        gain = two_pole_loop(frequency, gain=1e6, first=1e12, second=1e13)
    elif garble == "below_unity":
        gain = two_pole_loop(frequency, gain=0.5)
    with pytest.raises(MeasurementError):
        loop_gain_margin(frequency, gain)


# RIPPLE

def test_sine_amplitude_with_offset_and_drift():
    times = np.linspace(0, 100e-9, 400)
    values = 4e9 + 1e15 * times + 2.5e6 * np.sin(2 * np.pi * 10e6 * times + 0.7)
    assert sine_amplitude(times, values, 10e6) == pytest.approx(2.5e6, rel=1e-6)


def test_sine_amplitude_ignores_the_phase():
    times = np.linspace(0, 100e-9, 400)
    for phase in (0.0, 1.0, 2.5):
        values = 3e6 * np.cos(2 * np.pi * 10e6 * times + phase)
        assert sine_amplitude(times, values, 10e6) == pytest.approx(3e6, rel=1e-6)


@pytest.mark.parametrize("garble", ["short", "span", "unsorted", "nan", "mismatch"])
def test_sine_amplitude_refuses(garble):
    times = np.linspace(0, 100e-9, 100)
    values = np.sin(2 * np.pi * 10e6 * times)
    if garble == "short":
        times, values = times[:5], values[:5]
    elif garble == "span":
        times = times / 4
    elif garble == "unsorted":
        times = times[::-1]
    elif garble == "nan":
        values[3] = np.nan
    elif garble == "mismatch":
        values = values[:-1]
    with pytest.raises(MeasurementError):
        sine_amplitude(times, values, 10e6)


# BAND STEP

def stepped_supply(decay, ring_frequency=0.0, period=0.25e-9, stop=30e-9, step_at=5e-9, size=5e-3):
    time = np.arange(0, stop, period / 50)
    after = np.clip(time - step_at, 0, None)
    response = size * np.exp(-after / decay) * np.cos(2 * np.pi * ring_frequency * after)
    value = 0.5 + np.where(time >= step_at, -response, 0.0)
    value += 20e-3 * np.sin(2 * np.pi * time / period)  # ring-frequency ripple, averaged out per period
    edges = np.arange(period / 10, stop - period, period)
    return time, value, edges, step_at


def test_step_without_ringing():
    time, value, edges, step_at = stepped_supply(1e-9)
    peak, lobes, settle = step_ringing(time, value, edges, step_at, 1e-3)
    assert lobes == 1
    assert peak == pytest.approx(5e-3 * np.exp(-0.15), rel=0.02)  # mean over the first period after the step
    assert settle == pytest.approx(np.log(5) * 1e-9, abs=0.3e-9)


def test_step_with_ringing_counts_lobes():
    time, value, edges, step_at = stepped_supply(8e-9, ring_frequency=200e6)
    _, lobes, settle = step_ringing(time, value, edges, step_at, 1e-3)
    assert lobes >= 4
    assert settle > 5e-9


@pytest.mark.parametrize("garble", ["few_after", "edges_outside", "unsorted_edges", "nan"])
def test_step_refuses(garble):
    time, value, edges, step_at = stepped_supply(1e-9)
    if garble == "few_after":
        step_at = edges[-3]
    elif garble == "edges_outside":
        edges = np.append(edges, time[-1] + 1e-9)
    elif garble == "unsorted_edges":
        edges = edges[::-1]
    elif garble == "nan":
        value[10] = np.nan
    with pytest.raises(MeasurementError):
        step_ringing(time, value, edges, step_at, 1e-3)
