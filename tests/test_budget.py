import math

import numpy as np
import pytest

from mustel import measure
from mustel.model import LoopParameters
from mustel.noise import budget, sources
from mustel.noise.ring_noise import read_spectrum

F_OUT = 4e9
FC = 2e6  # Hz, crossover of the first-order loop


def first_order_loop(n=16):
    """A loop with G = 2 pi FC / s: c1 so large that Z = R, no C2, no pole, and a sampling delay of 1 fs."""
    r, kvco, icp = 1e3, 1e9, 2 * math.pi * FC * n / (1e3 * 1e9)
    return LoopParameters(icp=icp, r=r, c1=1e3, c2=0.0, c_line=0.0, kvco=kvco, n=n, f_ref=5e14, pole_hz=None,
                          delay_s=0.0)


def lorentzian(h, f1, f2):
    """Integral of h / (f^2 + FC^2) from f1 to f2."""
    return h / FC * (math.atan(f2 / FC) - math.atan(f1 / FC))


# LOOP

def test_white_frequency_noise_through_a_first_order_loop():
    p = first_order_loop()
    frequency = budget.grid()
    h = 1e3  # S_phi = h / f^2
    found = budget.jitter_by_source(p, frequency, F_OUT, np.zeros_like(frequency), np.zeros_like(frequency),
                                    {"ring": h / frequency ** 2})
    expected = math.sqrt(lorentzian(h, *budget.BAND)) / (2 * math.pi * F_OUT)
    assert found["ring"] == pytest.approx(expected, rel=1e-3)
    assert found["total"] == pytest.approx(expected, rel=1e-3)


def test_reference_and_pump_are_low_passed_with_their_gains():
    p = first_order_loop(n=12)
    frequency = budget.grid()
    s0, current = 1e-16, 1e-22
    found = budget.output_noise(p, frequency, np.full_like(frequency, s0), np.full_like(frequency, current), {})
    low, high = budget.BAND
    assert budget.integrate(frequency, found["reference"]) == pytest.approx(
        12 ** 2 * s0 * FC ** 2 * lorentzian(1.0, low, high), rel=1e-3)
    assert budget.integrate(frequency, found["pump"]) == pytest.approx(
        (2 * math.pi * 12 / p.icp) ** 2 * current * FC ** 2 * lorentzian(1.0, low, high), rel=1e-3)


def test_a_doubled_source_doubles_its_variance_and_adds_to_the_total():
    p = first_order_loop()
    frequency = budget.grid()
    ring = 1e3 / frequency ** 2
    single = budget.jitter_by_source(p, frequency, F_OUT, np.zeros_like(frequency), np.zeros_like(frequency),
                                     {"ring": ring, "regulator": ring})
    double = budget.jitter_by_source(p, frequency, F_OUT, np.zeros_like(frequency), np.zeros_like(frequency),
                                     {"ring": 2 * ring, "regulator": ring})
    assert double["ring"] == pytest.approx(math.sqrt(2) * single["ring"], rel=1e-9)
    assert double["regulator"] == pytest.approx(single["regulator"], rel=1e-9)
    assert double["total"] ** 2 == pytest.approx(3 * single["regulator"] ** 2, rel=1e-9)


def test_integrate_known_answer():
    frequency = budget.grid((1e5, 1e8))
    assert budget.integrate(frequency, 1 / frequency) == pytest.approx(math.log(1e3), rel=1e-4)
    assert budget.integrate(frequency, np.ones_like(frequency)) == pytest.approx(1e8 - 1e5, rel=1e-3)


# SOURCES

def test_reference_profile():
    s = budget.reference_phase(np.array([1e5, 10 ** 5.5, 1e6, 1e7, 1e8]))
    assert 10 * np.log10(s / 2) == pytest.approx([-140, -150, -160, -160, -160], abs=1e-9)


