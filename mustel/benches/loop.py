import argparse
import os
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from mustel import measure, model, spice
from mustel.benches import model as model_bench
from mustel.benches import oscillator, pfdcp

REFERENCE_PERIOD = 4e-9
DIVIDE_RATIO = 16
TARGET_HZ = DIVIDE_RATIO / REFERENCE_PERIOD
SELECT = {12: (0, 0), 14: (1, 0), 16: (0, 1)}  # N -> (sel0, sel1)

RUN_END = 500e-9
LOCK_WINDOW = (372e-9, 500e-9)
SPUR_WINDOW = (436e-9, 500e-9)
PHASE_STEP = 0.5e-9  # feedback edge this much after the reference edge at the first pulse
SETTLED = 12e-9  # ring and dividers settled after enable, for the behavioural bench's pump start
OSC_START = 100e-12  # osc_en source rises here
RING_START = 1.4e-9  # the ring's first edge after enable, with margin
PARALLEL = int(os.environ.get("MUSTEL_WORKERS", "3"))  # ngspice runs at once

# PRESET
PRESET_SPANS = (0.1, 0.2)  # control points at -span and +span V beside the centre, the wider if needed
TOP_BAND, BOTTOM_BAND = 0, 31
BAND_STEPS = 2  # bands measured beyond the interpolated pair
TOP_BOUNDS = (3e9, 9e9)  # frequency bounds of the tuning runs, Hz
BOTTOM_BOUNDS = (1.4e9, 4e9)

# TEN CYCLES
CYCLES = 10
CYCLE_ERROR = 30e-12  # applied phase error of each sign, fb - ref
LEAST_ERROR = 20e-12  # smallest first-cycle error that the check accepts
PHASE_RUN_PERIODS = 12  # clock periods after the ring's first edge that the settling phase run covers
PLL_PHASE_STOP = 2.6e-9  # from the running ring and a counter at zero, fb first rises at 1.6 to 1.8 ns
CONTINUE_LEAD = 0.2e-9  # the ten-cycle runs carry on from the phase run this long before its feedback edge

# Longer steps drive the kit model to NaN on the edges of the reference (doc/notes/loop.md), and they move
# the ring's frequency. At ff a 3 ps step still stopped a ten-cycle run, so the fastest corner takes 2 ps.
MAX_STEP = {"ff": 2e-12}
MAX_STEP_DEFAULT = 3e-12

# The ten-cycle runs take a longer step between reference edges and GUARD_STEP from GUARD_BEFORE ahead of
# each edge of the reference source to GUARD_AFTER behind it, where the PFD's devices need it. The feedback
# edges in lock lie within 30 ps of the reference edges.
CYCLE_STEP = {"tt": 4e-12, "ss": 4e-12, "ff": 3e-12}
GUARD_STEP = 2e-12
GUARD_BEFORE = 60e-12
GUARD_AFTER = 150e-12

# The settling run has no ring or divider on transistors. Its PFD's devices go to NaN the same way when a
# feedback edge lands inside a long step (doc/notes/loop.md), so the oscillator model bounds the step to
# SETTLING_EDGE_STEP toward each fb edge, and the step between edges is set by the pump's settling. The
# behavioural loop reads its edges through bridges at the time points, so it keeps a short step, off the
# whole-ps grid (doc/notes/behavioural.md).
SETTLING_STEP = 50e-12
SETTLING_EDGE_STEP = 3e-12
BEHAVIOURAL_STEP = 2.9979e-12

# The 1 GOhm shunt gives the floating nodes of the off bank branches and the TSPC an operating point.
OPTIONS = ".options method=trap klu rshunt=1e9"
SETTLING_OPTIONS = ".options method=trap klu abstol=1e-11 chgtol=1e-17 rshunt=1e9"

BUFFER = "BUFx2_ASAP7_75t_L"
WIRE = "{1f*cap_scale}"
PLL_PORTS = ("ref_in en osc_en osc_start cp_en preset presetb band0 band1 band2 band3 band4 sel0 sel1 "
             "clk0 clk90 clk180 clk270 fb vc_p vc_n near_high near_low track_en track_high track_low")
CLOCKS = ("clk0", "clk90", "clk180", "clk270")


def max_step():
    return MAX_STEP.get(spice.corner_name(), MAX_STEP_DEFAULT)


# RUNS

