import math
from dataclasses import replace

import numpy as np
import pytest

from mustel.model import (LoopParameters, ModelError, crossover_hz, open_loop, open_loop_phase_deg,
                          phase_margin_deg, step_offsets)

F_REF = 250e6
T_REF = 1 / F_REF
PS = 1e-12

# The loop at the plan's values, with the pole and delay of the level-shifted ring.
NOMINAL = LoopParameters(icp=298e-6, r=5.3e3, c1=15e-12, c2=0.35e-12, c_line=0.05e-12, kvco=0.66e9, n=16,
                         f_ref=F_REF, pole_hz=500e6, delay_s=150e-12)

# Second order: no C2, no line load, no pole and no circuit delay.
SECOND = replace(NOMINAL, c2=0.0, c_line=0.0, pole_hz=None, delay_s=0.0)


def second_order(p):
    """Crossover (Hz) and margin (deg) of Icp Kvco (1 + s R C1) / (s^2 N C1) with the sampling delay.

    |G|^2 = K^2 (1 + w^2 tau^2) / w^4 = 1 gives w^2 = (K^2 tau^2 + sqrt(K^4 tau^4 + 4 K^2)) / 2.
    """
    k = p.icp * p.kvco / (p.n * p.c1)
    tau = p.r * p.c1
    w = math.sqrt((k**2 * tau**2 + math.sqrt(k**4 * tau**4 + 4 * k**2)) / 2)
    margin = math.degrees(math.atan(w * tau) - w * 0.5 / p.f_ref)
    return w / (2 * math.pi), margin


# CROSSOVER AND MARGIN

@pytest.mark.parametrize("p", [SECOND, replace(SECOND, r=1e3), replace(SECOND, icp=50e-6, n=12)])
def test_second_order_in_closed_form(p):
    crossover, margin = second_order(p)
    assert crossover_hz(p) == pytest.approx(crossover, rel=1e-9)
    assert phase_margin_deg(p) == pytest.approx(margin, abs=1e-6)


def test_nominal_second_order_figures():
    # 10.37 MHz from Icp R Kvco / (2 pi N), and with the zero at 2.0 MHz about sqrt(10.37^2 + 2.0^2).
    assert crossover_hz(SECOND) == pytest.approx(10.55e6, rel=2e-3)
    assert phase_margin_deg(SECOND) == pytest.approx(71.7, abs=0.1)