def test_ring_phase_against_the_closed_form():
    frequency = np.array([1e6, 1e7])
    phases = 2 * np.pi * np.arange(16) / 16
    gamma = 0.1 + 0.5 * np.cos(phases)
    white = np.full(16, 4e-22)
    flicker = np.full((16, 2), 9e-22)
    q_max = 100e-15
    found = budget.ring_phase(frequency, gamma, white, flicker, q_max, nodes=8)
    expected = 8 * (4e-22 * (0.1 ** 2 + 0.5 ** 2 / 2) + 0.1 ** 2 * 9e-22) / (q_max * 2 * np.pi * frequency) ** 2
    assert found == pytest.approx(expected, rel=1e-9)
    assert budget.ring_phase(frequency, gamma, white, flicker, q_max, nodes=4) == pytest.approx(expected / 2)


def test_flicker_with_a_sign_free_isf_cancels():
    phases = 2 * np.pi * np.arange(16) / 16
    found = budget.ring_phase(np.array([1e6]), np.cos(phases), np.zeros(16), np.full((16, 1), 1e-20), 1e-13)
    assert found[0] == pytest.approx(0.0, abs=1e-30)


def test_tuning_phase_and_fom():
    assert budget.tuning_phase(np.array([1e6]), 2e9, 1e-16)[0] == pytest.approx((2e9 * 1e-8 / 1e6) ** 2)
    assert budget.fom_db(1e-12, 1e-3) == pytest.approx(-240.0)
    assert budget.fom_db(2e-12, 4e-3) == pytest.approx(-240 + 20 * math.log10(2) + 10 * math.log10(4))


def test_pump_density_gates_the_tails():
    assert sources.pump_density([1.0], [3.0], 0.1) == pytest.approx([1.8])
    assert sources.pump_density([2.0], [1.0], 0.5) == pytest.approx([4.0])
    with pytest.raises(measure.MeasurementError):
        sources.pump_density([1.0], [3.0], 1.2)


# GARBLED INPUT

@pytest.mark.parametrize("garble", ["short", "nan", "negative", "shape"])
def test_ring_phase_refuses(garble):
    gamma, white, flicker = np.ones(8), np.ones(8) * 1e-22, np.ones((8, 1)) * 1e-22
    if garble == "short":
        gamma = np.ones(2)
    elif garble == "nan":
        white[3] = np.nan
    elif garble == "negative":
        flicker[2, 0] = -1e-22
    else:
        flicker = np.ones((7, 1))
    with pytest.raises(measure.MeasurementError):
        budget.ring_phase(np.array([1e6]), gamma, white, flicker, 1e-13)


@pytest.mark.parametrize("values", [[1.0, np.nan, 2.0], [1.0, -1.0, 2.0], [1.0, 2.0]])
def test_log_interp_and_integrate_refuse(values):
    with pytest.raises(measure.MeasurementError):
        budget.log_interp(np.array([2.0]), np.array([1.0, 10.0, 100.0]), np.array(values))
    with pytest.raises(measure.MeasurementError):
        budget.integrate(np.array([1.0, 10.0, 100.0]), np.array(values))


def test_jitter_and_fom_refuse():
    with pytest.raises(measure.MeasurementError):
        budget.jitter_s(float("nan"), F_OUT)
    with pytest.raises(measure.MeasurementError):
        budget.fom_db(0.0, 1e-3)
    with pytest.raises(measure.MeasurementError):
        budget.grid((1e8, 1e5))


def test_output_noise_refuses_a_garbled_source():
    p = first_order_loop()
    frequency = budget.grid()
    with pytest.raises(measure.MeasurementError):
        budget.output_noise(p, frequency, budget.reference_phase(frequency), np.zeros_like(frequency),
                            {"ring": np.full(3, 1.0)})


@pytest.mark.parametrize("text", ["", "1e4 1e-9\n", "1e4 1e-9\n1e5 nan\n" * 6, "1e4 1e-9 3\n" * 12,
                                  "".join(f"{10 ** (4 + k / 10):.4e} {-1e-9}\n" for k in range(12))])
def test_read_spectrum_refuses(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        read_spectrum(path)


def test_read_spectrum_reads(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("".join(f"{10 ** (4 + k / 10):.6e} {1e-9 * (k + 1):.6e}\n" for k in range(12)))
    frequency, density = read_spectrum(path)
    assert frequency[0] == pytest.approx(1e4) and density[-1] == pytest.approx(12e-9)
