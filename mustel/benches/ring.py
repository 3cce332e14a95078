import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from mustel import measure, spice
from mustel.benches import oscillator as osc
from mustel.benches.quad import setting_runs
from mustel.noise import budget

TARGET = 4.0e9
COLD, HOT = -40.0, 125.0
SUPPLY_STEP = 0.05  # supply moves by this share of the corner's
LAW_TEMPERATURES = (-40.0, 25.0, 125.0)

REFERENCE_PERIOD = 4e-9
STARTUP_BAND = 31  # the slowest band, fewest ring periods over the wait
STARTUP_WINDOW = 4e-9  # frequency read over the last part of the wait
STARTUP_STEPS = 50  # a cycle of the start-up band at the window centre
# The settled run is read from SETTLED_HOLD on. Once the ring runs, the slices' coupling capacitors move
# gbias_n through its 14 uA replica with a time constant of about 7 ns at ss, and a read at 8 ns was 0.06 %
# low there. At 40 ns every corner is within 0.001 % of a read at 60 ns.
SETTLED_HOLD = 40e-9
# A ring edge taken in too long a step leaves NaN in an ASAP7 gate capacitor or varactor, and the run stops
# on a too-small step: at ff above 4.5 ps, and at tt at 10 ps after 140 ns of a running ring. From the
# hand-off on, the wait therefore runs at the step of its read.
MAX_STEP = {"ff": 4.5e-12}
# The start-up and settled runs take rshunt at 1 TOhm. The usual 1 GOhm at every node drew about 2 nA
# through a 1 MOhm filter resistor in the settled run, which the bypassed start-up run does not see.
STARTUP_OPTIONS = ".options method=trap klu rshunt=1e12"

RESTART_HOLD = 8e-9  # forced stopped state with osc_en high
RESTART_PULSE = 8 * REFERENCE_PERIOD  # osc_en low
# At the new enable the regulator's amplifier slews the pass gate down from vdd against the gate capacitance,
# so the ring runs from about 6 ns on (tt) and at ff, -40 C its band 31 still ran at 1.4 GHz, with three
# cycles in the last 3 ns, after 20 ns. The cycles are counted at the end of 30 ns.
RESTART_AFTER = 30e-9
RESTART_READ = 3e-9
RESTART_CYCLES = 4  # regular cycles in the last RESTART_READ that count as a restart
RESTART_STEPS = 50  # 25 stopped ss on a too-small step at the re-enable
# Hold and pulse, where nothing oscillates. 50 ps stopped tt and ff as osc_en fell, and 20 ps stopped ff there
# with reg on Rfb.
RESTART_IDLE_STEP = 10e-12
RESTART_LEAD = 1e-9  # the fine-step run starts this long before the new enable
RESTART_EMPTY = 0.05  # V, vr and every node below this by the end of the pulse

