import math

import numpy as np
import pytest

from mustel import spice
from mustel.benches import model
from mustel.benches import oscillator as osc
from mustel.measure import MeasurementError
from mustel.model import LoopParameters, crossover_hz, phase_margin_deg, slow_crossover_hz

R, C1, C2, G = 5.3e3, 15e-12, 0.35e-12, 1e-7
FREQUENCY = np.logspace(4, 9, 51)
PS = 1e-12


def line(frequency, r=R, c1=C1, c2=C2, g=G, load=0.0):
    s = 2j * np.pi * frequency
    return 1 / (g + s * (c2 + load) + 1 / (r + 1 / (s * c1)))


# FILTER FIT

@pytest.mark.parametrize("r, c1, c2", [(R, C1, C2), (2 * R, C1, C2), (R, C1 / 2, 2 * C2), (6.1e3, 17.25e-12, 0.4e-12)])
def test_filter_values_known_answer(r, c1, c2):
    found = model.filter_values(FREQUENCY, line(FREQUENCY, r, c1, c2))
    assert found["r"] == pytest.approx(r, rel=1e-6)
    assert found["c1"] == pytest.approx(c1, rel=1e-6)
    assert found["c2"] == pytest.approx(c2, rel=1e-6)


def test_filter_values_refuse_another_network():
    # A second series R-C branch on the line, with its zero near the filter's own.
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(MeasurementError):
        model.filter_values(FREQUENCY, 1 / (1 / line(FREQUENCY) + 1 / (20e3 + 1 / (s * 50e-12))))


@pytest.mark.parametrize("garble", ["nan", "short", "shape", "zero"])
def test_filter_values_refuse(garble):
    frequency, z = FREQUENCY.copy(), line(FREQUENCY)
    if garble == "nan":
        z[20] = np.nan
    elif garble == "short":
        frequency, z = frequency[:8], z[:8]
    elif garble == "shape":
        z = z[:-1]
    else:
        z[:] = 0
    with pytest.raises(MeasurementError):
        model.filter_values(frequency, z)


# LINE LOAD

@pytest.mark.parametrize("load", [10e-15, 90e-15, 180e-15])
def test_load_capacitance_known_answer(load):
    found = model.load_capacitance(FREQUENCY, line(FREQUENCY), line(FREQUENCY, load=load, g=G + 2e-6))
    assert found == pytest.approx(load, rel=1e-6)


def test_load_capacitance_order():
    # The filter alone goes first: swapped, the load reads negative and fails.
    with pytest.raises(MeasurementError):
        model.load_capacitance(FREQUENCY, line(FREQUENCY, load=90e-15), line(FREQUENCY))


@pytest.mark.parametrize("garble", ["nan", "shape", "band"])
def test_load_capacitance_refuses(garble):
    frequency, plain, loaded = FREQUENCY.copy(), line(FREQUENCY), line(FREQUENCY, load=50e-15)
    if garble == "nan":
        loaded[30] = np.nan
    elif garble == "shape":
        loaded = loaded[1:]
    else:
        frequency = frequency / 1e3
    with pytest.raises(MeasurementError):
        model.load_capacitance(frequency, plain, loaded)


def test_read_impedances(tmp_path):
    plain, loaded, other = line(FREQUENCY), line(FREQUENCY, load=50e-15), line(FREQUENCY, load=80e-15)
    table = np.column_stack([column for z in (plain, loaded, other) for column in (FREQUENCY, 2 * z.real, 2 * z.imag)])
    path = tmp_path / "line0.txt"
    np.savetxt(path, table)
    frequency, found = model.read_impedances(path, 3)
    assert np.allclose(frequency, FREQUENCY)
    assert all(np.allclose(z, expected) for z, expected in zip(found, (plain, loaded, other)))

    with pytest.raises(MeasurementError):
        model.read_impedances(path, 2)
    shifted = table.copy()
    shifted[:, 6] *= 1.1
    np.savetxt(path, shifted)
    with pytest.raises(MeasurementError):
        model.read_impedances(path, 3)
    path.write_text("1e4 2 3 1e4 oops 5\n")
    with pytest.raises(MeasurementError):
        model.read_impedances(path, 2)
    with pytest.raises(MeasurementError):
        model.read_impedances(tmp_path / "missing.txt", 2)


# PFD DELAY

def pfd_outputs(ref, fb, delay):
    """UP and DN rising edges of a tri-state PFD: each output rises `delay` after its own input."""
    return ref + delay, fb + delay


