import csv

import numpy as np
import pytest

from mustel import plots
from mustel.benches import jitter, model
from mustel.measure import MeasurementError
from mustel.model import LoopParameters

PS = 1e-12
BASE = dict(icp=260e-6, r=6e3, c1=17e-12, c2=0.14e-12, c_line=0.22e-12, n=16, f_ref=model.F_REF, pole_hz=600e6,
            delay_s=130 * PS)


def flat_ring(white, points=16):
    """Ring figures whose device noise is white and the same at every bias point, with Gamma = 0.5 cos x."""
    frequencies = np.logspace(4, 8.3, 44)
    return {"dc": 0.0, "pairs": [(0.5, 0.0)], "q_max": 100e-15,
            "spectra": [(frequencies, np.full(frequencies.size, white)) for _ in range(points)]}


def flat_tuning(output, referred):
    frequencies = np.logspace(4, 8, 41)
    return {name: (frequencies, np.full(41, output), np.full(41, referred)) for name in ("tune_p", "tune_n", "regulator")}


def lock_points():
    parameters = [LoopParameters(kvco=kvco, **BASE) for kvco in (0.5e9, 0.7e9)]
    parameters.append(LoopParameters(kvco=0.6e9, **{**BASE, "n": 12}))
    return [{"n": p.n, "band": 2, "v_diff": 0.1 * index, "kvco_ghz_per_v": p.kvco / 1e9, "bw_mhz": 10.0,
             "pm_deg": 64.0, "parameters": p} for index, p in enumerate(parameters)]


PUMP = (np.logspace(4, 8.3, 44), np.full(44, 5e-12), np.full(44, 10e-12))


# SETTING

def test_noise_setting_known_answer():
    levels = model.LEVELS
    bend = 0.6e9 * levels - 1.0e9 * levels**2
    band, level = jitter.noise_setting({16: [(2, 4.05e9 + bend), (3, 3.90e9 + bend)]})
    assert band == 2 and level == pytest.approx((0.6 - np.sqrt(0.56)) / 2, abs=1e-9)
    band, level = jitter.noise_setting({16: [(2, 4.15e9 + bend), (3, 3.95e9 + bend)]})
    assert band == 3 and level == pytest.approx((0.6 - np.sqrt(0.16)) / 2, abs=1e-9)


@pytest.mark.parametrize("garble", ["ratio", "reach", "nan"])
def test_noise_setting_refuses(garble):
    levels = model.LEVELS
    pairs = {16: [(2, 4.05e9 + 0.6e9 * levels), (3, 3.90e9 + 0.6e9 * levels)]}
    if garble == "ratio":
        pairs = {14: pairs[16]}
    elif garble == "reach":
        pairs = {16: [(2, 4.25e9 + 0.6e9 * levels), (3, 4.15e9 + 0.6e9 * levels)]}
    else:
        pairs[16][0][1][1] = np.nan
    with pytest.raises(MeasurementError):
        jitter.noise_setting(pairs)


# SOURCES

def test_oscillator_noise_known_answer():
    frequency = np.array([1e6, 1e7])
    found = jitter.oscillator_noise(frequency, flat_ring(20e-12), flat_tuning(8e-9, 10e-9), -2e9, 0.6e9)
    ring = 8 * (20e-12 ** 2 * 0.5 ** 2 / 2) / (100e-15 * 2 * np.pi * frequency) ** 2
    assert set(found) == {"ring", "regulator", "followers"}
    assert found["ring"] == pytest.approx(ring, rel=1e-9)
    assert found["regulator"] == pytest.approx((2e9 * 8e-9 / frequency) ** 2, rel=1e-9)
    assert found["followers"] == pytest.approx(2 * (0.6e9 * 10e-9 / frequency) ** 2, rel=1e-9)


@pytest.mark.parametrize("garble", ["zero", "nan", "short"])
def test_regulator_phase_refuses(garble):
    tuning = flat_tuning(8e-9, 10e-9)
    frequencies, output, referred = tuning["regulator"]
    if garble == "zero":
        output = output.copy()
        output[5] = 0.0
    elif garble == "nan":
        output = output.copy()
        output[5] = np.nan
    else:
        frequencies, output, referred = frequencies[:1], output[:1], referred[:1]
    tuning["regulator"] = (frequencies, output, referred)
    with pytest.raises(MeasurementError):
        jitter.regulator_phase(np.array([1e6]), tuning, -2e9)
    with pytest.raises(MeasurementError):
        jitter.regulator_phase(np.array([1e6]), flat_tuning(8e-9, 10e-9), np.nan)


# BUDGET

def test_jitter_takes_the_noisiest_n16_point():
    points = lock_points()
    for order in (slice(None), slice(None, None, -1)):
        found = jitter.jitter(points[order], flat_ring(20e-12), flat_tuning(8e-9, 10e-9), -2e9, PUMP, 0.02)
        assert len(found) == 2 and all(item[1]["n"] == 16 for item in found)
        assert found[0][0]["total"] >= found[1][0]["total"] > 0
        assert set(found[0][0]) == set(jitter.SOURCES) | {"total"}


def test_jitter_refuses_without_an_n16_point():
    with pytest.raises(MeasurementError):
        jitter.jitter(lock_points()[2:], flat_ring(20e-12), flat_tuning(8e-9, 10e-9), -2e9, PUMP, 0.02)
    with pytest.raises(MeasurementError):
        jitter.jitter(lock_points(), flat_ring(20e-12), flat_tuning(8e-9, 10e-9), -2e9, PUMP, 1.5)


# OUTPUTS

def test_spectra_read_back_by_the_plot(tmp_path):
    frequency = np.logspace(5, 8, 31)
    spectra = {"ring": np.full(31, 2e-10), "pump": 2e-12 * (1e6 / frequency)}
    jitter.write_spectra(tmp_path / "phase_noise.csv", frequency, spectra)
    found, levels = plots.read_phase_noise(tmp_path)
    assert found == pytest.approx(frequency, rel=1e-6)
    assert levels["ring"] == pytest.approx(np.full(31, -100.0), abs=1e-3)
    assert levels["pump"][10] == pytest.approx(-120.0, abs=1e-3)

    lines = (tmp_path / "phase_noise.csv").read_text().splitlines()
    (tmp_path / "phase_noise.csv").write_text("\n".join(lines[:5]) + "\n")
    with pytest.raises(MeasurementError):
        plots.read_phase_noise(tmp_path)


def test_points_noisiest_first(tmp_path):
    found = jitter.jitter(lock_points(), flat_ring(20e-12), flat_tuning(8e-9, 10e-9), -2e9, PUMP, 0.02)
    jitter.write_points(tmp_path / "jitter_points.csv", found)
    with open(tmp_path / "jitter_points.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 2
    assert float(rows[0]["jitter_ps"]) == pytest.approx(found[0][0]["total"] * 1e12, abs=1e-4)
    assert float(rows[0]["jitter_ps"]) >= float(rows[1]["jitter_ps"])
