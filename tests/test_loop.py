import numpy as np
import pytest

from mustel import spice
from mustel.benches import loop
from mustel.measure import MeasurementError

VDD = 0.7
LEVEL = VDD / 2
T_REF = 4e-9
T_CLK = T_REF / 16
R, C1, C2, G = 5.3e3, 15e-12, 0.36e-12, 1e-6


# LINE FIT

def admittance(frequency, r=R, c1=C1, c2=C2, g=G):
    s = 2j * np.pi * frequency
    return g + s * c2 + 1 / (r + 1 / (s * c1))


FREQUENCY = np.logspace(4, 10, 61)


def test_fit_line_recovers_the_network():
    values = loop.fit_line(FREQUENCY, admittance(FREQUENCY))
    assert values["r"] == pytest.approx(R, rel=1e-3)
    assert values["c1"] == pytest.approx(C1, rel=1e-3)
    assert values["c2"] == pytest.approx(C2, rel=1e-3)
    assert values["g"] == pytest.approx(G, rel=0.05)


@pytest.mark.parametrize("name", ["r", "c1", "c2"])
def test_fit_line_follows_each_element(name):
    values = dict(r=R, c1=C1, c2=C2)
    values[name] *= 2
    fitted = loop.fit_line(FREQUENCY, admittance(FREQUENCY, **values))
    assert fitted[name] == pytest.approx(values[name], rel=1e-3)


def test_fit_line_refuses_a_network_of_another_shape():
    with pytest.raises(MeasurementError):
        loop.fit_line(FREQUENCY, 1 / 5e3 + 2j * np.pi * FREQUENCY * C2 + 1 / (2j * np.pi * FREQUENCY * 1e-9))


@pytest.mark.parametrize("garble", ["nan", "short", "mismatched"])
def test_fit_line_refuses(garble):
    frequency, values = FREQUENCY, admittance(FREQUENCY)
    if garble == "nan":
        values = values.copy()
        values[20] = np.nan
    elif garble == "short":
        frequency, values = frequency[:5], values[:5]
    else:
        values = values[:-1]
    with pytest.raises(MeasurementError):
        loop.fit_line(frequency, values)


# PRESET

def test_band_law_recovers_q1_and_q2():
    q1, q2 = 0.03, 4e-4
    centres = {code: 4e9 / (1 + q1 * code + q2 * code * code) for code in (-10, 0, 1, 21)}
    assert loop.band_law(centres) == pytest.approx((q1, q2), rel=1e-6)


@pytest.mark.parametrize("centres", [{0: 5e9, 31: 2e9}, {0: 5e9, 10: 0.0, 31: 2e9}, {0: 5e9, 10: np.nan, 31: 2e9}])
def test_band_law_refuses(centres):
    with pytest.raises(MeasurementError):
        loop.band_law(centres)


def test_quadratic_fit():
    levels = [-0.1, 0.0, 0.1]
    fit = loop.quadratic_fit(levels, [4e9 + 0.6e9 * v - 0.8e9 * v * v for v in levels])
    assert fit["f0"] == pytest.approx(4e9)
    assert fit["k1"] == pytest.approx(0.6e9)
    assert fit["k2"] == pytest.approx(-0.8e9)


def test_quadratic_fit_refuses_two_points():
    with pytest.raises(MeasurementError):
        loop.quadratic_fit([-0.1, 0.1], [3.9e9, 4.1e9])


@pytest.mark.parametrize("place, expected", [(10.3, (10, 11)), (9.7, (10, 9)), (0.2, (0, 1)), (30.8, (31, 30))])
def test_pick_band_takes_the_neighbour_across_target(place, expected):
    top, bottom = 5.6e9, 2.4e9
    target = 1 / (1 / top + place / 31 * (1 / bottom - 1 / top))
    assert loop.pick_band(target, top, bottom) == expected


def test_pick_band_refuses_a_target_outside_the_bank():
    with pytest.raises(MeasurementError):
        loop.pick_band(6e9, 5.6e9, 2.4e9)


# TEN CYCLES

REFERENCE = 3e-9 + T_REF * np.arange(10)
CLOCK = np.arange(0.0, 42e-9, T_CLK) + 0.11e-9