@pytest.mark.parametrize("delay", [23.5 * PS, 34.8 * PS, 51.4 * PS])
def test_pfd_edge_delay_known_answer(delay):
    ref = 2e-9 + 4e-9 * np.arange(6)
    fb = ref + np.array([0, 0, 200, -200, 200, -200]) * PS
    up, down = pfd_outputs(ref, fb, delay)
    assert model.pfd_edge_delay(ref, fb, up, down) == pytest.approx(delay, abs=1e-15)


def test_pfd_edge_delay_pairs_each_output_with_its_input():
    # DN 10 ps slower than UP: the mean lies between, whichever input comes first.
    ref = 2e-9 + 4e-9 * np.arange(4)
    fb = ref + np.array([200, -200, 200, -200]) * PS
    up, down = ref + 30 * PS, fb + 40 * PS
    assert model.pfd_edge_delay(ref, fb, up, down) == pytest.approx(35 * PS, abs=1e-15)
    assert model.pfd_edge_delay(fb, ref, down, up) == pytest.approx(35 * PS, abs=1e-15)


@pytest.mark.parametrize("garble", ["missing", "late", "unpaired", "nan", "order"])
def test_pfd_edge_delay_refuses(garble):
    ref = 2e-9 + 4e-9 * np.arange(4)
    fb = ref + np.array([200, -200, 200, -200]) * PS
    up, down = pfd_outputs(ref, fb, 35 * PS)
    if garble == "missing":
        up = up[:-1]
    elif garble == "late":
        down = down + 1e-9
    elif garble == "unpaired":
        fb = fb[:-1]
    elif garble == "nan":
        up[1] = np.nan
    else:
        ref = ref[::-1]
    with pytest.raises(MeasurementError):
        model.pfd_edge_delay(ref, fb, up, down)


# BANDS

def bank(code):
    """Centre frequencies falling from 5.64 GHz at code 0 to 2.42 GHz at code 31."""
    return 1 / (1 / 5.64e9 + code / 31 * (1 / 2.42e9 - 1 / 5.64e9))


@pytest.mark.parametrize("target", [3.0e9, 3.5e9, 4.0e9])
@pytest.mark.parametrize("shift", [-2, 0, 1, 3])
def test_bracketing_pair(target, shift):
    exact = next(code for code in range(31) if bank(code) > target >= bank(code + 1))
    runs = []

    def centre(code):
        runs.append(code)
        return bank(code)

    assert model.bracketing_pair(centre, target, exact + shift) == (exact, exact + 1)
    assert len(set(runs)) <= abs(shift) + 2


@pytest.mark.parametrize("target, guess", [(6e9, 0), (2e9, 31), (3e9, 40)])
def test_bracketing_pair_refuses(target, guess):
    with pytest.raises(MeasurementError):
        model.bracketing_pair(bank, target, guess)


def test_bracketing_pair_stops_after_its_tries():
    with pytest.raises(MeasurementError):
        model.bracketing_pair(bank, 4.0e9, 30, tries=3)


@pytest.mark.parametrize("target", [3.0e9, 3.5e9, 4.0e9])
def test_first_guess(target):
    exact = next(code for code in range(31) if bank(code) > target >= bank(code + 1))
    nearest = min((exact, exact + 1), key=lambda code: abs(1 / bank(code) - 1 / target))
    assert model.first_guess(target, {0: bank(0), 31: bank(31)}) == nearest
    assert model.first_guess(target, {code: bank(code) for code in (0, 9, 10, 14, 31)}) == nearest


def test_first_guess_between_measured_bands():
    # A bank whose 1/f bends: the end bands alone guess wrong, a measured band nearby puts it right.
    centres = {code: 1 / (1 / 5.64e9 + (code / 31) ** 1.3 * (1 / 2.42e9 - 1 / 5.64e9)) for code in range(32)}
    target = 1 / (0.7 / centres[20] + 0.3 / centres[21])
    assert model.first_guess(target, {0: centres[0], 31: centres[31]}) not in (20, 21)
    assert model.first_guess(target, {0: centres[0], 19: centres[19], 22: centres[22], 31: centres[31]}) == 20


@pytest.mark.parametrize("centres, target", [({0: bank(0), 31: bank(31)}, 6e9), ({0: bank(0), 31: bank(31)}, 2e9),
                                             ({0: bank(0), 20: bank(20)}, 3.5e9),
                                             ({0: bank(0), 10: bank(12), 12: bank(10), 31: bank(31)}, 3.5e9)])
