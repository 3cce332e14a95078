from pathlib import Path

import pytest

from mustel import kit

CELL = (Path(__file__).parent / "cases" / "kit_cell.sp").read_text()


def converted():
    library = kit.subcircuits(kit.convert(CELL, ["TOYINV"]))
    return library["toyinv"]


def capacitance(body, first, second):
    return sum(float(words[3]) for words in body if words[0].startswith("c") and
               sorted(words[1:3]) == sorted([first, second]))


def test_devices_renamed_for_osdi_and_width_dropped():
    ports, body = converted()
    assert ports == ["vss", "vdd", "a", "y"]
    devices = [words for words in body if words[0].startswith("n")]
    assert [words[0] for words in devices] == ["nm0", "nm1"]
    assert all(not word.startswith("w=") for words in devices for word in words)
    assert all("nfin=2" in words for words in devices)


def test_resistor_networks_collapse_onto_ports():
    _, body = converted()
    nmos, pmos = [words for words in body if words[0].startswith("n")]
    assert nmos[1:5] == ["y", "a", "vss", "vss"]
    assert pmos[1:5] == ["y", "a", "vdd", "vdd"]
    assert not any(words[0].startswith("r") for words in body)


def test_capacitance_of_every_net_kept():
    _, body = converted()
    assert capacitance(body, "y", "vss") == pytest.approx(0.75e-15)
    assert capacitance(body, "a", "vss") == pytest.approx(0.125e-15)
    assert capacitance(body, "y", "a") == pytest.approx(0.0625e-15)


def test_missing_cell_fails():
    with pytest.raises(SystemExit):
        kit.convert(CELL, ["NOCELL"])


def test_ports_joined_by_resistors_fail():
    shorted = CELL.replace("x_PM_TOY%A vss A N_M0_g N_M1_g N_A_2 PM_TOY%A", "x_PM_TOY%A vss A Y N_M1_g N_A_2 PM_TOY%A")
    with pytest.raises(ValueError):
        kit.convert(shorted, ["TOYINV"])