def feedback_edges(offset=10e-12):
    """Feedback edges on the clock edge after each reference edge plus offset, as a divider gives them."""
    return np.array([CLOCK[np.searchsorted(CLOCK, edge + offset)] for edge in REFERENCE])


def test_cycle_errors_of_a_clean_run():
    assert loop.cycle_errors(REFERENCE, feedback_edges(), CLOCK, 16) == 0


def test_cycle_errors_count_a_missing_edge():
    assert loop.cycle_errors(REFERENCE, np.delete(feedback_edges(), 4), CLOCK, 16) >= 1


def test_cycle_errors_count_an_extra_edge():
    feedback = np.sort(np.append(feedback_edges(), REFERENCE[6] + T_REF / 2 - 0.3e-9))
    assert loop.cycle_errors(REFERENCE, feedback, CLOCK, 16) == 1


def test_cycle_errors_count_a_short_period():
    feedback = feedback_edges()
    feedback[5:] -= T_CLK
    assert loop.cycle_errors(REFERENCE, feedback, CLOCK, 16) == 1


def test_cycle_errors_count_a_wrong_ratio():
    assert loop.cycle_errors(REFERENCE, feedback_edges(), CLOCK, 8) == 9


def z_wave(slope, stop=40e-9):
    time = np.linspace(0.0, stop, 4001)
    return {"time": time, "v(xpll.z_p)": LEVEL + slope * time / 2, "v(xpll.z_n)": LEVEL - slope * time / 2}


def test_correction_is_the_late_change_less_the_early_change():
    late, early = z_wave(1e5), z_wave(-0.5e5)
    assert loop.correction(5e-9, 35e-9, late, early) == pytest.approx(1.5e5 * 30e-9)
    assert loop.correction(5e-9, 35e-9, early, late) == pytest.approx(-1.5e5 * 30e-9)


def test_correction_cancels_a_common_drift():
    late, early = z_wave(2e5), z_wave(1e5)
    assert loop.correction(5e-9, 35e-9, late, early) > 0
    assert loop.correction(5e-9, 35e-9, early, late) < 0


def cycle_wave(offset, stop, deviation=0.0, current=-5e-3, slope=0.0, step=2e-12):
    """A ten-cycle run: reference and feedback edges, a 4.0 GHz clock (phase-modulated at the reference rate
    by `deviation` rad), the integral control and the supply current."""
    time = np.append(np.arange(0.0, stop, step), stop)

    def pulses(edges):
        value = np.zeros_like(time)
        for edge in edges:
            value += VDD * ((time >= edge) & (time < edge + T_REF / 2))
        return value

    phase = 2 * np.pi * time / T_CLK + deviation * np.sin(2 * np.pi * time / T_REF)
    return {"time": time, "v(ref_in)": pulses(REFERENCE), "v(fb)": pulses(REFERENCE + offset),
            "v(clk0)": LEVEL * (1 + np.sin(phase)), "i(vdd)": np.full_like(time, current),
            "v(xpll.z_p)": LEVEL + slope * time / 2, "v(xpll.z_n)": LEVEL - slope * time / 2}


PHASE = {"fb": REFERENCE[0], "buffer": 15e-12}


def test_cycle_figures_of_a_loop_that_corrects():
    stop = loop.cycle_stop(PHASE)
    waves = {"late": cycle_wave(30e-12, stop, slope=1e5), "early": cycle_wave(-30e-12, stop, slope=-1e5)}
    figures = loop.cycle_figures(waves, PHASE)
    assert figures["cycle_errors"] == 0
    assert figures["correction_ok"] == 1
    assert figures["first_error_late_ps"] == pytest.approx(30, abs=0.5)
    assert figures["first_error_early_ps"] == pytest.approx(-30, abs=0.5)
    assert figures["power_mw"] == pytest.approx(VDD * 5, rel=1e-6)
    assert figures["cycle_f_error_mhz"] == pytest.approx(0, abs=0.5)


def test_cycle_figures_of_a_loop_that_does_not_correct():
    stop = loop.cycle_stop(PHASE)
    waves = {"late": cycle_wave(30e-12, stop, slope=-1e5), "early": cycle_wave(-30e-12, stop, slope=1e5)}
    assert loop.cycle_figures(waves, PHASE)["correction_ok"] == 0