def test_first_guess_refuses(centres, target):
    with pytest.raises(MeasurementError):
        model.first_guess(target, centres)


@pytest.mark.parametrize("upper, lower, expected", [(4.05e9, 3.90e9, (10, 11)), (4.15e9, 3.98e9, (11, 10))])
def test_nearest_of_pair(upper, lower, expected):
    pair = [(10, np.array([0, upper, 0])), (11, np.array([0, lower, 0]))]
    assert model.nearest_of_pair(pair, 4.0e9, 1) == expected


# LOCK POINTS

def test_extremes_in_both_orders():
    points = [{"bw_mhz": 9.0, "pm_deg": 62.0}, {"bw_mhz": 12.0, "pm_deg": 58.0}, {"bw_mhz": 7.5, "pm_deg": 66.0}]
    for order in (points, points[::-1]):
        widest, narrowest, weakest = model.extremes(order)
        assert widest["bw_mhz"] == 12.0 and narrowest["bw_mhz"] == 7.5 and weakest["pm_deg"] == 58.0
    with pytest.raises(MeasurementError):
        model.extremes([])


# TUNING GAIN

@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_tuning_gains_of_a_cubic(scale):
    levels = np.linspace(-0.2, 0.2, 5)
    frequencies = scale * (4.0e9 + 0.65e9 * levels + 0.3e9 * levels**2 - 2.0e9 * levels**3)
    points = np.linspace(-0.2, 0.2, 9)
    fitted, gains = model.tuning_gains(levels, frequencies, points)
    assert fitted == pytest.approx(scale * (4.0e9 + 0.65e9 * points + 0.3e9 * points**2 - 2.0e9 * points**3), rel=1e-9)
    assert gains == pytest.approx(scale * (0.65e9 + 0.6e9 * points - 6.0e9 * points**2), rel=1e-9)


@pytest.mark.parametrize("garble", ["nan", "four", "order", "outside", "falling"])
def test_tuning_gains_refuse(garble):
    levels = np.linspace(-0.2, 0.2, 5)
    frequencies = 4.0e9 + 0.65e9 * levels
    points = np.linspace(-0.2, 0.2, 9)
    if garble == "nan":
        frequencies[2] = np.nan
    elif garble == "four":
        levels, frequencies = levels[:4], frequencies[:4]
    elif garble == "order":
        levels = levels[::-1]
    elif garble == "outside":
        points = np.linspace(-0.25, 0.25, 9)
    else:
        frequencies = frequencies[::-1]
    with pytest.raises(MeasurementError):
        model.tuning_gains(levels, frequencies, points)


def test_lock_points_use_kvco_at_each_level():
    levels = model.LEVELS
    curve = 4.0e9 + 0.9e9 * levels - 1.0e9 * levels**2  # Kvco falls from 1.3 to 0.5 GHz/V over the reach
    pairs = {ratio: [(10, curve * ratio / 16), (11, curve * ratio / 16 * 0.97)] for ratio in model.RATIOS}
    icp = np.full(levels.size, 300e-6)
    loads = {10: np.full(levels.size, 50e-15), 11: np.full(levels.size, 60e-15)}
    filter_fit = {"r": R, "c1": C1, "c2": C2}
    points = model.lock_points(pairs, icp, filter_fit, loads, 500e6, 100 * PS)
    assert len(points) == 2 * len(model.RATIOS) * model.POINTS.size

    low = next(point for point in points if point["n"] == 16 and point["band"] == 10 and point["v_diff"] == -0.2)
    p = LoopParameters(icp=300e-6, r=R, c1=C1, c2=C2, c_line=50e-15, kvco=1.3e9, n=16, f_ref=model.F_REF,
                       pole_hz=500e6, delay_s=100 * PS)
    assert low["kvco_ghz_per_v"] == pytest.approx(1.3, rel=1e-9)
    assert low["bw_mhz"] == pytest.approx(crossover_hz(p) / 1e6, rel=1e-9)
    assert low["pm_deg"] == pytest.approx(phase_margin_deg(p), abs=1e-9)
    widest, narrowest, _ = model.extremes(points)
    assert widest["v_diff"] == pytest.approx(-0.2) and narrowest["v_diff"] == pytest.approx(0.2)


