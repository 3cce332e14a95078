import math
from dataclasses import replace

import numpy as np
import pytest

from mustel.model import (LoopParameters, ModelError, crossover_hz, open_loop, open_loop_phase_deg,
                          phase_margin_deg, slow_crossover_hz, step_offsets)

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


# SLOW PATH

SLOW = 2 * math.pi * 180e3  # rad/s, w_s = slow_rate / Kvco


def with_slow(p, corner=SLOW, **change):
    return replace(p, slow_rate=corner * p.kvco, **change)


def doublet(p, ws):
    """Crossover (Hz) and margin (deg) of the second-order loop with a leak-free slow path on the C1 node.

    The slow path adds ws / (s (1 + s tau)) to the fast path's 1, so
    G = K (1 + s tau) / s^2 (1 + ws / (s (1 + s tau))) = K (tau s^2 + s + ws) / s^3, exactly.
    |G| = 1 gives, in u = w^2, u^3 - K^2 tau^2 u^2 - K^2 (1 - 2 ws tau) u - K^2 ws^2 = 0, which has one
    positive root, and the margin is 180 + arg(ws - tau w^2 + j w) - 270 - w T / 2 in degrees.
    """
    k = p.icp * p.kvco / (p.n * p.c1)
    tau = p.r * p.c1
    roots = np.roots([1, -k**2 * tau**2, -k**2 * (1 - 2 * ws * tau), -k**2 * ws**2])
    u = max(root.real for root in roots if abs(root.imag) < 1e-6 * abs(root) and root.real > 0)
    w = math.sqrt(u)
    margin = 180 + math.degrees(math.atan2(w, ws - tau * w**2)) - 270 - math.degrees(w * 0.5 / p.f_ref)
    return w / (2 * math.pi), margin


@pytest.mark.parametrize("corner", [SLOW, SLOW / 2, 3 * SLOW])
def test_doublet_in_closed_form(corner):
    p = with_slow(SECOND, corner)
    crossover, margin = doublet(p, corner)
    assert crossover_hz(p) == pytest.approx(crossover, rel=1e-9)
    assert phase_margin_deg(p) == pytest.approx(margin, abs=1e-6)


def test_doublet_costs_little_margin():
    """The slow path acts on z, which falls above the zero, so at the crossover its share ws / (j w (1 + j w tau))
    is nearly real. To first order in ws the gain falls by ws tau / (1 + wc^2 tau^2), which moves the
    crossover down by dw, and the doublet's own phase is -ws / (wc (1 + wc^2 tau^2)) rad. The margin falls by
    that plus dw times the fast loop's slope of margin, tau / (1 + wc^2 tau^2) - T / 2. Both lie far below the
    atan(ws / wc) of a slow path on the line itself."""
    p = with_slow(SECOND)
    w = 2 * math.pi * crossover_hz(SECOND)
    tau = SECOND.r * SECOND.c1
    share = 1 + w**2 * tau**2
    slope = (2 + w**2 * tau**2) / share  # -d ln|G| / d ln w
    shift = w * SLOW * tau / share / slope
    lost = phase_margin_deg(SECOND) - phase_margin_deg(p)
    assert 1 - crossover_hz(p) / crossover_hz(SECOND) == pytest.approx(shift / w, rel=0.02)
    assert lost == pytest.approx(math.degrees(SLOW / (w * share) + shift * (tau / share - 0.5 * T_REF)), rel=0.02)
    assert 0 < lost < 0.1 * math.degrees(math.atan(SLOW / w))


def test_slow_crossover_known_answer():
    # |ws / (j w (1 + j w tau))| = 1: w^2 (1 + w^2 tau^2) = ws^2.
    p = with_slow(SECOND)
    tau = SECOND.r * SECOND.c1
    u = (-1 + math.sqrt(1 + 4 * tau**2 * SLOW**2)) / (2 * tau**2)
    assert slow_crossover_hz(p) == pytest.approx(math.sqrt(u) / (2 * math.pi), rel=1e-9)
    assert slow_crossover_hz(p) == pytest.approx(SLOW / (2 * math.pi), rel=0.01)