@pytest.mark.parametrize("modulated", ["late", "early"])
def test_cycle_figures_take_the_worse_spur(modulated):
    stop = loop.cycle_stop(PHASE)
    deviation = 2 * 10 ** (-30 / 20)  # sidebands at -30 dBc
    waves = {name: cycle_wave(sign * 30e-12, stop, deviation if name == modulated else 0.0, slope=sign * 1e5)
             for name, sign in (("late", 1), ("early", -1))}
    assert loop.cycle_figures(waves, PHASE)["spur_dbc"] == pytest.approx(-30, abs=0.3)


@pytest.mark.parametrize("late, early", [(10e-12, -30e-12), (30e-12, -10e-12), (-30e-12, 30e-12)])
def test_cycle_figures_refuse_a_small_or_swapped_error(late, early):
    stop = loop.cycle_stop(PHASE)
    waves = {"late": cycle_wave(late, stop, slope=1e5), "early": cycle_wave(early, stop, slope=-1e5)}
    with pytest.raises(MeasurementError):
        loop.cycle_figures(waves, PHASE)


def test_cycle_figures_refuse_a_truncated_run():
    stop = loop.cycle_stop(PHASE)
    waves = {"late": cycle_wave(30e-12, stop - T_REF, slope=1e5), "early": cycle_wave(-30e-12, stop, slope=-1e5)}
    with pytest.raises(MeasurementError):
        loop.cycle_figures(waves, PHASE)


# SETTLING RUN

def line_wave(common, difference, stop=500e-9, step=0.1e-9):
    time = np.arange(0.0, stop + step / 2, step)
    ripple = np.sin(2 * np.pi * time / T_REF)
    return {"time": time, "v(vc_p)": LEVEL + common / 2 * ripple + difference / 4 * ripple,
            "v(vc_n)": LEVEL + common / 2 * ripple - difference / 4 * ripple}


def test_ripple_of_known_lines():
    common, difference = loop.ripple_mv(line_wave(0.05, 0.02))
    assert common == pytest.approx(50, rel=0.01)
    assert difference == pytest.approx(20, rel=0.01)


def test_ripple_refuses_a_truncated_run():
    with pytest.raises(MeasurementError):
        loop.ripple_mv(line_wave(0.05, 0.02, stop=450e-9))


def test_aligned_delay_places_the_reference_ahead():
    assert loop.aligned_delay({"fb": 3e-9, "buffer": 20e-12}, 0.5e-9) == pytest.approx(2.48e-9)
    assert loop.aligned_delay({"fb": 3e-9, "buffer": 20e-12}, -30e-12) == pytest.approx(3.01e-9)
    with pytest.raises(MeasurementError):
        loop.aligned_delay({"fb": 0.4e-9, "buffer": 20e-12}, 0.5e-9)


CENTRES = {code: 1 / (1 / 5.6e9 + code * 6.8e-12) for code in range(32)}


@pytest.mark.parametrize("measured, expected", [((0, 31, 9, 10), 11), ((0, 31, 10, 11), None), ((0, 31, 11, 12), 10),
                                                ((0, 31, 12, 13), 11)])
def test_next_band_steps_toward_target(measured, expected):
    assert CENTRES[10] > 4e9 > CENTRES[11]
    assert loop.next_band({code: CENTRES[code] for code in measured}, 4e9) == expected


def test_next_band_stops_at_the_bank_ends():
    assert loop.next_band({0: 5.6e9, 31: 2.4e9}, 6e9) is None
    assert loop.next_band({0: 5.6e9, 31: 2.4e9}, 2e9) is None


# PUMP COMPLIANCE

@pytest.mark.parametrize("knee", [0.05, 0.102, 0.2])
def test_knee_recovers_the_law(knee):
    share = np.tanh(0.15 / knee) / np.tanh(0.35 / knee)
    assert loop.knee(share, 0.15, 0.35) == pytest.approx(knee, rel=1e-6)