def cpu_seconds():
    """CPU time of this process and of the ngspice runs it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def timed(function, *args):
    """function(*args) and the CPU seconds it took, ngspice included. Runs in a pool worker."""
    start = cpu_seconds()
    result = function(*args)
    return result, cpu_seconds() - start


def simulate(text, folder, end=None):
    """Run a deck in folder and return its waveforms, failing when they stop before end."""
    spice.run(text, folder, "loop")
    wave = spice.read_raw(Path(folder) / "loop.raw")
    if end is not None and wave["time"][-1] < end * (1 - 1e-6):
        raise spice.SimulationError(f"{folder}: run ends at {wave['time'][-1]:.4e} s, before {end:.4e} s")
    return wave


def control(body, stop, step, save, models=(), options=OPTIONS, start=0.0):
    """Options and control block of a transient deck, saving from start on."""
    lines = [body.rstrip(), options, ".control"]
    lines += [f"pre_osdi {path}" for path in models]
    lines += [f"tran 1p {stop:.6e} {start:.6e} {step:.4e}", "set filetype=binary",
              f"write loop.raw {' '.join(save)}", "echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def osdi_models():
    # behavioural.py shares this module's drivers and timing, so it is imported here and not at the top.
    from mustel.benches import behavioural
    return behavioural.compile_models()


# DRIVERS

INPUTS = ("band0", "band1", "band2", "band3", "band4", "sel0", "sel1", "en", "osc_en", "osc_start", "cp_en",
          "preset", "presetb", "track_en")


def drivers(band, preset_high=False, pump_start=None, reference_delay=None, inputs=INPUTS, running=False,
            tracking=False):
    """The named control inputs and the reference through kit buffers on the bench supply vddx.

    Static inputs come from DC levels. osc_en rises at OSC_START, or is high from the operating point on
    for a running ring. With pump_start None cp_en is high from the operating point on, with "off" it stays
    low, otherwise it rises at pump_start. Without a reference delay ref_in stays low. tracking holds
    track_en high, as after lock.
    """
    vdd = spice.vdd()
    sel0, sel1 = SELECT[DIVIDE_RATIO]
    static = {f"band{index}": (band >> index) & 1 for index in range(5)}
    static.update(sel0=sel0, sel1=sel1, en=1, osc_start=0, preset=int(preset_high),
                  presetb=1 - int(preset_high), track_en=int(tracking))
    if running:
        static["osc_en"] = 1
    if pump_start is None or pump_start == "off":
        static["cp_en"] = int(pump_start is None)

    lines = []
    for name, bit in static.items():
        if name in inputs:
            lines += [f"Vlevel_{name} {name}_src 0 dc {vdd * bit}",
                      f"Xbuf_{name} 0 vddx {name}_src {name} {BUFFER}"]
    if "osc_en" in inputs and not running:
        lines += [f"Vosc osc_en_src 0 pwl(0 0 {OSC_START} 0 {OSC_START + 20e-12} {vdd})",
                  f"Xbuf_osc_en 0 vddx osc_en_src osc_en {BUFFER}"]
    if "cp_en" not in static:
        lines += [f"Vcp cp_en_src 0 pwl(0 0 {pump_start} 0 {pump_start + 20e-12} {vdd})",
                  f"Xbuf_cp_en 0 vddx cp_en_src cp_en {BUFFER}"]

    # REFERENCE
    if reference_delay is None:
        lines.append("Vref ref_src 0 dc 0")
    else:
        half = REFERENCE_PERIOD / 2 - 20e-12
        lines.append(f"Vref ref_src 0 pulse(0 {vdd} {reference_delay:.6e} 20p 20p {half} {REFERENCE_PERIOD})")
    lines.append(f"Xbuf_ref 0 vddx ref_src ref_in {BUFFER}")
    return lines


def held_pfd(prefix, vdd):
    """.ic levels that hold the PFD reset for the operating point, which otherwise lands on a metastable
    latch."""
    held = {f"{prefix}{side}{node}": level for side in "rf"
            for node, level in (("1", vdd), ("2", vdd), ("3", vdd), ("4", 0), ("qb", vdd))}
    held.update({f"{prefix}qr": 0, f"{prefix}qf": 0, f"{prefix}rst0": vdd, f"{prefix}rst1": 0,
                 f"{prefix}rstb": vdd})
    return held


def lines_at(vdiff, common):
    return {"vc_p": common + vdiff / 2, "vc_n": common - vdiff / 2}


def pump_state(folder):
    """Line common mode and the pump's source gate vgp in lock, from the pfdcp bench's nominal warm-up.

    The runs start from them, because with the lines held at vcm for the operating point the common-mode
    loop leaves vgp where the sources lift both lines by over 100 mV in the first nanosecond.
    """
    vdd = spice.vdd()
    waves, _, _ = pfdcp.transient(Path(folder) / "pump_state", "warm", "", dict(pfdcp.MISMATCHED),
                                  [0.0] * pfdcp.WARM_CYCLES, {"line": vdd / 2, "vgp": vdd / 2})
    return pfdcp.end_state(waves)


# WHOLE LOOP ON TRANSISTORS

def pll_deck(band, vdiff, stop, pump_start=None, reference_delay=None, save=("v(clk0)",), state=None,
             snapshot=None, continued=None, guarded=False):
    """The whole PLL at the bench's corner, started with the filter at vcm +- vdiff/2 and the given band.

    With a pump state the lines start at its common mode and the pump's vgp at its level. With a snapshot
    of the running oscillator core its nodes start there and osc_en is high throughout. With continued, the
    node voltages of another run of the same deck, every node starts there instead and the ring runs on.
    Bench drivers sit on a supply of their own, so the supply current of the IP is its own. guarded takes
    the ten-cycle runs' step, bounded around the reference edges.
    """
    vdd = spice.vdd()
    lines = [f"Mustel closed loop, band {band}, {vdiff:+.5f} V", spice.header(), spice.netlist(),
             f".param osc_wire={oscillator.osc_wire():g}", "Vdd vdd 0 {vdd}", "Vbench vddx 0 {vdd}"]
    lines += drivers(band, False, pump_start, reference_delay, running=snapshot is not None or bool(continued))

    # PLL, SERIALIZER LOAD AND SLOW PATH FLAGS
    lines += [f"Xpll {PLL_PORTS} vdd 0 pll_top"]
    lines += [f"Cser_{name} {name} 0 {{4f*cap_scale}}" for name in CLOCKS]
    lines += [f"Cw_{name} {name} 0 {WIRE}" for name in ("track_high", "track_low")]

    # STEP GUARD
    step, models = max_step(), ()
    if guarded:
        step = CYCLE_STEP.get(spice.corner_name(), min(CYCLE_STEP.values()))
        models = [path for path in osdi_models() if path.stem == "step_guard"]
        lines += [".model mustel_step_guard step_guard",
                  f"Nguard 0 mustel_step_guard first={reference_delay:.6e} spacing={REFERENCE_PERIOD / 2:.6e} "
                  f"step={GUARD_STEP:.3e} before={GUARD_BEFORE:.3e} after={GUARD_AFTER:.3e}"]

    # INITIAL STATE
    if continued:
        body = "\n".join(lines)
        held = oscillator.held(continued, body)
        carried(held)
        return control(body + "\n" + held, stop, step, save, models)
    held = held_pfd("xpll.xpfd.", vdd)
    held.update(lines_at(vdiff, state["line"] if state else vdd / 2))
    if state:
        held["xpll.xcp.vgp"] = state["vgp"]
    lines.append(".ic " + " ".join(f"v({node})={level:.6g}" for node, level in held.items()))
    if snapshot:
        # A PFD released from its held reset with fb high sets DN, so the counter is held at zero too.
        items = [f"v({pll_node(node)})={level:.6g}" for node, level in snapshot.items()]
        items += [f"v({node})={level:.6g}" for node, level in counter_reset("xpll.xdiv.", vdd).items()]
        lines += [".ic " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)]
    else:
        # The counter starts at zero, so fb starts low and first rises after eight div2 periods.
        counter = counter_reset("xpll.xdiv.", vdd)
        lines.append(".nodeset " + " ".join(f"v({node})={level:.6g}" for node, level in counter.items()))
    return control("\n".join(lines), stop, step, save, models)


# STATE HAND-OFF
# The ten-cycle runs carry on from the phase run, so the ring supply must come with the ring. Without vr,
# the pass device's gate and the slow path's capacitor the operating point would set the regulator afresh
# against the ring's state of that instant.
REGULATOR_STATE = ("xpll.vr", "xpll.xreg.pg", "xpll.xreg.vs")


def carried(held):
    """Fail unless the .ic lines hold the regulator's output, pass gate and slow path node."""
    nodes = set(re.findall(r"v\(([^)]+)\)=", held.lower()))
    missing = [node for node in REGULATOR_STATE if node not in nodes]
    if missing:
        raise measure.MeasurementError(f"the carried state lacks {', '.join(missing)}")


def pll_node(node):
    """The PLL's name of a node of the ring snapshot's deck."""
    if node == "vr":
        return "xpll.vr"
    if node.startswith("xreg."):
        return f"xpll.{node}"
    return f"xpll.xosc.{node}"


# SETTLING RUN AND BEHAVIOURAL LOOP

def oscillator_line(fit, cin, supply, edge_step=0.0):
    """The behavioural oscillator with its divided clock standing in for the ring, buffers and dividers, on
    vr with the ring's supply law (supply_law) and, where supply gives rload, the ring's load line.

    Its band and enable inputs are held at ideal levels, since a model input has no load for a driver. A
    non-zero edge_step bounds the time step at its fb edges.
    """
    values = {"f0": fit["f0"], "k1": fit["k1"], "k2": fit["k2"], "code0": fit["code0"], "q1": fit["q1"],
              "q2": fit["q2"], "pole": fit["pole"], "ndiv": DIVIDE_RATIO, "delay": fit["delay"], "cin": cin,
              "edge_step": edge_step, "vr0": supply["vr0"], "kvr1": supply["kvr1"], "kvr2": supply["kvr2"],
              "iload": supply.get("iload", 0.0), "rload": supply.get("rload", 0.0)}
    bits = " ".join("vdd" if (fit["band"] >> index) & 1 else "0" for index in range(5))
    return (f"Xosc vc_p vc_n {bits} vdd 0 vr clk0 clk90 clk180 clk270 fb 0 osc_behavioural "
            + " ".join(f"{key}={value:.6g}" for key, value in values.items()))


SETTLING_INPUTS = ("en", "cp_en", "preset", "presetb", "osc_en", "osc_start", "track_en")
SETTLING_REGULATOR = ("vr", "xreg.pg", "xreg.vs")  # carried from the ring's snapshot


def regulator_state(snapshot):
    """vr, the pass gate and the slow path node of the ring's snapshot, for the settling run's reg."""
    missing = [node for node in SETTLING_REGULATOR if node not in snapshot]
    if missing:
        raise measure.MeasurementError(f"the ring's snapshot lacks {', '.join(missing)}")
    return {node: snapshot[node] for node in SETTLING_REGULATOR}


