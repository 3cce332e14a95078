import numpy as np
import pytest

from mustel import measure, spice
from mustel.benches import oscillator as osc
from mustel.benches import ring

LEVELS = np.linspace(-0.25, 0.25, 5)


# TUNING LINEARITY

def test_linear_curve_has_ratio_one():
    assert osc.linearity(LEVELS, 4e9 + 0.6e9 * LEVELS) == pytest.approx(1.0, abs=1e-9)


def test_known_ratio_of_a_quadratic_curve():
    # f = f0 + k v + c v^2 gives Kvco = k + 2 c v, so over +-0.2 V the ratio is (k + 0.4 c) / (k - 0.4 c).
    k, c = 0.6e9, 0.5e9
    frequencies = 4e9 + k * LEVELS + c * LEVELS**2
    assert osc.linearity(LEVELS, frequencies) == pytest.approx((k + 0.4 * c) / (k - 0.4 * c), rel=1e-9)


def test_ratio_is_the_same_for_a_mirrored_curve():
    k, c = 0.6e9, 0.5e9
    rising = 4e9 + k * LEVELS + c * LEVELS**2
    falling = 4e9 + k * LEVELS - c * LEVELS**2
    assert osc.linearity(LEVELS, rising) == pytest.approx(osc.linearity(LEVELS, falling), rel=1e-9)


def test_ratio_over_the_reach_only():
    # Kvco of a cubic is k + 3 d v^2: flat to 1.12 over +-0.2 V although it is 1.19 over +-0.25 V.
    k, d = 0.6e9, 1.0e9
    frequencies = 4e9 + k * LEVELS + d * LEVELS**3
    assert osc.linearity(LEVELS, frequencies) == pytest.approx((k + 3 * d * 0.04) / k, rel=1e-9)
    assert osc.linearity(LEVELS, frequencies, reach=0.25) == pytest.approx((k + 3 * d * 0.0625) / k, rel=1e-9)


@pytest.mark.parametrize("levels, frequencies", [
    (LEVELS[:4], 4e9 + 0.6e9 * LEVELS[:4]),  # too few for a fit with a residual
    (LEVELS * 0.5, 4e9 + 0.6e9 * LEVELS),  # does not span the reach
    (LEVELS[::-1], 4e9 + 0.6e9 * LEVELS),  # levels fall
    (LEVELS, 4e9 - 0.6e9 * LEVELS),  # gain of the wrong sign
    (LEVELS, np.array([4e9, 4.1e9, np.nan, 4.2e9, 4.3e9])),
])
def test_linearity_refuses_bad_input(levels, frequencies):
    with pytest.raises(measure.MeasurementError):
        osc.linearity(levels, frequencies)


# FOLLOWER SATURATION

def test_margin_recovers_vdsat():
    vdsat, exponent = 0.08, 4.0
    for vds in (0.05, 0.08, 0.2):
        vdseff = vds / (1 + (vds / vdsat) ** exponent) ** (1 / exponent)
        assert osc.saturation_margin(vds, vdseff, exponent) == pytest.approx(vds - vdsat, abs=1e-9)


def test_margin_sign():
    exponent = 2.491
    def vdseff(vds, vdsat):
        return vds / (1 + (vds / vdsat) ** exponent) ** (1 / exponent)
    assert osc.saturation_margin(0.2, vdseff(0.2, 0.1), exponent) > 0
    assert osc.saturation_margin(0.1, vdseff(0.1, 0.2), exponent) < 0


@pytest.mark.parametrize("vds, vdseff", [(0.1, 0.1), (0.1, 0.2), (0.0, 0.05), (0.1, -0.01), (np.nan, 0.05)])
def test_margin_refuses_bad_input(vds, vdseff):
    with pytest.raises(measure.MeasurementError):
        osc.saturation_margin(vds, vdseff, 4.0)


# FOLLOWER POLE

def response(pole, zero, frequency):
    s = 2j * np.pi * frequency
    return 0.97 * (1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole))


def test_single_pole_is_found():
    frequency = np.logspace(6, 11, 101)
    phase = np.unwrap(np.angle(response(600e6, 1e15, frequency)))
    assert osc.equivalent_pole(frequency, phase) == pytest.approx(600e6, rel=1e-3)


def test_pole_and_zero_are_fitted():
    frequency = np.logspace(6, 11, 101)
    values = response(300e6, 650e6, frequency)
    pole, zero = osc.fitted_pole(frequency, np.abs(values), np.unwrap(np.angle(values)))
    # The lag is read at 50 MHz, not at zero frequency, which costs about 1 %.
    assert pole == pytest.approx(300e6, rel=0.03)
    assert zero == pytest.approx(650e6, rel=0.03)
    equivalent = 1 / (1 / 300e6 - 1 / 650e6)
    assert osc.equivalent_pole(frequency, np.unwrap(np.angle(values))) == pytest.approx(equivalent, rel=0.03)