@pytest.mark.parametrize("share", [1.0, 1.2, 0.0, -0.5, np.nan])
def test_knee_refuses_a_share_without_a_knee(share):
    with pytest.raises(MeasurementError):
        loop.knee(share, 0.15, 0.35)


# SETTLING OFFSETS

def edge_wave(offsets, stop):
    """ref_in and fb pulse trains, fb offset from each reference edge by the given amounts."""
    time = np.append(np.arange(0.0, stop, 2e-12), stop)
    references = 2e-9 + T_REF * np.arange(len(offsets))

    def pulses(edges):
        value = np.zeros_like(time)
        for edge in edges:
            value += VDD * ((time >= edge) & (time < edge + T_REF / 2))
        return value

    return {"time": time, "v(ref_in)": pulses(references), "v(fb)": pulses(references + np.asarray(offsets))}


def test_cycle_offsets_up_to_the_run_end():
    offsets = [400e-12, 200e-12, -50e-12, 10e-12, 0.0]
    references, found = loop.cycle_offsets(edge_wave(offsets, 22e-9), 2e-9, run_end=20e-9)
    assert references.size == 4
    assert found == pytest.approx(offsets[:4], abs=0.05e-12)


def test_cycle_offsets_by_count():
    offsets = [400e-12, 200e-12, -50e-12, 10e-12, 0.0]
    _, found = loop.cycle_offsets(edge_wave(offsets, 22e-9), 2e-9, count=5)
    assert found == pytest.approx(offsets, abs=0.05e-12)
    with pytest.raises(MeasurementError):
        loop.cycle_offsets(edge_wave(offsets, 22e-9), 2e-9, count=6)


# CONTINUED RUNS

def state_wave():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    return {"time": time, "v(a)": np.array([0.0, 0.1, 0.2, 0.3]), "v(b)": np.array([0.7, 0.6, 0.5, 0.4]),
            "v(n.x#d)": np.zeros(4), "i(vdd)": np.ones(4)}


def test_node_state_takes_the_last_point_at_or_before_the_time():
    found = loop.node_state(state_wave(), 2.5e-9)
    assert found["start"] == pytest.approx(2e-9)
    assert found["state"] == pytest.approx({"a": 0.2, "b": 0.5})
    assert loop.node_state(state_wave(), 1e-9)["state"]["a"] == pytest.approx(0.1)


def test_node_state_refuses_a_time_before_the_run_or_a_garbled_state():
    with pytest.raises(MeasurementError):
        loop.node_state(state_wave(), -1e-9)
    garbled = state_wave()
    garbled["v(b)"][2] = np.nan
    with pytest.raises(MeasurementError):
        loop.node_state(garbled, 2.5e-9)


# STATE HAND-OFF

def test_carried_accepts_a_state_with_the_regulator():
    held = ".ic v(xpll.vr)=0.49 v(xpll.xreg.pg)=0.12\n.ic v(xpll.xreg.vs)=0.3 v(xpll.xosc.ph0)=0.1\n"
    loop.carried(held)


@pytest.mark.parametrize("node", loop.REGULATOR_STATE)
def test_carried_refuses_a_state_without_a_regulator_node(node):
    nodes = [name for name in loop.REGULATOR_STATE if name != node] + ["xpll.xosc.ph0"]
    with pytest.raises(MeasurementError):
        loop.carried(".ic " + " ".join(f"v({name})=0.3" for name in nodes) + "\n")


def test_pll_node_places_the_snapshot_in_the_pll():
    assert loop.pll_node("vr") == "xpll.vr"
    assert loop.pll_node("xreg.vs") == "xpll.xreg.vs"
    assert loop.pll_node("xring.tune_p") == "xpll.xosc.xring.tune_p"
    assert loop.pll_node("ph3") == "xpll.xosc.ph3"


# RING SUPPLY AND SLOW PATH