def settling_deck(fit, cin, state, supply, regulator, stop, pump_start=None, reference_delay=None, pump=None,
                  save=("v(ref_in)", "v(fb)")):
    """PFD, pump, filter, bias and reg on transistors around the behavioural oscillator and its divided
    clock, with the slow path tracking.

    regulator holds reg's carried nodes (regulator_state). With pump given (icp, r, c1, c2 of one line) the
    PFD, pump and filter are behavioural too, and regulator holds the behavioural regulator's fit
    (regulator_fit): the all-behavioural loop. Its C2 leaves out what the oscillator and the wire add to the
    line.
    """
    vdd = spice.vdd()
    transistors = pump is None
    title = "Mustel settling run" if transistors else "Mustel behavioural loop"
    lines = [f"{title}, band {fit['band']}, {fit['vdiff']:+.5f} V", spice.header(),
             spice.netlist(["bias", "cp", "lf", "pfd", "reg"]) if transistors else spice.netlist([]),
             f".include {spice.ROOT / 'behavioural' / 'pll_behavioural.sp'}", f".param osc_wire={oscillator.osc_wire():g}",
             "Vdd vdd 0 {vdd}", "Vbench vddx 0 {vdd}"]
    # Only the transistor blocks' inputs need the kit buffers: a model input has no load for a driver.
    lines += drivers(fit["band"], False, pump_start, reference_delay, SETTLING_INPUTS if transistors else (),
                     running=True, tracking=True)

    # LOOP
    nets = ("ref_in", "fb", "up", "upb", "dn", "dnb", "vc_p", "vc_n", "z_p", "z_n", "vr", "track_high",
            "track_low")
    if transistors:
        lines.append(oscillator_line(fit, cin, supply, SETTLING_EDGE_STEP))
        lines += ["Xbias en ibias vbp vcm vdd 0 bias", "Xpfd ref_in fb up upb dn dnb vdd 0 pfd",
                  "Xcp up upb dn dnb vc_p vc_n vcm ibias cp_en vdd 0 cp",
                  "Xlf vc_p vc_n z_p z_n vcm preset presetb 0 lf",
                  "Xreg vbp osc_en osc_start preset track_en z_p z_n vr track_high track_low vdd 0 reg"]
        nets += ("ibias", "vbp", "vcm") + SETTLING_INPUTS
    else:
        # The model's supply input needs no load: the behavioural regulator drives vr as an ideal source.
        lines.append(oscillator_line(fit, cin, {key: supply[key] for key in ("vr0", "kvr1", "kvr2")}))
        values = " ".join(f"{key}={value:.6g}" for key, value in pump.items())
        settings = " ".join(f"{key}={value:.6g}" for key, value in regulator.items())
        lines += ["Xpfd ref_in fb up upb dn dnb vdd 0 pfd_behavioural",
                  f"Xpump up dn vdd 0 vc_p vc_n z_p z_n 0 pump_filter_behavioural {values}",
                  f"Vtemp temp 0 {regulator['t0']:g}",
                  f"Xreg vdd 0 0 vdd z_p z_n temp vr track_high track_low 0 reg_behavioural {settings}"]
    lines += [f"Cw_{net} {net} 0 {WIRE}" for net in nets]

    # INITIAL STATE
    held = lines_at(fit["vdiff"], state["line"])
    held.update({"z_p": held["vc_p"], "z_n": held["vc_n"]})
    if transistors:
        held.update(held_pfd("xpfd.", vdd))
        held["xcp.vgp"] = state["vgp"]
        held.update(regulator)
    lines.append(".ic " + " ".join(f"v({node})={level:.6g}" for node, level in held.items()))
    step = SETTLING_STEP if transistors else BEHAVIOURAL_STEP
    return control("\n".join(lines), stop, step, save, osdi_models(), SETTLING_OPTIONS)


# PRESET

def centre_hz(folder, band, bounds):
    """Frequency of one band at the window centre, from a tuning run of the ring and its buffers."""
    return oscillator.tuning_run(Path(folder) / f"centre_b{band}", band, *bounds, np.array([0.0]))[0]


def band_hz(folder, band, levels):
    return oscillator.tuning_run(Path(folder) / f"levels_b{band}_{levels[-1]:.2f}", band, 0.85 * TARGET_HZ,
                                 1.15 * TARGET_HZ, np.asarray(levels))


def band_law(centres):
    """q1 and q2 of the oscillator's band law from centre frequencies by code, around code0 = 0.

    1/f at the window centre is taken as a + b code + c code^2, so that q1 = b / a and q2 = c / a.
    """
    codes = np.array(sorted(centres), dtype=float)
    if codes.size < 3:
        raise measure.MeasurementError(f"{codes.size} bands for the band law, at least 3 needed")
    periods = np.array([1 / measure._positive("centre frequency", centres[code]) for code in sorted(centres)])
    c, b, a = np.polyfit(codes, periods, 2)
    return b / a, c / a


def pick_band(target, top, bottom):
    """The band that 1/f interpolation between the end bands points to, and its neighbour across target."""
    last = BOTTOM_BAND
    guess = measure.nearest_band(target, top, bottom, last)
    place = (1 / target - 1 / top) / (1 / bottom - 1 / top) * last
    neighbour = guess + 1 if place > guess else guess - 1
    return guess, min(max(neighbour, 0), last)


def next_band(centres, target):
    """The band to measure next, or None once the band nearest target has its neighbour across target measured.

    centres maps codes to centre frequencies. A higher code runs slower.
    """
    nearest = min(centres, key=lambda code: abs(centres[code] - target))
    across = nearest + 1 if centres[nearest] > target else nearest - 1
    if across in centres or not TOP_BAND <= across <= BOTTOM_BAND:
        return None
    return across


def quadratic_fit(levels, frequencies):
    """f0, k1 and k2 of f = f0 + k1 v + k2 v^2 through the points, least squares beyond three."""
    levels, frequencies = measure._pair(("control levels", "frequencies"), levels, frequencies, 3)
    k2, k1, f0 = np.polyfit(levels, frequencies, 2)
    return {"f0": float(f0), "k1": float(k1), "k2": float(k2)}


# DIVIDER DELAY

def divider_deck(stop):
    """buf, div2 and div678 behind the behavioural oscillator at 4.0 GHz, loaded by the PFD."""
    vdd = spice.vdd()
    lines = ["Mustel divider delay", spice.header(), spice.netlist(["buf", "div2", "div678", "pfd"]),
             f".include {spice.ROOT / 'behavioural' / 'pll_behavioural.sp'}", f".param osc_wire={oscillator.osc_wire():g}",
             "Vdd vdd 0 {vdd}", "Vbench vddx 0 {vdd}"]
    lines += drivers(0, pump_start="off", inputs=("sel0", "sel1"))
    lines += [f"Xosc 0 0 0 0 0 0 0 vdd 0 0 clk0 clk90 clk180 clk270 osc_fb 0 osc_behavioural "
              f"f0={TARGET_HZ:.6g} k1=0 k2=0 code0=0 cin=0",
              "Xtap clk0 tap1 vdd 0 buf", "Xdiv2 tap1 div2_out div2_outb vdd 0 div2",
              "Xdiv div2_out sel0 sel1 fb vdd 0 div678", "Xpfd ref_in fb up upb dn dnb vdd 0 pfd",
              "Cw_tap1 tap1 0 {1f*cap_scale*osc_wire}"]
    lines += [f"Cw_{net} {net} 0 {WIRE}" for net in ("div2_out", "div2_outb", "fb", "ref_in", "up", "upb", "dn",
                                                       "dnb")]
    held = held_pfd("xpfd.", vdd)
    lines.append(".ic " + " ".join(f"v({node})={level:.6g}" for node, level in held.items()))
    lines.append(".nodeset " + " ".join(f"v({node})={level:.6g}" for node, level in counter_reset("xdiv.", vdd).items()))
    return control("\n".join(lines), stop, max_step(), ("v(clk0)", "v(fb)"), osdi_models())


def divider_delay(folder):
    """Delay from the oscillator's clock edge to the feedback edge it ends, mean over the run's fb edges."""
    stop = 1.75 * DIVIDE_RATIO / TARGET_HZ  # the first two feedback edges
    wave = simulate(divider_deck(stop), Path(folder) / "divider", stop)
    level = spice.vdd() / 2
    clock = measure.crossings(wave["time"], wave["v(clk0)"], level, "rise")
    feedback = measure.crossings(wave["time"], wave["v(fb)"], level, "rise")
    if feedback.size < 2:
        raise measure.MeasurementError(f"{feedback.size} feedback edges in the divider run, 2 needed")
    return float(np.mean(feedback - measure.preceding(clock, feedback)))


# PUMP AND LINES

def ac_sweep(title, body, probes):
    """.ac control block writing real and imaginary parts of the probe expressions to ac.txt."""
    lines = [title, body.rstrip(), ".options klu rshunt=1e9", ".control", "ac dec 10 1e4 1e10"]
    names = []
    for index, expression in enumerate(probes):
        lines += [f"let re{index} = real({expression})", f"let im{index} = imag({expression})"]
        names += [f"re{index}", f"im{index}"]
    lines += [f"wrdata ac.txt {' '.join(names)}", "echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_ac(folder, count):
    """Frequencies and complex probe values from ac.txt (x, re, x, im columns per probe)."""
    path = Path(folder) / "ac.txt"
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 4 * count or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"{path}: {table.shape} table, {4 * count} columns expected")
    values = [table[:, 4 * index + 1] + 1j * table[:, 4 * index + 3] for index in range(count)]
    return table[:, 0], values


