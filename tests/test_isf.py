import numpy as np
import pytest

from mustel import measure
from mustel.noise import isf

PERIOD = 250e-12
DC, AMPLITUDE = 0.1, 0.8  # Gamma(x) = DC + AMPLITUDE sin(x)
CHARGE = 0.01  # of q_max
SPACING = 6  # periods between kicks


def sine_ring():
    """Edges of a ring without and with kicks whose shifts follow a known sine ISF, and the kick times."""
    reference = 1e-9 + PERIOD * np.arange(200)
    places = (0.137 * np.arange(1, 31)) % 1.0
    kicks = reference[SPACING * np.arange(1, 31)] + places * PERIOD
    shifts = (DC + AMPLITUDE * np.sin(2 * np.pi * places)) * CHARGE
    kicked = reference.copy()
    for time, shift in zip(kicks, shifts):
        kicked[reference > time] -= shift * PERIOD / (2 * np.pi)
    return reference, kicked, kicks, 2 * np.pi * places, shifts


def test_sine_isf_is_recovered_with_its_dc_rms_and_sign():
    reference, kicked, kicks, places, shifts = sine_ring()
    found = isf.phase_shifts(reference, kicked, kicks)
    assert found == pytest.approx(shifts, rel=1e-6)
    phases = isf.kick_phases(reference, kicks)
    assert phases == pytest.approx(places, rel=1e-9)
    phases, gamma = isf.isf(phases, found, CHARGE, 1.0)
    assert gamma == pytest.approx(DC + AMPLITUDE * np.sin(phases), abs=1e-6)
    dc, pairs = isf.fourier(phases, gamma)
    assert dc == pytest.approx(DC, abs=1e-6)
    assert pairs[0] == pytest.approx((0.0, AMPLITUDE), abs=1e-6)
    assert isf.rms(dc, pairs) == pytest.approx(np.sqrt(DC ** 2 + AMPLITUDE ** 2 / 2), rel=1e-6)


def test_a_factor_of_two_in_charge_or_a_late_edge_shows():
    reference, kicked, kicks, _, shifts = sine_ring()
    found = isf.phase_shifts(reference, kicked, kicks)
    phases = isf.kick_phases(reference, kicks)
    _, halved = isf.isf(phases, found, 2 * CHARGE, 1.0)
    dc, pairs = isf.fourier(np.sort(phases), halved)
    assert pairs[0][1] == pytest.approx(AMPLITUDE / 2, abs=1e-6)
    # edges that come later for a positive kick read as a negative ISF
    late = reference + (reference - kicked)
    assert isf.phase_shifts(reference, late, kicks) == pytest.approx(-shifts, rel=1e-6)


@pytest.mark.parametrize("garble", ["short", "nan", "outside", "crowded", "unsorted"])
def test_garbled_edges_or_kicks_fail(garble):
    reference, kicked, kicks, _, _ = sine_ring()
    if garble == "short":
        kicked = kicked[:-1]
    elif garble == "nan":
        kicked = kicked.copy()
        kicked[50] = np.nan
    elif garble == "outside":
        kicks = np.append(kicks, reference[-1] + PERIOD)
    elif garble == "crowded":
        kicks = np.sort(np.append(kicks, kicks[3] + 0.5 * PERIOD))
    else:
        kicks = kicks[::-1]
    with pytest.raises(measure.MeasurementError):
        isf.phase_shifts(reference, kicked, kicks)


def test_phases_outside_the_cycle_or_too_few_samples_fail():
    with pytest.raises(measure.MeasurementError):
        isf.isf([0.5, 7.0], [0.1, 0.2], CHARGE, 1.0)
    with pytest.raises(measure.MeasurementError):
        isf.fourier(np.linspace(0, 6, 7), np.zeros(7), harmonics=3)
    with pytest.raises(measure.MeasurementError):
        isf.kick_phases([1e-9, 2e-9], [3e-9])


def test_close_kicks_read_from_one_period_on():
    """Kicks three periods apart, each read from one period after it over one edge a train at least."""
    reference = 1e-9 + PERIOD * np.arange(80)
    places = (0.618 * np.arange(20)) % 1.0
    kicks = reference[2 + 3 * np.arange(20)] + places * PERIOD
    shifts = (DC + AMPLITUDE * np.sin(2 * np.pi * places)) * CHARGE
    kicked = reference.copy()
    for time, shift in zip(kicks, shifts):
        kicked[reference > time] -= shift * PERIOD / (2 * np.pi)
    found = isf.phase_shifts(reference, kicked, kicks, settle=1.0, least=1)
    assert found == pytest.approx(shifts, rel=1e-6)
    with pytest.raises(measure.MeasurementError):
        isf.phase_shifts(reference, kicked, kicks, settle=1.0, least=3)
