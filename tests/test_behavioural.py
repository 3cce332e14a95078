import numpy as np
import pytest

from mustel import measure, spice
from mustel.benches import behavioural

LEVELS = {"low": -0.1, "mid": 0.0, "high": 0.1}  # vc_p - vc_n, V
LINE = 15e-12  # pump test load on each line
KNEE_LINE = 0.15  # V, where the transistor pump keeps 0.90 of Icp at tt
UP_START = 1e-9
STOP = 3e-9


def deck(paths):
    vdd = spice.vdd("tt")
    vcm = vdd / 2
    fit = " ".join(f"{key}={value:.6g}" for key, value in behavioural.FIT.items())
    lines = ["Behavioural oscillator and pump alone", f".param vdd={vdd}", ".model osc oscillator",
             ".model pump pump"]

    # OSCILLATOR AT THREE CONTROL LEVELS
    for name, level in LEVELS.items():
        lines += [f"Vp_{name} p_{name} 0 {vcm + level / 2}", f"Vn_{name} n_{name} 0 {vcm - level / 2}",
                  f"Nosc_{name} p_{name} n_{name} {name}0 {name}90 {name}180 {name}270 0 osc {fit} vdd={vdd}"]

    # PUMP WITH UP HELD HIGH
    lines += [f"Vup up 0 pwl(0 0 {UP_START} 0 {UP_START + 20e-12} {vdd})", "Vdn dn 0 0", f"Ven en 0 {vdd}",
              "Vpreset preset 0 0", f"Npump up dn en preset line_p line_n 0 pump icp=298u vdd={vdd}",
              f"Cline_p line_p 0 {LINE}", f"Cline_n line_n 0 {LINE}"]

    # PUMP INTO HELD LINES
    lines += [f"Vknee_n knee_n 0 {KNEE_LINE}", f"Vknee_p knee_p 0 {vcm}",
              f"Npump_knee up dn en preset knee_p knee_n 0 pump icp=298u vdd={vdd} gcm=0"]

    lines += [f".ic v(line_p)={vcm} v(line_n)={vcm}", ".options method=trap", ".control"]
    lines += [f"pre_osdi {path}" for path in paths]
    lines += [f"tran 1p {STOP} 0 1p", "set filetype=binary", "write alone.raw all",
              "echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