def pump_line_admittance(folder, vdiff):
    """Differential-mode admittance of one line with the pump (enabled, idle) and the filter on it."""
    vdd = spice.vdd()
    lines = [spice.header(), spice.netlist(["bias", "cp", "lf"]), "Vdd vdd 0 {vdd}", "Vbench vddx 0 {vdd}"]
    for name, bit in (("en", 1), ("cp_en", 1), ("preset", 0), ("presetb", 1), ("up", 0), ("upb", 1), ("dn", 0),
                      ("dnb", 1)):
        lines += [f"Vlevel_{name} {name}_src 0 dc {vdd * bit}", f"Xbuf_{name} 0 vddx {name}_src {name} {BUFFER}"]
    lines += ["Xbias en ibias vbp vcm vdd 0 bias", "Xcp up upb dn dnb vc_p vc_n vcm ibias cp_en vdd 0 cp",
              "Xlf vc_p vc_n z_p z_n vcm preset presetb 0 lf"]
    lines += [f"Cw_{net} {net} 0 {WIRE}" for net in ("ibias", "vbp", "vcm", "up", "upb", "dn", "dnb", "vc_p",
                                                      "vc_n", "z_p", "z_n", "en", "cp_en", "preset", "presetb")]

    # The lines float differentially, so 1 GOhm to the preset levels sets their operating point.
    for line, level in lines_at(vdiff, vdd / 2).items():
        lines += [f"Vhold_{line} hold_{line} 0 {level:.6f}", f"Rhold_{line} hold_{line} {line} 1e9"]
    lines += ["Iac_p 0 vc_p dc 0 ac 0.5", "Iac_n 0 vc_n dc 0 ac 0.5 180"]
    folder = Path(folder) / "pump_ac"
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(ac_sweep("Mustel pump and filter line impedance", "\n".join(lines), ["v(vc_p) - v(vc_n)"]), folder,
              "ac")
    frequency, (impedance,) = read_ac(folder, 1)
    return frequency, 1 / impedance


def ring_line_admittance(folder, band, vdiff):
    """Differential-mode admittance of the ring's tuning input on one line, ring and buffers at their
    operating point, the stopped ring with vr held at oscillator.stopped_supply (the followers' .ac decks
    do the same)."""
    folder = Path(folder) / "ring_ac"
    supply = oscillator.stopped_supply(folder, band, vdiff)
    lines = oscillator.stimulus(band, [(0.0, vdiff)], oscillator.ring_and_buffers(), supply=supply)
    vdd = spice.vdd()
    for index, line in enumerate(lines):
        name = line.split()[0]
        if name in ("vc_p", "vc_n"):
            level = lines_at(vdiff, vdd / 2)[name]
            phase = 0 if name == "vc_p" else 180
            lines[index] = f"{name} {name} 0 dc {level:.6f} ac 0.5 {phase}"
    if not any(line.startswith("vc_p vc_p 0 dc") for line in lines):
        raise measure.MeasurementError("the ring stimulus holds no control source named vc_p")
    body = "\n".join([spice.header(), f".param osc_wire={oscillator.osc_wire():g}",
                      spice.netlist(oscillator.BLOCKS)] + lines)
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(ac_sweep("Mustel ring tuning input", body, ["i(vc_p)", "i(vc_n)"]), folder, "ac")
    frequency, (plus, minus) = read_ac(folder, 2)
    # The line draws -i from each source, and the sources stand 1 V apart.
    return frequency, minus - plus


def fit_line(frequency, admittance, band=(1e5, 5e7)):
    """R, C1, C2 and a shunt conductance g of one line from its admittance g + s C2 + 1/(R + 1/(s C1)).

    Fitted over the band (Hz), by turns: C2 and g from the high and low ends, then R and C1 exactly
    from what is left, each turn taking the others as known. The fit must reproduce the admittance
    within 2 % over the band.
    """
    frequency = measure._series("frequencies", frequency, 10)
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != frequency.shape or not np.all(np.isfinite(admittance)):
        raise measure.MeasurementError("admittance must be finite, one value per frequency")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 10:
        raise measure.MeasurementError("fewer than 10 frequencies inside the fitted band")
    w = 2 * np.pi * frequency[inside]
    y = admittance[inside]
    s = 1j * w
    high, low = w >= w[-1] / 10, w <= w[0] * 10

    g, c2 = 0.0, float(np.mean(y.imag[high] / w[high]))
    for _ in range(20):
        rest = 1 / (y - g - s * c2)
        r = float(np.median(rest.real))
        c1 = float(np.median(-1 / (w * rest.imag)))
        branch = 1 / (r + 1 / (s * c1))
        c2 = float(np.mean((y - branch - g).imag[high] / w[high]))
        g = float(np.mean((y - branch - s * c2).real[low]))
    values = {"r": r, "c1": c1, "c2": c2, "g": g}
    if not all(np.isfinite(list(values.values()))) or min(r, c1, c2) <= 0:
        raise measure.MeasurementError(f"line fit has no physical values: {values}")
    fitted = g + s * c2 + 1 / (r + 1 / (s * c1))
    miss = float(np.max(np.abs(fitted - y) / np.abs(y)))
    if miss > 0.02:
        raise measure.MeasurementError(f"line fit misses the admittance by {miss * 100:.1f} %")
    return values


KNEE_LINE = 0.15  # V, line level of the pump's compliance point


def pump_current(folder):
    """Icp (A) with both tails steered into lines held at vdd/2, and the compliance knee (V) of the
    behavioural pump that keeps the same share of it at KNEE_LINE."""
    vdd = spice.vdd()
    currents = [np.mean(pfdcp.tail_currents(Path(folder) / name, [], line)[0])
                for name, line in (("icp", vdd / 2), ("icp_knee", KNEE_LINE))]
    return currents[0], knee(currents[1] / currents[0], KNEE_LINE, vdd / 2)


KNEE_STEPS = 60


def knee(share, line, middle):
    """Knee v of the behavioural pump, whose current goes as tanh(line / v), giving `share` of the current at
    `middle` at `line`."""
    share = measure._positive("current share", share)
    if not 0 < line < middle or not share < 1:
        raise measure.MeasurementError(f"a share of {share:.3f} at {line} V against {middle} V has no knee")
    low, high = 1e-3, 10.0
    for _ in range(KNEE_STEPS):
        guess = (low + high) / 2
        if np.tanh(line / guess) / np.tanh(middle / guess) > share:
            low = guess
        else:
            high = guess
    return (low + high) / 2


def follower_pole(folder):
    """One pole for vc_p - vc_n with the same delay as the two followers' poles (harmonic mean)."""
    poles = oscillator.follower_poles(Path(folder) / "poles")
    return 2 / (1 / poles["p"] + 1 / poles["n"])


# RUNNING RING

SNAPSHOT_RUN = 10e-9  # ring and buffers running at the preset before their state is taken
SNAPSHOT_READ = 2e-9  # saved at the end of it, for the frequency


def counter_reset(prefix, vdd):
    """Levels that start div678's counter at zero, so that fb starts low."""
    return {f"{prefix}{node}{bit}": level for bit in range(3)
            for node, level in (("m", 0), ("mb", vdd), ("qb", vdd), ("q", 0))}


def ring_snapshot(folder, band, vdiff, common):
    """Node voltages of the ring and its buffers running at the preset, their frequency and the mean of vr
    over the saved end of the run.

    They run as in the tuning runs that set the preset, enabled from their operating point. The loop decks
    start the ring from these voltages because, enabled from a disabled state, the ring's slice bias starts
    about 150 mV away and the ring runs 3 % slow for over 100 ns, and an operating point with the ring
    enabled inside the whole PLL can land on a stopped ring (ss).
    """
    vdd = spice.vdd()
    body = spice.netlist(oscillator.BLOCKS) + "\n".join(
        oscillator.stimulus(band, [(0.0, vdiff)], oscillator.ring_and_buffers(), offset=common - vdd / 2))
    text = control("\n".join([f"Mustel ring at band {band}, {vdiff:+.5f} V", oscillator.header().rstrip(),
                               f".param osc_wire={oscillator.osc_wire():g}", body]),
                   SNAPSHOT_RUN, max_step(), ["all"], start=SNAPSHOT_RUN - SNAPSHOT_READ)
    wave = simulate(text, Path(folder) / "snapshot", SNAPSHOT_RUN)
    clocks = [wave[f"v({clock})"] for clock in CLOCKS]
    frequency = measure.clock_frequency(wave["time"], clocks, vdd / 2)
    state = {name[2:-1]: float(value[-1]) for name, value in wave.items()
             if re.fullmatch(r"v\((xring\.[^#]*|xreg\.[^#]*|xbuf\d\.[^#]*|ph\d|tap\d|vr)\)", name)}
    if not any(name.startswith("xring.") for name in state):
        raise measure.MeasurementError("the ring's snapshot holds no node of the ring")
    for node in ("vr", "xreg.pg", "xreg.vs"):
        if node not in state:
            raise measure.MeasurementError(f"the ring's snapshot holds no {node}")
    return state, frequency, measure.mean_level(wave["time"], wave["v(vr)"], None, None)


