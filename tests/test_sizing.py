import numpy as np
import pytest

from mustel import spice
from mustel.sizing import check_end, fo4, gmid

THERMAL = 0.025852                # kT/q at 300 K, V


def test_gmid_of_exponential_is_one_over_n_ut():
    slope = 1.3
    vgs = np.arange(0.0, 0.3, gmid.STEP)
    current = 1e-9 * np.exp(vgs / (slope * THERMAL))
    table = gmid.characteristics(vgs, current, current, current * 1.01, 5e-3)

    # A central difference over the sweep step reads high by (step * gm/ID)^2 / 6, under 0.1 % here.
    assert table["gmid"][1:-1] == pytest.approx(1 / (slope * THERMAL), rel=1e-3)


def test_square_law_gmid_gain_and_lookup():
    threshold, factor, modulation, offset = 0.3, 2e-4, 0.5, 5e-3
    vgs = np.linspace(0.35, 0.7, 701)
    current = factor * (vgs - threshold) ** 2
    table = gmid.characteristics(vgs, current, current * (1 - modulation * offset),
                                 current * (1 + modulation * offset), offset)
    overdrive = vgs - threshold
    assert table["gmid"][1:-1] == pytest.approx(2 / overdrive[1:-1], rel=1e-4)
    assert table["gain"][1:-1] == pytest.approx(2 / (modulation * overdrive[1:-1]), rel=1e-4)

    point = gmid.at_gmid(table, [10.0, 100.0], ["vgs", "id"])
    assert point[0]["vgs"] == pytest.approx(threshold + 0.2, rel=1e-3)
    assert point[0]["id"] == pytest.approx(factor * 0.2 ** 2, rel=1e-3)
    assert np.isnan(point[1]["id"])


def test_delays_of_shifted_ramps():
    time = np.linspace(0, 100e-12, 1001)
    ramp = np.clip((time - 20e-12) / 10e-12, 0, 1) - np.clip((time - 60e-12) / 10e-12, 0, 1)
    late = 1 - (np.clip((time - 27e-12) / 10e-12, 0, 1) - np.clip((time - 64e-12) / 10e-12, 0, 1))
    result = fo4.delays(time, ramp, late, 0.5)
    assert result["fall"] == pytest.approx(7e-12)
    assert result["rise"] == pytest.approx(4e-12)
    assert result["average"] == pytest.approx(5.5e-12)


def test_resistance_and_charge():
    voltage = np.linspace(-0.01, 0.01, 21)
    assert fo4.resistance(voltage, voltage / 5e3 + 1e-9) == pytest.approx(5e3)

    time = np.linspace(0, 40e-12, 401)
    current = np.where((time >= 10e-12) & (time <= 30e-12), -50e-18 * 0.7 / 20e-12, 0.0)
    assert fo4.gate_charge(time, current, 5e-12, 35e-12) == pytest.approx(50e-18 * 0.7, rel=1e-2)


def test_fo4_deck_sets_every_stage_to_its_level():
    deck = fo4.fo4_deck("ff")
    nodeset = next(line for line in deck.splitlines() if line.startswith(".nodeset"))
    levels = dict(item[2:].split(")=") for item in nodeset.split()[1:])
    stages = {line.split()[4] for line in deck.splitlines() if line.startswith("Xs")}
    assert set(levels) == stages and len(stages) == 3 * 29
    assert levels["s0a"] == "0.735" and levels["s1b3"] == "0" and levels["s2c0"] == "0.735"
    assert levels["s0d2"] == "0" and levels["s2e31"] == "0.735"


def test_check_end():
    time = np.linspace(0, 480e-12, 2401)
    check_end(time, 480e-12, 1e-15, "fo4")
    with pytest.raises(spice.SimulationError, match="fo4 ends at"):
        check_end(time[:1200], 480e-12, 1e-15, "fo4")
    with pytest.raises(spice.SimulationError):
        check_end(np.array([]), 0.7, 1e-3, "gmid")
    with pytest.raises(spice.SimulationError):
        check_end(np.array([0.0, 0.1, np.nan]), 0.7, 1e-3, "gmid")
