import math

import numpy as np
import pytest

from mustel import measure
from mustel.benches import logic

VCD = """$date today $end
$timescale 1 fs $end
$var wire 1 ! ref $end
$var wire 1 " fb $end
$enddefinitions $end
$dumpvars
0!
x"
$end
#1000000
1!
#2000000
0"
#3000000
0!
1"
"""


# VCD

def test_vcd_events_and_levels():
    waves = logic.read_vcd(VCD)
    times, levels = waves["ref"]
    assert np.allclose(times, [0, 1e-9, 3e-9])
    assert list(levels) == [0, 1, 0]
    assert list(waves["fb"][1]) == [-1, 0, 1]
    assert list(logic.sample(waves["ref"], np.array([0.5e-9, 1e-9, 1.5e-9, 5e-9]))) == [0, 0, 1, 0]
    assert np.allclose(logic.rises(waves["ref"]), [1e-9])
    assert np.allclose(logic.rises(waves["fb"]), [3e-9])


def test_vcd_timescale_is_applied():
    waves = logic.read_vcd(VCD.replace("1 fs", "1 ps"))
    assert np.allclose(waves["ref"][0], [0, 1e-6, 3e-6])


@pytest.mark.parametrize("text", [
    "",
    VCD.replace("$enddefinitions $end", ""),
    VCD.replace("$timescale 1 fs $end", ""),
    VCD.replace("1\"\n", "1?\n"),
    VCD.replace("#3000000", "#500000"),
])
def test_vcd_garbled_fails(text):
    with pytest.raises(measure.MeasurementError):
        logic.read_vcd(text)


def test_bus_value_most_significant_first():
    bits = np.array([[1, 0, 1], [0, 0, -1], [1, 1, 0]])
    assert list(logic.bus_value(bits)) == [5, 1, -1]


# MEASUREMENTS

def test_nearest_offsets_sign_and_size():
    ref = np.array([0.0, 4e-9, 8e-9])
    fb = np.array([30e-12, 4e-9 - 70e-12, 8e-9 + 10e-12])
    assert np.allclose(logic.nearest_offsets(ref, fb), [30e-12, -70e-12, 10e-12])
    assert np.all(np.isinf(logic.nearest_offsets(ref, np.array([]))))


def test_settle_time_known_answer():
    ref = np.arange(1000) * 4e-9
    offsets = np.where(ref < 1e-6, 200e-12, 20e-12)
    settle = logic.settle_time(ref, offsets, 0.2e-6, ref[-1] + 1e-12)
    assert settle == pytest.approx(0.8e-6, abs=1e-12)
    assert logic.settle_time(ref, offsets, 1.5e-6, ref[-1] + 1e-12) == 0.0


def test_settle_time_unsettled_or_too_short_is_none():
    ref = np.arange(1000) * 4e-9
    assert logic.settle_time(ref, np.full(1000, 60e-12), 0, ref[-1]) is None
    offsets = np.where(ref < 3.8e-6, 100e-12, 0.0)
    assert logic.settle_time(ref, offsets, 0, ref[-1]) is None
    with pytest.raises(measure.MeasurementError):
        logic.settle_time(ref, offsets, 5e-6, 6e-6)


@pytest.mark.parametrize("first, second", [(0.3e-6, 1.1e-6), (1.1e-6, 0.3e-6)])
def test_relock_times_per_step_in_both_orders(first, second):
    ref = np.arange(2000) * 4e-9
    steps = np.array([1e-6, 4e-6])
    late = ((ref >= steps[0]) & (ref < steps[0] + first)) | ((ref >= steps[1]) & (ref < steps[1] + second))
    fb = ref + np.where(late, 300e-12, 10e-12)
    relocks = logic.relock_times(ref, fb, steps)
    assert relocks == pytest.approx([first, second], abs=4.1e-9)
    assert relocks.max() == pytest.approx(max(first, second), abs=4.1e-9)


def test_relock_times_unsettled_is_inf():
    ref = np.arange(2000) * 4e-9
    fb = ref + np.where(ref > 5e-6, 300e-12, 10e-12)
    relocks = logic.relock_times(ref, fb, np.array([1e-6, 4e-6]))
    assert relocks[0] == pytest.approx(0.0, abs=4.1e-9)
    assert np.isinf(relocks[1])


def test_pulse_lengths():
    assert logic.pulse_lengths([0, 1, 1, 0, 1, 1, 1], 1) == [2, 3]
    assert logic.pulse_lengths([0, 1, 1, 0, 1, 1, 1], 0) == [1, 1]


# RING MODEL