NOISE_FREQUENCIES = {"100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}
WORKERS = int(os.environ.get("MUSTEL_WORKERS", 3))  # the drift and noise runs at once


# DRIFT

def reach_pct(f_low, f_high, target=TARGET):
    """How far target lies inside [f_low, f_high], in percent of target; negative when outside."""
    f_low, f_high, target = float(f_low), float(f_high), float(target)
    if not (np.isfinite(f_low) and np.isfinite(f_high)) or not 0 < f_low < f_high or target <= 0:
        raise measure.MeasurementError(f"band range {f_low} to {f_high} Hz is not a rising positive range")
    return min(f_high - target, target - f_low) / target * 100


SLOW_STATES = (None, "top", "bottom")  # slow path held at its centre, at the top and at the bottom of its range
# Bounds of a window run's frequency, as shares of TARGET, by slow path state. With the slow path at the bottom
# of its range the low edge fell to 2.3 GHz at ss and -40 C.
WINDOW_BOUNDS = {None: (0.75, 1.3), "top": (0.75, 1.3), "bottom": (0.5, 1.3)}


def state_name(slow):
    return slow or "centre"


def window_run(folder, band, volts, slow=None):
    """Frequencies and ring supplies at the window's low edge, at volts and at the high edge."""
    levels = np.array([-osc.WINDOW, volts, osc.WINDOW])
    low, high = WINDOW_BOUNDS[slow]
    frequencies, supplies = osc.tuning_points(folder, band, TARGET * low, TARGET * high, levels, slow)
    if np.any(np.diff(frequencies) <= 0):
        raise measure.MeasurementError(f"{folder}: frequency does not rise across the window")
    return frequencies, supplies


def window_at(folder, band, volts, case, slow=None):
    """window_run() at the temperature or supply of case."""
    with osc.conditions(**case):
        return window_run(folder, band, volts, slow)


def law_point(folder, band, volts, temp):
    """Frequency at volts and temp."""
    with osc.conditions(temp=temp):
        return osc.tuning_run(folder, band, TARGET * 0.75, TARGET * 1.3, np.array([volts]))[0]


def drift_cases():
    """The nominal case and the cold, hot, low and high supply cases, as conditions; a case at the corner's
    own temperature is the nominal one and maps to None."""
    corner_temp, vdd = osc.temperature(), spice.vdd()
    cases = {"nominal": {}, "cold": {"temp": COLD}, "hot": {"temp": HOT},
             "vdd_low": {"supply": vdd * (1 - SUPPLY_STEP)}, "vdd_high": {"supply": vdd * (1 + SUPPLY_STEP)}}
    return {name: (None if case.get("temp") == corner_temp else case) for name, case in cases.items()}


def drift(pool, folder, band, volts):
    """Windows of every drift case with the slow path at its centre and at both ends, and the drift law.

    Returns ({case: {state: (frequencies, supplies)}}, law). The runs are independent and go to pool, in
    processes, since each sets its own conditions.
    """
    corner_temp = osc.temperature()
    cases = drift_cases()
    jobs = {}
    for name, case in cases.items():
        if case is None:
            continue
        for slow in SLOW_STATES:
            jobs[name, slow] = pool.submit(window_at, folder / f"{name}_{state_name(slow)}", band, volts, case, slow)
    extra = [temp for temp in LAW_TEMPERATURES if temp not in (corner_temp, COLD, HOT)]
    for temp in extra:
        jobs[temp] = pool.submit(law_point, folder / f"law{temp:+.0f}", band, volts, temp)

    found = {}
    for name, case in cases.items():
        source = name if case is not None else "nominal"
        found[name] = {state_name(slow): jobs[source, slow].result() for slow in SLOW_STATES}
    law = {corner_temp: found["nominal"]["centre"][0][1], COLD: found["cold"]["centre"][0][1],
           HOT: found["hot"]["centre"][0][1]}
    law.update({temp: jobs[temp].result() for temp in extra})
    return found, law


def end_reach_pct(windows):
    """Reach of TARGET with the slow path at its ends: the high edge with the path at the top of its range and
    the low edge with it at the bottom."""
    return reach_pct(windows["bottom"][0][0], windows["top"][0][2])


def law_fit(law, reference_temp):
    """Coefficients a, b of f(T)/f(T0) - 1 = a (T - T0) + b (T - T0)^2, least squares, T in C."""
    temps = np.array(sorted(law))
    if temps.size < 3 or reference_temp not in law:
        raise measure.MeasurementError("the drift law needs three temperatures, the corner's among them")
    ratio = np.array([law[temp] for temp in temps]) / law[reference_temp] - 1
    offset = temps - reference_temp
    b, a = np.polyfit(offset, ratio, 2)[:2]
    return a, b


# START-UP

def band_search_state(lines):
    """Stimulus lines with preset high, as the sequencer holds it through the start-up wait and the band search,
    so the slow path sits at the centre of its range from the start."""
    lines = [line for line in lines if not line.startswith("xbuf_preset ")]
    return lines + [f"xtie_preset_high vss vdd preset_high {osc.TIE[1]}",
                    "xbuf_preset vss vdd preset_high preset BUFx2_ASAP7_75t_L"]


def ring_frequency(wave, start, stop):
    """Frequency from both edges of the eight ring phases, crossing at the middle of their swing over the read.

    A ring on a rising vr can swing below vdd/2, where the tuning runs' level would find no edge.
    """
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    waves = [wave[f"v({phase})"] for phase in osc.PHASES]
    level = float(np.mean([(values[inside].max() + values[inside].min()) / 2 for values in waves]))
    return measure.clock_frequency(time, waves, level, start, stop)


def startup_step(f_guess):
    return min(1 / (f_guess * STARTUP_STEPS), MAX_STEP.get(spice.corner_name(), 1.0))


def check_quiet(wave, vectors, level):
    """Raise unless every vector of wave stays below level (V), so the ring has not started."""
    for vector in vectors:
        values = measure._series(vector, wave.get(vector, []), 2)
        if values.max() >= level:
            raise measure.MeasurementError(f"{vector} reached {values.max():.3f} V before the hand-off")


REGULATOR_LEVELS = {"vref": "v(xreg.vref)", "xcf": "v(xreg.xcf)", "vs": "v(xreg.vs)", "vmidf": "v(xreg.vmidf)"}


def settled_run(folder, f_guess):
    """Settled frequency, and vr and reg's filtered levels (REGULATOR_LEVELS) as a dict: the start-up band from
    the operating point with osc_start low and the filters in, preset high as in the band search, at the
    start-up run's fine step and options, read over a window as long as the start-up run's once the ring has
    run SETTLED_HOLD."""
    stop = SETTLED_HOLD + STARTUP_WINDOW
    lines = band_search_state(osc.stimulus(STARTUP_BAND, [(0.0, 0.0)], osc.ring_and_buffers()))
    body = spice.netlist(osc.BLOCKS) + "\n".join(lines) + "\n"
    levels = {"vr": "v(vr)", **REGULATOR_LEVELS}
    vectors = [f"v({phase})" for phase in osc.PHASES] + list(levels.values())
    text = osc.deck("ring settled", body, stop, startup_step(f_guess), vectors, "settled.raw", STARTUP_OPTIONS)
    wave = osc.simulate(folder, "settled", text, stop, vectors)
    inside = wave["time"] >= SETTLED_HOLD
    return ring_frequency(wave, SETTLED_HOLD, stop), {name: float(np.mean(wave[vector][inside]))
                                                       for name, vector in levels.items()}


def stopped_state(vr):
    return {f"ph{index}": (0.0 if index % 2 == 0 else vr) for index in range(8)}


def supply_level(folder, body):
    """vr (V) at the operating point of body."""
    text = "\n".join(["ring supply operating point", osc.header().rstrip(), f".param osc_wire={osc.osc_wire():g}",
                      body.rstrip(), osc.OPTIONS, ".control", "op", "print v(vr)", "echo mustel: run complete",
                      ".endc", ".end"]) + "\n"
    log = spice.run(text, folder, "restart_op")
    found = re.search(r"^v\(vr\)\s*=\s*(\S+)", log, re.M | re.I)
    if not found:
        raise spice.SimulationError("restart_op: v(vr) missing from the log")
    return float(found[1])


def restart(folder, f_guess):
    """Whether the forced stopped state holds with osc_en high, how far vr and the nodes are emptied while
    osc_en is low, and whether the new enable restarts the ring: (holds, emptied, restarted, vr, node, first),
    with first the time from the new enable to the first rising edge of clk0.

    The stopped state takes the ring supply of the operating point on its odd nodes. The hold and the pulse
    run at RESTART_IDLE_STEP, since nothing in them oscillates, and a second run continues from RESTART_LEAD
    before the new enable at the fine step.
    """
    vdd = spice.vdd()
    low, high = RESTART_HOLD, RESTART_HOLD + RESTART_PULSE
    handoff = high - RESTART_LEAD
    stop = float(f"{RESTART_LEAD + RESTART_AFTER:.5e}")
    fine = min(1 / (f_guess * RESTART_STEPS), MAX_STEP.get(spice.corner_name(), 1.0))
    phases = [f"v({phase})" for phase in osc.PHASES]
    lines = [line for line in osc.stimulus([(0.0, STARTUP_BAND)], [(0.0, 0.0)], osc.ring_and_buffers())
             if not line.startswith(("xtie_en ", ".ic "))]

    # STOPPED STATE AND PULSE
    enable = osc.pwl(vdd, [(low, 0.0), (high, vdd)], 0.0)
    body = spice.netlist(osc.BLOCKS) + "\n".join(lines + [f"ven en_tie vss {enable}"]) + "\n"
    supply = supply_level(folder, body)
    body += ".ic " + " ".join(f"v({node})={level:.6g}" for node, level in stopped_state(supply).items()) + "\n"
    text = osc.deck("ring stopped state and osc_en pulse", body, handoff, RESTART_IDLE_STEP, phases + ["v(vr)"],
                    "restart_hold.raw", state="restart_state.raw")
    wave = osc.simulate(folder, "restart_hold", text, handoff, phases + ["v(vr)"])
    time, level = wave["time"], vdd / 2
    before = [measure.crossings(time, wave[name], level, edge) for name in phases for edge in ("rise", "fall")]
    settle = 1e-9
    holds = all(np.count_nonzero((edges > settle) & (edges < low)) == 0 for edges in before)
    even_low = all(wave[phases[index]][np.searchsorted(time, low) - 1] < level for index in (0, 2, 4, 6))
    odd_high = all(wave[phases[index]][np.searchsorted(time, low) - 1] > level for index in (1, 3, 5, 7))
    vr_left = float(wave["v(vr)"][-1])
    node_left = max(float(wave[name][-1]) for name in phases)
    emptied = vr_left < RESTART_EMPTY and node_left < RESTART_EMPTY

    # NEW ENABLE
    enable = osc.pwl(vdd, [(low, 0.0), (high, vdd)], handoff)
    body = spice.netlist(osc.BLOCKS) + "\n".join(lines + [f"ven en_tie vss {enable}"]) + "\n"
    body += osc.held(osc.final_state(folder / "restart_state.raw"), body)
    vectors = [f"v({clock})" for clock in osc.CLOCKS]
    text = osc.deck("ring restart after the osc_en pulse", body, stop, fine, vectors, "restart.raw")
    wave = osc.simulate(folder, "restart", text, stop, vectors)
    try:
        measure.frequency(wave["time"], wave["v(clk0)"], level, stop - RESTART_READ, stop,
                          least_cycles=RESTART_CYCLES)
        restarted = True
    except measure.MeasurementError:
        restarted = False
    edges = measure.crossings(wave["time"], wave["v(clk0)"], level, "rise")
    first = float(edges[0] - RESTART_LEAD) if edges.size else float("nan")
    return int(holds and even_low and odd_high), int(emptied), int(restarted), vr_left, node_left, first


# NOISE

def noise_spectra(folder, band=31, level=0.0):
    """Output and input-referred noise spectra (V/sqrt(Hz)) of the two follower outputs, at a band and
    differential control level, default solver.

    Each follower is referred to its own control line. The two analyses share one deck, with vr held at
    osc.stopped_supply as in the followers' .ac decks. Its operating point starts from a KLU run's, given as
    .nodeset, because the default solver reaches it only by source stepping at ss. Returns
    {name: (frequencies, output, input)}.
    """
    folder = Path(folder)
    probes = {"tune_p": ("xring.tune_p", "vc_p"), "tune_n": ("xring.tune_n", "vc_n")}
    supply = osc.stopped_supply(folder, band, level)
    lines = osc.stimulus(band, [(0.0, level)], osc.ring_and_buffers(), ac="vc_p", supply=supply)
    lines = [line + " ac 0" if line.startswith("vc_n ") else line for line in lines]
    body = spice.netlist(osc.BLOCKS) + "\n".join(lines) + "\n"
    start = "\n".join([f"ring operating point for noise", osc.header().rstrip(), f".param osc_wire={osc.osc_wire():g}",
                       body.rstrip(), osc.OPTIONS, ".control", "op", "write noise_op.raw",
                       "echo mustel: run complete", ".endc", ".end"]) + "\n"
    spice.run(start, folder, "noise_op")
    point = osc.final_state(folder / "noise_op.raw")
    nodeset = osc.held(point, body).replace(".ic ", ".nodeset ")

    # One plot pair (spectrum, integral) per analysis: noise1, noise3.
    control = []
    for index, (name, (node, source)) in enumerate(probes.items()):
        control += [f"noise v({node}) {source} dec 10 1e4 1e8", f"setplot noise{2 * index + 1}",
                    f"wrdata noise_{name}.txt onoise_spectrum inoise_spectrum"]
    text = "\n".join(["ring noise", osc.header().rstrip(), f".param osc_wire={osc.osc_wire():g}", body.rstrip(),
                      nodeset.rstrip(), ".options method=trap rshunt=1e9", ".control"] + control +
                     ["echo mustel: run complete", ".endc", ".end"]) + "\n"
    spice.run(text, folder, "noise")
    found = {}
    for name in probes:
        try:
            table = np.loadtxt(folder / f"noise_{name}.txt", ndmin=2)
        except (OSError, ValueError) as error:
            raise measure.MeasurementError(f"noise_{name}: {error}") from None
        if table.shape[1] != 4 or table.shape[0] < 10 or not np.all(np.isfinite(table)) or \
                np.any(table[:, 2] != table[:, 0]) or np.any(table[:, [1, 3]] <= 0):
            raise measure.MeasurementError(f"noise_{name}: {table.shape} table")
        found[name] = (table[:, 0], table[:, 1], table[:, 3])
    return found


def noise(folder):
    """Output noise density (V/sqrt(Hz)) of the two follower outputs at NOISE_FREQUENCIES, band 31 at the window
    centre."""
    return {name: {label: float(budget.log_interp(frequency, frequencies, output))
                   for label, frequency in NOISE_FREQUENCIES.items()}
            for name, (frequencies, output, _) in noise_spectra(folder).items()}


def main():
    folder = spice.work_folder(f"build/work/ring/ring_{osc.corner_tag()}")
    corner_temp = osc.temperature()

    # FOLLOWERS
    response = osc.follower_response(folder / "followers")
    poles = {side: min(row[1] for row in rows) for side, rows in response.items()}
    slowest = min(row[2] for rows in response.values() for row in rows)

    # PRESET, DRIFT AND NOISE
    preset = setting_runs(folder / "preset")
    band, volts = preset["band"], preset["volts"]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        noise_job = pool.submit(noise, folder / "noise")
        found, law = drift(pool, folder, band, volts)
        densities = noise_job.result()
    nominal = found["nominal"]["centre"][0]
    centre = {name: reach_pct(windows["centre"][0][0], windows["centre"][0][2]) for name, windows in found.items()}
    ends = {name: end_reach_pct(windows) for name, windows in found.items()}
    move = {name: (windows["centre"][0][1] / nominal[1] - 1) * 100 for name, windows in found.items()}
    a, b = law_fit(law, corner_temp)

    print(f"follower_pole_p_mhz = {poles['p'] / 1e6:.1f}")
    print(f"follower_pole_n_mhz = {poles['n'] / 1e6:.1f}")
    print(f"follower_pole_mhz = {min(poles.values()) / 1e6:.1f}")
    print(f"follower_tau_ns = {1e9 / (2 * np.pi * slowest):.3f}")
    print(f"band = {band}")
    print(f"v_diff = {volts:.4f}")
    print(f"f_preset_ghz = {nominal[1] / 1e9:.4f}")
    print(f"drift_reach_pct = {min(ends['cold'], ends['hot']):.2f}")
    print(f"supply_reach_pct = {min(ends['vdd_low'], ends['vdd_high']):.2f}")
    print(f"drift_reach_centre_pct = {min(centre['cold'], centre['hot']):.2f}")
    print(f"supply_reach_centre_pct = {min(centre['vdd_low'], centre['vdd_high']):.2f}")
    for name, windows in found.items():
        if name != "nominal":
            print(f"drift_{name}_pct = {move[name]:.2f}")
        print(f"reach_{name}_pct = {ends[name]:.2f}")
        print(f"reach_{name}_centre_pct = {centre[name]:.2f}")
        for state, (frequencies, supplies) in windows.items():
            print(f"f_{name}_{state}_ghz = {frequencies[1] / 1e9:.4f}")
            print(f"vr_{name}_{state}_v = {supplies[1]:.4f}")
    for temp in sorted(law):
        print(f"law_{'m' if temp < 0 else 'p'}{abs(temp):.0f}c_ratio = {law[temp] / law[corner_temp]:.5f}")
    print(f"law_a_ppm_per_c = {a * 1e6:.1f}")
    print(f"law_b_ppm_per_c2 = {b * 1e6:.4f}")
    for name, values in densities.items():
        for label, value in values.items():
            print(f"noise_{name}_{label}_nv = {value * 1e9:.2f}")
    print(f"cpu_s = {osc.cpu_seconds():.1f}")


if __name__ == "__main__":
    sys.exit(main())