def test_supply_law_recovers_the_ring_figures():
    levels = np.array([0.49, 0.50, 0.51])
    offsets = levels - 0.50
    frequencies = 4e9 * (1 + 3.5 * offsets - 4.0 * offsets ** 2)
    currents = 3.3e-3 + offsets / 46.0
    law = loop.supply_law(levels, frequencies, currents)
    assert law["vr0"] == pytest.approx(0.50)
    assert law["kvr1"] == pytest.approx(3.5, rel=1e-6)
    assert law["kvr2"] == pytest.approx(-4.0, rel=1e-4)
    assert law["dfdvr"] == pytest.approx(3.5 * 4e9, rel=1e-6)
    assert law["iload"] == pytest.approx(3.3e-3, rel=1e-9)
    assert law["rload"] == pytest.approx(46.0, rel=1e-6)
    assert law["f"] == pytest.approx(4e9, rel=1e-9)


@pytest.mark.parametrize("levels, currents", [
    ([0.49, 0.50, 0.52], [3.1e-3, 3.3e-3, 3.5e-3]),  # not equally spaced
    ([0.49, 0.50, 0.51], [3.5e-3, 3.3e-3, 3.1e-3]),  # current falls with vr
    ([0.49, 0.51], [3.1e-3, 3.5e-3]),  # two levels
])
def test_supply_law_refuses(levels, currents):
    with pytest.raises(MeasurementError):
        loop.supply_law(levels, [4e9 + 1e7 * index for index in range(len(levels))], currents)


def test_slow_probe_keeps_away_from_the_centre():
    assert loop.slow_probe(0.035) == pytest.approx(0.035)
    assert loop.slow_probe(-0.035) == pytest.approx(-0.035)
    assert loop.slow_probe(0.002) == pytest.approx(0.01)
    assert loop.slow_probe(-0.002) == pytest.approx(-0.01)
    assert loop.slow_probe(0.0) == pytest.approx(0.01)


@pytest.mark.parametrize("level", [0.035, -0.035])
def test_slow_law_recovers_zsat_and_the_secant(level):
    rate, zsat = 6e4, 0.05
    centre, probe = {"rate": rate}, {"rate": rate / np.cosh(level / zsat) ** 2}
    law = loop.slow_law(centre, probe, level, level)
    assert law["zsat"] == pytest.approx(zsat, rel=1e-9)
    assert law["secant"] == pytest.approx(rate * zsat * np.tanh(level / zsat) / level, rel=1e-9)
    assert loop.slow_law(centre, probe, level, 0.0)["secant"] == pytest.approx(rate)


def test_slow_law_refuses_a_gain_that_does_not_fall_off_centre():
    with pytest.raises(MeasurementError):
        loop.slow_law({"rate": 6e4}, {"rate": 6.1e4}, 0.02, 0.02)


def test_regulator_fit_takes_the_corner_temperature_and_the_leak():
    fitted = loop.regulator_fit({"vr0": 0.4956}, {"rate": 5.6e4, "leak_hz": 1.3e3, "pole_hz": 6.5e6},
                                {"zsat": 0.05, "secant": 5e4}, -40.0)
    assert fitted == pytest.approx({"vr0": 0.4956, "t0": -40.0, "rate": 5.6e4, "zsat": 0.05,
                                    "tkeep": 1 / (2 * np.pi * 1.3e3), "pole": 6.5e6})


def test_regulator_state_takes_vr_the_pass_gate_and_the_slow_node():
    snapshot = {"vr": 0.49, "xreg.pg": 0.44, "xreg.vs": 0.36, "xreg.vref": 0.37, "xring.tune_p": 0.3}
    assert loop.regulator_state(snapshot) == {"vr": 0.49, "xreg.pg": 0.44, "xreg.vs": 0.36}
    with pytest.raises(MeasurementError):
        loop.regulator_state({"vr": 0.49, "xreg.pg": 0.44})


def test_supply_shift_of_a_ramp():
    time = np.linspace(0, 500e-9, 5001)
    wave = {"time": time, "v(vr)": 0.5 + 2e3 * time}
    assert loop.supply_shift_mv(wave, 8e-9) == pytest.approx(2e3 * 492e-9 * 1e3)


def test_tracking_drivers_hold_track_en_high():
    lines = loop.drivers(6, inputs=("track_en",), running=True, tracking=True)
    assert f"Vlevel_track_en track_en_src 0 dc {spice.vdd()}" in lines
    assert "Vlevel_track_en track_en_src 0 dc 0.0" in loop.drivers(6, inputs=("track_en",), running=True)