def test_fit_reproduces_the_typed_figures():
    fit = logic.ring_fit()
    for level, hz in logic.BAND10.items():
        assert logic.model_hz(fit, 10, level) == pytest.approx(hz, rel=0.001)
    # A quadratic code law misses band 15 by 0.48 % with doubled wire loads: the step from 15 to 16, where
    # branch 4 comes in for branches 0 to 3, is 1.5 % against about 2 % either side.
    for code, hz in logic.CENTRES.items():
        assert logic.model_hz(fit, code) == pytest.approx(hz, rel=0.005 if code == 15 else 0.004)
    assert logic.drift(fit, 25) == 0


def test_regulator_fit_reproduces_the_centre_points():
    fit = logic.ring_fit()
    nominal = logic.RING_ON_REG[(25, "centre")][0]
    for celsius in (-40, 25, 125):
        hz, vr = logic.RING_ON_REG[(celsius, "centre")]
        assert logic.vr_centre(fit, celsius) == pytest.approx(vr, abs=1e-9)
        assert nominal * logic.regulated_ratio(fit, celsius) == pytest.approx(hz, rel=1e-9)


def test_regulator_fit_reproduces_the_range_ends():
    fit = logic.ring_fit()
    nominal = logic.RING_ON_REG[(25, "centre")][0]
    for celsius in (-40, 25, 125):
        top, bottom = logic.slow_range(fit, celsius)
        centre = logic.RING_ON_REG[(celsius, "centre")][1]
        assert centre + top == pytest.approx(logic.RING_ON_REG[(celsius, "top")][1], abs=0.5e-3)
        assert centre + bottom == pytest.approx(logic.RING_ON_REG[(celsius, "bottom")][1], abs=0.5e-3)
    # The df/dvr law is fitted at 25 C, where it passes through both ends.
    top, bottom = logic.slow_range(fit, 25)
    assert top == pytest.approx(0.0170, abs=0.2e-3) and bottom == pytest.approx(-0.0336, abs=0.5e-3)
    for end in ("top", "bottom"):
        hz, vr = logic.RING_ON_REG[(25, end)]
        assert nominal * logic.supply_law(fit, vr) == pytest.approx(hz, rel=1e-9)
    # The own drift at fixed vr runs the other way to the regulator's coefficient.
    assert fit["a1"] < 0 < fit["tc1"]
    assert logic.drift(fit, 125) < 0 < logic.drift(fit, -40)


def test_model_tuning_is_flat_above_the_window():
    fit = logic.ring_fit()
    top = logic.model_hz(fit, 10, 0.25)
    assert fit["vtop"] == 0.25
    assert logic.model_hz(fit, 10, 0.4) == top
    assert logic.model_hz(fit, 10, 0.2) < top
    assert logic.reach_pct(fit) == pytest.approx((4.1978 / 4.0151 - 1) * 100, abs=0.05)
    assert logic.model_hz(fit, 10) > logic.model_hz(fit, 11)


def test_header_error_known_answer():
    header = logic.Header(dead=30e-9, start=-0.5, tau=20e-9, offset=0.001)
    assert header.error(0.0) == header.error(30e-9) == pytest.approx(-0.5)
    assert header.error(50e-9) == pytest.approx(0.001 - 0.501 / math.e)
    assert header.error(1e-6) == pytest.approx(0.001, abs=1e-12)
    assert header.error(70e-9) > header.error(50e-9)


def test_header_case_follows_the_slow_corner():
    wait = logic.logic_parameters()["start_wait"] / logic.REFERENCE_HZ
    assert abs(logic.HEADER_SLOW.error(wait)) < 0.002
    assert logic.HEADER_SLOW.error(wait / 2) < logic.HEADER_TYPICAL.error(wait / 2) < 0


def test_search_keeps_the_nearer_band_in_both_orders():
    fit = logic.ring_fit()
    centre = logic.model_hz(fit, 12)
    end, allowed, counts = logic.search_outcome(fit, centre * 1.003)
    assert (end, allowed) == (11, {12})
    assert counts[11] > 256 > counts[12]
    end, allowed, _ = logic.search_outcome(fit, centre * 0.997)
    assert (end, allowed) == (12, {12})


def test_search_at_the_ends_of_the_range():
    fit = logic.ring_fit()
    end, allowed, counts = logic.search_outcome(fit, 1.5 * logic.model_hz(fit, 0))
    assert (end, allowed) == (0, {0}) and counts[0] < 256 - 8
    end, allowed, counts = logic.search_outcome(fit, 0.5 * logic.model_hz(fit, 31))
    assert (end, allowed) == (31, {31}) and counts[31] > 256 + 8


# CASES