def test_slow_crossover_with_leak_and_pole():
    # The leak at 1 kHz and a pole at 5 MHz barely move a crossover near 180 kHz.
    p = with_slow(NOMINAL, slow_leak_hz=1e3, reg_pole_hz=5e6)
    assert slow_crossover_hz(p) == pytest.approx(slow_crossover_hz(with_slow(NOMINAL)), rel=0.01)
    assert crossover_hz(p) == pytest.approx(crossover_hz(NOMINAL), rel=0.01)
    assert abs(phase_margin_deg(p) - phase_margin_deg(NOMINAL)) < 0.5


def test_slow_crossover_refuses():
    with pytest.raises(ModelError):
        slow_crossover_hz(NOMINAL)
    # A leak above ws leaves the slow path below the fast one at every frequency.
    with pytest.raises(ModelError):
        slow_crossover_hz(with_slow(NOMINAL, slow_leak_hz=2 * SLOW / (2 * math.pi)))


@pytest.mark.parametrize("frequency", [1e2, 1e4, 1e5, 3e6, 2e7, 1e8])
def test_phase_with_slow_path_matches_the_complex_gain(frequency):
    p = with_slow(NOMINAL, slow_leak_hz=1e3, reg_pole_hz=3e6)
    wrapped = (open_loop_phase_deg(p, frequency) + 180) % 360 - 180
    assert wrapped == pytest.approx(np.degrees(np.angle(open_loop(p, frequency))), abs=1e-9)


def test_slow_path_adds_the_third_integrator():
    # Far below the slow crossover, |G| rises with one more factor of ws / w over the fast loop's.
    p = with_slow(SECOND)
    s = 2j * math.pi * 1e3
    ratio = abs(open_loop(p, 1e3)) / abs(open_loop(SECOND, 1e3))
    assert ratio == pytest.approx(abs(1 + SLOW / (s * (1 + s * SECOND.r * SECOND.c1))), rel=1e-9)


# Offsets from the model before the slow path was added, at the cycles listed.
BEFORE = [
    (NOMINAL, 500 * PS, 125, 0.0, (0, 1, 2, 5, 10, 20, 40, 80, 124),
     (4.979802657337302e-10, 3.914089149608812e-10, 2.836395474472424e-10, 7.172535641663511e-11,
      -4.86121619219066e-11, -5.573629509332768e-11, -1.6302327320187802e-11, -1.128098163034301e-12,
      -5.961596289090281e-14)),
    (NOMINAL, -300 * PS, 40, 2e6, (0, 1, 3, 10, 39),
     (-2.999999999999998e-10, -2.387602799015503e-10, -1.2094013232621403e-10, 2.346999158739835e-11,
      9.32189717990173e-12)),
    (SECOND, 400 * PS, 30, 0.0, (0, 1, 3, 10, 29),
     (3.1717816610329813e-10, 2.482862663618627e-10, 1.4380188655940118e-10, -2.018836637351662e-11,
      -2.6656107902455493e-11))]


@pytest.mark.parametrize("p, step, cycles, error, picked, expected", BEFORE)
def test_no_slow_path_is_unchanged(p, step, cycles, error, picked, expected):
    offsets = step_offsets(p, step, cycles, freq_error_hz=error)
    assert offsets[list(picked)] == pytest.approx(expected, rel=1e-12, abs=1e-22)
    # Without a slow path the z offset goes nowhere.
    assert np.array_equal(step_offsets(p, step, cycles, freq_error_hz=error, z_offset=0.1), offsets)


def test_ramp_first_edges_by_hand():
    """Leak-free slow path, no phase step, no delay: the slow path ramps the frequency from the lock state
    half a period before the first edge, f = slow_rate z0 (t + T/2), and the pump stays idle up to the second
    feedback edge, which comes early. With c = slow_rate z0 / (N f_ref), psi = c (t + T/2)^2 / 2, the first
    edge is at 0 by construction and the second where y = t + T/2 solves c y^2 / 2 + y = 3 T / 2 + c T^2 / 8.
    """
    z0 = 0.1
    p = replace(SECOND, slow_rate=2.4e16)
    c = p.slow_rate * z0 / (p.n * p.f_ref)
    y = (-1 + math.sqrt(1 + 2 * c * (1.5 * T_REF + c * T_REF**2 / 8))) / c
    offsets = step_offsets(p, 0.0, 2, z_offset=z0)
    assert offsets[0] == pytest.approx(0, abs=1e-18)
    assert offsets[1] == pytest.approx(y - T_REF / 2 - T_REF, rel=1e-6)
    assert offsets[1] < -5 * PS


