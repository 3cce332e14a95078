import numpy as np
import pytest

from mustel import measure, spice
from mustel.benches import behavioural

LEVELS = {"low": -0.1, "mid": 0.0, "high": 0.1}  # vc_p - vc_n, V
LINE = 15e-12  # pump test load on each line
KNEE_LINE = 0.15  # V, where the transistor pump keeps 0.90 of Icp at tt
UP_START = 1e-9
STOP = 6e-9
FB_DELAY = 40e-12
SHIFT = 0.02
Q1, Q2 = 0.03, 0.0004  # code law of the code test
POLE_F0, POLE_K1, POLE_STEP, POLE_HZ = 3e9, 4e9, 0.25, 200e6
POLE_START = 1e-9
POLE_WINDOW = (1.5e-9, 3.5e-9)


def deck(paths):
    vdd = spice.vdd("tt")
    vcm = vdd / 2
    fit = " ".join(f"{key}={value:.6g}" for key, value in behavioural.FIT.items())
    lines = ["Behavioural oscillator and pump alone", f".param vdd={vdd}", ".model osc oscillator",
             ".model pump pump"]

    # OSCILLATOR AT THREE CONTROL LEVELS
    # Band code 0 with the fit's band at code 10 and a flat code law, enabled, no shift.
    lines += [f"Vhigh high 0 {vdd}", "Vlow low 0 0"]
    for name, level in LEVELS.items():
        lines += [f"Vp_{name} p_{name} 0 {vcm + level / 2}", f"Vn_{name} n_{name} 0 {vcm - level / 2}",
                  f"Nosc_{name} p_{name} n_{name} low low low low low high low low low low {name}0 {name}90 {name}180 {name}270 "
                  f"{name}_fb 0 osc {fit} vdd={vdd} delay={FB_DELAY}"]

    # CODE LAW, SHIFT AND ENABLE
    # Band 31 (all bits high) against code0 = 10; a 2 % shift; an oscillator held off.
    lines += [f"Vshift shift 0 {SHIFT}",
              f"Nosc_code p_mid n_mid high high high high high high low low low low code0 code90 code180 code270 code_fb 0 osc "
              f"{fit} vdd={vdd} q1={Q1} q2={Q2}",
              f"Nosc_shift p_mid n_mid low low low low low high shift low low low shift0 shift90 shift180 shift270 shift_fb 0 "
              f"osc {fit} vdd={vdd}",
              f"Nosc_off p_mid n_mid low low low low low low low low low low off0 off90 off180 off270 off_fb 0 osc {fit} "
              f"vdd={vdd}"]

    # FOLLOWER POLE
    # vc_p - vc_n steps from 0 to POLE_STEP at POLE_START into a steep linear law.
    lines += [f"Vpole_p pole_p 0 pwl(0 {vcm} {POLE_START} {vcm} {POLE_START + 1e-12} {vcm + POLE_STEP / 2})",
              f"Vpole_n pole_n 0 pwl(0 {vcm} {POLE_START} {vcm} {POLE_START + 1e-12} {vcm - POLE_STEP / 2})",
              f"Nosc_pole pole_p pole_n low low low low low high low low low low pole0 pole90 pole180 pole270 pole_fb 0 osc "
              f"f0={POLE_F0} k1={POLE_K1} k2=0 pole={POLE_HZ} vdd={vdd}"]

    # PUMP WITH UP HELD HIGH
    lines += [f"Vup up 0 pwl(0 0 {UP_START} 0 {UP_START + 20e-12} {vdd})", "Vdn dn 0 0", f"Ven en 0 {vdd}",
              "Vpreset preset 0 0", f"Npump up dn en preset line_p line_n 0 pump icp=298u vdd={vdd}",
              f"Cline_p line_p 0 {LINE}", f"Cline_n line_n 0 {LINE}"]

    # PUMP INTO HELD LINES
    lines += [f"Vknee_n knee_n 0 {KNEE_LINE}", f"Vknee_p knee_p 0 {vcm}",
              f"Npump_knee up dn en preset knee_p knee_n 0 pump icp=298u vdd={vdd} gcm=0"]

    lines += [f".ic v(line_p)={vcm} v(line_n)={vcm}", ".options method=trap", ".control"]
    lines += [f"pre_osdi {path}" for path in paths]
    lines += [f"tran 1p {STOP} 0 2p", "set filetype=binary", "write alone.raw all",
              "echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient(lines, folder, name, first, stop, step, save):
    """Run lines as a transient from first to stop with a largest step, and return the saved waveforms."""
    lines = lines + [f"pre_osdi {path}" for path in behavioural.compile_models(folder / "osdi")]
    lines += [f"tran {first} {stop} 0 {step}", "set filetype=binary", f"write {name}.raw {save}",
              "echo mustel: run complete", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, name)
    return spice.read_raw(folder / f"{name}.raw")


@pytest.fixture(scope="module")
def wave(tmp_path_factory):
    folder = tmp_path_factory.mktemp("behavioural")
    spice.run(deck(behavioural.compile_models(folder / "osdi")), folder, "alone")
    return spice.read_raw(folder / "alone.raw")


def clock_hz(wave, name):
    clocks = [wave[f"v({name}{angle})"] for angle in (0, 90, 180, 270)]
    return measure.clock_frequency(wave["time"], clocks, spice.vdd("tt") / 2, start=0.5e-9)


# OSCILLATOR

def test_centre_frequency_is_f0(wave):
    assert clock_hz(wave, "mid") == pytest.approx(behavioural.FIT["f0"], rel=5e-3)


def test_frequency_rises_with_control(wave):
    fit = behavioural.FIT
    for name, level in LEVELS.items():
        expected = fit["f0"] + fit["k1"] * level + fit["k2"] * level ** 2
        assert clock_hz(wave, name) == pytest.approx(expected, rel=5e-3)
    assert clock_hz(wave, "high") > clock_hz(wave, "mid") > clock_hz(wave, "low")


def test_clocks_in_quadrature(wave):
    phases = [wave[f"v(mid{angle})"] for angle in (0, 90, 180, 270)]
    spacing = measure.phase_spacing(wave["time"], phases, spice.vdd("tt") / 2, start=0.5e-9)
    assert spacing == pytest.approx([90, 90, 90, 90], abs=0.5)


def test_clocks_swing_rail_to_rail(wave):
    late = wave["time"] > 0.5e-9
    assert wave["v(mid0)"][late].max() == pytest.approx(spice.vdd("tt"), abs=5e-3)
    assert wave["v(mid0)"][late].min() == pytest.approx(0, abs=5e-3)


def test_fb_divides_by_16_after_its_delay(wave):
    level = spice.vdd("tt") / 2
    fb = measure.crossings(wave["time"], wave["v(mid_fb)"], level, "rise")
    clk0 = measure.crossings(wave["time"], wave["v(mid0)"], level, "rise")
    assert fb.size >= 2
    assert np.diff(fb).mean() == pytest.approx(16 / behavioural.FIT["f0"], rel=5e-3)
    assert fb[0] - clk0[7] == pytest.approx(FB_DELAY, abs=3e-12)


def test_code_law_and_shift(wave):
    f0 = behavioural.FIT["f0"]
    code0 = 10
    expected = f0 * (1 + Q1 * code0 + Q2 * code0 ** 2) / (1 + Q1 * 31 + Q2 * 31 ** 2)
    assert clock_hz(wave, "code") == pytest.approx(expected, rel=5e-3)
    assert clock_hz(wave, "shift") == pytest.approx(f0 * (1 + SHIFT), rel=2e-3)


def test_disabled_oscillator_has_no_edges(wave):
    level = spice.vdd("tt") / 2
    assert measure.crossings(wave["time"], wave["v(off0)"], level, "rise").size == 0


def test_follower_pole_lags_the_control(wave):
    tau = 1 / (2 * np.pi * POLE_HZ)
    start, stop = POLE_WINDOW
    # Mean frequency over the window for a first-order lag of the step
    lag = tau * (np.exp(-(start - POLE_START) / tau) - np.exp(-(stop - POLE_START) / tau)) / (stop - start)
    expected = POLE_F0 + POLE_K1 * POLE_STEP * (1 - lag)
    level = spice.vdd("tt") / 2
    edges = measure.crossings(wave["time"], wave["v(pole0)"], level, "rise")
    inside = edges[(edges >= start) & (edges <= stop)]
    measured = (inside.size - 1) / (inside[-1] - inside[0])
    assert measured == pytest.approx(expected, rel=0.01)
    assert measured < POLE_F0 + POLE_K1 * POLE_STEP * 0.9


# PUMP

def test_up_raises_control_voltage_at_icp(wave):
    time = wave["time"]
    difference = wave["v(line_p)"] - wave["v(line_n)"]
    before = time < UP_START
    assert np.abs(difference[before]).max() < 1e-6
    after = time > UP_START + 0.2e-9
    rate = np.polyfit(time[after], difference[after], 1)[0]
    assert rate == pytest.approx(298e-6 / LINE, rel=0.01)


def test_pump_current_falls_near_vss(wave):
    after = wave["time"] > UP_START + 0.2e-9
    sunk = -wave["i(vknee_n)"][after]
    assert sunk == pytest.approx(0.90 * 298e-6, rel=0.01)



# STEP BOUND AT THE FB EDGES

BOUND_STOP = 8e-9
EDGE_STEP = 1e-12


@pytest.fixture(scope="module")
def bounded(tmp_path_factory):
    """A 2 GHz oscillator dividing by 4, its fb edges bounded to EDGE_STEP, under a 100 ps maximum step."""
    folder = tmp_path_factory.mktemp("bound")
    vdd = spice.vdd("tt")
    lines = ["Oscillator step bound", f".param vdd={vdd}", ".model osc oscillator", f"Vhigh high 0 {vdd}",
             "Vlow low 0 0", f"Vmid mid 0 {vdd / 2}",
             "Nosc mid mid low low low low low high low low low low c0 c90 c180 c270 fb 0 osc f0=2e9 k1=0 k2=0 code0=0 "
             f"ndiv=4 vdd={vdd} edge_step={EDGE_STEP}",
             ".options method=trap", ".control"]
    return transient(lines, folder, "bound", "1p", BOUND_STOP, "100p", "v(fb)")


def test_oscillator_bounds_the_step_at_its_fb_edges_only(bounded):
    time = bounded["time"]
    level = spice.vdd("tt") / 2
    edges = np.concatenate([measure.crossings(time, bounded["v(fb)"], level, kind) for kind in ("rise", "fall")])
    assert edges.size >= 8
    steps = np.diff(time)
    distance = np.min(np.abs(time[:-1, None] - edges[None, :]), axis=1)
    near = distance < 20e-12
    assert np.count_nonzero(distance < 2e-12) >= 2 * edges.size
    assert np.all(steps[near] <= 1.05 * np.maximum(EDGE_STEP, distance[near] / 2))
    assert steps[~near].max() > 20 * EDGE_STEP


# STEP GUARD

GUARD_FIRST, GUARD_SPACING, GUARD_STEP = 0.3e-9, 1e-9, 1e-12
GUARD_BEFORE, GUARD_AFTER, GUARD_MAX = 50e-12, 100e-12, 20e-12


def guard_points(folder, guarded):
    lines = ["Step guard alone", "Vin in 0 sin(0 1 0.3g)", "Rin in 0 1k"]
    if guarded:
        lines += [".model guard step_guard",
                  f"Nguard 0 guard first={GUARD_FIRST} spacing={GUARD_SPACING} step={GUARD_STEP} "
                  f"before={GUARD_BEFORE} after={GUARD_AFTER}"]
    lines += [".options method=trap", ".control"]
    return transient(lines, folder, "guard", "1p", 3e-9, GUARD_MAX, "v(in)")["time"]


def guard_windows(time):
    """Steps of a run and whether each lies in a guard window."""
    steps, middle = np.diff(time), (time[1:] + time[:-1]) / 2
    since = np.mod(middle - GUARD_FIRST, GUARD_SPACING)
    inside = (middle > GUARD_FIRST - GUARD_BEFORE) & ((since < GUARD_AFTER) | (since > GUARD_SPACING - GUARD_BEFORE))
    return steps, inside


def test_step_guard_bounds_the_step_around_each_edge_only(tmp_path):
    steps, inside = guard_windows(guard_points(tmp_path / "on", True))
    assert np.count_nonzero(inside) > 3 * 100
    assert steps[inside].max() <= GUARD_STEP * 1.01
    assert steps[~inside].max() > 10 * GUARD_STEP


def test_step_guard_absent_leaves_the_maximum_step(tmp_path):
    steps, inside = guard_windows(guard_points(tmp_path / "off", False))
    assert np.median(steps[inside]) > 10 * GUARD_STEP


# RING SUPPLY AND DIVIDE RATIO

SUPPLY_F0, VR0, VR_STEP = 4e9, 0.5, 0.02
KVR1, KVR2, ILOAD, RLOAD = 2.0, 10.0, 2e-3, 50.0
SELECT_STOP, SELECT_CHANGE = 24e-9, 12.2e-9
RATIOS = {12: (0, 0), 14: (1, 0), 16: (0, 1)}  # sel0, sel1 as in div678


@pytest.fixture(scope="module")
def supplied(tmp_path_factory):
    """Oscillators at 4 GHz on a vr 20 mV above vr0, one disabled, and divided clocks at each ratio and one
    that changes from 16 to 12 mid-run."""
    folder = tmp_path_factory.mktemp("supply")
    vdd = spice.vdd("tt")
    base = f"f0={SUPPLY_F0} k1=0 k2=0 code0=0 vdd={vdd}"
    law = f"vr0={VR0} kvr1={KVR1} kvr2={KVR2} iload={ILOAD} rload={RLOAD}"
    lines = ["Oscillator supply and select", f".param vdd={vdd}", ".model osc oscillator", f"Vhigh high 0 {vdd}",
             "Vlow low 0 0", f"Vmid mid 0 {vdd / 2}", f"Vvr vr 0 {VR0 + VR_STEP}", f"Vvr_off vr_off 0 {VR0 + VR_STEP}",
             f"Nosc_vr mid mid low low low low low high low vr low low vr0 vr90 vr180 vr270 vr_fb 0 osc {base} {law}",
             f"Nosc_vr_off mid mid low low low low low low low vr_off low low a0 a90 a180 a270 a_fb 0 osc {base} {law}"]
    for ratio, (sel0, sel1) in RATIOS.items():
        bits = " ".join("high" if bit else "low" for bit in (sel0, sel1))
        lines.append(f"Nosc_n{ratio} mid mid low low low low low high low low {bits} n{ratio}_0 n{ratio}_90 n{ratio}_180 "
                     f"n{ratio}_270 n{ratio}_fb 0 osc {base} select=1 ndiv=16")
    lines += [f"Vsel1 sel1 0 pwl(0 {vdd} {SELECT_CHANGE} {vdd} {SELECT_CHANGE + 20e-12} 0)",
              "Nosc_change mid mid low low low low low high low low low sel1 c0 c90 c180 c270 change_fb 0 osc "
              f"{base} select=1 ndiv=16",
              ".options method=trap", ".control"]
    return transient(lines, folder, "supply", "1p", SELECT_STOP, "2p", "all")


def fb_edges(wave, name):
    return measure.crossings(wave["time"], wave[f"v({name}_fb)"], spice.vdd("tt") / 2, "rise")


def test_frequency_follows_the_supply_law(supplied):
    expected = SUPPLY_F0 * (1 + KVR1 * VR_STEP + KVR2 * VR_STEP ** 2)
    assert clock_hz(supplied, "vr") == pytest.approx(expected, rel=2e-3)


def test_enabled_oscillator_draws_its_load_line(supplied):
    late = supplied["time"] > 1e-9
    drawn = -supplied["i(vvr)"][late]
    assert drawn == pytest.approx(ILOAD + VR_STEP / RLOAD, rel=1e-6)
    assert np.abs(supplied["i(vvr_off)"][late]).max() < 1e-9


@pytest.mark.parametrize("ratio", sorted(RATIOS))
def test_select_sets_the_fb_period(supplied, ratio):
    edges = fb_edges(supplied, f"n{ratio}")
    assert edges.size >= 4
    assert np.diff(edges) == pytest.approx(ratio / SUPPLY_F0, rel=1e-3)


def test_select_change_keeps_the_fb_phase(supplied):
    edges = fb_edges(supplied, "change")
    before, after = edges[edges < SELECT_CHANGE], edges[edges > SELECT_CHANGE]
    assert np.diff(before) == pytest.approx(16 / SUPPLY_F0, rel=1e-3)
    assert np.diff(after) == pytest.approx(12 / SUPPLY_F0, rel=1e-3)
    # The share of a cycle done at 16 before the change is finished at 12 after it.
    done = (SELECT_CHANGE - before[-1]) / (16 / SUPPLY_F0)
    assert after[0] - SELECT_CHANGE == pytest.approx((1 - done) * 12 / SUPPLY_F0, abs=10e-12)


# REGULATOR

REG_VR0, REG_RATE, ZSAT, TOP, BOTTOM, SOFT = 0.5, 2e6, 0.07, 17e-3, 34e-3, 1e-3
REG_STOP, PRESET_AT, HOLD_AT = 2e-6, 1e-6, 0.1e-6
BIAS_AT = 0.2e-6  # bias enable of the charge case
DEAD, CHARGE = 0.49e-6, 0.32e-6  # the model's default reference charge
REG_POLE = 6.8e6
TRACK_Z = 5e-3  # z_p - z_n of the rate cases, V
END_Z = 50e-3  # drives the slow node to an end within 0.4 us
TEMP_STEP = 50


@pytest.fixture(scope="module")
def regulated(tmp_path_factory):
    """Regulators tracking +-5 mV, driven to each end, preset after reaching the top, held after 0.1 us,
    at t0 + 50 C, disabled, with the bias enabled at BIAS_AT, and with the bias never enabled."""
    folder = tmp_path_factory.mktemp("regulator")
    vdd = spice.vdd("tt")
    model = f"mustel_regulator vdd={vdd} vr0={REG_VR0} t0=25 rate={REG_RATE} zsat={ZSAT} top={TOP} bottom={BOTTOM} soft={SOFT}"
    pulse = lambda at, first, then: f"pwl(0 {first} {at} {first} {at + 1e-9} {then})"
    lines = ["Behavioural regulator", f".param vdd={vdd}", ".model mustel_regulator regulator",
             f"Vhigh high 0 {vdd}", "Vlow low 0 0", "Vroom room 0 25", f"Vhot hot 0 {25 + TEMP_STEP}",
             f"Vmid mid 0 {vdd / 2}", f"Vpreset preset 0 {pulse(PRESET_AT, 0, vdd)}",
             f"Vhold hold 0 {pulse(HOLD_AT, vdd, 0)}", f"Vbias bias 0 {pulse(BIAS_AT, 0, vdd)}"]
    for name, z in (("up", TRACK_Z), ("down", -TRACK_Z), ("top", END_Z), ("bottom", -END_Z), ("end", END_Z),
                    ("held", END_Z), ("hot", 0), ("off", 0), ("charge", 0), ("unbiased", 0)):
        lines.append(f"Vz_{name} z_{name} 0 {vdd / 2 + z}")
    # en, bias_en, osc_start, preset, track_en. A bias enable high at the operating point starts warm.
    cases = {"up": "high high low low high", "down": "high high low low high", "top": "high high low low high",
             "bottom": "high high low low high", "end": "high high low preset high", "held": "high high low low hold",
             "hot": "high high low low high", "off": "low high low low high", "charge": "high bias low low high",
             "unbiased": "high low low low high"}
    for name, controls in cases.items():
        temp = "hot" if name == "hot" else "room"
        lines.append(f"Nreg_{name} {controls} z_{name} mid {temp} vr_{name} high_{name} low_{name} 0 {model}")
    lines += [".options method=trap", ".control"]
    return transient(lines, folder, "regulator", "1n", REG_STOP, "2n", "all")


def vr_at(wave, name, time):
    return float(np.interp(time, wave["time"], wave[f"v(vr_{name})"]))


@pytest.mark.parametrize("name, sign", [("up", 1), ("down", -1)])
def test_regulator_tracks_with_sign_and_rate(regulated, name, sign):
    slope = (vr_at(regulated, name, 0.6e-6) - vr_at(regulated, name, 0.2e-6)) / 0.4e-6
    assert slope == pytest.approx(sign * REG_RATE * ZSAT * np.tanh(TRACK_Z / ZSAT), rel=0.01)
    assert vr_at(regulated, name, 1e-9) == pytest.approx(REG_VR0, abs=1e-4)


@pytest.mark.parametrize("name, end, flag, other", [("top", TOP, "high", "low"), ("bottom", -BOTTOM, "low", "high")])
def test_regulator_stops_at_the_range_ends_with_its_flag(regulated, name, end, flag, other):
    vdd = spice.vdd("tt")
    # The end is soft: under full drive the node creeps on by a few times `soft` (1 mV) beyond it.
    for time in (1.0e-6, REG_STOP):
        beyond = (vr_at(regulated, name, time) - REG_VR0 - end) * np.sign(end)
        assert 0 <= beyond < 4 * SOFT
    last = regulated["time"] > 1.0e-6
    assert regulated[f"v({flag}_{name})"][last].min() > 0.95 * vdd
    assert regulated[f"v({other}_{name})"][last].max() < 0.05 * vdd
    start = regulated["time"] < 10e-9
    assert regulated[f"v({flag}_{name})"][start].max() < 0.05 * vdd


def test_regulator_re_centres_while_preset(regulated):
    assert vr_at(regulated, "end", PRESET_AT) - REG_VR0 > TOP
    assert abs(vr_at(regulated, "end", PRESET_AT + 0.2e-6) - REG_VR0) < 1.5e-3


def test_regulator_holds_while_track_en_is_low(regulated):
    held = vr_at(regulated, "held", HOLD_AT + 0.2e-6)
    assert held - REG_VR0 > 5e-3
    assert vr_at(regulated, "held", REG_STOP) == pytest.approx(held, abs=0.1e-3)


def test_regulator_temperature_and_enable(regulated):
    assert vr_at(regulated, "hot", REG_STOP) - REG_VR0 == pytest.approx(0.23e-3 * TEMP_STEP, rel=1e-3)
    assert abs(vr_at(regulated, "off", REG_STOP)) < 1e-6


def test_regulator_reference_charges_after_the_bias_enable(regulated):
    # The reference's 1 - exp(-t / CHARGE) behind vr's own pole.
    pole = 1 / (2 * np.pi * REG_POLE)
    lagged = lambda t: 1 - (CHARGE * np.exp(-t / CHARGE) - pole * np.exp(-t / pole)) / (CHARGE - pole)
    assert abs(vr_at(regulated, "charge", 1e-9)) < 1e-6
    assert abs(vr_at(regulated, "charge", BIAS_AT + 0.95 * DEAD)) < 1e-6
    for after in (0.5 * CHARGE, CHARGE, 3 * CHARGE, REG_STOP - BIAS_AT - DEAD):
        expected = REG_VR0 * lagged(after)
        assert vr_at(regulated, "charge", BIAS_AT + DEAD + after) == pytest.approx(expected, rel=0.01)


def test_regulator_reference_stays_empty_without_the_bias(regulated):
    assert abs(vr_at(regulated, "unbiased", REG_STOP)) < 1e-6