def test_case_list_holds_the_new_cases():
    names = [case.name for case in logic.cases(logic.ring_fit())]
    for name in ("ramp", "ramp_held", "range_end", "rate_change", "relock", "stopped", "cold_n12", "cold_n14",
                 "cold_n16", "cold_slow_reference", "header", "nearer_band", "beyond_reach", "unreachable"):
        assert names.count(name) == 1
    held = next(case for case in logic.cases(logic.ring_fit()) if case.name == "ramp_held")
    assert any(address == logic.CONTROL and data & logic.SLOW_HOLD for _, address, data in held.writes)


def test_case_times_follow_the_bias_wait():
    fit = logic.ring_fit()
    short = {case.name: case for case in logic.cases(fit, 16)}
    long = {case.name: case for case in logic.cases(fit, 1536)}
    shift = 1520 / logic.REFERENCE_HZ
    for name in ("ramp", "cold_n16", "unreachable"):
        assert long[name].stop - short[name].stop == pytest.approx(shift)
    assert long["ramp"].reference[1][0] - short["ramp"].reference[1][0] == pytest.approx(shift)
    assert long["ramp"].temperature[1][0] - short["ramp"].temperature[1][0] == pytest.approx(shift)
    # Writes ahead of the ring's start stay where they are.
    assert long["cold_n12"].writes == short["cold_n12"].writes
    assert long["cold_slow_reference"].stop == short["cold_slow_reference"].stop


def test_every_case_but_one_runs_on_the_fast_reference():
    cases = logic.cases(logic.ring_fit())
    assert [case.name for case in cases if case.charge != logic.CHARGE] == ["cold_slow_reference"]
    assert logic.CHARGE == logic.Charge(dead=0.49e-6, tau=0.32e-6)


def test_slow_reference_restarts_once_vr_is_up():
    fit = logic.ring_fit()
    parameters = logic.logic_parameters()
    case = next(case for case in logic.cases(fit) if case.name == "cold_slow_reference")
    restart = case.writes[-1][0]
    assert case.writes[-1][1:] == (logic.CONTROL, logic.ENABLE | logic.RESTART | logic.TRACK_ENABLE)
    assert fit["vr0"] * math.exp(-(restart - case.charge.dead) / case.charge.tau) < 0.1e-3
    # The CODE read falls between the fourth empty count and the restart. An attempt takes about 330
    # cycles, and all four must end before the reference starts to charge.
    attempts = (parameters["bias_wait"] + 4 * 330) / logic.REFERENCE_HZ
    assert attempts < case.charge.dead < case.reads[0][0] < restart
    assert case.reads[0][1] == logic.CODE


def test_divide_ratios_follow_the_writes():
    case = logic.Case("rate", 20e-6, writes=[(60e-9, logic.DIVIDE, 0b00), (9e-6, logic.DIVIDE, 0b01),
                                             (10e-6, logic.CONTROL, 0b1001)])
    assert logic.divide_ratios(case) == [(0.0, 16), (60e-9, 12), (9e-6, 14)]
    assert logic.ratio_at(case, 80e-9) == 12
    assert logic.ratio_at(case, 30e-9) == 16
    assert logic.ratio_at(case, 19e-6) == 14


def run_with(band_events, ref_edges, fb_edges):
    times = np.arange(0, 10e-6, 4e-9)
    band = band_events[1][np.searchsorted(band_events[0], times, side="right") - 1]
    empty = np.zeros(times.size, dtype=int)
    return logic.Trace(times, *([empty] * 11), band, empty, empty, np.ones(times.size, dtype=bool), 0, 0,
                       ref_edges, fb_edges, band_events)


def test_band_changes_after_calibration():
    events = (np.array([0.0, 1e-6, 3e-6, 5e-6, 6e-6]), np.array([16, 10, 9, 9, 10]))
    run = run_with(events, np.array([0.0]), np.array([0.0]))
    times, codes, calibrated = logic.band_changes(run, 2e-6)
    assert calibrated == 10
    assert np.allclose(times, [3e-6, 6e-6]) and list(codes) == [9, 10]
    times, _, _ = logic.band_changes(run, 7e-6)
    assert times.size == 0


def test_largest_offset_over_a_span():
    ref = np.arange(1000) * 4e-9
    fb = ref + np.where((ref > 1e-6) & (ref < 2e-6), 80e-12, -5e-12)
    fb[600] += 300e-12
    run = run_with((np.array([0.0]), np.array([10])), ref, fb)
    assert logic.largest_offset(run, 0.5e-6, 2.2e-6) == pytest.approx(80e-12)
    assert logic.largest_offset(run, 2.2e-6, 3e-6) == pytest.approx(295e-12)
    with pytest.raises(measure.MeasurementError):
        logic.largest_offset(run, 5e-6, 6e-6)


def test_relock_record_keeps_the_longest():
    figures = {}
    logic.record_relock(figures, 0.3e-6)
    logic.record_relock(figures, 0.1e-6)
    assert figures["relock_max_us"] == pytest.approx(0.3)