@pytest.mark.parametrize("change, ratio", [({"icp": 2 * SECOND.icp}, 2.0), ({"n": 2 * SECOND.n}, 0.5),
                                           ({"kvco": 2 * SECOND.kvco}, 2.0), ({"n": SECOND.n // 2}, 2.0)])
def test_factor_of_two_moves_the_crossover(change, ratio):
    moved = replace(SECOND, **change)
    assert crossover_hz(moved) == pytest.approx(second_order(moved)[0], rel=1e-9)
    # Above the zero the crossover follows Icp R Kvco / N, so it moves by nearly the same factor.
    assert crossover_hz(moved) / crossover_hz(SECOND) == pytest.approx(ratio, rel=0.06)


def test_delay_takes_margin_at_the_crossover():
    delayed = replace(NOMINAL, delay_s=NOMINAL.delay_s + 1e-9)
    assert crossover_hz(delayed) == pytest.approx(crossover_hz(NOMINAL), rel=1e-9)
    lost = 360 * crossover_hz(NOMINAL) * 1e-9
    assert phase_margin_deg(NOMINAL) - phase_margin_deg(delayed) == pytest.approx(lost, rel=1e-6)


def test_third_order_terms():
    fc = crossover_hz(NOMINAL)
    w = 2 * math.pi * fc
    c2 = NOMINAL.c2 + NOMINAL.c_line
    tau_pole = NOMINAL.r * NOMINAL.c1 * c2 / (NOMINAL.c1 + c2)
    expected = math.degrees(math.atan(w * NOMINAL.r * NOMINAL.c1) - math.atan(w * tau_pole)
                            - math.atan(fc / NOMINAL.pole_hz) - w * (T_REF / 2 + NOMINAL.delay_s))
    assert phase_margin_deg(NOMINAL) == pytest.approx(expected, abs=1e-9)
    assert abs(open_loop(NOMINAL, fc)) == pytest.approx(1, rel=1e-9)


@pytest.mark.parametrize("frequency", [1e5, 3e6, 2e7, 1e8])
def test_phase_matches_the_complex_gain(frequency):
    wrapped = (open_loop_phase_deg(NOMINAL, frequency) + 180) % 360 - 180
    assert wrapped == pytest.approx(np.degrees(np.angle(open_loop(NOMINAL, frequency))), abs=1e-9)


def test_line_load_and_pole_cost_margin():
    assert phase_margin_deg(replace(NOMINAL, c_line=0.5e-12)) < phase_margin_deg(NOMINAL) - 3
    assert phase_margin_deg(replace(NOMINAL, pole_hz=50e6)) < phase_margin_deg(NOMINAL) - 8
    assert phase_margin_deg(replace(NOMINAL, pole_hz=None)) > phase_margin_deg(NOMINAL)


# STEP RESPONSE

def test_first_two_offsets_by_hand():
    """C2 = 0, no pole, no delay: both cycles are UP pulses that end on the feedback edge.

    During an UP pulse from t0 the control is vz + R Icp + Icp (t - t0) / C1, and psi grows at Kvco
    times the control over N f_ref. The edge comes where t + psi(t) reaches its target.
    """
    p, step = SECOND, 500 * PS
    scale = p.kvco / (p.n * p.f_ref)
    a = scale * p.icp

    # First edge: s (1 + a R) + a s^2 / (2 C1) = step
    first = (-(1 + a * p.r) + math.sqrt((1 + a * p.r) ** 2 + 2 * a * step / p.c1)) / (a / p.c1)
    vz = p.icp * first / p.c1
    psi = step - first

    # Second edge: coasting on vz until T, then an UP pulse from T
    psi += scale * vz * (T_REF - first)
    linear = 1 + scale * vz + a * p.r
    second = (-linear + math.sqrt(linear**2 + 2 * a * (step - psi) / p.c1)) / (a / p.c1)

    offsets = step_offsets(p, step, 2)
    assert offsets == pytest.approx([first, second], abs=1e-17)
    assert second < first < step


@pytest.mark.parametrize("error", [0.5e6, 3e6])
def test_frequency_error_by_hand(error):
    # No phase step: the first edges coincide, and a fast oscillator brings the next edge early.
    offsets = step_offsets(SECOND, 0.0, 2, freq_error_hz=error)
    assert offsets[0] == pytest.approx(0, abs=1e-18)
    assert offsets[1] == pytest.approx(T_REF / (1 + error / (SECOND.n * F_REF)) - T_REF, rel=1e-9)


def test_step_response_settles_and_undershoots():
    offsets = step_offsets(NOMINAL, 500 * PS, 125)
    assert offsets[0] == pytest.approx(500 * PS, abs=5 * PS)
    assert np.all(np.diff(offsets[:8]) < 0)
    assert -90 * PS < offsets.min() < -40 * PS
    assert abs(offsets[-1]) < 1 * PS


def test_step_sign():
    late = step_offsets(NOMINAL, 300 * PS, 30)
    early = step_offsets(NOMINAL, -300 * PS, 30)
    assert late[0] > 0 > early[0]
    assert late[5] < late[0] and early[5] > early[0]
    assert np.max(np.abs(late + early)) < 0.1 * 300 * PS


def test_more_pump_current_corrects_faster():
    weak = step_offsets(NOMINAL, 500 * PS, 3)
    strong = step_offsets(replace(NOMINAL, icp=2 * NOMINAL.icp), 500 * PS, 3)
    assert (strong[0] - strong[1]) / (weak[0] - weak[1]) == pytest.approx(2, rel=0.15)


def test_delay_holds_the_pulse_back():
    plain = step_offsets(replace(NOMINAL, delay_s=0.0), 500 * PS, 2)
    delayed = step_offsets(replace(NOMINAL, delay_s=300 * PS), 500 * PS, 2)
    assert delayed[0] > plain[0]


# GARBLED FIGURES

FIGURES = {"icp": 298e-6, "r": 5.3e3, "c1": 15e-12, "c2": 0.35e-12, "c_line": 0.05e-12, "kvco": 0.66e9,
           "n": 16, "f_ref": F_REF, "pole_hz": 500e6, "delay_s": 150e-12}


def test_from_figures():
    assert LoopParameters.from_figures(FIGURES) == NOMINAL


@pytest.mark.parametrize("key", sorted(FIGURES))
def test_missing_figure_fails(key):
    figures = dict(FIGURES)
    del figures[key]
    with pytest.raises(ModelError):
        LoopParameters.from_figures(figures)


def test_unknown_figure_fails():
    with pytest.raises(ModelError):
        LoopParameters.from_figures(dict(FIGURES, kvco_centre=1.0))


@pytest.mark.parametrize("key, value", [
    ("icp", math.nan), ("icp", -298e-6), ("icp", 0.0), ("r", math.inf), ("r", -1.0), ("c1", 0.0),
    ("c2", -1e-15), ("c_line", math.nan), ("kvco", -0.66e9), ("kvco", "0.66e9"), ("n", 0), ("n", 16.5),
    ("n", True), ("f_ref", 0.0), ("pole_hz", 0.0), ("pole_hz", math.nan), ("delay_s", -1e-12),
    ("delay_s", None), ("icp", None)])
def test_garbled_figure_fails(key, value):
    with pytest.raises(ModelError):
        LoopParameters.from_figures(dict(FIGURES, **{key: value}))


@pytest.mark.parametrize("step, cycles, error", [(math.nan, 10, 0.0), (500 * PS, 0, 0.0), (500 * PS, 2.5, 0.0),
                                                 (2.5e-9, 10, 0.0), (500 * PS, 10, math.inf)])
def test_step_refuses(step, cycles, error):
    with pytest.raises(ModelError):
        step_offsets(NOMINAL, step, cycles, freq_error_hz=error)
