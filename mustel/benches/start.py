import sys

import numpy as np

from mustel import measure, spice
from mustel.benches import oscillator as osc
from mustel.benches import quad
from mustel.benches import reg
from mustel.benches import ring
from mustel.benches.logic import rtl_parameter

# The start-up run begins at power-up with every capacitor empty and follows the sequencer: the bias enable
# with the supply, osc_en and osc_start after the bias wait, and, while the ring gives no edge, each count and
# retry. The settled and restart runs go beside it, since the start-up run alone sets the bench's time. The
# start-up band's step comes from the same two pilot runs as the ring bench's preset (bands 0 and 31; band 31
# is the start-up band).

POWER_RAMP = 2e-9  # supply from 0 V, with the bias enable
POWER_STOP = 10e-9
POWER_STEP = 5e-12
EMPTY_LEVEL = 1e-3  # V, every node at the run's first point
# Segments with a quiet ring and no control edge take 200 ps steps. 500 ps left NaN in the kit model at tt,
# 0.9 us into the bias wait, and 200 ps and 50 ps both stopped tt on a too-small step at a fall of
# osc_start, so every control edge lies in a segment at ENABLE_STEP or at the ring's step. Where the ring
# starts in a 200 ps segment, the segment runs again at the ring's step.
IDLE_STEP = 200e-12
IDLE_PRINT = 10e-9  # the bias wait keeps its points at this spacing, interpolated
QUIET_PRINT = 1e-9  # the waits and counts before the read, likewise
ENABLE_PRINT = 100e-12
FINE_PRINT = 1e-12
READ_SPAN = 6e-9  # the read segment ends the start-up wait at the ring's step
READ_EDGES = 4  # buffered clock edges within the read window that count as a running ring
SETTLE_LEVEL = 0.1e-3  # V, reg's filtered levels against the settled run's
LAW_SPAN = (0.3, 0.9999)  # shares of the settled level that the reference's charge law is fitted over
# The enable's edge runs at 5 ps from ENABLE_LEAD before osc_en to ENABLE_HOLD after it. At ff with 15 % high
# passives a 20 ps step stopped on a too-small step at the enable edge.
ENABLE_LEAD = 1e-9
ENABLE_HOLD = 2e-9
ENABLE_STEP = 5e-12
QUIET_LEVEL = 0.1  # of vdd
COUNT_TAIL = 2  # cycles from the end of a count to the sequencer's next state
NO_EDGE_PCT = 100.0  # error of a ring that gives no edge, f = 0


# SEQUENCE

def sequence():
    """The sequencer's timing from the RTL, in reference cycles."""
    return {"bias_wait": rtl_parameter("sequencer", "BIAS_WAIT"),
            "start_wait": rtl_parameter("control_logic", "START_WAIT"),
            "off_wait": rtl_parameter("sequencer", "OFF_WAIT"),
            "retries": rtl_parameter("sequencer", "RETRIES"),
            "count": rtl_parameter("band_search", "SETTLE") + rtl_parameter("band_search", "TARGET") + COUNT_TAIL}


def attempts(timing, period=ring.REFERENCE_PERIOD, enable=POWER_RAMP):
    """(osc_en rise, end of the start-up wait, end of the count) of every attempt, in seconds from power-up,
    for a ring that gives no edge at any count."""
    found, time = [], enable + timing["bias_wait"] * period
    for _ in range(timing["retries"] + 1):
        wait_end = time + timing["start_wait"] * period
        count_end = wait_end + timing["count"] * period
        found.append((time, wait_end, count_end))
        time = count_end + timing["off_wait"] * period
    return found


def controls(steps, vdd):
    """osc_en and osc_start as (time, level) steps: osc_en from each rise to the end of its count, and high
    after the last rise as the failed sequencer leaves it; osc_start over each wait."""
    enable, start = [], []
    for index, (rise, wait_end, count_end) in enumerate(steps):
        enable.append((rise, vdd))
        if index < len(steps) - 1:
            enable.append((count_end, 0.0))
        start += [(rise, vdd), (wait_end, 0.0)]
    return enable, start


def largest_level(wave):
    """Largest magnitude (V) of every node voltage at the first point of a run."""
    levels = [abs(float(values[0])) for name, values in wave.items() if name.startswith("v(") and "#" not in name]
    if not levels or not np.all(np.isfinite(levels)):
        raise measure.MeasurementError("no finite node voltage at the first point")
    return max(levels)