def test_lead_is_refused():
    frequency = np.logspace(6, 11, 101)
    with pytest.raises(measure.MeasurementError):
        osc.equivalent_pole(frequency, np.unwrap(np.angle(response(1e15, 600e6, frequency))))


def test_probe_outside_the_sweep_is_refused():
    frequency = np.logspace(8, 11, 31)
    with pytest.raises(measure.MeasurementError):
        osc.equivalent_pole(frequency, np.unwrap(np.angle(response(600e6, 1e15, frequency))))


def test_ac_table_is_read(tmp_path):
    frequency = np.logspace(6, 11, 21)
    values = response(300e6, 650e6, frequency)
    table = np.column_stack([frequency, np.abs(values), frequency, np.unwrap(np.angle(values))])
    np.savetxt(tmp_path / "ac.txt", table)
    read = osc.read_ac(tmp_path / "ac.txt")
    assert np.allclose(read[0], frequency) and np.allclose(read[1], np.abs(values))


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n7 8 9\n", "1 0.9 1 -0.1\n2 0.9 2.5 -0.2\n3 0.8 3 -0.3\n",
                                  "1 0.9 1 x\n"])
def test_bad_ac_table_is_refused(tmp_path, text):
    (tmp_path / "ac.txt").write_text(text)
    with pytest.raises(measure.MeasurementError):
        osc.read_ac(tmp_path / "ac.txt")


def test_missing_ac_table_is_refused(tmp_path):
    with pytest.raises(measure.MeasurementError):
        osc.read_ac(tmp_path / "none.txt")


# DRIFT

def test_reach_inside_and_outside():
    assert ring.reach_pct(3.9e9, 4.2e9) == pytest.approx(2.5)
    assert ring.reach_pct(3.8e9, 4.04e9) == pytest.approx(1.0)
    assert ring.reach_pct(4.1e9, 4.3e9) == pytest.approx(-2.5)
    assert ring.reach_pct(3.6e9, 3.9e9) == pytest.approx(-2.5)


@pytest.mark.parametrize("low, high", [(4.2e9, 3.9e9), (0.0, 4.2e9), (np.nan, 4.2e9)])
def test_reach_refuses_bad_range(low, high):
    with pytest.raises(measure.MeasurementError):
        ring.reach_pct(low, high)


def test_drift_law_fit():
    a, b = -1.2e-3, 2e-6
    law = {temp: 4e9 * (1 + a * (temp - 25) + b * (temp - 25) ** 2) for temp in (-40.0, 25.0, 125.0)}
    fitted = ring.law_fit(law, 25.0)
    assert fitted == pytest.approx((a, b), rel=1e-6)
    hot = {temp: value for temp, value in law.items()}
    assert ring.law_fit({temp - 100 + 100: value for temp, value in hot.items()}, 25.0)[0] < 0


def test_drift_law_needs_three_temperatures():
    with pytest.raises(measure.MeasurementError):
        ring.law_fit({-40.0: 4.4e9, 25.0: 4e9}, 25.0)
    with pytest.raises(measure.MeasurementError):
        ring.law_fit({-40.0: 4.4e9, 60.0: 4e9, 125.0: 3.6e9}, 25.0)


def test_end_reach_takes_the_high_edge_at_the_top_and_the_low_edge_at_the_bottom():
    windows = {"centre": (np.array([3.9e9, 4.0e9, 4.1e9]), np.full(3, 0.49)),
               "top": (np.array([4.1e9, 4.2e9, 4.3e9]), np.full(3, 0.52)),
               "bottom": (np.array([3.7e9, 3.8e9, 3.9e9]), np.full(3, 0.46))}
    assert ring.end_reach_pct(windows) == pytest.approx(7.5)
    windows["top"] = (np.array([3.8e9, 3.9e9, 4.02e9]), np.full(3, 0.52))
    assert ring.end_reach_pct(windows) == pytest.approx(0.5)