@pytest.mark.parametrize("leak, pole", [(0.0, None), (3e3, None), (3e3, 5e6)])
def test_long_run_follows_the_slow_ramp(leak, pole):
    """A slow path started at z0 ramps the frequency at rho = slow_rate (z0 + z). The loop holds it with the
    pump's mean current (C1 + C2) rho / Kvco, so fb runs early by rho (C1 + C2) / (Kvco Icp f_ref), while z
    goes to -z0 at the rate ws + w_leak: rho = slow_rate z0 exp(-(ws + w_leak) t)."""
    corner, z0 = 2 * math.pi * 10e3, 0.1
    p = with_slow(NOMINAL, corner, slow_leak_hz=leak, reg_pole_hz=pole)
    offsets = step_offsets(p, 0.0, 600, z_offset=z0)
    late = np.arange(200, 600)
    decay = corner + 2 * math.pi * leak
    ramp = p.slow_rate * z0 * np.exp(-decay * late * T_REF)
    expected = -ramp * (p.c1 + p.c2_total) / (p.kvco * p.icp * p.f_ref)
    assert np.all(offsets[late] < 0)
    assert offsets[late] == pytest.approx(expected, rel=0.02)
    rate = math.log(offsets[late[0]] / offsets[late[-1]]) / ((late[-1] - late[0]) * T_REF)
    assert rate == pytest.approx(decay, rel=0.01)
    # Swapped in sign, the run is its mirror image.
    assert step_offsets(p, 0.0, 600, z_offset=-z0)[late] == pytest.approx(-offsets[late], rel=1e-6)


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


def test_slow_figures_may_be_left_out():
    slow = dict(slow_rate=1e15, slow_leak_hz=1e3, reg_pole_hz=3e6)
    assert LoopParameters.from_figures(dict(FIGURES, **slow)) == replace(NOMINAL, **slow)
    assert LoopParameters.from_figures(dict(FIGURES, slow_rate=1e15)) == replace(NOMINAL, slow_rate=1e15)
    assert NOMINAL.slow_rate == 0 and NOMINAL.slow_leak_hz == 0 and NOMINAL.reg_pole_hz is None


def test_unknown_figure_fails():
    with pytest.raises(ModelError):
        LoopParameters.from_figures(dict(FIGURES, kvco_centre=1.0))


@pytest.mark.parametrize("key, value", [
    ("icp", math.nan), ("icp", -298e-6), ("icp", 0.0), ("r", math.inf), ("r", -1.0), ("c1", 0.0),
    ("c2", -1e-15), ("c_line", math.nan), ("kvco", -0.66e9), ("kvco", "0.66e9"), ("n", 0), ("n", 16.5),
    ("n", True), ("f_ref", 0.0), ("pole_hz", 0.0), ("pole_hz", math.nan), ("delay_s", -1e-12),
    ("delay_s", None), ("icp", None), ("slow_rate", -1e15), ("slow_rate", math.nan), ("slow_rate", None),
    ("slow_leak_hz", -1.0), ("slow_leak_hz", math.inf), ("reg_pole_hz", 0.0), ("reg_pole_hz", "3e6")])
def test_garbled_figure_fails(key, value):
    with pytest.raises(ModelError):
        LoopParameters.from_figures(dict(FIGURES, **{key: value}))


@pytest.mark.parametrize("step, cycles, error, offset", [
    (math.nan, 10, 0.0, 0.0), (500 * PS, 0, 0.0, 0.0), (500 * PS, 2.5, 0.0, 0.0), (2.5e-9, 10, 0.0, 0.0),
    (500 * PS, 10, math.inf, 0.0), (500 * PS, 10, 0.0, math.nan), (500 * PS, 10, 0.0, None)])
def test_step_refuses(step, cycles, error, offset):
    with pytest.raises(ModelError):
        step_offsets(with_slow(NOMINAL), step, cycles, freq_error_hz=error, z_offset=offset)