def settling(time, values, level, tolerance=SETTLE_LEVEL):
    """Time after which values stay within tolerance of level: the last time point outside it, or time[0]."""
    time, values = measure._series("time", time, 2), measure._series("level", values, 2)
    if time.size != values.size or np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("time and level do not match, or time does not rise")
    outside = np.nonzero(np.abs(values - level) > tolerance)[0]
    return float(time[outside[-1]]) if outside.size else float(time[0])


def charge_law(time, values, level, span=LAW_SPAN):
    """(dead time, time constant) of a level that charges as 1 - exp(-(t - dead) / tau) of its settled level,
    by a straight-line fit of ln(1 - share) over the part of the charge within span."""
    time, values = measure._series("time", time, 2), measure._series("level", values, 2)
    if time.size != values.size or not level > 0:
        raise measure.MeasurementError("time and level do not match, or the settled level is not positive")
    share = values / level
    inside = (share > span[0]) & (share < span[1])
    if np.count_nonzero(inside) < 5:
        raise measure.MeasurementError(f"{np.count_nonzero(inside)} points within the fit's span, 5 needed")
    slope, offset = np.polyfit(time[inside], np.log(1 - share[inside]), 1)
    if not slope < 0:
        raise measure.MeasurementError("the level does not charge toward its settled value")
    tau = -1 / slope
    return float(offset * tau), float(tau)


def clock_edges(wave, level, start=None, stop=None):
    """Rising edges of the buffered clocks across level between start and stop, the most of the four. A ring
    on a low vr can swing its phases without an edge reaching the buffers' outputs, and so the divider."""
    time = wave["time"]
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    counts = []
    for clock in osc.CLOCKS:
        edges = measure.crossings(time, wave[f"v({clock})"], level, "rise")
        counts.append(int(np.count_nonzero((edges >= start) & (edges <= stop))))
    return max(counts)


# CIRCUIT

def body(enable, start, supply, control, vdd):
    """Ring, buffers, bias and reg with the supply, the bias enable, osc_en, osc_start and both control lines
    as PWL texts, preset high and the slow path held."""
    lines = [line for line in osc.stimulus(ring.STARTUP_BAND, [(0.0, 0.0)], osc.ring_and_buffers())
             if not line.startswith(("vdd ", "xtie_en ", "xbuf_en ", "xbuf_bias_en ", "xtie_start ", "vc_p ",
                                     "vc_n ", ".ic "))]
    lines = ring.band_search_state(lines)
    lines += [f"vdd vdd 0 {supply}", f"vbias bias_tie vss {supply}",
              "xbuf_bias_en vss vdd bias_tie bias_en BUFx2_ASAP7_75t_L",
              f"ven en_tie vss {enable}", "xbuf_en vss vdd en_tie osc_en BUFx2_ASAP7_75t_L",
              f"vstart start_tie vss {start}", f"vc_p vc_p 0 {control}", f"vc_n vc_n 0 {control}"]
    return lines


def stage(folder, name, lines, stop, step, extra="", output=FINE_PRINT):
    """Run one stage of the sequence after the power-up in its own folder and return its waveforms."""
    where = folder / name
    reg.write_case(where, lines, extra, tstop=stop, tstep=step, tprint=output)
    reg.run_deck(where, "start_stage")
    return osc.finished(where, "start_stage", stop)


def stage_lines(steps, vdd, offset):
    """Circuit lines of a stage that begins offset seconds after power-up, with the supply up."""
    enable, start = controls(steps, vdd)
    return body(osc.pwl(0.0, enable, offset), osc.pwl(0.0, start, offset), f"{vdd}", f"{vdd / 2}", vdd)


def continued(folder, name, lines, extra=""):
    """.ic lines that hold the state at the end of stage name through the next stage's operating point."""
    deck = "start_power" if name == "power" else "start_stage"
    return extra + osc.held(osc.final_state(folder / name / f"{deck}.raw"), "\n".join(lines))


# START-UP