# STIMULUS

def test_reference_follows_a_frequency_step():
    case = logic.Case("step", 1e-6, reference=[(0.0, 250e6), (0.5e-6, 500e6)])
    edges = logic.reference_edges(case)
    periods = np.diff(edges)
    assert edges[0] == pytest.approx(1e-9)
    assert np.allclose(periods[edges[1:] < 0.5e-6], 4e-9)
    assert np.allclose(periods[edges[:-1] > 0.51e-6], 2e-9)
    assert edges[-1] < 1e-6


def test_stimulus_marks_every_rising_edge_and_writes_once():
    case = logic.Case("write", 0.4e-6, writes=[(60e-9, logic.DIVIDE, 0b01)])
    rising = logic.reference_edges(case)
    text, read_start = logic.stimulus(case, rising)
    rows = [line.split() for line in text.splitlines()]
    times = np.array([float(row[0]) for row in rows])
    assert np.all(np.diff(times) > 0)
    column = {pin: index + 1 for index, pin in enumerate(logic.STIMULUS_PINS)}
    ref = np.array([row[column["ref"]] == "1s" for row in rows])
    pre = np.array([row[column["pre"]] == "1s" for row in rows])
    ref_rises = times[1:][ref[1:] & ~ref[:-1]]
    pre_rises = times[1:][pre[1:] & ~pre[:-1]]
    assert np.allclose(ref_rises, rising, atol=1e-15)
    assert np.allclose(ref_rises - pre_rises, logic.PRE_EDGE, atol=1e-15)
    rise_rows = [rows[index + 1] for index in np.nonzero(ref[1:] & ~ref[:-1])[0]]
    written = [row for row in rise_rows if row[column["write"]] == "1s"]
    assert len(written) == 1
    assert [written[0][column[f"a{bit}"]] for bit in (2, 1, 0)] == ["0s", "0s", "1s"]
    assert [written[0][column[f"d{bit}"]] for bit in (1, 0)] == ["0s", "1s"]
    assert read_start > rising[-logic.READ_CYCLES - 1]
    release = times[np.argmax([row[column["rst_n"]] == "1s" for row in rows])]
    assert release == pytest.approx(logic.RESET_RELEASE)
    assert not math.isclose(release % 4e-9, 1e-9, abs_tol=0.2e-9)


def test_stimulus_reads_an_address_for_two_cycles():
    case = logic.Case("read", 0.4e-6, reads=[(100e-9, logic.CODE)])
    rising = logic.reference_edges(case)
    text, _ = logic.stimulus(case, rising)
    rows = [line.split() for line in text.splitlines()]
    column = {pin: index + 1 for index, pin in enumerate(logic.STIMULUS_PINS)}
    address = lambda row: int("".join(row[column[f"a{bit}"]][0] for bit in (2, 1, 0)), 2)
    times = np.array([float(row[0]) for row in rows])
    rising_rows = [rows[np.searchsorted(times, edge, side="right") - 1] for edge in rising]
    addresses = [address(row) for row in rising_rows]
    assert addresses[:-logic.READ_CYCLES].count(logic.CODE) == 2
    first = addresses.index(logic.CODE)
    assert rising[first] > 100e-9 and addresses[first + 2] == logic.STATUS
    assert all(row[column["write"]] == "0s" for row in rows)


def test_phase_offsets_known_answer():
    ndiv, rate = 16, 250e6
    time = np.linspace(0, 1e-6, 20001)
    start = (0.125 + 0.5 * ndiv - 1) / ndiv + logic.FB_DELAY * rate
    # fb leads the reference edges by 20 ps
    divided = start + rate * (time + 20e-12)
    ref = 4e-9 + np.arange(200) * 4e-9
    offsets = logic.phase_offsets(time, divided, ref, ndiv)
    assert np.allclose(offsets, -20e-12, atol=1e-15)
    stopped = np.where(time < 0.5e-6, 0.0, divided - rate * 0.5e-6)
    offsets = logic.phase_offsets(time, stopped, ref, ndiv)
    assert np.all(np.isnan(offsets[ref < 0.49e-6]))
    assert np.allclose(offsets[ref > 0.51e-6], -20e-12, atol=1e-15)


def test_phase_swing_from_the_median_ahead():
    ref = np.arange(1000) * 4e-9
    run = run_with((np.array([0.0]), np.array([10])), ref, ref)
    run.phase_offsets = np.where(ref < 2e-6, -28e-12, -28e-12 + 6e-12 * np.sin(ref * 1e6))
    assert logic.phase_swing(run, 2e-6, 4e-6) == pytest.approx(6e-12, rel=0.01)
    run.phase_offsets = None
    with pytest.raises(measure.MeasurementError):
        logic.phase_swing(run, 2e-6, 4e-6)