# RING SUPPLY

SUPPLY_STEP = 0.01  # V each side of the snapshot's vr
SUPPLY_SETTLE = 3e-9  # the ring starts and settles from the operating point
SUPPLY_PERIODS = 8
SUPPLY_SPAN = 8e-9  # vr is averaged over two reference periods at each end of a settling run


def supply_run(folder, band, vdiff, common, volts):
    """Frequency and supply current of the ring and its buffers at the preset, with vr forced to volts."""
    vdd = spice.vdd()
    body = spice.netlist(oscillator.BLOCKS) + "\n".join(
        oscillator.stimulus(band, [(0.0, vdiff)], oscillator.ring_and_buffers(), offset=common - vdd / 2,
                            supply=volts))
    stop = float(f"{SUPPLY_SETTLE + 1.3 * SUPPLY_PERIODS / TARGET_HZ:.4e}")
    save = [f"v({phase})" for phase in oscillator.PHASES] + ["i(vr_held)"]
    text = control("\n".join([f"Mustel ring at band {band}, {vdiff:+.5f} V, vr forced to {volts:.4f} V",
                               oscillator.header().rstrip(), f".param osc_wire={oscillator.osc_wire():g}", body]),
                   stop, max_step(), save, start=SUPPLY_SETTLE)
    wave = simulate(text, Path(folder) / f"supply_{volts * 1e3:.0f}mv", stop)
    # The source delivers the ring's current out of its positive node.
    current = -measure.mean_level(wave["time"], wave["i(vr_held)"], None, None)
    return oscillator.clock_frequency(wave, None, None), current


def supply_law(levels, frequencies, currents):
    """vr0, kvr1, kvr2, the load's current iload and resistance rload, and df/dvr of the ring at the middle
    of three equally spaced forced levels of vr.

    f = f(vr0) (1 + kvr1 (vr - vr0) + kvr2 (vr - vr0)^2) through the three frequencies, and the current's
    slope at vr0 gives rload.
    """
    levels, frequencies = measure._pair(("supply levels", "frequencies"), levels, frequencies, 3)
    _, currents = measure._pair(("supply levels", "currents"), levels, currents, 3)
    if levels.size != 3 or not np.isclose(levels[1] - levels[0], levels[2] - levels[1], rtol=1e-6):
        raise measure.MeasurementError("the supply law takes three equally spaced levels")
    middle = float(levels[1])
    offsets = levels - middle
    c, b, a = np.polyfit(offsets, frequencies, 2)
    _, slope, iload = np.polyfit(offsets, currents, 2)
    if not a > 0 or not iload > 0:
        raise measure.MeasurementError(f"the ring at {middle:.4f} V runs at {a:.4g} Hz and draws {iload:.4g} A")
    if not slope > 0:
        raise measure.MeasurementError("the ring's supply current does not rise with vr")
    return {"vr0": middle, "kvr1": float(b / a), "kvr2": float(c / a), "iload": float(iload),
            "rload": float(1 / slope), "dfdvr": float(b), "f": float(a)}


# SLOW PATH

SLOW_PROBE = 10e-3  # smallest z_p - z_n of the second slow path .ac, V


def slow_probe(vdiff):
    """z_p - z_n of the slow path's second .ac: the preset's control, or SLOW_PROBE of its sign when the
    preset lies nearer the centre, where the gain would not differ from the centre's."""
    if abs(vdiff) >= SLOW_PROBE:
        return float(vdiff)
    return float(np.copysign(SLOW_PROBE, vdiff))


def slow_law(centre, probe, level, vdiff):
    """zsat of the transconductor's law rate zsat tanh(z / zsat) from the slow path's rate at the centre and
    at z = level, and the secant rate at the preset's control vdiff, drive over z, for the linear model.

    The law's slope falls as sech^2(z / zsat), so the ratio of the two rates gives zsat.
    """
    ratio = probe["rate"] / centre["rate"]
    if not 0 < ratio < 1:
        raise measure.MeasurementError(f"the slow path's rate at {level * 1e3:+.1f} mV is {ratio:.3f} of the "
                                       "centre's, not below it")
    zsat = abs(level) / float(np.arccosh(1 / np.sqrt(ratio)))
    secant = centre["rate"] * (zsat * np.tanh(vdiff / zsat) / vdiff if vdiff else 1.0)
    return {"zsat": zsat, "secant": float(secant)}


def regulator_fit(supply, centre, law, temperature):
    """Parameters of the behavioural regulator at the corner: vr0 at the corner's temperature, which is also
    its t0, the slow path's rate at the centre and the fitted zsat, its leak as the keeper's time constant,
    and the output pole."""
    return {"vr0": supply["vr0"], "t0": temperature, "rate": centre["rate"], "zsat": law["zsat"],
            "tkeep": 1 / (2 * np.pi * centre["leak_hz"]), "pole": centre["pole_hz"]}


# PHASE RUNS

PHASE_REFERENCE = 1e-9  # reference delay of the settling phase run


def phase_stop(frequency):
    """End of a phase run: the first feedback edge comes about 8 clock periods after the ring's first."""
    return float(f"{OSC_START + RING_START + PHASE_RUN_PERIODS / frequency:.4e}")


def first_feedback(wave):
    feedback = measure.crossings(wave["time"], wave["v(fb)"], spice.vdd() / 2, "rise")
    if feedback.size == 0:
        raise measure.MeasurementError(f"no feedback edge by {wave['time'][-1] * 1e9:.2f} ns in the phase run")
    return float(feedback[0])


def pll_phase(folder, band, vdiff, state, snapshot):
    """First feedback edge of the whole PLL started as the ten-cycle runs start, with ref_in held low, and
    every node voltage CONTINUE_LEAD before it, where the ten-cycle runs carry on.

    The pump is on, so the lines move before that edge as they do in the ten-cycle runs. The PFD holds DN
    after it, which the run does not reach far into.
    """
    wave = simulate(pll_deck(band, vdiff, PLL_PHASE_STOP, save=("all",), state=state, snapshot=snapshot),
                    Path(folder) / "pll_phase", PLL_PHASE_STOP)
    feedback = first_feedback(wave)
    return {"fb": feedback, **node_state(wave, feedback - CONTINUE_LEAD)}


def node_state(wave, time):
    """Node voltages at the last time point of a run at or before time, leaving out currents and the
    devices' own nodes, and that time point."""
    index = int(np.searchsorted(wave["time"], time, side="right")) - 1
    if index < 0:
        raise measure.MeasurementError(f"the run holds no time point before {time * 1e9:.3f} ns")
    state = oscillator.node_voltages(wave, index)
    if state is None:
        raise measure.MeasurementError("no finite node voltages to continue from")
    return {"start": float(wave["time"][index]), "state": state}


def settling_phase(folder, fit, cin, state, supply, regulator):
    """First feedback edge of the settling run's loop with the pump off, and the delay from the reference
    source's start to ref_in, which drives the same PFD and wire in every run."""
    stop = phase_stop(TARGET_HZ)
    wave = simulate(settling_deck(fit, cin, state, supply, regulator, stop, pump_start="off",
                                  reference_delay=PHASE_REFERENCE, save=("v(ref_in)", "v(fb)")),
                    Path(folder) / "settling_phase", stop)
    buffered = measure.crossings(wave["time"], wave["v(ref_in)"], spice.vdd() / 2, "rise")
    if buffered.size == 0:
        raise measure.MeasurementError("no reference edge in the settling phase run")
    return {"fb": first_feedback(wave), "buffer": float(buffered[0] - PHASE_REFERENCE)}


def reference_buffer(folder):
    """Delay from the reference source's start to ref_in, through the kit buffer into the PFD and its wire."""
    vdd = spice.vdd()
    lines = ["Mustel reference buffer", spice.header(), spice.netlist(["pfd"]), "Vdd vdd 0 {vdd}",
             "Vbench vddx 0 {vdd}"]
    lines += drivers(0, pump_start="off", reference_delay=PHASE_REFERENCE, inputs=())
    lines += ["Vfb fb 0 0", "Xpfd ref_in fb up upb dn dnb vdd 0 pfd", f"Cw_ref_in ref_in 0 {WIRE}"]
    lines += [f"Cw_{net} {net} 0 {WIRE}" for net in ("up", "upb", "dn", "dnb")]
    lines.append(".ic " + " ".join(f"v({node})={level:.6g}" for node, level in held_pfd("xpfd.", vdd).items()))
    stop = PHASE_REFERENCE + 0.2e-9
    wave = simulate(control("\n".join(lines), stop, max_step(), ("v(ref_in)",)), Path(folder) / "reference", stop)
    buffered = measure.crossings(wave["time"], wave["v(ref_in)"], vdd / 2, "rise")
    if buffered.size == 0:
        raise measure.MeasurementError("no reference edge in the buffer run")
    return float(buffered[0] - PHASE_REFERENCE)