class Timeline:
    """Segments of the start-up sequence, each an ngspice run that continues from the state that the last one
    left, with the controls of the whole sequence seen from the segment's start."""

    def __init__(self, folder, steps, vdd):
        self.folder, self.steps, self.vdd = folder, steps, vdd
        self.previous, self.time, self.end = None, 0.0, 0.0

    def run(self, name, stop, step, output=None):
        """Run from the timeline's time to about stop (s from power-up) at step, keeping every vector,
        interpolated at output when given; return the waveforms, with time from the segment's start.

        ngspice reads the length with six digits, so it is rounded to them, and the run ends at self.end.
        """
        lines = stage_lines(self.steps, self.vdd, self.time)
        extra = continued(self.folder, self.previous, lines)
        if output is not None:
            extra = ".options interp\n" + extra
        length = float(f"{stop - self.time:.5e}")
        self.end = self.time + length
        return stage(self.folder, name, lines, length, step, extra=extra, output=output or FINE_PRINT)

    def advance(self, name):
        """The next segment continues from the last run, name."""
        self.previous, self.time = name, self.end

    def quiet_run(self, name, stop, step):
        """Run to stop at IDLE_STEP, or where that run fails or a buffered clock gives an edge, again at step.
        Returns whether the ring started, and advances the timeline."""
        try:
            wave = self.run(f"{name}_idle", stop, IDLE_STEP, output=QUIET_PRINT)
            started = clock_edges(wave, self.vdd / 2) > 0
        except spice.SimulationError:
            started = True
        if not started:
            self.advance(f"{name}_idle")
            return False
        self.run(name, stop, step, output=QUIET_PRINT)
        self.advance(name)
        return True


def cold_start(folder, f_guess):
    """Power-up through the first start-up wait, and the retries while the ring gives no edge.

    Returns a dict: the largest node voltage at the first point, reg's filtered levels through the bias wait
    against the time from power-up, the frequency and vr at the end of the first wait (frequency 0 when the
    ring gives no edge there), and the attempt whose wait or count the ring first runs in (0 for none).
    """
    vdd = spice.vdd()
    steps = attempts(sequence())
    phases = [f"v({phase})" for phase in osc.PHASES]
    quiet = QUIET_LEVEL * vdd
    ring_step = ring.startup_step(f_guess)

    # POWER-UP
    enable, start = controls(steps, vdd)
    ramp = f"pwl(0 0 {POWER_RAMP:.4e} {vdd})"
    lines = body(osc.pwl(0.0, enable), osc.pwl(0.0, start), ramp, f"pwl(0 0 {POWER_RAMP:.4e} {vdd / 2})", vdd)
    where = folder / "power"
    reg.write_case(where, lines, tstop=POWER_STOP, tstep=POWER_STEP)
    reg.run_deck(where, "start_power")
    wave = osc.finished(where, "start_power", POWER_STOP)
    empty = largest_level(wave)
    if empty > EMPTY_LEVEL:
        raise measure.MeasurementError(f"a node starts at {empty:.4f} V, not empty")
    # The supply's ramp lifts the disabled ring's nodes to about 0.2 V before the clear devices hold them, so
    # only the end of the stage must be quiet.
    ring.check_quiet({vector: wave[vector][-2:] for vector in phases}, phases, quiet)
    timeline = Timeline(folder, steps, vdd)
    timeline.end = POWER_STOP
    timeline.advance("power")

    # BIAS WAIT
    # Its points are kept at IDLE_PRINT, interpolated, for the charge of reg's filtered levels.
    begin = steps[0][0] - ENABLE_LEAD
    wave = timeline.run("bias", begin, IDLE_STEP, output=IDLE_PRINT)
    charge = {name: wave[vector] for name, vector in ring.REGULATOR_LEVELS.items()}
    charge["time"] = wave["time"] + POWER_STOP
    timeline.advance("bias")
    found = {"empty_mv": empty * 1e3, "charge": charge, "attempt": 0}

    for attempt, (rise, wait_end, count_end) in enumerate(steps, 1):
        # ENABLE
        # From ENABLE_LEAD before osc_en, or from the end of the last count through osc_en's low run.
        timeline.run(f"enable{attempt}", rise + ENABLE_HOLD, ENABLE_STEP, output=ENABLE_PRINT)
        timeline.advance(f"enable{attempt}")

        # START-UP WAIT AND ITS READ
        read = wait_end - READ_SPAN
        timeline.quiet_run(f"wait{attempt}", read, ring_step)
        stop = wait_end + 2 / f_guess
        wave = timeline.run(f"read{attempt}", stop, ring_step)
        end = wait_end - timeline.time
        timeline.advance(f"read{attempt}")
        frequency = 0.0
        if clock_edges(wave, vdd / 2, end - ring.STARTUP_WINDOW, end) >= READ_EDGES:
            frequency = ring.ring_frequency(wave, end - ring.STARTUP_WINDOW, end)
        if attempt == 1:
            inside = (wave["time"] >= end - ring.STARTUP_WINDOW) & (wave["time"] <= end)
            found.update(frequency=frequency, vr=float(np.mean(wave["v(vr)"][inside])))
        if frequency > 0:
            found["attempt"] = attempt
            return found
        if attempt == len(steps):
            return found

        # COUNT
        # It reads no edge unless the ring starts in it.
        if timeline.quiet_run(f"count{attempt}", count_end - ENABLE_LEAD, ring_step):
            found["attempt"] = attempt
            return found
    return found


