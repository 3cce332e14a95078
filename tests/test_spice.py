import numpy as np
import pytest

from mustel import spice
from mustel.measure import crossings

RC = 1e3 * 1e-12
STEP = 1e-9


def deck():
    return "\n".join([
        "RC step and a kit-model inverter for the raw reader",
        spice.header("tt"),
        "Vdd vdd 0 {vdd}",
        "Vin in 0 pulse(0 {vdd} 1n 1p 1p 10n 20n)",
        "R1 in rc 1k",
        "C1 rc 0 1p",
        "Nup out in vdd vdd pmos_lvt l=20n nfin=2",
        "Ndown out in 0 0 nmos_lvt l=20n nfin=2",
        "Cload out 0 1f",
        ".options method=trap",
        ".control",
        "set filetype=binary",
        "tran 1p 3n",
        "meas tran rc_tau find v(rc) at=2n",
        "meas tran out_high find v(out) at=0.9n",
        "write step.raw v(in) v(rc) v(out)",
        "echo mustel: run complete",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spice")
    log = spice.run(deck(), folder, "step")
    return folder / "step.raw", log


# RAW READER

def test_raw_holds_the_run(run):
    wave = spice.read_raw(run[0])
    assert sorted(wave) == ["time", "v(in)", "v(out)", "v(rc)"]
    time = wave["time"]
    assert all(vector.shape == time.shape for vector in wave.values())
    assert time.size > 1000
    assert np.all(np.diff(time) > 0)
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(3e-9, rel=1e-9)


def test_raw_rc_step(run):
    wave = spice.read_raw(run[0])
    vdd = spice.vdd("tt")
    assert crossings(wave["time"], wave["v(in)"], vdd / 2, "rise") == pytest.approx([STEP + 0.5e-12], abs=1e-15)
    after = wave["time"] > STEP + 10e-12
    expected = vdd * (1 - np.exp(-(wave["time"][after] - STEP - 0.5e-12) / RC))
    assert wave["v(rc)"][after] == pytest.approx(expected, abs=2e-3)


def test_raw_inverter(run):
    wave = spice.read_raw(run[0])
    vdd = spice.vdd("tt")
    before = wave["time"] < 0.9e-9
    assert wave["v(out)"][before] == pytest.approx(vdd, abs=1e-3)
    assert wave["v(out)"][-1] == pytest.approx(0.0, abs=1e-3)
    assert crossings(wave["time"], wave["v(out)"], vdd / 2, "fall")[0] > STEP


def test_measures_of_the_run(run):
    values = spice.measures(run[1])
    vdd = spice.vdd("tt")
    assert values["rc_tau"] == pytest.approx(vdd * (1 - np.exp(-1)), rel=2e-3)
    assert values["out_high"] == pytest.approx(vdd, abs=1e-3)


def test_measures_drop_a_failed_measure():
    text = ("rc_tau              =  4.423569e-01\n"
            "\n"
            "Error: measure  never  when(WHEN) : out of interval\n"
            " meas tran never when v(out)=5 failed!\n"
            "no. of data rows : 3014\n")
    assert spice.measures(text) == {"rc_tau": pytest.approx(0.4423569)}


# GARBLED RAW FILES

def _header_and_body(path):
    data = path.read_bytes()
    marker = data.index(b"Binary:\n")
    return data[:marker].decode(), data[marker:]


def test_raw_truncated(run, tmp_path):
    data = run[0].read_bytes()
    for cut in (8, 1000, len(data) // 2):
        (tmp_path / "cut.raw").write_bytes(data[:-cut])
        with pytest.raises(spice.SimulationError):
            spice.read_raw(tmp_path / "cut.raw")


@pytest.mark.parametrize("garble", ["no_binary", "dropped_name", "complex", "more_points"])
def test_raw_garbled_header(run, tmp_path, garble):
    header, body = _header_and_body(run[0])
    original = header.encode() + body
    points = int(header.split("No. Points:")[1].split()[0])
    if garble == "no_binary":
        body = body.replace(b"Binary:\n", b"Values:\n", 1)
    elif garble == "dropped_name":
        header = header.replace("\t3\tv(out)\tvoltage\n", "")
    elif garble == "complex":
        header = header.replace("Flags: real", "Flags: complex")
    elif garble == "more_points":
        header = header.replace(f"No. Points: {points}", f"No. Points: {points + 1}")
    assert header.encode() + body != original
    (tmp_path / "garbled.raw").write_bytes(header.encode() + body)
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "garbled.raw")


@pytest.mark.parametrize("garble", ["count_word", "count_missing"])
def test_raw_garbled_count(run, tmp_path, garble):
    header, body = _header_and_body(run[0])
    if garble == "count_word":
        header = header.replace("No. Variables: 4", "No. Variables: four")
    else:
        header = header.replace("No. Variables: 4\n", "")
    assert "No. Variables: 4\n" not in header
    (tmp_path / "garbled.raw").write_bytes(header.encode() + body)
    with pytest.raises((spice.SimulationError, ValueError, KeyError)):
        spice.read_raw(tmp_path / "garbled.raw")


def test_raw_fewer_points_than_data(run, tmp_path):
    header, body = _header_and_body(run[0])
    points = int(header.split("No. Points:")[1].split()[0])
    header = header.replace(f"No. Points: {points}", f"No. Points: {points // 2}")
    (tmp_path / "garbled.raw").write_bytes(header.encode() + body)
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "garbled.raw")


# CROSSINGS

@pytest.fixture
def plain(monkeypatch):
    for variable in [*spice.CROSSING.values(), "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CORNER"]:
        monkeypatch.delenv(variable, raising=False)
    return monkeypatch


def header_fields(text):
    return dict(line.split(None, 1) for line in text.splitlines())


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_header_without_crossing(plain, corner):
    plain.setenv("SIGNOFF_CORNER", corner)
    limits = spice.corners()[corner]
    lines = spice.header().splitlines()
    assert lines[0].endswith(f"7nm_{limits['process'].upper()}.pm")
    assert lines[1:] == [f".temp {limits['temp']}", f".param vdd={limits['vdd']}",
                         f".param res_scale={limits['params']['res_scale']}",
                         f".param cap_scale={limits['params']['cap_scale']}"]
    assert spice.header() == spice.header(corner)
    assert spice.vdd() == limits["vdd"]
    assert spice.temperature() == limits["temp"]
    assert spice.process() == limits["process"]
    assert spice.params() == limits["params"]


def test_header_at_crossing(plain):
    plain.setenv("SIGNOFF_CORNER", "ss")
    plain.setenv("MUSTEL_TEMP", "-40")
    plain.setenv("MUSTEL_VDD", "0.735")
    plain.setenv("MUSTEL_RES_SCALE", "1.15")
    plain.setenv("MUSTEL_CAP_SCALE", "0.85")
    lines = spice.header().splitlines()
    assert lines[0].endswith("7nm_SS.pm")
    assert lines[1:] == [".temp -40.0", ".param vdd=0.735", ".param res_scale=1.15", ".param cap_scale=0.85"]
    assert spice.vdd() == 0.735
    assert spice.temperature() == -40
    assert spice.params() == {"res_scale": 1.15, "cap_scale": 0.85}

    plain.setenv("MUSTEL_PROCESS", "FF")
    assert spice.header().splitlines()[0].endswith("7nm_FF.pm")
    assert spice.process() == "ff"

    # A named corner stays as the limits file gives it.
    assert header_fields(spice.header("ss"))[".temp"] == "125"
    assert spice.vdd("tt") == 0.70


def test_crossing_one_variable(plain):
    plain.setenv("SIGNOFF_CORNER", "ff")
    plain.setenv("MUSTEL_CAP_SCALE", "1.15")
    assert spice.params() == {"res_scale": 0.85, "cap_scale": 1.15}
    assert spice.temperature() == -40
    assert spice.vdd() == 0.735


def test_oscillator_supply_wins(plain):
    plain.setenv("SIGNOFF_CORNER", "tt")
    plain.setenv("MUSTEL_VDD", "0.665")
    plain.setenv("SIGNOFF_VDD", "0.7")
    assert spice.vdd() == 0.7


@pytest.mark.parametrize("variable, value", [("MUSTEL_TEMP", "cold"), ("MUSTEL_VDD", "0,665"),
                                             ("MUSTEL_VDD", "7"), ("MUSTEL_CAP_SCALE", "-1.15"),
                                             ("MUSTEL_RES_SCALE", "nan"), ("MUSTEL_PROCESS", "sf")])
def test_garbled_crossing(plain, variable, value):
    plain.setenv(variable, value)
    with pytest.raises(spice.SimulationError):
        spice.header()
    with pytest.raises(spice.SimulationError):
        spice.conditions()


def test_crossing_under_signoff(plain, tmp_path):
    (tmp_path / "corner.sp").write_text(".temp 25\n")
    plain.setenv("SIGNOFF_HEADER", str(tmp_path / "corner.sp"))
    assert spice.header() == f".include {tmp_path / 'corner.sp'}\n"
    plain.setenv("MUSTEL_TEMP", "-40")
    with pytest.raises(spice.SimulationError):
        spice.header()
    with pytest.raises(spice.SimulationError):
        spice.temperature()


def test_deck_temperature_is_the_last_temp_line(tmp_path):
    assert spice.deck_temperature("title\n.temp 25\n* note\n.temp -40\nR1 a 0 1\n") == -40
    assert spice.deck_temperature("title\nR1 a 0 1\n") is None
    (tmp_path / "header.spice").write_text("* ss\n.temp 125\n")
    assert spice.deck_temperature("title\n.include header.spice\nR1 a 0 1\n", tmp_path) == 125


def test_deck_temperature_follows_nested_includes(tmp_path):
    # Under signoff a bench's deck includes its case file, which includes the corner's header by its path.
    (tmp_path / "corner").mkdir()
    (tmp_path / "corner" / "header.spice").write_text("* ff\n.temp -40\n")
    (tmp_path / "case.sp").write_text(f".include {tmp_path / 'corner' / 'header.spice'}\nR1 a 0 1\n")
    assert spice.deck_temperature("title\n.include case.sp\n.op\n", tmp_path) == -40
    (tmp_path / "case.sp").write_text(".include case.sp\nR1 a 0 1\n")  # includes itself: ends at the depth
    assert spice.deck_temperature("title\n.include case.sp\n.op\n", tmp_path) is None


def test_nodeset_leaves_driven_nodes_free():
    text = spice.nodeset({"vdd": 0.7, "a": 0.1, "xreg.pg": 0.4}, "title\nvdd vdd 0 0.7\nR1 a 0 1\n")
    assert text == ".nodeset v(a)=0.1 v(xreg.pg)=0.4\n"


def test_continuation_deck_sweeps_from_25_c_with_the_ic_nodes_held():
    text = ("title\n.temp -40\nR1 a 0 1k\n.ic v(ph0)=0 v(ph4)=0.4275\n.options klu\n.control\n"
            "tran 1p 2n\nwrite x.raw v(a)\necho mustel: run complete\n.endc\n.end\n")
    deck = spice.continuation_deck(text, -40.0, "start.raw")
    assert ".ic" not in deck and "tran" not in deck
    assert "dc temp 25 -40 -5" in deck and "write start.raw" in deck and "echo mustel: run complete" in deck
    assert "vcont_0 ph0 0 0" in deck and "vcont_1 ph4 0 0.4275" in deck
    assert deck.index("vcont_1") < deck.index("\n.end\n") and "R1 a 0 1k" in deck
    assert "dc temp 25 125 5" in spice.continuation_deck(text.replace("-40", "125"), 125.0, "start.raw")
