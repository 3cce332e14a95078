import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def case(name):
    return (CASES / name).read_text()


# DETAILED ROUTING

def test_route_clean_reads_last_iteration():
    assert run.route_drc(case("route_drc_empty.rpt"), case("route_clean.log")) == 0


def test_route_dirty_counts_report_entries():
    assert run.route_drc(case("route_drc_two.rpt"), case("route_dirty.log")) == 2


def test_route_report_and_log_must_agree():
    with pytest.raises(run.FlowError, match="lists 2 violations, the log 0"):
        run.route_drc(case("route_drc_two.rpt"), case("route_clean.log"))
    with pytest.raises(run.FlowError, match="lists 0 violations, the log 2"):
        run.route_drc(case("route_drc_empty.rpt"), case("route_dirty.log"))


def test_route_cut_or_garbled_fails():
    with pytest.raises(run.FlowError, match="did not finish"):
        run.route_drc(case("route_drc_empty.rpt"), case("route_cut.log"))
    with pytest.raises(run.FlowError, match="without a violation entry"):
        run.route_drc(case("route_drc_garbled.rpt"), case("route_clean.log"))
    with pytest.raises(run.FlowError, match="no violation count"):
        run.route_drc(case("route_drc_empty.rpt"), "Elapsed time: 0:01.00[h:]min:sec.\n")


# FINAL TIMING

def test_worst_slack_slow_setup_fast_hold():
    figures = run.final_figures(case("figures_slow_setup.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(0.8376, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.01855, abs=1e-5)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.9276, abs=1e-4)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.06293, abs=1e-5)
    assert figures["antenna_nets"] == 0


def test_worst_slack_fast_setup_slow_hold():
    figures = run.final_figures(case("figures_fast_setup.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.0125, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.00725, abs=1e-6)
    assert figures["antenna_nets"] == 3


@pytest.mark.parametrize("name, message", [
    ("figures_cut.rpt", "no end line"),
    ("figures_garbled.rpt", "no number"),
    ("figures_one_corner.rpt", "not at"),
    ("figures_unconstrained.rpt", "no constrained hold path at slow"),
])
def test_final_figures_bad_report_fails(name, message):
    with pytest.raises(run.FlowError, match=message):
        run.final_figures(case(name))


def test_final_figures_without_unit_or_antenna_fails():
    text = case("figures_slow_setup.rpt")
    with pytest.raises(run.FlowError, match="no time unit"):
        run.final_figures(text.replace("time_unit 9.999999960041972e-13\n", ""))
    with pytest.raises(run.FlowError, match="no antenna count"):
        run.final_figures(text.replace("antenna_nets 0\n", ""))
    with pytest.raises(run.FlowError, match="no end line"):
        run.final_figures("")


# DESIGN SIZE

def test_design_size_leaves_out_fill_and_tap_cells():
    size = run.design_size(case("metrics.json"))
    assert size["cells"] == 2027 - 162
    assert size["core_area_um2"] == pytest.approx(479.478)


@pytest.mark.parametrize("name, message", [
    ("metrics_cut.json", "unreadable"),
    ("metrics_mismatch.json", "do not add up"),
])
def test_design_size_bad_metrics_fails(name, message):
    with pytest.raises(run.FlowError, match=message):
        run.design_size(case(name))


def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="missing"):
        run.figures(tmp_path)