def aligned_delay(phase, offset):
    """Reference source delay that puts the first ref_in edge `offset` ahead of the first feedback edge."""
    delay = phase["fb"] - offset - phase["buffer"]
    if delay <= 0:
        raise measure.MeasurementError(f"the first feedback edge at {phase['fb'] * 1e9:.3f} ns comes too early "
                                       f"for an offset of {offset * 1e12:.0f} ps")
    return delay


# SETTLING AND BEHAVIOURAL RUNS

SETTLING_SAVE = ("v(ref_in)", "v(fb)", "v(vc_p)", "v(vc_n)", "v(z_p)", "v(z_n)", "v(up)", "v(vr)")


def settling_run(folder, fit, cin, state, supply, regulator, delay, pump=None):
    name = "settling" if pump is None else "behavioural"
    return simulate(settling_deck(fit, cin, state, supply, regulator, RUN_END, reference_delay=delay, pump=pump,
                                  save=SETTLING_SAVE), Path(folder) / name, RUN_END)


def cycle_offsets(wave, first_reference, run_end=RUN_END, count=None):
    """Reference edges from first_reference on, up to the last half period or `count` of them, and their
    offsets fb - ref."""
    level = spice.vdd() / 2
    reference = measure.crossings(wave["time"], wave["v(ref_in)"], level, "rise")
    feedback = measure.crossings(wave["time"], wave["v(fb)"], level, "rise")
    reference = reference[reference >= first_reference - REFERENCE_PERIOD / 4]
    if count is None:
        reference = reference[reference <= run_end - REFERENCE_PERIOD / 2]
    elif reference.size < count:
        raise measure.MeasurementError(f"{reference.size} reference edges, {count} needed")
    else:
        reference = reference[:count]
    return reference, measure.edge_offsets(reference, feedback)


def ripple_mv(wave, window=LOCK_WINDOW):
    """Peak-to-peak common-mode and differential voltage of the lines over the window, in mV."""
    t = wave["time"]
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 100 or t[-1] < window[1] * (1 - 1e-6):
        raise measure.MeasurementError("too few points in the ripple window")
    common = (wave["v(vc_p)"][inside] + wave["v(vc_n)"][inside]) / 2
    difference = wave["v(vc_p)"][inside] - wave["v(vc_n)"][inside]
    return float(np.ptp(common) * 1e3), float(np.ptp(difference) * 1e3)


def pfd_delay(wave, reference_edge):
    """Delay from a reference edge to the rise of up that it starts."""
    rises = measure.crossings(wave["time"], wave["v(up)"], spice.vdd() / 2, "rise")
    rises = rises[rises > reference_edge]
    if rises.size == 0 or rises[0] - reference_edge > REFERENCE_PERIOD / 4:
        raise measure.MeasurementError("no up pulse follows the first reference edge")
    return float(rises[0] - reference_edge)


# TEN CYCLES ON TRANSISTORS

CYCLE_SAVE = ("v(ref_in)", "v(fb)", "v(clk0)", "v(xpll.z_p)", "v(xpll.z_n)", "v(xpll.vr)", "i(vdd)")


def cycle_stop(phase):
    return phase["fb"] + (CYCLES - 0.5) * REFERENCE_PERIOD + 20e-12


def cycle_run(folder, band, vdiff, phase, offset):
    """The whole PLL for CYCLES reference cycles, pump on from the start, first reference edge `offset`
    ahead of the first feedback edge.

    It carries on from the phase run's state at phase["start"], and its times are returned on the phase
    run's axis.
    """
    start = phase["start"]
    stop = cycle_stop(phase) - start
    name = "late" if offset > 0 else "early"
    deck = pll_deck(band, vdiff, stop, reference_delay=aligned_delay(phase, offset) - start, save=CYCLE_SAVE,
                    continued=phase["state"], guarded=True)
    wave = simulate(deck, Path(folder) / name, stop)
    wave["time"] = wave["time"] + start
    return wave


def cycle_errors(reference, feedback, clock, ratio):
    """Reference edges without exactly one feedback edge within half a period, plus feedback periods that
    do not hold `ratio` clock edges.

    reference holds the run's reference edges, feedback and clock every rising edge of the run.
    """
    reference = measure._edge_times("reference", reference, 2)
    feedback = np.asarray(feedback, dtype=float)
    period = float(np.median(np.diff(reference)))
    missing = 0
    claimed = []
    for edge in reference:
        near = feedback[np.abs(feedback - edge) < period / 2]
        missing += int(near.size != 1)
        claimed += list(near[:1])
    wrong, _ = measure.wrong_periods(clock, np.array(claimed), ratio, reference.size - 1) if len(claimed) >= 2 \
        else (reference.size - 1, None)
    return missing + wrong


def correction(start, stop, late, early):
    """Change of the integral control z_p - z_n from start to stop in the late run less that in the early
    run, in V. A loop that corrects both signs gives a positive difference."""
    def change(wave):
        difference = wave["v(xpll.z_p)"] - wave["v(xpll.z_n)"]
        return float(np.interp(stop, wave["time"], difference) - np.interp(start, wave["time"], difference))
    return change(late) - change(early)


def cycle_figures(waves, phase):
    """Count errors, correction, spur and power of the two ten-cycle runs, keyed "late" and "early"."""
    vdd = spice.vdd()
    level = vdd / 2
    stop = cycle_stop(phase)
    window = (phase["fb"] + 1.5 * REFERENCE_PERIOD, phase["fb"] + (CYCLES - 0.5) * REFERENCE_PERIOD)
    figures = {"cycle_errors": 0}
    spurs, powers, frequencies, supplies = [], [], [], []
    firsts = {}
    for name, wave in waves.items():
        t = wave["time"]
        reference = measure.crossings(t, wave["v(ref_in)"], level, "rise")
        feedback = measure.crossings(t, wave["v(fb)"], level, "rise")
        clock = measure.crossings(t, wave["v(clk0)"], level, "rise")
        if reference.size != CYCLES:
            raise measure.MeasurementError(f"{name}: {reference.size} reference edges, {CYCLES} expected")
        figures["cycle_errors"] += cycle_errors(reference, feedback, clock, DIVIDE_RATIO)
        first = measure.edge_offsets(reference[:1], feedback)[0]
        sign = 1 if name == "late" else -1
        if sign * first < LEAST_ERROR:
            raise measure.MeasurementError(f"{name}: first phase error {first * 1e12:+.1f} ps, at least "
                                           f"{sign * LEAST_ERROR * 1e12:+.0f} ps needed")
        firsts[name] = first
        spurs.append(measure.spur_dbc(t, wave["v(clk0)"], 1 / REFERENCE_PERIOD, *window))
        inside = t <= window[1]
        powers.append(measure.supply_power(t[inside], wave["i(vdd)"][inside], vdd, window[0]))
        frequencies.append(measure.frequency(t, wave["v(clk0)"], level, *window))
        within = (t >= window[0]) & inside
        if "v(xpll.vr)" in wave and np.any(within):
            supplies.append(float(np.mean(wave["v(xpll.vr)"][within])))
    start = phase["fb"] - CYCLE_ERROR - 100e-12
    figures["correction_mv"] = correction(start, stop - 20e-12, waves["late"], waves["early"]) * 1e3
    figures["correction_ok"] = int(figures["correction_mv"] > 0)
    figures["first_error_late_ps"] = firsts["late"] * 1e12
    figures["first_error_early_ps"] = firsts["early"] * 1e12
    figures["spur_dbc"] = max(spurs)
    figures["power_mw"] = float(np.mean(powers)) * 1e3
    figures["cycle_f_error_mhz"] = (float(np.mean(frequencies)) - TARGET_HZ) / 1e6
    if supplies:
        figures["cycle_vr_v"] = float(np.mean(supplies))
    return figures


# CORNER METHOD