def test_lock_points_of_one_ratio():
    levels = model.LEVELS
    curve = 4.0e9 + 0.9e9 * levels
    pairs = {16: [(2, curve), (3, curve * 0.97)]}
    loads = {2: np.full(levels.size, 220e-15), 3: np.full(levels.size, 225e-15)}
    points = model.lock_points(pairs, np.full(levels.size, 260e-6), {"r": R, "c1": C1, "c2": C2}, loads, 600e6,
                               130 * PS)
    assert len(points) == 2 * model.POINTS.size and all(point["n"] == 16 for point in points)
    assert all(point["c_line_ff"] == pytest.approx(225.0) for point in points if point["band"] == 3)


# SLOW PATH

SWEEP = np.logspace(1, 9, 81)


def slow_response(frequency, rate=5.6e4, leak=1.0e3, pole=6.5e6):
    s = 2j * np.pi * frequency
    return rate / ((s + 2 * np.pi * leak) * (1 + s / (2 * np.pi * pole)))


@pytest.mark.parametrize("rate, leak, pole", [(5.6e4, 1.0e3, 6.5e6), (2e4, 300.0, 3e6), (1e5, 5e3, 20e6)])
def test_slow_fit_known_answer(rate, leak, pole):
    found = model.slow_fit(SWEEP, slow_response(SWEEP, rate, leak, pole))
    assert found["rate"] == pytest.approx(rate, rel=1e-6)
    assert found["leak_hz"] == pytest.approx(leak, rel=1e-6)
    assert found["pole_hz"] == pytest.approx(pole, rel=1e-6)
    assert found["miss"] < 1e-6


def test_slow_fit_takes_a_second_pole_inside_its_miss():
    # A second pole at 30 MHz adds 6 degrees at 3 MHz, inside the fit's 5 %; one at 10 MHz does not.
    s = 2j * np.pi * SWEEP
    found = model.slow_fit(SWEEP, slow_response(SWEEP) / (1 + s / (2 * np.pi * 30e6)))
    assert found["rate"] == pytest.approx(5.6e4, rel=0.01)
    with pytest.raises(MeasurementError):
        model.slow_fit(SWEEP, slow_response(SWEEP) / (1 + s / (2 * np.pi * 10e6)))


@pytest.mark.parametrize("garble", ["nan", "shape", "zero", "band", "sign", "resonant"])
def test_slow_fit_refuses(garble):
    frequency, response = SWEEP.copy(), slow_response(SWEEP)
    if garble == "nan":
        response[40] = np.nan
    elif garble == "shape":
        response = response[1:]
    elif garble == "zero":
        response[:] = 0
    elif garble == "band":
        frequency = frequency * 1e6
    elif garble == "sign":
        response = -response  # the slow path lowering vr for a rising z_p - z_n
    else:
        s = 2j * np.pi * frequency
        w = 2 * np.pi * 1e6
        response = 5.6e4 / (s + 2 * np.pi * 1e3) * w**2 / (s * s + 0.2 * w * s + w * w)
    with pytest.raises(MeasurementError):
        model.slow_fit(frequency, response)


def test_slow_case_sets_the_control():
    lines = model.slow_case(46.0, 0.348, 0.04)
    vcm = spice.vdd() / 2
    assert f"vz_p z_p 0 dc {vcm + 0.02:.6f} ac 0.5" in lines
    assert f"vz_n z_n 0 dc {vcm - 0.02:.6f} ac -0.5" in lines
    assert any(line.startswith("xbuf_track_end ") for line in lines)
    assert "Rring vr ring_source 46" in lines


def test_preset_point_known_answer():
    levels = model.LEVELS
    upper, lower = 4.06e9 + 0.7e9 * levels, 3.95e9 + 0.7e9 * levels
    band, level = model.preset_point({16: [(5, upper), (6, lower)]})
    assert band == 6 and level == pytest.approx(0.05e9 / 0.7e9, abs=1e-4)
    with pytest.raises(MeasurementError):
        model.preset_point({16: [(5, upper + 1e9), (6, lower + 1e9)]})


def test_supply_gain_known_answer(monkeypatch):
    # The ring: 5 mA at 0.49 V and 50 Ohm, and 14 GHz/V.
    def forced(folder, band, level, end, f_guess, volts):
        return 4e9 + 14e9 * (volts - 0.49), 5e-3 + (volts - 0.49) / 50.0
    monkeypatch.setattr(model.reg, "forced", forced)
    resistance, source, gain, frequency = model.supply_gain("unused", 6, 0.03, 0.49, 4e9)
    assert resistance == pytest.approx(50.0, rel=1e-6)
    assert source == pytest.approx(0.49 - 5e-3 * 50.0, rel=1e-6)
    assert gain == pytest.approx(14e9, rel=1e-6)
    assert frequency == pytest.approx(4e9)