def test_drift_cases_fold_the_corner_temperature_into_nominal(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    cases = ring.drift_cases()
    assert cases["hot"] is None and cases["cold"] == {"temp": -40.0}
    assert cases["vdd_low"]["supply"] == pytest.approx(0.665 * 0.95)
    assert cases["nominal"] == {}


# DECKS

def reg_line(lines):
    return next(line for line in lines if line.startswith("xreg "))


def test_slow_path_held_at_its_centre_by_default():
    lines = osc.stimulus(31, [(0.0, 0.0)], osc.ring_and_buffers())
    assert reg_line(lines).split()[6:8] == ["vcm", "vcm"]
    assert "xbuf_track vss vdd preset_tie track_en BUFx2_ASAP7_75t_L" in lines
    assert not any(line.startswith("vz_") for line in lines)


@pytest.mark.parametrize("slow, sign", [("top", 1), ("bottom", -1)])
def test_slow_path_driven_to_an_end(slow, sign):
    lines = osc.stimulus(31, [(0.0, 0.0)], osc.ring_and_buffers(), slow=slow)
    assert reg_line(lines).split()[6:8] == ["z_p", "z_n"]
    levels = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith("vz_")}
    assert levels["vz_p"] - levels["vz_n"] == pytest.approx(sign * osc.SLOW_DRIVE)
    assert (levels["vz_p"] + levels["vz_n"]) / 2 == pytest.approx(spice.vdd() / 2)
    track = next(line for line in lines if line.startswith("xbuf_track "))
    tie = next(line for line in lines if line.startswith("xtie_track "))
    assert track.split()[3] == tie.split()[3] and "TIEHIx1" in tie


@pytest.mark.parametrize("slow, high", [("top", "track_high"), ("bottom", "track_low")])
def test_slow_end_starts_from_its_flag(slow, high):
    lines = osc.stimulus(31, [(0.0, 0.0)], osc.ring_and_buffers(), slow=slow)
    nodeset = next(line for line in lines if line.startswith(".nodeset "))
    levels = dict(item.split("=") for item in nodeset.split()[1:])
    vdd = spice.vdd()
    low = "track_low" if high == "track_high" else "track_high"
    assert float(levels[f"v({high})"]) == pytest.approx(vdd) and float(levels[f"v({low})"]) == 0
    assert (float(levels["v(xreg.vs)"]) < vdd / 2) == (slow == "top")
    assert not any(line.startswith(".nodeset ") for line in osc.stimulus(31, [(0.0, 0.0)], osc.ring_and_buffers()))


def test_held_supply_takes_the_place_of_reg():
    lines = osc.stimulus(31, [(0.0, 0.1)], osc.ring_and_buffers(), ac="vc_p", supply=0.4825)
    assert "vr_held vr vss 0.482500" in lines
    assert not any(line.startswith("xreg ") for line in lines)


def test_unknown_slow_state_is_refused():
    with pytest.raises(ValueError):
        osc.stimulus(31, [(0.0, 0.0)], osc.ring_and_buffers(), slow="middle")


def test_band_search_state_raises_preset_only():
    lines = ring.band_search_state(osc.stimulus(31, [(0.0, 0.0)], osc.ring_and_buffers()))
    preset = [line for line in lines if line.startswith("xbuf_preset ")]
    assert preset == ["xbuf_preset vss vdd preset_high preset BUFx2_ASAP7_75t_L"]
    assert any(line.startswith("xtie_preset_high ") and "TIEHIx1" in line for line in lines)
    assert "xbuf_track vss vdd preset_tie track_en BUFx2_ASAP7_75t_L" in lines


def test_stopped_state_takes_the_ring_supply():
    state = ring.stopped_state(0.48)
    assert [state[f"ph{index}"] for index in range(8)] == [0.0, 0.48] * 4


def test_band_steps_drive_each_bit():
    lines = osc.band_sources([(0.0, 0), (1e-9, 5), (2e-9, 4)])
    sources = {line.split()[0]: line for line in lines if line.startswith("vband")}
    assert len(sources) == 5
    vdd = spice.vdd()
    # bit 0 rises at 1 ns and falls at 2 ns; bit 1 never moves; bit 2 rises at 1 ns and stays
    assert f"1.00000e-09 0 1.02000e-09 {vdd:g} 2.00000e-09 {vdd:g} 2.02000e-09 0" in sources["vband0"]
    assert f" {vdd:g}" not in sources["vband1"]
    assert sources["vband2"].endswith(f"2.02000e-09 {vdd:g})")
    assert sum("BUFx2_ASAP7_75t_L" in line for line in lines) == 5


def test_fixed_band_uses_ties():
    lines = osc.band_sources(5)
    assert sum("TIEHIx1" in line for line in lines) == 2 and sum("TIELOx1" in line for line in lines) == 3