class Jobs:
    """Runs in a pool of PARALLEL workers, each with the CPU seconds it took."""

    def __init__(self, pool):
        self.pool, self.pending, self.cpu = pool, {}, {}

    def submit(self, name, function, *args):
        self.pending[name] = self.pool.submit(timed, function, *args)

    def result(self, name):
        value, cpu = self.pending.pop(name).result()
        self.cpu[name] = cpu
        return value


def preset(folder, jobs, line_sweep=True):
    """Band, control voltage and oscillator fit that give 4.0 GHz, from as few tuning runs as serve.

    With line_sweep the ring's tuning input is swept (.ac) beside the control-voltage runs.
    """
    top, bottom = jobs.result("centre_top"), jobs.result("centre_bottom")
    centres = {TOP_BAND: top, BOTTOM_BAND: bottom}
    guess, neighbour = pick_band(TARGET_HZ, top, bottom)
    for band in (guess, neighbour):
        jobs.submit(f"centre_b{band}", centre_hz, folder, band, (0.85 * TARGET_HZ, 1.15 * TARGET_HZ))
    for band in (guess, neighbour):
        centres[band] = jobs.result(f"centre_b{band}")

    # 1/f is not quite linear in the code, so the pair can miss target by a band or two.
    for _ in range(BAND_STEPS):
        band = next_band(centres, TARGET_HZ)
        if band is None:
            break
        jobs.submit(f"centre_b{band}", centre_hz, folder, band, (0.85 * TARGET_HZ, 1.15 * TARGET_HZ))
        centres[band] = jobs.result(f"centre_b{band}")
    band = min(centres, key=lambda code: abs(centres[code] - TARGET_HZ))
    if line_sweep:
        jobs.submit("ring_ac", ring_line_admittance, folder, band, 0.0)

    for span in PRESET_SPANS:
        jobs.submit(f"levels_{span}", band_hz, folder, band, [-span, span])
        low, high = jobs.result(f"levels_{span}")
        levels, frequencies = [-span, 0.0, span], [low, centres[band], high]
        if low <= TARGET_HZ <= high:
            break
    vdiff = round(measure.control_voltage(levels, frequencies, TARGET_HZ), 5)
    fit = quadratic_fit(levels, frequencies)
    q1, q2 = band_law({code - band: hz for code, hz in centres.items()})
    fit.update(band=band, vdiff=vdiff, code0=band, q1=q1, q2=q2, kvco=fit["k1"] + 2 * fit["k2"] * vdiff)
    fit["centres"] = centres
    return fit


def model_offsets(figures, step, cycles):
    """Edge offsets of the phase-domain model from the bench's own block figures, with the slow path."""
    parameters = model.LoopParameters(icp=figures["icp"], r=figures["r"], c1=figures["c1"],
                                      c2=figures["c2"] - figures["cin"], c_line=figures["cin"],
                                      kvco=figures["kvco"], n=DIVIDE_RATIO, f_ref=1 / REFERENCE_PERIOD,
                                      pole_hz=figures["pole"] or None, delay_s=figures["loop_delay"],
                                      slow_rate=figures["slow_rate"], slow_leak_hz=figures["slow_leak_hz"],
                                      reg_pole_hz=figures["reg_pole_hz"])
    return (model.step_offsets(parameters, step, cycles, z_offset=figures["z_offset"]),
            model.crossover_hz(parameters), model.phase_margin_deg(parameters))


def supply_shift_mv(wave, span=SUPPLY_SPAN):
    """Mean vr over the last span of a run less that over its first span, mV."""
    t = wave["time"]
    first = measure.mean_level(t, wave["v(vr)"], t[0], t[0] + span)
    last = measure.mean_level(t, wave["v(vr)"], t[-1] - span, t[-1])
    return (last - first) * 1e3


def corner_method(folder):
    """Preset, settling run, ten transistor cycles of each sign, the model and the behavioural loop."""
    with ProcessPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = Jobs(pool)
        jobs.submit("centre_top", centre_hz, folder, TOP_BAND, TOP_BOUNDS)
        jobs.submit("centre_bottom", centre_hz, folder, BOTTOM_BAND, BOTTOM_BOUNDS)
        jobs.submit("divider", divider_delay, folder)
        jobs.submit("icp", pump_current, folder)
        jobs.submit("pump_ac", pump_line_admittance, folder, 0.0)
        jobs.submit("poles", follower_pole, folder)
        jobs.submit("state", pump_state, folder)

        # PRESET AND BLOCK FIGURES
        fit = preset(folder, jobs)
        fit["delay"] = jobs.result("divider")
        fit["pole"] = jobs.result("poles")
        frequency, pump_admittance = jobs.result("pump_ac")
        ring_frequency, ring_admittance = jobs.result("ring_ac")
        if not np.allclose(frequency, ring_frequency):
            raise measure.MeasurementError("the two line sweeps differ in frequency")
        line = fit_line(frequency, pump_admittance + ring_admittance)
        near = np.argmin(np.abs(frequency - 1e8))
        cin = float(ring_admittance[near].imag / (2 * np.pi * frequency[near]))
        icp, pump_knee = jobs.result("icp")
        state = jobs.result("state")

        # RING SUPPLY
        # The snapshot gives vr at the preset and reg's state, and the forced levels the ring's load line
        # and df/dvr there.
        jobs.submit("snapshot", ring_snapshot, folder, fit["band"], fit["vdiff"], state["line"])
        snapshot, core_hz, vr0 = jobs.result("snapshot")
        jobs.submit("pll_phase", pll_phase, folder, fit["band"], fit["vdiff"], state, snapshot)
        levels = [vr0 - SUPPLY_STEP, vr0, vr0 + SUPPLY_STEP]
        for index, level in enumerate(levels):
            jobs.submit(f"supply_{index}", supply_run, folder, fit["band"], fit["vdiff"], state["line"], level)
        runs = [jobs.result(f"supply_{index}") for index in range(len(levels))]
        supply = supply_law(levels, [run[0] for run in runs], [run[1] for run in runs])
        regulator = regulator_state(snapshot)
        source = supply["vr0"] - supply["iload"] * supply["rload"]
        jobs.submit("settling_phase", settling_phase, folder, fit, cin, state, supply, regulator)
        level = slow_probe(fit["vdiff"])
        for name, z in (("slow_centre", 0.0), ("slow_probe", level)):
            jobs.submit(name, model_bench.slow_path, Path(folder) / name, supply["rload"], source, z)

        # TEN CYCLES OF EACH SIGN, SETTLING AND BEHAVIOURAL RUNS
        settling = jobs.result("settling_phase")
        pll = {**jobs.result("pll_phase"), "buffer": settling["buffer"]}
        for name, offset in (("late", CYCLE_ERROR), ("early", -CYCLE_ERROR)):
            jobs.submit(name, cycle_run, folder, fit["band"], fit["vdiff"], pll, offset)
        delay = aligned_delay(settling, PHASE_STEP)
        jobs.submit("settling", settling_run, folder, fit, cin, state, supply, regulator, delay)
        slow = jobs.result("slow_centre")
        law = slow_law(slow, jobs.result("slow_probe"), level, fit["vdiff"])
        wire = 1e-15 * spice.params()["cap_scale"]
        pump = {"icp": icp, "r": line["r"], "c1": line["c1"], "c2": line["c2"] - cin - wire, "knee": pump_knee}
        fitted = regulator_fit(supply, slow, law, oscillator.temperature())
        jobs.submit("behavioural", settling_run, folder, fit, cin, state, supply, fitted, delay, pump)
        settled = jobs.result("settling")
        behavioural = jobs.result("behavioural")
        cycles = cycle_figures({"late": jobs.result("late"), "early": jobs.result("early")}, pll)

    # SETTLING
    level = spice.vdd() / 2
    reference_edge = delay + settling["buffer"]
    t = settled["time"]
    report = measure.lock_report(t[-1], measure.crossings(t, settled["v(ref_in)"], level, "rise"),
                                 measure.crossings(t, settled["v(fb)"], level, "rise"), window=LOCK_WINDOW,
                                 run_end=RUN_END)
    references, offsets = cycle_offsets(settled, reference_edge)
    _, behavioural_offsets = cycle_offsets(behavioural, reference_edge, count=offsets.size)
    common, difference = ripple_mv(settled, LOCK_WINDOW)
    step = settling["fb"] - references[0]

    # MODEL
    figures = {"icp": icp, "cin": cin, "kvco": fit["kvco"], "pole": fit["pole"], **line,
               "loop_delay": fit["delay"] + pfd_delay(settled, references[0]),
               "slow_rate": supply["dfdvr"] * law["secant"], "slow_leak_hz": slow["leak_hz"],
               "reg_pole_hz": slow["pole_hz"], "z_offset": fit["vdiff"]}
    predicted, crossover, margin = model_offsets(figures, step, offsets.size)
    np.savetxt(Path(folder) / "offsets.csv", np.column_stack([references, offsets, behavioural_offsets, predicted]),
               delimiter=",", header="reference_s,settling_s,behavioural_s,model_s", comments="")

    results = {
        "preset_band": fit["band"], "preset_vdiff_v": fit["vdiff"], "kvco_ghz_per_v": fit["kvco"] / 1e9,
        "preset_error_mhz": (core_hz - TARGET_HZ) / 1e6, "f0_ghz": fit["f0"] / 1e9, "k1_ghz_per_v": fit["k1"] / 1e9, "k2_ghz_per_v2": fit["k2"] / 1e9,
        "q1": fit["q1"], "q2": fit["q2"], "pole_mhz": fit["pole"] / 1e6, "divider_delay_ps": fit["delay"] * 1e12,
        "pfd_delay_ps": (figures["loop_delay"] - fit["delay"]) * 1e12, "icp_ua": icp * 1e6,
        "knee_mv": pump_knee * 1e3,
        "r_kohm": line["r"] / 1e3, "c1_pf": line["c1"] * 1e12, "c2_pf": line["c2"] * 1e12,
        "line_load_ff": cin * 1e15, "line_leak_ns": line["g"] * 1e9,
        "vr_v": supply["vr0"], "ring_load_ma": supply["iload"] * 1e3, "ring_load_ohm": supply["rload"],
        "dfdvr_ghz_per_v": supply["dfdvr"] / 1e9, "kvr1_per_v": supply["kvr1"], "kvr2_per_v2": supply["kvr2"],
        "supply_error_mhz": (supply["f"] - core_hz) / 1e6,
        "slow_gain_per_s": slow["rate"], "slow_zsat_mv": law["zsat"] * 1e3, "slow_secant_per_s": law["secant"],
        "slow_rate_mhz_per_us": figures["slow_rate"] / 1e12,
        "slow_leak_hz": slow["leak_hz"], "reg_pole_mhz": slow["pole_hz"] / 1e6,
        "settling_vr_shift_mv": supply_shift_mv(settled), "behavioural_vr_shift_mv": supply_shift_mv(behavioural),
        "locked": int(report.locked), "settle_ns": None if report.settle_time is None else report.settle_time * 1e9,
        "final_offset_ps": report.mean_offset * 1e12, "drift_ps": report.drift * 1e12,
        "largest_offset_ps": float(np.max(np.abs(offsets))) * 1e12,
        "cm_ripple_mv": common, "diff_ripple_mv": difference,
        "model_bw_mhz": crossover / 1e6, "model_pm_deg": margin,
        "model_error_pct": measure.agreement_pct(offsets, predicted),
        "behavioural_error_pct": measure.agreement_pct(offsets, behavioural_offsets),
        **cycles,
    }
    return results, jobs.cpu


