import re
from pathlib import Path

import numpy as np
import pytest

from mustel import mismatch

CHAIN = (Path(__file__).parent / "cases" / "mismatch_chain.sp").read_text()
SEEDS = range(1, 17)
SIGMA = 0.010


def devices(definitions):
    """(subcircuit, device line) for every device line of the copies."""
    found = []
    for name, (_, body) in mismatch.subcircuits(definitions).items():
        found += [(name, line) for line in body if line[0].lower() == "n"]
    return found


# REPRODUCIBILITY

def test_same_seed_same_netlist():
    first = mismatch.apply(CHAIN, {"xc": "chain"}, 7)
    again = mismatch.apply(CHAIN, {"xc": "chain"}, 7)
    assert first[0] == again[0]
    assert first[1] == again[1]


def test_seeds_differ():
    drawn = [tuple(mismatch.apply(CHAIN, {"xc": "chain"}, seed)[1].values()) for seed in SEEDS]
    assert len(set(drawn)) == len(drawn)


# EVERY DEVICE

def test_every_device_gets_its_offset():
    definitions, offsets = mismatch.apply(CHAIN, {"xc": "chain"}, 3)
    expected = {f"xc.{stage}.{device}" for stage in ("xa", "xb")
                for device in ("nmn", "nmp", "x1.nm0", "x1.nm1", "x2.nm0", "x2.nm1")}
    assert set(offsets) == expected
    lines = devices(definitions)
    assert len(lines) == len(expected)
    assert all(line.count("delvtrand=") == 1 for _, line in lines)
    written = sorted(float(re.search(r"delvtrand=(\S+)", line)[1]) for _, line in lines)
    assert written == pytest.approx(sorted(offsets.values()), rel=1e-6)
    assert len(set(written)) == len(written)


def test_passives_and_instances_untouched():
    definitions, _ = mismatch.apply(CHAIN, {"xc": "chain"}, 3)
    for name, (_, body) in mismatch.subcircuits(definitions).items():
        for line in body:
            if line[0].lower() in "crx":
                assert "delvtrand" not in line


# NESTED COPIES

def test_nested_subcircuits_copied_per_instance():
    definitions, offsets = mismatch.apply(CHAIN, {"xc": "chain", "xd": "chain"}, 4)
    library = mismatch.subcircuits(definitions)
    for top in ("xc", "xd"):
        assert f"chain__{top}" in library
        for stage in ("xa", "xb"):
            assert f"stage__{top}__{stage}" in library
            for cell in ("x1", "x2"):
                assert f"cell__{top}__{stage}__{cell}" in library
                assert f"pm_cell%a__{top}__{stage}__{cell}__x_pm_cell%a" in library
    assert len(library) == 2 * (1 + 2 * (1 + 2 * 2))
    assert len(offsets) == 24

    # each copy instantiates its own children
    _, body = library["stage__xd__xb"]
    targets = [line.split()[-1] for line in body if line.startswith("x")]
    assert targets == ["cell__xd__xb__x1", "cell__xd__xb__x2"]
    _, body = library["chain__xc"]
    assert [line.split()[-1] for line in body if line.startswith("x")] == ["stage__xc__xa", "stage__xc__xb"]
    for name, (head, _) in library.items():
        assert head.split()[1] == name


def test_ports_kept():
    definitions, _ = mismatch.apply(CHAIN, {"xc": "chain"}, 1)
    library = mismatch.subcircuits(definitions)
    assert library["cell__xc__xa__x1"][0].split()[2:] == ["VSS", "VDD", "A", "Y"]
    assert library["chain__xc"][0].split()[2:] == ["in", "out", "vdd", "vss"]


# SIGMA

def population(count):
    """count devices each of one, four and eight fins, the eight-fin ones with nfin on a continuation."""
    lines = [".subckt many d g s"]
    for index in range(count):
        lines.append(f"Nsingle{index} d g s s nmos_lvt l=20n nfin=1")
        lines.append(f"Nfour{index} d g s s pmos_lvt l=20n nfin=4")
        lines.append(f"Neight{index} d g s s nmos_lvt l=20n")
        lines.append("+ nfin=2 nf=4")
    lines.append(".ends many")
    return "\n".join(lines) + "\n"