def test_conditions_patch_header_and_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    with osc.conditions(temp=-40, supply=0.7):
        text = osc.header()
        assert ".temp -40" in text and ".param vdd=0.7" in text
        assert spice.vdd() == pytest.approx(0.7)
        assert osc.temperature() == -40
    assert ".temp 125" in osc.header()
    assert spice.vdd() == pytest.approx(0.665)
    assert osc.temperature() == 125


# CONTINUED RUNS

def raw_file(path, names, rows):
    """A binary raw file as ngspice writes it, with time first."""
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)
    return path


def test_final_state_takes_the_last_point(tmp_path):
    names = ["time", "v(ph0)", "v(xring.vr)", "v(n.xring.nhdr#di)", "i(vdd)"]
    path = raw_file(tmp_path / "state.raw", names, [[0.0, 0.1, 0.6, 0.5, 1e-3], [1e-9, 0.2, 0.65, 0.55, 2e-3]])
    assert osc.final_state(path) == {"ph0": pytest.approx(0.2), "xring.vr": pytest.approx(0.65)}


def test_final_state_refuses_nan_and_truncation(tmp_path):
    names = ["time", "v(ph0)"]
    path = raw_file(tmp_path / "nan.raw", names, [[0.0, 0.1], [1e-9, np.nan]])
    with pytest.raises(spice.SimulationError):
        osc.final_state(path)
    whole = raw_file(tmp_path / "whole.raw", names, [[0.0, 0.1], [1e-9, 0.2]]).read_bytes()
    (tmp_path / "short.raw").write_bytes(whole[:-4])
    with pytest.raises(spice.SimulationError):
        osc.final_state(tmp_path / "short.raw")


def test_held_leaves_driven_nodes_free():
    state = {"vdd": 0.7, "vc_p": 0.35, "ph0": 0.1, "xring.vr": 0.6, "band0_drive": 0.7}
    body = "vdd vdd 0 0.7\nvc_p vc_p 0 pwl(0 0.35)\nvband0 band0_drive vss pwl(0 0.7)\nRband0 band0_drive x 2k\n"
    text = osc.held(state, body)
    assert text.startswith(".ic ") and "v(ph0)=0.1" in text and "v(xring.vr)=0.6" in text
    assert "v(vdd)" not in text and "v(vc_p)" not in text and "band0_drive" not in text
    many = osc.held({f"n{index}": 0.1 for index in range(20)}, "")
    assert many.count(".ic ") == 3
    with pytest.raises(spice.SimulationError):
        osc.held({"vdd": 0.7}, body)


def test_level_seen_from_a_later_start():
    assert osc.pwl(0.0, [(1e-9, 0.7)]) == "pwl(0.000000e+00 0 1.000000e-09 0 1.020000e-09 0.7)"
    assert osc.pwl(0.0, [(1e-9, 0.7)], 5e-9) == "pwl(0.000000e+00 0.7)"
    assert osc.pwl(0.7, [(8e-9, 0.0), (40e-9, 0.7)], 39e-9) == \
        "pwl(0.000000e+00 0 1.000000e-09 0 1.020000e-09 0.7)"
    with pytest.raises(ValueError):
        osc.pwl(0.0, [(1e-9, 0.7)], 1.01e-9)


def test_quiet_ring_passes_and_a_started_one_fails():
    quiet = {"v(ph0)": np.array([0.0, 0.01, 0.02]), "v(ph1)": np.array([0.0, 0.03, 0.05])}
    ring.check_quiet(quiet, ["v(ph0)", "v(ph1)"], 0.07)
    with pytest.raises(measure.MeasurementError, match="ph1"):
        ring.check_quiet(quiet, ["v(ph0)", "v(ph1)"], 0.04)


@pytest.mark.parametrize("wave", [{"v(ph0)": np.array([0.0, 0.01])},
                                  {"v(ph0)": np.array([0.0, 0.01]), "v(ph1)": np.array([0.0, np.nan])},
                                  {"v(ph0)": np.array([0.0, 0.01]), "v(ph1)": np.array([0.0])}])
def test_quiet_check_refuses_missing_or_garbled_phases(wave):
    with pytest.raises(measure.MeasurementError):
        ring.check_quiet(wave, ["v(ph0)", "v(ph1)"], 0.07)


def test_ring_frequency_crosses_at_mid_swing():
    time = np.linspace(0.0, 10e-9, 20001)
    frequency, swing = 1.5e9, 0.3  # a ring on a low vr, all below vdd/2
    wave = {"time": time}
    for index in range(8):
        wave[f"v(ph{index})"] = swing / 2 * (1 + np.sin(2 * np.pi * frequency * time - index * np.pi / 4))
    assert ring.ring_frequency(wave, 2e-9, 9e-9) == pytest.approx(frequency, rel=1e-3)