def test_supply_gain_refuses_a_falling_current(monkeypatch):
    monkeypatch.setattr(model.reg, "forced", lambda *args: (4e9 + 14e9 * (args[-1] - 0.49), 5e-3 - args[-1]))
    with pytest.raises(MeasurementError):
        model.supply_gain("unused", 6, 0.0, 0.49, 4e9)


def test_preset_slow_path_takes_the_larger_rate(monkeypatch):
    levels = model.LEVELS
    pairs = {16: [(5, 4.06e9 + 0.7e9 * levels), (6, 3.95e9 + 0.7e9 * levels)]}
    monkeypatch.setattr(model, "supply_gain", lambda *args: (46.0, 0.348, 14e9, 4e9))
    rates = {}

    def slow_path(folder, resistance, source, vdiff):
        rates[round(vdiff, 6)] = 5.6e4 * (1 - 10 * vdiff**2)
        return {"rate": rates[round(vdiff, 6)], "leak_hz": 1e3, "pole_hz": 6.5e6}
    monkeypatch.setattr(model, "slow_path", slow_path)
    found = model.preset_slow_path("unused", pairs, 0.49)
    assert found["band"] == 6 and found["preset"]["rate"] < found["centre"]["rate"]
    assert found["model"]["rate"] == pytest.approx(5.6e4) and found["model"]["dfdvr_per_f"] == pytest.approx(3.5)


def test_lock_points_carry_the_slow_path():
    levels = model.LEVELS
    curve = 4.0e9 + 0.7e9 * levels
    pairs = {16: [(2, curve), (3, curve * 0.97)]}
    loads = {2: np.full(levels.size, 220e-15), 3: np.full(levels.size, 225e-15)}
    slow = {"rate": 5.6e4, "leak_hz": 1e3, "pole_hz": 6.5e6, "dfdvr_per_f": 3.5}
    filter_fit = {"r": R, "c1": C1, "c2": C2}
    plain = model.lock_points(pairs, np.full(levels.size, 300e-6), filter_fit, loads, 600e6, 100 * PS)
    points = model.lock_points(pairs, np.full(levels.size, 300e-6), filter_fit, loads, 600e6, 100 * PS, slow)
    for point, alone in zip(points, plain):
        p = point["parameters"]
        assert p.slow_rate == pytest.approx(5.6e4 * 3.5 * point["f_ghz"] * 1e9, rel=1e-6)
        assert p.slow_leak_hz == 1e3 and p.reg_pole_hz == 6.5e6
        assert point["slow_khz"] == pytest.approx(slow_crossover_hz(p) / 1e3, rel=1e-9)
        assert point["bw_mhz"] == pytest.approx(alone["bw_mhz"], rel=0.01)
        assert point["pm_deg"] == pytest.approx(alone["pm_deg"], abs=0.5)
    assert all(point["slow_khz"] == 0 for point in plain)


# FOLLOWER POLE

def test_follower_pole_missing(monkeypatch):
    monkeypatch.delattr(osc, "follower_poles", raising=False)
    with pytest.raises(model.BenchError, match="follower_poles"):
        model.follower_pole("unused")


@pytest.mark.parametrize("found, lowest", [(620e6, 620e6), ([700e6, 540e6], 540e6), ((540e6, 700e6), 540e6),
                                           ({"p": 810e6, "n": 560e6}, 560e6)])
def test_follower_pole_takes_the_lowest(monkeypatch, found, lowest):
    monkeypatch.setattr(osc, "follower_poles", lambda folder: found, raising=False)
    assert model.follower_pole("unused") == lowest


@pytest.mark.parametrize("found", [math.nan, -500e6, [500e6, 0.0], [], "500e6 Hz", {"p": None}])
def test_follower_pole_refuses(monkeypatch, found):
    monkeypatch.setattr(osc, "follower_poles", lambda folder: found, raising=False)
    with pytest.raises(MeasurementError):
        model.follower_pole("unused")


# RING RUNS