def main():
    folder = spice.work_folder(f"build/work/ring/start_{osc.corner_tag()}")
    timing = sequence()

    # PILOTS
    top, bottom = quad.end_bands(folder / "pilot")

    # START-UP AND RESTART
    runs = [(cold_start, folder / "startup", bottom), (ring.settled_run, folder / "settled", bottom),
            (ring.restart, folder / "restart", ring.TARGET * 0.7)]
    cold, (settled, levels), (holds, emptied, restarted, vr_left, node_left, first) = \
        spice.together(runs, ring.WORKERS)
    early = cold["frequency"]
    error = abs(early / settled - 1) * 100 if early > 0 else NO_EDGE_PCT

    # CHARGE OF REG'S FILTERED LEVELS
    # The pair's balance is vs against vmidf. Times are from the bias enable, at power-up.
    charge = cold["charge"]
    time = charge["time"]
    traces = {"vref": (charge["vref"], levels["vref"]), "xcf": (charge["xcf"], levels["xcf"]),
              "balance": (charge["vs"] - charge["vmidf"], levels["vs"] - levels["vmidf"])}
    settle = {name: settling(time, values, level) for name, (values, level) in traces.items()}
    residual = {name: abs(values[-1] - level) for name, (values, level) in traces.items()}
    try:
        law = charge_law(time, charge["vref"], levels["vref"])
    except measure.MeasurementError as problem:
        print(f"charge law not fitted: {problem}", file=sys.stderr)
        law = None

    print(f"f_top_ghz = {top / 1e9:.4f}")
    print(f"f_bottom_ghz = {bottom / 1e9:.4f}")
    print(f"bias_wait_cycles = {timing['bias_wait']}")
    print(f"wait_cycles = {timing['start_wait']}")
    print(f"startup_empty_mv = {cold['empty_mv']:.3f}")
    print(f"startup_error_pct = {error:.4f}")
    print(f"startup_ring_runs = {int(early > 0)}")
    print(f"startup_attempt = {cold['attempt']}")
    print(f"startup_f_ghz = {early / 1e9:.4f}")
    print(f"settled_f_ghz = {settled / 1e9:.4f}")
    print(f"startup_vr_v = {cold['vr']:.4f}")
    print(f"settled_vr_v = {levels['vr']:.4f}")
    for name in traces:
        print(f"charge_{name}_settle_us = {settle[name] * 1e6:.3f}")
        print(f"charge_{name}_residual_mv = {residual[name] * 1e3:.4f}")
    print(f"charge_settle_us = {max(settle.values()) * 1e6:.3f}")
    print(f"charge_bias_wait_us = {(time[-1] + ENABLE_LEAD) * 1e6:.3f}")
    print(f"charge_law_fitted = {int(law is not None)}")
    if law is not None:
        print(f"charge_vref_dead_us = {law[0] * 1e6:.3f}")
        print(f"charge_vref_tau_us = {law[1] * 1e6:.3f}")
    print(f"stopped_holds = {holds}")
    print(f"restart_vr_mv = {vr_left * 1e3:.2f}")
    print(f"restart_node_mv = {node_left * 1e3:.2f}")
    print(f"restart_emptied = {emptied}")
    print(f"restart_started = {restarted}")
    print(f"restart_first_edge_ns = {first * 1e9:.2f}")
    print(f"restart_ok = {int(emptied and restarted)}")
    print(f"cpu_s = {osc.cpu_seconds():.1f}")


if __name__ == "__main__":
    sys.exit(main())