# WHOLE LOOP

def step_timing(wave):
    """Reference delay and pump start from a pump-off run with the reference at PHASE_REFERENCE, saving ref_in
    and fb.

    The pump starts 1 ns after the first feedback edge past SETTLED, when the PFD has just reset, and
    the reference is placed PHASE_STEP ahead of every feedback edge, so the first pulse that the pump acts
    on is an UP pulse of PHASE_STEP.
    """
    level = spice.vdd() / 2
    buffered = measure.crossings(wave["time"], wave["v(ref_in)"], level, "rise")
    if buffered.size == 0:
        raise measure.MeasurementError("no reference edge in the phase run")
    feedback = measure.crossings(wave["time"], wave["v(fb)"], level, "rise")
    feedback = feedback[feedback > SETTLED]
    if feedback.size < 2:
        raise measure.MeasurementError(f"{feedback.size} feedback edges after {SETTLED * 1e9:.0f} ns")
    if abs(feedback[1] - feedback[0] - REFERENCE_PERIOD) > 0.1 * REFERENCE_PERIOD:
        raise measure.MeasurementError("the preset feedback period is more than 10 % off the reference")
    buffer = buffered[0] - PHASE_REFERENCE
    return (feedback[1] - PHASE_STEP - buffer) % REFERENCE_PERIOD, feedback[0] + 1e-9


def whole_loop(folder):
    """The 500 ns closed loop on transistors from the preset, started as the ten-cycle runs start but with
    the settling run's 0.5 ns phase step. Outside CI."""
    with ProcessPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = Jobs(pool)
        jobs.submit("centre_top", centre_hz, folder, TOP_BAND, TOP_BOUNDS)
        jobs.submit("centre_bottom", centre_hz, folder, BOTTOM_BAND, BOTTOM_BOUNDS)
        jobs.submit("state", pump_state, folder)
        jobs.submit("reference", reference_buffer, folder)
        fit = preset(folder, jobs, line_sweep=False)
        state = jobs.result("state")
        jobs.submit("snapshot", ring_snapshot, folder, fit["band"], fit["vdiff"], state["line"])
        snapshot, core_hz, _ = jobs.result("snapshot")
        jobs.submit("pll_phase", pll_phase, folder, fit["band"], fit["vdiff"], state, snapshot)
        phase = {"fb": jobs.result("pll_phase")["fb"], "buffer": jobs.result("reference")}
        delay = aligned_delay(phase, PHASE_STEP)
        save = ("v(ref_in)", "v(fb)", "v(clk0)", "v(vc_p)", "v(vc_n)", "v(xpll.z_p)", "v(xpll.z_n)", "v(xpll.vr)",
                "i(vdd)")
        jobs.submit("closed", simulate, pll_deck(fit["band"], fit["vdiff"], RUN_END, reference_delay=delay,
                                                  save=save, state=state, snapshot=snapshot),
                    Path(folder) / "closed", RUN_END)
        wave = jobs.result("closed")

    vdd = spice.vdd()
    t = wave["time"]
    reference = measure.crossings(t, wave["v(ref_in)"], vdd / 2, "rise")
    feedback = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    report = measure.lock_report(t[-1], reference, feedback, window=LOCK_WINDOW, run_end=RUN_END)
    common, difference = ripple_mv(wave, LOCK_WINDOW)
    results = {
        "preset_band": fit["band"], "preset_vdiff_v": fit["vdiff"], "kvco_ghz_per_v": fit["kvco"] / 1e9,
        "preset_error_mhz": (core_hz - TARGET_HZ) / 1e6, "locked": int(report.locked),
        "settle_ns": None if report.settle_time is None else report.settle_time * 1e9,
        "final_offset_ps": report.mean_offset * 1e12, "drift_ps": report.drift * 1e12,
        "spur_dbc": measure.spur_dbc(t, wave["v(clk0)"], 1 / REFERENCE_PERIOD, *SPUR_WINDOW),
        "power_mw": measure.supply_power(t, wave["i(vdd)"], vdd, LOCK_WINDOW[0]) * 1e3,
        "cm_ripple_mv": common, "diff_ripple_mv": difference,
        "vr_v": float(np.mean(wave["v(xpll.vr)"][t >= LOCK_WINDOW[0]])),
    }
    return results, jobs.cpu


# BENCH

FORMATS = {"preset_band": "d", "locked": "d", "cycle_errors": "d", "correction_ok": "d", "preset_vdiff_v": ".5f",
           "q1": ".5f", "q2": ".6f", "kvco_ghz_per_v": ".4f", "f0_ghz": ".5f", "k1_ghz_per_v": ".4f",
           "k2_ghz_per_v2": ".4f", "spur_dbc": ".1f", "settle_ns": ".1f", "vr_v": ".4f", "cycle_vr_v": ".4f",
           "ring_load_ma": ".4f", "ring_load_ohm": ".2f", "kvr1_per_v": ".4f", "kvr2_per_v2": ".3f",
           "slow_gain_per_s": ".4g", "slow_secant_per_s": ".4g", "slow_leak_hz": ".1f"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed loop at N = 16 from the preset band and control voltage")
    parser.add_argument("--full", action="store_true",
                        help="the 500 ns closed loop on transistors instead of the two-run form")
    args = parser.parse_args(argv)

    folder = spice.work_folder("build/work/loop")
    results, cpu = (whole_loop if args.full else corner_method)(folder)
    for name, value in results.items():
        if value is not None:
            print(f"{name} = {value:{FORMATS.get(name, '.3f')}}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