def test_sigma_scales_with_fin_count():
    # The sample sigma of n normal draws spreads by 1/sqrt(2n) relative, 0.8 % for n = 8000 (500
    # devices a group over the 16 seeds). A 3 % tolerance is about four of those, while a slip in
    # the scaling (1/nfin for 1/sqrt(nfin), nf ignored, a continuation line lost) moves sigma by
    # 40 % or more.
    text = population(500)
    groups = {"single": [], "four": [], "eight": []}
    for seed in SEEDS:
        _, offsets = mismatch.apply(text, {"xm": "many"}, seed)
        for path, offset in offsets.items():
            groups[re.match(r"xm\.n([a-z]+)\d+$", path)[1]].append(offset)
    for name, fins in (("single", 1), ("four", 4), ("eight", 8)):
        drawn = np.array(groups[name])
        assert drawn.size == 8000
        assert np.std(drawn) == pytest.approx(SIGMA / np.sqrt(fins), rel=0.03)
        assert abs(np.mean(drawn)) < 4 * SIGMA / np.sqrt(fins * drawn.size)


def test_sigma_argument():
    _, offsets = mismatch.apply(population(2000), {"xm": "many"}, 1, sigma=0.002)
    single = np.array([value for path, value in offsets.items() if ".nsingle" in path])
    assert np.std(single) == pytest.approx(0.002, rel=0.05)


# REFUSALS

@pytest.mark.parametrize("fins", ["nfin={fins}", "nfin=four", "nfin=2 nf=two", "nfin="])
def test_non_numeric_fin_count_raises(fins):
    text = f".subckt bad d g s\nN1 d g s s nmos_lvt l=20n {fins}\n.ends bad\n"
    with pytest.raises(ValueError):
        mismatch.apply(text, {"xb": "bad"}, 1)


def test_unknown_subcircuit_raises():
    with pytest.raises(ValueError):
        mismatch.apply(CHAIN, {"xc": "chains"}, 1)


def test_unterminated_subcircuit_raises():
    with pytest.raises(ValueError):
        mismatch.apply(CHAIN.replace(".ends chain", ""), {"xc": "chain"}, 1)


def test_missing_child_subcircuit_raises():
    without_cell = CHAIN.replace(".subckt CELL", ".subckt OTHER")
    with pytest.raises(ValueError):
        mismatch.apply(without_cell, {"xc": "chain"}, 1)


def test_copy_names_are_unique():
    definitions, _ = mismatch.apply(CHAIN, {"xa": "stage", "xa_x1": "cell"}, 1)
    names = re.findall(r"^\.subckt\s+(\S+)", definitions, re.M)
    assert len(names) == len(set(names))


def test_colliding_copy_names_raise():
    with pytest.raises(ValueError):
        mismatch.apply(CHAIN, {"xa": "stage", "xa__x1": "cell"}, 1)


# PARAMETERISED SIZES

PARAMETERISED = """
.subckt slice node ctrl vss nv=4
Nv ctrl node ctrl vss nmos_lvt l=80n nfin={nv}
Cc node g {nv*1f*cap_scale}
.ends slice
.subckt branch node ctrl vss w=1
Nq vss node vss vss nmos_lvt l=80n nfin={41*w}
xs node ctrl vss slice nv={4*w}
.ends branch
.subckt bank node ctrl vss
xb0 node ctrl vss branch w=1
xb4 node ctrl vss branch w=16
xbase node ctrl vss slice
.ends bank
"""


def test_fin_expressions_take_the_instance_parameters():
    # Draw the same seed twice: the offsets scale as 1/sqrt(fins), so their ratios to a one-fin reference
    # give back the fin count that each copy evaluated.
    _, offsets = mismatch.apply(PARAMETERISED, {"xk": "bank"}, 5, sigma=1.0)
    rng = np.random.default_rng(5)
    draws = rng.normal(0.0, 1.0, len(offsets))
    fins = {path: (draw / offset) ** 2 for (path, offset), draw in zip(offsets.items(), draws)}
    assert fins["xk.xb0.nq"] == pytest.approx(41)
    assert fins["xk.xb0.xs.nv"] == pytest.approx(4)
    assert fins["xk.xb4.nq"] == pytest.approx(656)
    assert fins["xk.xb4.xs.nv"] == pytest.approx(64)
    assert fins["xk.xbase.nv"] == pytest.approx(4)


def test_fin_expression_of_an_unknown_parameter_raises():
    text = PARAMETERISED.replace("nfin={41*w}", "nfin={41*width}")
    with pytest.raises(ValueError):
        mismatch.apply(text, {"xk": "bank"}, 1)


def test_values_with_suffixes_and_expressions():
    assert mismatch.value("2.5k", {}) == pytest.approx(2500)
    assert mismatch.value("1meg", {}) == pytest.approx(1e6)
    assert mismatch.value("{4*w+2}", {"w": 3.0}) == pytest.approx(14)
    assert mismatch.value("{-(w/2)**2}", {"w": 4.0}) == pytest.approx(-4)
    with pytest.raises(ValueError):
        mismatch.value("{__import__('os')}", {})
