import pytest

from mustel import crossings, spice


def record(tmp_path, case="ss_cold", bench="edge", exit_code=0, reason="", figures="high_trip_v = 0.21\n",
           end=True):
    text = (f"case: {case}\nbench: {bench}\ncommand: python3 -m mustel.benches.{bench}\nfolder: x\n"
            f"exit: {exit_code}\nreason: {reason}\n\n# FIGURES\n{figures}\n# STANDARD OUTPUT\nseed = 9\n\n"
            f"# STANDARD ERROR\n\n" + (crossings.END + "\n" if end else ""))
    path = tmp_path / f"{case}_{bench}.txt"
    path.write_text(text)
    return path


def test_figures():
    text = "seed 3: high +0.2100 V\nfmin_ghz = 2.7310\nerrors = 0\nratio = -1.5e-3\nfmin_ghz = 2.9\nnote = n/a\n"
    assert crossings.figures(text) == {"fmin_ghz": 2.9, "errors": 0.0, "ratio": -1.5e-3}


@pytest.mark.parametrize("value, low, high, verdict", [
    (2.9, None, 3.0, "passes"), (3.1, None, 3.0, "fails"), (4.1, 4.0, None, "passes"), (3.9, 4.0, None, "fails"),
    (0.16, 0.17, 0.23, "fails"), (0.24, 0.17, 0.23, "fails"), (0.2, 0.17, 0.23, "passes"), (None, 0, None, "missing")])
def test_judge(value, low, high, verdict):
    assert crossings.judge(value, low, high) == verdict


def test_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "corner.sp")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    env = crossings.environment("ff_hot_low")
    assert "SIGNOFF_HEADER" not in env and "SIGNOFF_VDD" not in env
    assert (env["SIGNOFF_CORNER"], env["MUSTEL_PROCESS"]) == ("ss", "ff")
    assert (env["MUSTEL_TEMP"], env["MUSTEL_VDD"]) == ("125", "0.665")
    assert (env["MUSTEL_RES_SCALE"], env["MUSTEL_CAP_SCALE"]) == ("0.85", "0.85")
    cold = crossings.environment("ss_cold")
    assert (cold["SIGNOFF_CORNER"], cold["MUSTEL_TEMP"], cold["MUSTEL_CAP_SCALE"]) == ("ss", "-40", "1.15")


def test_load(tmp_path):
    path = record(tmp_path)
    path.write_text(path.read_text().replace("seed = 9\n", "seed = 9\nexit: 3\n"))
    loaded = crossings.load(path)
    assert loaded == {"case": "ss_cold", "bench": "edge", "exit": 0, "reason": "", "figures": {"high_trip_v": 0.21}}


@pytest.mark.parametrize("garble", ["cut", "exit_word", "no_case", "no_figures"])
def test_load_garbled(tmp_path, garble):
    path = record(tmp_path, end=garble != "cut")
    text = path.read_text()
    if garble == "exit_word":
        path.write_text(text.replace("exit: 0", "exit: zero"))
    elif garble == "no_case":
        path.write_text(text.replace("case: ss_cold\n", ""))
    elif garble == "no_figures":
        path.write_text(text.replace("# FIGURES\n", ""))
    with pytest.raises(crossings.CrossingError):
        crossings.load(path)


def test_summary(tmp_path):
    record(tmp_path, "ss_cold", figures="high_trip_v = 0.21\n")
    record(tmp_path, "ff_hot_low", figures="high_trip_v = 0.25\n")
    record(tmp_path, "ss_fast_passives", exit_code=1, reason="edge: run ended early", figures="")
    rows = [("edge_high_trip", "edge.high_trip_v", 0.17, 0.23, ""), ("range_low", "osc.fmin_ghz", None, 3.0, "")]
    text = crossings.summary(crossings.records(tmp_path), rows)
    line = next(line for line in text.splitlines() if line.startswith("| edge_high_trip"))
    assert line.split(" | ")[4:] == ["0.21 passes", "0.25 fails", "bench failed |"]
    assert "| ss_fast_passives | edge | failed (exit 1) | edge: run ended early |" in text
    assert "range_low" not in text


def test_rows_hold_the_locked_limits():
    rows = {name: (figure, low, high) for name, figure, low, high, _ in crossings.rows()}
    assert rows["range_high"] == ("osc.fmax_ghz", 4.0, None)
    assert rows["range_low"] == ("osc.fmin_ghz", None, 3.0)
    assert crossings.CASES["ss_cold"]["process"] in spice.PROCESSES