def test_timeline_known_answer():
    period = 1.05 / np.array([4e9, 2e9])
    starts, reads, ends, stop = model.timeline([4e9, 2e9], 2e-9)
    first_read = osc.START + osc.START_PERIODS * period[0] + 2e-9
    first_end = first_read + osc.BAND_MEASURED_PERIODS * period[0]
    second_read = first_end + osc.BAND_SETTLE_PERIODS * period[1]
    assert starts == pytest.approx([0, first_end], abs=1e-15)
    assert reads == pytest.approx([first_read, second_read], abs=1e-15)
    assert ends == pytest.approx([first_end, second_read + osc.BAND_MEASURED_PERIODS * period[1]], abs=1e-15)
    assert stop == pytest.approx(ends[-1], rel=1e-5)


@pytest.mark.parametrize("estimates, settle", [([4e9, 0.0], 2e-9), ([4e9, np.nan], 2e-9), ([], 2e-9), ([4e9], -1e-9)])
def test_timeline_refuses(estimates, settle):
    with pytest.raises(MeasurementError):
        model.timeline(estimates, settle)


def ring(band, level, bend=1.0):
    """A bank whose 1/f bends with the code, rising with the control by about 0.16 per volt."""
    centre = 1 / (1 / 5.64e9 + (band / 31) ** bend * (1 / 2.42e9 - 1 / 5.64e9))
    return centre * (1 + 0.16 * level - 0.2 * level**2)


class Runs:
    def __init__(self, bend=1.0, flat=None):
        self.bend, self.flat, self.calls = bend, flat, []

    def __call__(self, folder, name, level, bands, estimates, settle=None, max_step=None):
        self.calls.append((name, level, list(bands), np.array(estimates), max_step))
        found = np.array([ring(band, level, self.bend) for band in bands])
        if self.flat is not None and self.flat in bands:
            found[list(bands).index(self.flat)] = ring(self.flat, 0.0, self.bend)
        return found


@pytest.mark.parametrize("bend", [1.0, 1.3])
def test_tuning_curves_pairs_and_levels(bend):
    runs = Runs(bend)
    pairs = model.tuning_curves("unused", runs)
    for ratio in model.RATIOS:
        (upper, high), (lower, low) = pairs[ratio]
        assert lower == upper + 1
        assert ring(upper, 0.0, bend) > ratio * model.F_REF >= ring(lower, 0.0, bend)
        assert high == pytest.approx([ring(upper, level, bend) for level in model.LEVELS])
        assert low == pytest.approx([ring(lower, level, bend) for level in model.LEVELS])

    # Every level steps through the same bands on the same timeline.
    levels = [call for call in runs.calls if call[0].startswith("level")]
    assert [call[1] for call in levels] == pytest.approx(list(model.LEVELS))
    assert all(call[2] == levels[0][2] and np.array_equal(call[3], levels[0][3]) for call in levels)
    assert len(levels[0][2]) == 2 * len(model.RATIOS)
    lowest = np.array([ring(band, -model.REACH, bend) for band in levels[0][2]])
    assert np.all(levels[0][3] <= lowest * 1.07)
    assert len(runs.calls) == (2 if bend == 1.0 else 3) + len(model.LEVELS)


def test_tuning_curves_of_one_ratio():
    runs = Runs()
    pairs = model.tuning_curves("unused", runs, ratios=(16,))
    assert list(pairs) == [16]
    (upper, _), (lower, _) = pairs[16]
    assert ring(upper, 0.0) > 16 * model.F_REF >= ring(lower, 0.0)

    # The search reads the guess and its neighbours, and the level runs only the pair.
    searches = [call for call in runs.calls if call[0].startswith("search")]
    levels = [call for call in runs.calls if call[0].startswith("level")]
    assert len(searches) == 1 and len(searches[0][2]) == 3
    assert all(call[2] == [upper, lower] for call in levels) and len(levels) == len(model.LEVELS)
    assert all(call[4] == model.LEVEL_STEP for call in levels)
    assert model.LEVEL_STEP == pytest.approx(1 / (0.95 * 3.5e9 * 50), rel=1e-12)


def test_tuning_curves_refuse_a_flat_band():
    runs = Runs()
    pairs = model.tuning_curves("unused", runs)
    band = pairs[14][0][0]
    with pytest.raises(MeasurementError, match=f"band {band}"):
        model.tuning_curves("unused", Runs(flat=band))


def test_tuning_curves_stop_on_a_failed_run():
    def failing(folder, name, *args, **kwargs):
        if name.startswith("level"):
            raise spice.SimulationError(f"{name}: run ends early")
        return Runs()(folder, name, *args, **kwargs)

    with pytest.raises(spice.SimulationError):
        model.tuning_curves("unused", failing)
