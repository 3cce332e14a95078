import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from mustel import measure, spice

ROOT = spice.ROOT
RTL = ROOT / "rtl"
WRAPPER = ROOT / "tb" / "control_cosim.v"
RESET_TEST = ROOT / "tb" / "reset_test.sv"
RETRY_TEST = ROOT / "tb" / "retry_test.sv"
LIBRARY = ROOT / "build" / "logic" / "control_cosim.so"
VERILOG_A = [ROOT / "behavioural" / f"{name}.va" for name in ("oscillator", "pump_filter", "regulator")]
OSDI = ROOT / "build" / "osdi"
NETLISTS = [ROOT / "behavioural" / "pll_behavioural.sp", ROOT / "behavioural" / "logic_loop.sp"]

REFERENCE_HZ = 250e6
SELECT = {12: 0b00, 14: 0b01, 16: 0b10}  # div_sel = {sel1, sel0} of div678
WORKERS = 2  # simultaneous ngspice runs
RESET_SETTINGS = 4  # of tb/reset_test.sv: inputs unknown, low, high, low with fb running

# Events are read at the time points only, so the step bounds the error of a feedback edge far from a
# reference edge. Edges near one are resolved more finely, because every reference edge is a breakpoint and
# a marker PRE_EDGE ahead of it is another (see stimulus()). The step is not a whole number of ps, so that
# time points and the whole-ps event delays do not share a grid (note "Behavioural loop", Problems met).
MAX_STEP = 99.79e-12
PRE_EDGE = 60e-12
# Clock to output of the logic. d_cosim cuts the analog step back to an output that the logic made earlier
# in the step unless the delay is longer than the step, and that cut can stall the run on steps near 1e-20 s.
LOGIC_DELAY = 250e-12
RESET_RELEASE = 22.3e-9

# RING AT TT
# Schematic with doubled oscillator wire loads. Osc bench, tt, run build/work/wire/2x_tt_osc (make wire-report):
# band 10's tuning, and the centres of the end bands, of the bands nearest 4.0, 3.5 and 3.0 GHz (10, 15, 21)
# and of bands 8 and 12.
BAND10 = {-0.25: 3.7859e9, -0.125: 3.8764e9, 0.0: 3.9699e9, 0.125: 4.0620e9, 0.25: 4.1478e9}
CENTRES = {0: 5.4771e9, 8: 4.2218e9, 10: 3.9699e9, 12: 3.7631e9, 15: 3.4545e9, 21: 3.0087e9, 31: 2.4379e9}
# The osc bench measures no further, so the model holds the tuning flat above the window and its reach is
# the measured one.
WINDOW_TOP = 0.25
# Equivalent pole of the slower follower (vc_p), ring bench, tt, run build/work/wire2_ring/tt. Loop bench, tt,
# run build/work/wire/2x_tt_loop: clk0 to fb through buf, div2 and div678.
FOLLOWER_POLE = 761e6
FB_DELAY = 61.3e-12
LINE_LOAD = 0.0  # the followers' gates are in C2
PUMP = {"icp": 298e-6, "r": 5.3e3, "c1": 15e-12, "c2": 0.35e-12}

# RING ON REG AT TT
# Schematic with doubled oscillator wire loads. Ring bench, tt, fresh-clone run of commit 9e83b16
# (2026-12-23): f in Hz and vr in V at the band and control that give 4.0 GHz at 25 C, with the slow path at
# the centre, top and bottom of its range (f_cold_centre_ghz, vr_cold_centre_v and so on).
RING_ON_REG = {
    (-40, "centre"): (4.0007e9, 0.4804), (-40, "top"): (4.2215e9, 0.4925), (-40, "bottom"): (3.4899e9, 0.4539),
    (25, "centre"): (4.0021e9, 0.4956), (25, "top"): (4.2384e9, 0.5126), (25, "bottom"): (3.5046e9, 0.4620),
    (125, "centre"): (4.0669e9, 0.5216), (125, "top"): (4.2997e9, 0.5458), (125, "bottom"): (3.6208e9, 0.4786),
}
NOMINAL_C = 25
# Slow path at tt with Cs of 80 pF: small-signal d(vr)/dt per V of z_p - z_n at z_p = z_n, its leak and the
# pole to vr, from the model bench's .ac of reg on the ring's load line (signoff sim model --corner tt, commit
# b6f8f40: slow_rate_centre_per_s, slow_leak_centre_hz, reg_pole_mhz). The saturation is the loop bench's,
# from the rates at the centre and at the preset (tt, commit d1a78d5).
SLOW_RATE = 1.465e4
SLOW_KEEP = 1 / (2 * math.pi * 332.2)
SLOW_SATURATION = 0.0544
REGULATOR_POLE = 6.79e6


@dataclasses.dataclass(frozen=True)
class Header:
    """Start-up of the ring from the disabled state with the filter bypassed.

    The ring gives its first edge `dead` after osc_en rises, then its frequency error settles from `start`
    toward `offset` with `tau`. After osc_start falls the error decays with the filter's time constant.
    """
    dead: float
    start: float
    tau: float
    offset: float

    def error(self, time):
        """Fractional frequency error `time` after osc_en rises, osc_start still high."""
        return self.offset + (self.start - self.offset) * math.exp(-max(time - self.dead, 0.0) / self.tau)


# Fitted to the ring bench's start-up runs (band 31, runs ring7_tt and ring7_ss, schematic) from 55 ns after
# the enable on, because the end of the wait is what matters. dead is each run's first clock edge. The cases
# use the tt fit and the header case the ss one, the slowest corner.
HEADER_TYPICAL = Header(dead=27.7e-9, start=-0.70, tau=12.6e-9, offset=-1.26e-3)
HEADER_SLOW = Header(dead=31.2e-9, start=-0.39, tau=18.9e-9, offset=0.37e-3)
HEADER_FILTER = 10e-6  # 1 MOhm and 10 pF


@dataclasses.dataclass(frozen=True)
class Charge:
    """The regulator's reference after the bias enable: empty for `dead`, then 1 - exp(-(t - dead) / tau) of its
    settled level."""
    dead: float
    tau: float


# The reference's charge law that the start bench prints at tt (charge_vref_dead_us, charge_vref_tau_us:
# 0.488 and 0.318 us), schematic, from power-up. Before reg's filters were bypassed while it is disabled they
# charged from the core current alone (CHARGE_SLOW, which puts vr at 13 % of its level 20 us after the bias
# enable and 32 % at 30 us, as a transient of bias and reg with osc_en high read at tt), and the ring gave no
# edge at any of the four start-up waits of a 16-cycle bias wait.
CHARGE = Charge(dead=0.49e-6, tau=0.32e-6)
CHARGE_SLOW = Charge(dead=14.4e-6, tau=40e-6)
# The slow reference case keeps the dead time of CHARGE_SLOW, so that the reference is empty at every
# attempt, with the charge time of CHARGE, so that vr is up 3 us later and the run stays short.
CHARGE_LATE = Charge(dead=14.4e-6, tau=0.32e-6)
RUN_LEVEL = 0.25  # vr below which the ring gives no edge, about half of its settled 0.4956 V
SHORT_WAIT = 4  # the header case must tell a wait of a quarter of START_WAIT from the whole
THRESHOLD = 0.2  # V on z_p - z_n, about 80 % of the window
HYSTERESIS = 0.02

# CHECKS
LOCK_TIME = 4.5e-6  # from cp_en to locked on a cold start, four windows and the pull-in
LOCK_SPAN = 1e-6  # end of a run judged by the loop bench's lock test
RELOCK_LIMIT = 2e-6  # settling after a band step, the project's drift_tracking row
RELOCK_HOLD = 0.5e-6  # offsets must stay within measure.LOCK_OFFSET this long after a relock
COUNT_SLACK = 2.0  # counts, below which two bands are equally near for a search with +-1 count
BAND_HOLD = 8  # reference cycles that every band code must be held; a shorter one is a glitch
# Beyond the top band's reach by more than 0.59 %, a loop slips over 0.75 cycles a window, so its phase
# cannot stay within +-1 for four windows and it never reads locked.
BEYOND_PCT = 0.6
READ_CYCLES = 12  # last reference cycles, which read the band and step registers
STALL_LINES = 1000  # d_cosim's "XSPICE time is behind vtime" lines after which a run counts as stalled

SLIP_CYCLES = 8  # reference cycles from an edge flag to track_en low
STEP_PCT = 6.0  # reference step of the ramp case, beyond the window's reach, so the loop slips
STEP_HOLD = 1e-6
RANGE_END_PCT = 10.0  # reference ramp of the range_end case, past the slow path's top and within band 9's reach
RANGE_END_RAMP = 60e-6  # the slow path slews about 0.28 %/us of f at tt, so the climb takes 0.17 %/us
RANGE_END_SEGMENTS = 200
START_BEFORE = 80e-9  # the ring starts after this, so ndiv is the ratio written before it
# The oscillator's divided phase and the slow path's node, internal nodes of the OSDI instances. The
# feedback events are read at time points only, which leaves a locked loop's offsets at +10 or -30 ps, so the
# phase cases also read the divided phase at each reference edge, from a raw file at every time point.
DIVIDED = "n.xloop.nosc#divided"
SLOW = "n.xloop.nreg#slow"
ELAPSED = "n.xloop.nreg#elapsed"  # us since the bias enable rose, 0 on a cold start
RESTART_MARGIN = 0.9e-6  # from vr within 0.1 mV of settled to the slow reference case's restart
PHASE_KINDS = ("ramp", "ramp_held", "range_end")

HEADLINE = ("failures", "cases", "reset_unknowns", "ramp_band_steps", "ramp_phase_error_ps", "drift_steps",
            "relock_max_us", "ramp_locked", "cpu_s")

# Register map (rtl/registers.sv)
STATUS, CODE, STEPS, CONTROL, DIVIDE = 4, 5, 6, 0, 1
LOCKED, CAL_DONE, CAL_FAIL, LOST_LOCK, TRACK_FAIL, TRACK_HIGH, TRACK_LOW, TRACK_EN = range(8)
ENABLE, RESTART, TRACK_ENABLE, CLEAR_LOST, SLOW_HOLD = 0x01, 0x02, 0x08, 0x10, 0x20


class BenchError(RuntimeError):
    pass


# LOGIC PARAMETERS
# Read from the RTL, so that the bench follows a change of a default.

def rtl_parameter(module, name):
    text = (RTL / f"{module}.sv").read_text()
    match = re.search(rf"\b(?:parameter|localparam)\s+int\s+{name}\s*=\s*(\d+)", text)
    if not match:
        raise BenchError(f"parameter {name} not found in rtl/{module}.sv")
    return int(match[1])


def logic_parameters():
    return {"start_wait": rtl_parameter("control_logic", "START_WAIT"),
            "hold": rtl_parameter("band_track", "HOLD"),
            "bias_wait": rtl_parameter("sequencer", "BIAS_WAIT"),
            "off_wait": rtl_parameter("sequencer", "OFF_WAIT"),
            "retries": rtl_parameter("sequencer", "RETRIES")}


# RING MODEL

def regulator_fit():
    """Regulator and supply law fitted to RING_ON_REG.

    vr at the centre is a quadratic in T - 25 through the three temperatures, and each end of the range a
    least-squares line. The df/dvr law is the quadratic through the centre, top and bottom at 25 C. The ring's
    own drift at a fixed vr is what is left of f(T) at the centre after that law has taken vr's move, a
    quadratic through -40 and 125 C.
    """
    celsius = np.array(sorted({key[0] for key in RING_ON_REG}), dtype=float)
    offset = celsius - NOMINAL_C
    point = lambda end: np.array([RING_ON_REG[(int(value), end)] for value in celsius])
    centre, top, bottom = point("centre"), point("top"), point("bottom")
    tc2, tc1, vr0 = np.polyfit(offset, centre[:, 1], 2)
    top_tc, top_shift = np.polyfit(offset, top[:, 1] - centre[:, 1], 1)
    bottom_tc, bottom_shift = np.polyfit(offset, centre[:, 1] - bottom[:, 1], 1)

    f_nominal, vr_nominal = RING_ON_REG[(NOMINAL_C, "centre")]
    moves = np.array([RING_ON_REG[(NOMINAL_C, end)][1] - vr_nominal for end in ("top", "bottom")])
    ratios = np.array([RING_ON_REG[(NOMINAL_C, end)][0] / f_nominal - 1 for end in ("top", "bottom")])
    kvr1, kvr2 = np.linalg.solve(np.column_stack([moves, moves ** 2]), ratios)

    supply = centre[:, 1] - vr0
    own = centre[:, 0] / f_nominal / (1 + kvr1 * supply + kvr2 * supply ** 2) - 1
    outer = offset != 0
    a1, a2 = np.linalg.solve(np.column_stack([offset[outer], offset[outer] ** 2]), own[outer])
    return {"vr0": vr0, "tc1": tc1, "tc2": tc2, "top": top_shift, "bottom": bottom_shift, "top_tc": top_tc,
            "bottom_tc": bottom_tc, "kvr1": kvr1, "kvr2": kvr2, "a1": a1, "a2": a2, "rate": SLOW_RATE,
            "zsat": SLOW_SATURATION, "reg_pole": REGULATOR_POLE,
            "tkeep": SLOW_KEEP}


def ring_fit():
    """Oscillator and regulator parameters fitted to the typed ring figures.

    The tuning is a quadratic through band 10's five points, held flat above WINDOW_TOP. The code law is
    a quadratic in 1/f through the band centres, which scales band 10's curve to every band, since
    Kvco/f holds from band to band.
    """
    levels = np.array(sorted(BAND10))
    k2, k1, f0 = np.polyfit(levels, [BAND10[level] for level in levels], 2)
    codes = np.array(list(CENTRES), dtype=float)
    c2, c1, c0 = np.polyfit(codes, 1 / np.array(list(CENTRES.values())), 2)
    return {"f0": f0, "k1": k1, "k2": k2, "code0": 10, "q1": c1 / c0, "q2": c2 / c0, "vtop": WINDOW_TOP,
            **regulator_fit()}


def drift(fit, celsius):
    """The ring's own fractional drift from 25 C at a fixed vr."""
    return fit["a1"] * (celsius - NOMINAL_C) + fit["a2"] * (celsius - NOMINAL_C) ** 2


def vr_centre(fit, celsius):
    """vr with the slow path at its centre."""
    offset = celsius - NOMINAL_C
    return fit["vr0"] + fit["tc1"] * offset + fit["tc2"] * offset ** 2


def supply_law(fit, vr):
    """Fractional frequency against vr, 1 at vr0."""
    move = vr - fit["vr0"]
    return 1 + fit["kvr1"] * move + fit["kvr2"] * move ** 2


def regulated_ratio(fit, celsius, slow=0.0):
    """f(T) / f(25 C) with the regulator's coefficient and the slow path at `slow` from its centre."""
    return (1 + drift(fit, celsius)) * supply_law(fit, vr_centre(fit, celsius) + slow)


def slow_range(fit, celsius):
    """The slow path's top and bottom from its centre, in V, at celsius."""
    offset = celsius - NOMINAL_C
    return fit["top"] + fit["top_tc"] * offset, -(fit["bottom"] + fit["bottom_tc"] * offset)


def model_hz(fit, code, vdiff=0.0, shift=0.0):
    """The behavioural oscillator's frequency, as oscillator.va computes it."""
    tuned = min(vdiff, fit["vtop"])
    law = lambda value: 1 + fit["q1"] * value + fit["q2"] * value * value
    centre = fit["f0"] + fit["k1"] * tuned + fit["k2"] * tuned * tuned
    return centre * law(fit["code0"]) / law(code) * (1 + shift)


def search_outcome(fit, target, shift=0.0):
    """What the band search finds from exact counts at the window centre.

    Returns the code where the binary part ends, the bands that a search with +-1 count of
    quantisation may keep (the nearer of c and c + 1, or both when they are within COUNT_SLACK of
    each other) and the exact count of every band compared.
    """
    def count(code):
        return 256 * model_hz(fit, code, 0.0, shift) / target

    code = 0
    for bit in reversed(range(5)):
        if count(code | 1 << bit) > 256:
            code |= 1 << bit
    counts = {band: count(band) for band in ([code, code + 1] if code < 31 else [code])}
    distance = {band: abs(value - 256) for band, value in counts.items()}
    nearest = min(distance, key=distance.get)
    allowed = {band for band in distance if distance[band] - distance[nearest] < COUNT_SLACK}
    return code, allowed, counts


def reach_pct(fit):
    """Fractional frequency above the window centre at the top of the model's tuning, in percent."""
    return (model_hz(fit, fit["code0"], fit["vtop"]) / model_hz(fit, fit["code0"]) - 1) * 100


# CASES

@dataclasses.dataclass
class Case:
    name: str
    stop: float
    ratio: int = 16
    reference: list = dataclasses.field(default_factory=lambda: [(0.0, REFERENCE_HZ)])  # (from, Hz)
    temperature: list = dataclasses.field(default_factory=lambda: [(0.0, 25.0)])  # (time, C), linear
    writes: list = dataclasses.field(default_factory=list)  # (time, address, data)
    reads: list = dataclasses.field(default_factory=list)  # (time, address) read ahead of the final reads
    stopped: int = 0
    header: Header = HEADER_TYPICAL
    charge: Charge = CHARGE
    kind: str = "lock"


def cases(fit, bias_wait=None):
    """The cases. Every time after the start-up is offset by the bias wait, so that it follows BIAS_WAIT."""
    if bias_wait is None:
        bias_wait = logic_parameters()["bias_wait"]
    late = bias_wait / REFERENCE_HZ
    ratio_write = lambda ratio: [(60e-9, DIVIDE, SELECT[ratio])]
    top_centre = model_hz(fit, 0)
    near_band = 12
    ramp = [(0.0, -40.0)] + [(late + time, celsius) for time, celsius in
                             [(12e-6, -40.0), (48e-6, 125.0), (49e-6, 125.0), (85e-6, -40.0)]]
    # The step comes once the slow path has centred the control, and the ramp once the loop has relocked.
    step, later = late + 9e-6, 4e-6
    stepped = [(0.0, REFERENCE_HZ), (step, (1 + STEP_PCT / 100) * REFERENCE_HZ), (step + STEP_HOLD, REFERENCE_HZ)]
    ramp_after_step = [(time + later if time > 0 else time, celsius) for time, celsius in ramp]
    held = [(60e-9, CONTROL, ENABLE | TRACK_ENABLE | SLOW_HOLD)]
    start = late + 10e-6
    climb = [(0.0, REFERENCE_HZ)] + [
        (start + RANGE_END_RAMP * index / RANGE_END_SEGMENTS,
         REFERENCE_HZ * (1 + RANGE_END_PCT / 100 * index / RANGE_END_SEGMENTS))
        for index in range(1, RANGE_END_SEGMENTS + 1)]
    restart = CHARGE_LATE.dead + CHARGE_LATE.tau * math.log(fit["vr0"] / 0.1e-3) + RESTART_MARGIN
    return [
        Case("ramp", late + 93e-6, temperature=ramp_after_step, reference=stepped, kind="ramp",
             writes=[(late + 15e-6, CONTROL, ENABLE | TRACK_ENABLE | CLEAR_LOST)]),
        Case("ramp_held", late + 89e-6, temperature=ramp, writes=held, kind="ramp_held"),
        Case("range_end", late + 77e-6, reference=climb, kind="range_end"),
        Case("rate_change", late + 21e-6, writes=[(late + 9.5e-6, DIVIDE, SELECT[14])], kind="rate_change"),
        Case("relock", late + 23e-6, reference=[(0.0, REFERENCE_HZ), (late + 11e-6, 1.12 * REFERENCE_HZ)],
             writes=[(60e-9, CONTROL, 0b1101)], kind="relock"),
        Case("stopped", late + 13.5e-6, stopped=1),
        Case("cold_n12", late + 11.5e-6, ratio=12, writes=ratio_write(12)),
        Case("cold_n14", late + 11.5e-6, ratio=14, writes=ratio_write(14)),
        Case("cold_n16", late + 11.5e-6),
        Case("cold_slow_reference", restart + 11.5e-6, charge=CHARGE_LATE, kind="slow_reference",
             reads=[(restart - 0.2e-6, CODE)], writes=[(restart, CONTROL, ENABLE | RESTART | TRACK_ENABLE)]),
        Case("header", late + 11.5e-6, header=HEADER_SLOW, kind="header"),
        Case("nearer_band", late + 11.5e-6, reference=[(0.0, 1.003 * model_hz(fit, near_band) / 16)],
             kind="nearer"),
        Case("beyond_reach", late + 10e-6, kind="beyond",
             reference=[(0.0, top_centre * (1 + (reach_pct(fit) + BEYOND_PCT) / 100) / 16)]),
        Case("unreachable", late + 5.5e-6, reference=[(0.0, 400e6)], kind="unreachable"),
    ]


def divide_ratios(case):
    """(time, ratio) of each DIVIDE write of the case, after the reset value of 16."""
    ratio = {code: value for value, code in SELECT.items()}
    return [(0.0, 16)] + [(time, ratio[data & 3]) for time, address, data in case.writes if address == DIVIDE]


def ratio_at(case, time):
    return [ratio for start, ratio in divide_ratios(case) if start <= time][-1]


# STIMULUS AND DECK

def reference_edges(case):
    """Rising edges of the reference from 1 ns to the end of the case, following its frequency steps."""
    edges, time = [], 1e-9
    segments = case.reference + [(math.inf, None)]
    for (begin, hz), (end, _) in zip(segments, segments[1:]):
        while time < min(end, case.stop):
            if time >= begin:
                edges.append(time)
            time += 1 / hz
    return np.array(edges)


STIMULUS_PINS = ["pre", "ref", "rst_n", "write", "a2", "a1", "a0"] + [f"d{bit}" for bit in range(7, -1, -1)]


def stimulus(case, rising):
    """Lines of the d_source file: the reference, its marker, reset and the bus.

    The marker rises PRE_EDGE ahead of each rising reference edge, so the simulator starts small steps
    there and resolves a feedback edge that leads the reference. Bus changes come on falling edges. The
    bus reads STATUS, except two cycles at each of the case's reads and the last READ_CYCLES cycles, which
    read CODE and then STEPS.
    """
    periods = np.diff(rising, append=rising[-1] + (rising[-1] - rising[-2]))
    falling = rising + periods / 2
    events = []  # (time, pin, level)
    for edge in rising:
        events += [(edge - PRE_EDGE, "pre", 1), (edge, "ref", 1)]
    for edge in falling:
        events += [(edge - PRE_EDGE, "pre", 0), (edge, "ref", 0)]
    events.append((RESET_RELEASE, "rst_n", 1))

    def bus(time, write, address, data):
        nonlocal events
        events += [(time, "write", write)] + [(time, f"a{bit}", (address >> bit) & 1) for bit in range(3)]
        events += [(time, f"d{bit}", (data >> bit) & 1) for bit in range(8)]

    bus(0.0, 0, STATUS, 0)
    for time, address, data in case.writes:
        index = np.searchsorted(falling, time)
        bus(falling[index], 1, address, data)
        bus(falling[index + 1], 0, STATUS, 0)
    for time, address in case.reads:
        index = np.searchsorted(falling, time)
        bus(falling[index], 0, address, 0)
        bus(falling[index + 2], 0, STATUS, 0)
    last = len(falling) - READ_CYCLES
    bus(falling[last], 0, CODE, 0)
    bus(falling[last + READ_CYCLES // 2], 0, STEPS, 0)

    # Times go to whole femtoseconds, so that events meant to coincide share one line.
    state = {pin: 0 for pin in STIMULUS_PINS}
    lines = [f"0 {' '.join('0s' for _ in STIMULUS_PINS)}"]
    events = sorted((round(time * 1e15), pin, level) for time, pin, level in events)
    index = 0
    while index < len(events):
        time = events[index][0]
        while index < len(events) and events[index][0] == time:
            state[events[index][1]] = events[index][2]
            index += 1
        if time > 0:
            lines.append(f"{time}e-15 {' '.join(f'{state[pin]}s' for pin in STIMULUS_PINS)}")
    return "\n".join(lines) + "\n", falling[last]


TRACED = (["ref", "xloop.fb_d", "near_high", "near_low", "en", "xloop.osc_en_d", "xloop.osc_start_d",
           "xloop.preset_d", "xloop.presetb_d", "xloop.cp_en_d", "xloop.track_en_d", "xloop.track_high_d",
           "xloop.track_low_d"] + [f"xloop.b{bit}" for bit in range(4, -1, -1)]
          + ["xloop.s1", "xloop.s0"] + [f"r{bit}" for bit in range(7, -1, -1)] + ["a2", "a1", "a0"])


def deck(case, fit, osdi):
    vdd = spice.vdd("tt")
    temperature = " ".join(f"{time:.6e} {celsius:.3f}" for time, celsius in case.temperature)
    keys = ("f0", "k1", "k2", "code0", "q1", "q2", "vtop", "a1", "a2", "vr0", "kvr1", "kvr2", "tc1", "tc2", "top",
            "bottom", "top_tc", "bottom_tc", "rate", "zsat", "reg_pole", "tkeep")
    values = {**{key: fit[key] for key in keys},
              "pole": FOLLOWER_POLE, "ndiv": ratio_at(case, START_BEFORE), "delay": FB_DELAY, "cline": LINE_LOAD, **PUMP,
              "e0": case.header.start, "eoff": case.header.offset, "tbypass": case.header.tau,
              "tstart": case.header.dead, "tfilter": HEADER_FILTER, "stopped": case.stopped,
              "threshold": THRESHOLD, "hysteresis": HYSTERESIS, "tdead": case.charge.dead, "tref": case.charge.tau,
              "run": RUN_LEVEL}
    parameters = " ".join(f"{key}={value:.8g}" for key, value in values.items())
    lines = [f"Mustel control logic on the behavioural loop, case {case.name}", f".param vdd={vdd}"]
    lines += [f".include {path}" for path in NETLISTS]
    lines += [f'.model mustel_logic d_cosim simulation="{LIBRARY}" delay={LOGIC_DELAY:.3e}',
              '.model logic_stimulus d_source(input_file="stimulus.txt" input_load=1e-15)',
              f"Astimulus [{' '.join(STIMULUS_PINS)}] logic_stimulus",
              "Apre [pre] [pre_marker] mustel_drive",
              f"Vtemp temp 0 pwl({temperature})",
              "Xloop ref rst_n write a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 r7 r6 r5 r4 r3 r2 r1 r0 temp",
              "+ en osc_en osc_start preset presetb cp_en track_en band0 band1 band2 band3 band4 sel0 sel1 vc_p vc_n",
              f"+ z_p z_n vr track_high track_low near_high near_low fb 0 pll_logic_behavioural {parameters}",
              f".save v(vc_p) v(vc_n) v(z_p) v(z_n) v(vr) v(temp) v({DIVIDED}) v({SLOW}) v({ELAPSED})",
              ".options method=trap",
              ".control"]
    lines += [f"pre_osdi {path}" for path in osdi]
    lines += [f"tran 10n {case.stop:.6e} 0 {MAX_STEP:.4e}",
              f"eprvcd {' '.join(TRACED)} > logic.vcd",
              "set filetype=binary"]
    if case.kind in PHASE_KINDS:
        lines.append(f"write phase.raw v({DIVIDED})")
    lines += ["let vd = v(vc_p) - v(vc_n)", "let zd = v(z_p) - v(z_n)", f"let slow = 1000 * v({SLOW})",
              f"let elapsed = v({ELAPSED})",
              "linearize vd zd slow elapsed v(vr) v(temp)", "write control.raw vd zd slow elapsed v(vr) v(temp)",
              "echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# VCD

def read_vcd(text):
    """Events of every traced signal: name -> (times in s, levels 0, 1 or -1 for unknown).

    A file without definitions, a value for an undeclared signal or a time that goes back raises.
    """
    ids, events, scale, now, defined = {}, {}, None, 0.0, False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("$timescale"):
            match = re.match(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", line)
            if not match:
                raise measure.MeasurementError(f"unreadable timescale: {line}")
            unit = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[match[2]]
            scale = int(match[1]) * unit
        elif line.startswith("$var"):
            parts = line.split()
            if len(parts) < 6 or parts[2] != "1":
                raise measure.MeasurementError(f"unreadable variable: {line}")
            ids[parts[3]] = parts[4]
            events[parts[4]] = ([], [])
        elif line.startswith("$enddefinitions"):
            defined = True
        elif line.startswith("$"):
            continue
        elif line.startswith("#"):
            time = int(line[1:]) * (scale or 0.0)
            if time < now:
                raise measure.MeasurementError("VCD time goes back")
            now = time
        elif line[0] in "01xXzZ" and defined:
            if line[1:] not in ids:
                raise measure.MeasurementError(f"value for an undeclared signal: {line}")
            times, levels = events[ids[line[1:]]]
            times.append(now)
            levels.append({"0": 0, "1": 1}.get(line[0], -1))
    if not defined or scale is None or not ids:
        raise measure.MeasurementError("VCD without definitions or timescale")
    return {name: (np.array(times), np.array(levels, dtype=int)) for name, (times, levels) in events.items()}


def sample(signal, times):
    """Levels of an event signal just before each of times (-1 before its first event)."""
    events, levels = signal
    index = np.searchsorted(events, times, side="left") - 1
    return np.where(index >= 0, levels[np.maximum(index, 0)], -1)


def rises(signal):
    times, levels = signal
    previous = np.concatenate(([-1], levels[:-1]))
    return times[(levels == 1) & (previous == 0)]


def bus_value(bits):
    """Integer of sampled bits, most significant first, or -1 where any bit is unknown."""
    bits = np.asarray(bits)
    value = np.zeros(bits.shape[1], dtype=int)
    for row in bits:
        value = value * 2 + row
    return np.where(np.any(bits < 0, axis=0), -1, value)


# MEASUREMENTS

def nearest_offsets(ref_edges, fb_edges):
    """fb - ref of the nearest feedback edge to each reference edge, without the missing-edge check."""
    if fb_edges.size == 0:
        return np.full(ref_edges.size, np.inf)
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    before = np.maximum(after - 1, 0)
    earlier, later = fb_edges[before] - ref_edges, fb_edges[after] - ref_edges
    return np.where(np.abs(earlier) <= np.abs(later), earlier, later)


def phase_offsets(time, divided, ref_edges, ndiv):
    """fb - ref at each reference edge from the oscillator's divided phase, in s.

    fb rises where the divided phase, less its start and the divider's delay, is a whole number of cycles.
    The phase is interpolated between time points and its slope is f / N. Edges where the ring is stopped
    give nan.
    """
    rate = np.interp(ref_edges, time, np.gradient(divided, time))
    phase = np.interp(ref_edges, time, divided) - (0.125 + 0.5 * ndiv - 1) / ndiv - FB_DELAY * rate
    running = rate > 0
    return np.where(running, -(phase - np.round(phase)) / np.where(running, rate, 1.0), np.nan)


def phase_swing(run, start, stop, before=1e-6):
    """Largest move of the divided-phase offset from start to stop, from its median over `before` ahead of
    start, in s."""
    if run.phase_offsets is None:
        raise measure.MeasurementError("no divided phase read for this case")
    ahead = (run.ref_edges >= start - before) & (run.ref_edges < start)
    inside = (run.ref_edges >= start) & (run.ref_edges < stop)
    if not np.any(ahead) or not np.any(inside):
        raise measure.MeasurementError(f"no reference edge around {start:.6g} to {stop:.6g} s")
    if np.any(np.isnan(run.phase_offsets[ahead | inside])):
        raise measure.MeasurementError(f"the ring stopped between {start - before:.6g} and {stop:.6g} s")
    return float(np.max(np.abs(run.phase_offsets[inside] - np.median(run.phase_offsets[ahead]))))


def settle_time(ref_edges, offsets, start, stop, limit=measure.LOCK_OFFSET, hold=RELOCK_HOLD):
    """Time from start to the reference edge after which every offset up to stop stays within limit.

    None when the offsets do not settle, or settle less than hold before stop.
    """
    inside = (ref_edges >= start) & (ref_edges < stop)
    edges, values = ref_edges[inside], offsets[inside]
    if edges.size == 0:
        raise measure.MeasurementError(f"no reference edge between {start:.6g} and {stop:.6g} s")
    outside = np.nonzero(np.abs(values) > limit)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= edges.size or stop - edges[first] < hold:
        return None
    return float(edges[first] - start)


def relock_times(ref_edges, fb_edges, step_times):
    """Settling time after each band step, up to the next step or the last reference edge; inf where the
    offsets do not settle."""
    offsets = nearest_offsets(ref_edges, fb_edges)
    bounds = np.append(step_times[1:], ref_edges[-1])
    times = [settle_time(ref_edges, offsets, start, stop) for start, stop in zip(step_times, bounds)]
    return np.array([math.inf if time is None else time for time in times])


def pulse_lengths(levels, value):
    """Lengths in samples of every run of value in a sampled signal, the last one included."""
    lengths, run = [], 0
    for level in levels:
        if level == value:
            run += 1
        elif run:
            lengths.append(run)
            run = 0
    if run:
        lengths.append(run)
    return lengths


# ANALYSIS

@dataclasses.dataclass
class Trace:
    """The logic's signals sampled at every falling reference edge before the final reads."""
    time: np.ndarray
    en: np.ndarray
    osc_en: np.ndarray
    osc_start: np.ndarray
    preset: np.ndarray
    presetb: np.ndarray
    cp_en: np.ndarray
    track_en: np.ndarray
    track_high: np.ndarray
    track_low: np.ndarray
    near_high: np.ndarray
    near_low: np.ndarray
    band: np.ndarray
    div_sel: np.ndarray
    status: np.ndarray
    fresh: np.ndarray                       # status read at this sample, not kept from an earlier one
    code_register: int
    steps_register: int
    ref_edges: np.ndarray
    fb_edges: np.ndarray
    band_events: tuple
    phase_offsets: np.ndarray = None        # from the divided phase, where the case reads it


def trace(waves, rising, read_start, phase=None, ndiv=16):
    periods = np.diff(rising, append=rising[-1] + (rising[-1] - rising[-2]))
    falling = rising + periods / 2
    times = falling[falling < read_start]
    pick = lambda name: sample(waves[name], times)
    bits = lambda names: bus_value([sample(waves[name], times) for name in names])
    rdata = [f"r{bit}" for bit in range(7, -1, -1)]
    band = [f"xloop.b{bit}" for bit in range(4, -1, -1)]

    # The register read on a rising edge shows on the next falling one.
    reads = falling[falling >= read_start]
    code = int(bus_value([sample(waves[name], reads[[READ_CYCLES // 2 - 1]]) for name in rdata])[0])
    steps = int(bus_value([sample(waves[name], reads[[READ_CYCLES - 1]]) for name in rdata])[0])
    if code < 0 or steps < 0:
        raise measure.MeasurementError("the CODE or STEPS register read unknown")

    # rdata holds STATUS only after a rising edge that read that address; other reads keep the last status.
    address = bus_value([sample(waves[name], rising[falling < read_start]) for name in ("a2", "a1", "a0")])
    status = bits(rdata)
    for index in np.nonzero(address != STATUS)[0]:
        status[index] = status[index - 1] if index > 0 else -1

    band_times = np.unique(np.concatenate([waves[name][0] for name in band]))
    band_values = bus_value([sample(waves[name], band_times + 1e-15) for name in band])
    return Trace(times, pick("en"), pick("xloop.osc_en_d"), pick("xloop.osc_start_d"), pick("xloop.preset_d"),
                 pick("xloop.presetb_d"), pick("xloop.cp_en_d"), pick("xloop.track_en_d"),
                 pick("xloop.track_high_d"), pick("xloop.track_low_d"), pick("near_high"), pick("near_low"), bits(band), bits(["xloop.s1", "xloop.s0"]),
                 status, address == STATUS, code, steps, rising, rises(waves["xloop.fb_d"]), (band_times, band_values),
                 None if phase is None else phase_offsets(*phase, rising, ndiv))


def flag(status, bit):
    return np.where(status < 0, -1, (status >> bit) & 1)


def common_checks(case, run, parameters):
    """Checks of every case: sequence, complementary outputs, divide ratio and known levels."""
    failures = []
    released = run.time > RESET_RELEASE + 4 / REFERENCE_HZ
    for name in ("en", "osc_en", "osc_start", "preset", "presetb", "cp_en", "track_en", "band", "div_sel", "status"):
        if np.any(getattr(run, name)[released] < 0):
            failures.append(f"{name} unknown after reset")
    if np.any(run.presetb[released] != 1 - run.preset[released]):
        failures.append("presetb is not the complement of preset")
    if np.any(run.cp_en[released] == run.preset[released]):
        failures.append("the pump runs while the filter is preset, or neither")
    for index, (time, ratio) in enumerate(ratios := divide_ratios(case)):
        until = ratios[index + 1][0] if index + 1 < len(ratios) else math.inf
        span = released & (run.time > time + 3 / REFERENCE_HZ) & (run.time < until)
        if np.any(run.div_sel[span] != SELECT[ratio]):
            failures.append(f"div_sel is not {SELECT[ratio]:02b} for N = {ratio}")

    # SLOW PATH CONTROL
    # track_en and the status bits come from flops on the same cycle's state, so they agree at each sample.
    read = released & run.fresh & (run.status >= 0)
    locked = flag(run.status, LOCKED)
    if np.any((run.track_en[read] == 1) & ((run.cp_en[read] != 1) | (locked[read] != 1))):
        failures.append("track_en high outside the tracking state or before lock")
    following = read[1:] & read[:-1]
    if np.any(flag(run.status, TRACK_EN)[1:][following] != run.track_en[:-1][following]):
        failures.append("STATUS does not report track_en")
    held = [time for time, address, data in case.writes if address == CONTROL and data & SLOW_HOLD]
    if held and np.any(run.track_en[run.time > held[0] + 3 / REFERENCE_HZ] == 1):
        failures.append("track_en high with the slow path held")

    # ENABLE ORDER AND START-UP WAIT
    bias = np.nonzero(run.en == 1)[0]
    starts = np.nonzero(np.diff(run.osc_en, prepend=0) == 1)[0]
    if bias.size == 0 or starts.size == 0:
        failures.append("bias or oscillator never enabled")
        return failures
    if starts[0] - bias[0] != parameters["bias_wait"]:
        failures.append(f"osc_en rose {starts[0] - bias[0]} cycles after en, {parameters['bias_wait']} expected")
    for start in starts:
        if run.osc_start[start] != 1:
            failures.append("osc_en rose without osc_start")
    lengths = pulse_lengths(run.osc_start, 1)
    finished = lengths[:-1] if run.osc_start[-1] == 1 else lengths
    if any(length != parameters["start_wait"] for length in finished):
        failures.append(f"osc_start held {finished} cycles, {parameters['start_wait']} expected")
    for start, length in zip(starts, lengths):
        if np.any(run.band[start:start + length] != run.band[start]):
            failures.append("the band moved while osc_start was high")
            break

    # BAND GLITCHES
    times, values = run.band_events
    change = times[np.nonzero(np.diff(values, prepend=values[0]) != 0)[0]]
    change = change[change > RESET_RELEASE]
    period = np.median(np.diff(run.ref_edges))
    short = np.nonzero(np.diff(change) < BAND_HOLD * period)[0]
    if short.size:
        failures.append(f"band held only {np.diff(change)[short[0]] * 1e9:.2f} ns at {change[short[0]] * 1e6:.3f} us")
    return failures


def locked_at_end(run):
    """The loop bench's lock test over the last LOCK_SPAN of feedback and reference edges."""
    end = run.ref_edges[-1]
    period = np.median(np.diff(run.ref_edges[-100:]))
    return measure.lock_report(end, run.ref_edges, run.fb_edges, window=(end - LOCK_SPAN, end), run_end=end,
                               reference_period=period)


def final_flags(run):
    last = run.status[-1]
    if last < 0:
        raise measure.MeasurementError("status unknown at the end of the run")
    return {name: (last >> bit) & 1 for name, bit in
            (("locked", LOCKED), ("cal_done", CAL_DONE), ("cal_fail", CAL_FAIL), ("lost_lock", LOST_LOCK),
             ("track_fail", TRACK_FAIL))}


def register_reads(case, waves, rising):
    """Value of each of the case's reads, on the falling edge after the rising edge that took it."""
    periods = np.diff(rising, append=rising[-1] + (rising[-1] - rising[-2]))
    falling = rising + periods / 2
    rdata = [f"r{bit}" for bit in range(7, -1, -1)]
    after = [falling[np.searchsorted(falling, time) + 1] for time, _ in case.reads]
    return [int(value) for value in bus_value([sample(waves[name], np.array(after)) for name in rdata])]


def band_at_calibration(run):
    done = np.nonzero(flag(run.status, CAL_DONE) == 1)[0]
    return (None, None) if done.size == 0 else (int(run.band[done[0]]), float(run.time[done[0]]))


def lock_checks(case, run, fit, target, figures, expect_retries=0):
    """A cold start that must calibrate to the expected band and lock."""
    failures = []
    flags = final_flags(run)
    for name, want in (("locked", 1), ("cal_done", 1), ("cal_fail", 0), ("lost_lock", 0), ("track_fail", 0)):
        if flags[name] != want:
            failures.append(f"{name} = {flags[name]} at the end, {want} expected")
    end, allowed, counts = search_outcome(fit, target)
    band, done = band_at_calibration(run)
    if band not in allowed:
        failures.append(f"calibrated band {band}, expected {sorted(allowed)} (counts "
                        + ", ".join(f"{key}: {value:.1f}" for key, value in counts.items()) + ")")
    if run.steps_register != 0 or int(run.band[-1]) != band:
        failures.append(f"band moved after calibration ({run.steps_register} steps)")
    retries = (run.code_register >> 5) & 3
    if retries != expect_retries:
        failures.append(f"{retries} retries, {expect_retries} expected")
    figures[f"{case.name}_band"] = band if band is not None else -1

    pump = np.nonzero(run.cp_en == 1)[0]
    locked = np.nonzero(flag(run.status, LOCKED) == 1)[0]
    if pump.size == 0 or locked.size == 0:
        failures.append("the pump never ran or the loop never read locked")
    else:
        lock_time = run.time[locked[0]] - run.time[pump[0]]
        figures[f"{case.name}_lock_us"] = lock_time * 1e6
        if lock_time > LOCK_TIME:
            failures.append(f"locked {lock_time * 1e6:.2f} us after the pump started")
        if np.any(flag(run.status, LOCKED)[locked[0]:] != 1):
            failures.append("lock was lost after it was declared")
    if run.fb_edges.size == 0:
        return failures + ["no feedback edge in the whole run"]
    report = locked_at_end(run)
    if not report.locked:
        failures.append(f"edges not locked at the end (largest offset {report.largest_offset * 1e12:.1f} ps, "
                        f"drift {report.drift * 1e12:.2f} ps a cycle)")
    return failures


def analyse(case, waves, rising, read_start, fit, parameters, figures, phase=None):
    run = trace(waves, rising, read_start, phase, ratio_at(case, START_BEFORE))
    failures = common_checks(case, run, parameters)
    target = case.ratio * case.reference[0][1]

    if case.kind in ("lock", "header", "nearer"):
        retries = 1 if case.stopped else 0
        failures += lock_checks(case, run, fit, target, figures, retries)
        bias, pump = np.nonzero(run.en == 1)[0], np.nonzero(run.cp_en == 1)[0]
        if bias.size and pump.size:
            figures[f"{case.name}_handover_us"] = (run.time[pump[0]] - run.time[bias[0]]) * 1e6
        starts = pulse_lengths(run.osc_en, 0)
        if case.stopped and starts[1:2] != [parameters["off_wait"]]:
            failures.append(f"osc_en low runs of {starts} cycles, one of {parameters['off_wait']} expected")
    if case.kind == "header":
        wait = parameters["start_wait"] / REFERENCE_HZ
        residual, early = case.header.error(wait), case.header.error(wait / SHORT_WAIT)
        _, full, _ = search_outcome(fit, target, residual)
        _, short, _ = search_outcome(fit, target, early)
        figures["header_residual_pct"] = residual * 100
        figures["header_short_pct"] = early * 100
        if short & full:
            failures.append(f"the header case cannot tell a wait of 1/{SHORT_WAIT} of the count from the whole")
    if case.kind == "nearer":
        end, allowed, _ = search_outcome(fit, target)
        if end in allowed:
            failures.append("the target does not need the comparison of c and c + 1")

    if case.kind == "unreachable":
        flags = final_flags(run)
        if flags["cal_fail"] != 1 or flags["cal_done"] != 0:
            failures.append(f"cal_fail = {flags['cal_fail']}, cal_done = {flags['cal_done']} at the end")
        if np.any(run.cp_en == 1) or np.any(flag(run.status, LOCKED) == 1):
            failures.append("the pump ran or the loop read locked")

    if case.kind == "beyond":
        flags = final_flags(run)
        if np.any(flag(run.status, LOCKED) == 1):
            failures.append("a reference beyond the reach read locked")
        if not (flags["cal_fail"] or flags["cal_done"]):
            failures.append("neither cal_fail nor cal_done at the end")
        figures["beyond_cal_fail"] = flags["cal_fail"]

    if case.kind == "slow_reference":
        failures += slow_reference_checks(case, run, register_reads(case, waves, rising), fit, parameters,
                                          figures)

    if case.kind == "relock":
        failures += relock_checks(case, run, fit, figures)

    if case.kind == "ramp":
        failures += ramp_checks(case, run, figures)
    if case.kind == "ramp_held":
        celsius = [point[1] for point in case.temperature]
        figures["ramp_drift_pct"] = (regulated_ratio(fit, min(celsius)) - regulated_ratio(fit, max(celsius))) * 100
        figures["ramp_own_drift_pct"] = (drift(fit, min(celsius)) - drift(fit, max(celsius))) * 100
        failures += ramp_held_checks(case, run, figures)
    if case.kind == "range_end":
        failures += range_end_checks(case, run, fit, parameters, figures)
    if case.kind == "rate_change":
        failures += rate_change_checks(case, run, fit, figures)
    return failures


def slow_reference_checks(case, run, reads, fit, parameters, figures):
    """A reference still empty at every start-up attempt: cal_fail after the retries, pump off and filter
    preset until the restart, then a calibration and lock."""
    failures = []
    restart = case.writes[-1][0]
    before = run.time < restart
    bias = np.nonzero(run.en == 1)[0]
    failed = np.nonzero(before & (flag(run.status, CAL_FAIL) == 1))[0]
    if bias.size == 0 or failed.size == 0:
        return ["cal_fail not set before the restart"]
    fail_time = run.time[failed[0]] - run.time[bias[0]]
    figures[f"{case.name}_fail_us"] = fail_time * 1e6
    if fail_time >= case.charge.dead:
        failures.append("the reference began to charge before cal_fail, so it was not empty at every attempt")
    if np.any(run.fb_edges < run.time[failed[0]]):
        failures.append("a feedback edge came before cal_fail")

    # FAILED STATE
    last = np.nonzero(before & run.fresh)[0][-1]
    for name, bit, want in (("locked", LOCKED, 0), ("cal_done", CAL_DONE, 0), ("cal_fail", CAL_FAIL, 1)):
        if flag(run.status, bit)[last] != want:
            failures.append(f"{name} = {flag(run.status, bit)[last]} before the restart, {want} expected")
    if np.any(flag(run.status, CAL_FAIL)[failed[0]:last + 1] != 1):
        failures.append("cal_fail fell before the restart")
    retries = (reads[0] >> 5) & 3
    figures[f"{case.name}_retries"] = retries
    if retries != parameters["retries"]:
        failures.append(f"{retries} retries before the restart, {parameters['retries']} expected")
    starts = np.nonzero((np.diff(run.osc_en, prepend=0) == 1) & before)[0]
    if starts.size != parameters["retries"] + 1:
        failures.append(f"{starts.size} enables before the restart, {parameters['retries'] + 1} expected")
    elif pulse_lengths(run.osc_en[starts[0]:starts[-1]], 0) != [parameters["off_wait"]] * parameters["retries"]:
        failures.append(f"osc_en low runs of {pulse_lengths(run.osc_en[starts[0]:starts[-1]], 0)} cycles between "
                        f"the attempts, {parameters['off_wait']} expected")
    released = before & (run.time > RESET_RELEASE + 4 / REFERENCE_HZ)
    if np.any(run.cp_en[released] == 1) or np.any(run.preset[released] != 1):
        failures.append("the pump ran or the filter left its preset before the restart")

    # AFTER THE RESTART
    return failures + lock_checks(case, run, fit, case.ratio * case.reference[0][1], figures)


def relock_checks(case, run, fit, figures):
    failures = []
    step = case.reference[1][0]
    locked = flag(run.status, LOCKED)
    before = run.time < step
    if locked[before][-1] != 1:
        failures.append("not locked before the reference step")
    lost = np.nonzero((flag(run.status, LOST_LOCK) == 1) & ~before)[0]
    if lost.size == 0:
        failures.append("the reference step did not set lost_lock")
        return failures
    flags = final_flags(run)
    if not (flags["locked"] and flags["cal_done"] and flags["lost_lock"]):
        failures.append(f"not relocked with lost_lock kept: {flags}")
    _, allowed, _ = search_outcome(fit, case.ratio * case.reference[1][1])
    if int(run.band[-1]) not in allowed:
        failures.append(f"band {int(run.band[-1])} after recalibration, expected {sorted(allowed)}")
    relocked = np.nonzero((locked == 1) & (run.time > run.time[lost[0]]))[0]
    if relocked.size:
        figures["relock_recal_us"] = (run.time[relocked[0]] - step) * 1e6
    report = locked_at_end(run)
    if not report.locked:
        failures.append("edges not locked at the end")
    return failures


def band_changes(run, done):
    """Times and codes of the band changes after the calibration that ended at done, and the calibrated code."""
    calibrated = int(run.band[np.searchsorted(run.time, done)])
    times, values = run.band_events
    keep = times > done
    times, values = times[keep], values[keep]
    change = np.nonzero(np.diff(values, prepend=calibrated) != 0)[0]
    return times[change], values[change], calibrated


def largest_offset(run, start, stop):
    """Largest nearest-edge offset at the reference edges from start to stop, in s."""
    offsets = nearest_offsets(run.ref_edges, run.fb_edges)
    inside = (run.ref_edges >= start) & (run.ref_edges < stop)
    if not np.any(inside):
        raise measure.MeasurementError(f"no reference edge between {start:.6g} and {stop:.6g} s")
    return float(np.max(np.abs(offsets[inside])))


def phase_figures(figures, prefix, run, start):
    """Largest nearest-edge offset and divided-phase swing from start to the end, and the swing's floor over the
    microsecond before start."""
    figures[f"{prefix}_phase_error_ps"] = largest_offset(run, start, run.ref_edges[-1]) * 1e12
    figures[f"{prefix}_phase_swing_ps"] = phase_swing(run, start, run.ref_edges[-1]) * 1e12
    figures[f"{prefix}_phase_floor_ps"] = phase_swing(run, start - 1e-6, start) * 1e12


def ramp_moving(case):
    """First and last time of the temperature ramp."""
    times = [time for time, _ in case.temperature]
    return times[1], times[-1]


def end_checks(run, want_lost=0):
    """Locked at the end, by the status and by the edges, with no failure flag."""
    failures = []
    flags = final_flags(run)
    for name, want in (("locked", 1), ("cal_done", 1), ("cal_fail", 0), ("lost_lock", want_lost), ("track_fail", 0)):
        if flags[name] != want:
            failures.append(f"{name} = {flags[name]} at the end, {want} expected")
    if run.fb_edges.size == 0:
        return failures + ["no feedback edge in the whole run"]
    report = locked_at_end(run)
    if not report.locked:
        failures.append(f"edges not locked at the end (largest offset {report.largest_offset * 1e12:.1f} ps)")
    return failures


def ramp_checks(case, run, figures):
    """The tracking ramp: a slip and its relock with no band step, then the temperature ramp, no band step."""
    failures = []
    step, release = case.reference[1][0], case.reference[2][0]
    clear = case.writes[0][0]
    start, stop = ramp_moving(case)
    locked = flag(run.status, LOCKED)
    _, done = band_at_calibration(run)
    if done is None:
        return ["the ramp never calibrated"]
    before = np.nonzero(run.time < step)[0][-1]
    if locked[before] != 1 or run.track_en[before] != 1:
        failures.append("not locked with track_en high before the reference step")

    # SLIP
    # The control needs some cycles to reach a threshold after the step, and track_en must fall within
    # SLIP_CYCLES of the flag.
    flagged = np.nonzero((run.time > step) & ((run.near_high == 1) | (run.near_low == 1)))[0]
    low = np.nonzero((run.time > step) & (run.track_en == 0))[0]
    if flagged.size == 0 or low.size == 0 or run.time[low[0]] > release:
        failures.append("no edge flag, or track_en did not fall, during the reference step")
    else:
        cycles = lambda begin, end: int(np.count_nonzero((run.ref_edges > begin) & (run.ref_edges < end)))
        figures["ramp_flag_cycles"] = cycles(step, run.time[flagged[0]])
        figures["ramp_slip_cycles"] = cycles(run.time[flagged[0]], run.time[low[0]])
        if figures["ramp_slip_cycles"] > SLIP_CYCLES:
            failures.append(f"track_en fell {figures['ramp_slip_cycles']} cycles after the edge flag")
    span = (run.time > step) & (run.time < clear)
    if not np.any(flag(run.status, LOST_LOCK)[span] == 1):
        failures.append("the slip did not set lost_lock")

    # RELOCK AFTER THE RELEASE
    relocked = np.nonzero((locked == 1) & (run.time > release))[0]
    risen = np.nonzero((run.track_en == 1) & (run.time > release))[0]
    if relocked.size == 0 or risen.size == 0:
        failures.append("no lock or no track_en after the reference step's release")
    else:
        figures["ramp_step_lock_us"] = (run.time[relocked[0]] - release) * 1e6
        if run.time[relocked[0]] > start or np.any(locked[relocked[0]:] != 1):
            failures.append("not locked from before the temperature ramp to the end")
    settle = settle_time(run.ref_edges, nearest_offsets(run.ref_edges, run.fb_edges), release, start)
    if settle is None:
        failures.append("the edges did not settle after the reference step's release")
    else:
        figures["ramp_step_relock_us"] = settle * 1e6

    # NO BAND STEP
    times, _, _ = band_changes(run, done)
    figures["ramp_band_steps"] = int(times.size)
    if times.size or run.steps_register:
        failures.append(f"{times.size} band changes after calibration, STEPS reads {run.steps_register}")

    phase_figures(figures, "ramp", run, start)
    failures += end_checks(run)
    figures["ramp_locked"] = int(final_flags(run)["locked"] and locked_at_end(run).locked)
    if run.track_en[-1] != 1:
        failures.append("track_en low at the end")
    return failures


def ramp_held_checks(case, run, figures):
    """The ramp with the slow path held: band steps along the drift, each relocking."""
    failures = end_checks(run)
    _, done = band_at_calibration(run)
    if done is None:
        return failures + ["the ramp never calibrated"]
    start, stop = ramp_moving(case)
    phase_figures(figures, "ramp_held", run, start)

    step_times, step_codes, calibrated = band_changes(run, done)
    figures["drift_steps"] = int(step_times.size)
    if step_times.size != run.steps_register:
        failures.append(f"{step_times.size} band changes seen, STEPS reads {run.steps_register}")
    if step_times.size == 0:
        return failures
    moves = np.diff(np.concatenate(([calibrated], step_codes)))
    if np.any(np.abs(moves) != 1):
        failures.append("a band step was not one code")

    # A warming ring slows down, so its band steps to faster codes until the end of the hot hold, and the
    # other way when it cools. A step against the drift means the calibration left the control near an edge.
    hottest = max(celsius for _, celsius in case.temperature)
    turn = max(time for time, celsius in case.temperature if celsius == hottest)
    warming = step_times <= turn
    if np.any(moves[warming] != -1) or np.any(moves[~warming] != 1):
        failures.append("a band step went against the drift")

    relocks = relock_times(run.ref_edges, run.fb_edges, step_times)
    for time in step_times[np.isinf(relocks)]:
        failures.append(f"no relock after the band step at {time * 1e6:.2f} us")
    if np.any(np.isfinite(relocks)):
        worst = int(np.argmax(np.where(np.isfinite(relocks), relocks, -1)))
        record_relock(figures, relocks[worst])
        figures["ramp_held_step_error_ps"] = largest_offset(
            run, step_times[worst], step_times[worst] + relocks[worst] + RELOCK_HOLD) * 1e12
        if relocks.max() > RELOCK_LIMIT:
            failures.append(f"longest relock {relocks.max() * 1e6:.2f} us")
    return failures


def record_relock(figures, relock):
    """relock_max_us, the longest relock after a band step over the cases that step."""
    figures["relock_max_us"] = max(figures.get("relock_max_us", 0.0), relock * 1e6)


def range_end_checks(case, run, fit, parameters, figures):
    """The slow path at the top of its range: one band step, with its end flag and the edge flag held."""
    failures = end_checks(run)
    _, done = band_at_calibration(run)
    if done is None:
        return failures + ["never calibrated"]
    times, codes, calibrated = band_changes(run, done)
    figures["range_end_band_steps"] = int(times.size)
    if times.size != 1 or run.steps_register != 1:
        failures.append(f"{times.size} band changes after calibration, STEPS reads {run.steps_register}, 1 expected")
    if times.size == 0:
        return failures
    step = times[0]
    if codes[0] != calibrated - 1:
        failures.append(f"band {calibrated} stepped to {codes[0]}, not to the next faster band")
    before = np.searchsorted(run.time, step)
    hold = slice(before - parameters["hold"], before)
    if not (np.all(run.track_high[hold] == 1) and np.all(run.near_high[hold] == 1)):
        failures.append("track_high and near_high were not both held before the step")
    figures["range_end_step_pct"] = (model_hz(fit, int(codes[0])) / model_hz(fit, calibrated) - 1) * 100

    falls = np.nonzero((run.time > step) & (run.track_en == 0))[0]
    rises = np.nonzero((run.time > step) & (run.track_en == 1))[0]
    if falls.size == 0 or run.time[falls[0]] > step + SLIP_CYCLES / REFERENCE_HZ or rises.size == 0:
        failures.append("track_en did not fall at the band step and rise again")
    relock = relock_times(run.ref_edges, run.fb_edges, np.array([step]))[0]
    if math.isinf(relock):
        failures.append("no relock after the band step")
    else:
        figures["range_end_relock_us"] = relock * 1e6
        record_relock(figures, relock)
        figures["range_end_step_error_ps"] = largest_offset(run, step, step + relock + RELOCK_HOLD) * 1e12
        figures["range_end_step_swing_ps"] = phase_swing(run, step, step + relock + RELOCK_HOLD) * 1e12
        if relock > RELOCK_LIMIT:
            failures.append(f"relock {relock * 1e6:.2f} us after the band step")
    return failures


def rate_change_checks(case, run, fit, figures):
    """A DIVIDE write while tracking: a new calibration for the new ratio, reported in STATUS."""
    failures = end_checks(run)
    write = case.writes[0][0]
    ratio = ratio_at(case, write)
    locked, done = flag(run.status, LOCKED), flag(run.status, CAL_DONE)
    before = np.nonzero(run.time < write)[0][-1]
    if locked[before] != 1 or done[before] != 1 or run.track_en[before] != 1:
        failures.append("not locked with track_en high before the DIVIDE write")
    cleared = np.nonzero((run.time > write) & (done == 0))[0]
    if cleared.size == 0:
        return failures + ["cal_done did not fall after the DIVIDE write"]
    figures["rate_change_clear_cycles"] = int(np.count_nonzero((run.ref_edges > write)
                                                               & (run.ref_edges < run.time[cleared[0]])))
    again = np.nonzero((run.time > run.time[cleared[0]]) & (done == 1))[0]
    relocked = np.nonzero((run.time > run.time[cleared[0]]) & (locked == 1))[0]
    if again.size == 0 or relocked.size == 0:
        return failures + ["cal_done or locked did not rise again"]
    figures["rate_change_lock_us"] = (run.time[relocked[0]] - write) * 1e6
    between = (run.time > run.time[cleared[0]]) & (run.time < run.time[again[0]])
    if np.any(locked[between] == 1) or np.any(run.track_en[between] == 1) or np.any(run.preset[between] != 1):
        failures.append("locked or track_en high, or preset low, during the recalibration")
    _, allowed, counts = search_outcome(fit, ratio * REFERENCE_HZ)
    band = int(run.band[again[0]])
    figures["rate_change_band"] = band
    if band not in allowed or int(run.band[-1]) != band:
        failures.append(f"band {band} after the new calibration, ending on {int(run.band[-1])}, "
                        f"expected {sorted(allowed)}")
    return failures


# RUNS

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def stale(target, sources):
    return not target.is_file() or any(source.stat().st_mtime > target.stat().st_mtime for source in sources)


def build(folder):
    """The OSDI files and the Verilator library, made by `make logic` when missing or older than a source."""
    sources = [WRAPPER, *sorted(RTL.glob("*.sv"))]
    osdi = [OSDI / f"{source.stem}.osdi" for source in VERILOG_A]
    if stale(LIBRARY, sources) or any(stale(target, [source]) for target, source in zip(osdi, VERILOG_A)):
        log = folder / "make_logic.log"
        with open(log, "w") as stream:
            result = subprocess.run(["make", "-s", "logic"], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise BenchError(f"make logic failed, see {log}")
    missing = [path for path in [LIBRARY, *osdi] if not path.is_file()]
    if missing:
        raise BenchError(f"missing after make logic: {', '.join(str(path) for path in missing)}")
    return osdi


def icarus(test, folder):
    """The named Icarus testbench compiled with the RTL; the path of its image."""
    image = folder / f"{test.stem}.vvp"
    sources = [str(test), *sorted(str(path) for path in RTL.glob("*.sv"))]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog {test.name}: {result.stdout}{result.stderr}")
    return image


def retry_test(folder):
    """Icarus test of the retries on a ring that never starts; the count of its failed checks."""
    result = subprocess.run(["vvp", "-n", str(icarus(RETRY_TEST, folder))], capture_output=True, text=True)
    (folder / "retry_test.log").write_text(result.stdout + result.stderr)
    match = re.search(r"^retry_failures = (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or not match:
        raise BenchError("the retry test printed no result")
    return int(match[1])


def reset_test(folder):
    """Icarus reset test at each input setting; the count of unknown output bits over all of them."""
    image = icarus(RESET_TEST, folder)
    unknowns = 0
    for setting in range(RESET_SETTINGS):
        result = subprocess.run(["vvp", "-n", str(image), f"+setting={setting}"], capture_output=True, text=True)
        (folder / f"reset_test_{setting}.log").write_text(result.stdout + result.stderr)
        match = re.search(r"^reset_unknowns = (\d+)$", result.stdout, re.M)
        checks = re.search(r"^reset_checks = (\d+)$", result.stdout, re.M)
        if not match or not checks or int(checks[1]) == 0:
            raise BenchError(f"reset test setting {setting} printed no result")
        if int(match[1]) == 0 and result.returncode != 0:
            raise BenchError(f"reset test setting {setting} exited {result.returncode}")
        unknowns += int(match[1])
    return unknowns


def simulate(text, folder):
    """spice.run with a guard, returning the run's CPU seconds.

    A run whose time steps collapse prints d_cosim's complaint on every step and would not end, so it is
    stopped after STALL_LINES of them and fails.
    """
    (folder / "control.sp").write_text(text)
    log, complaints = folder / "control.log", 0
    with open(log, "w") as stream, subprocess.Popen(["ngspice", "-b", "control.sp"], cwd=folder, text=True,
                                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                                    env=spice._environment(folder)) as process:
        for line in process.stdout:
            stream.write(line)
            complaints += "XSPICE time is behind vtime" in line
            if complaints == STALL_LINES:
                process.kill()
                break
        process.stdout.close()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if complaints >= STALL_LINES:
        raise spice.SimulationError(f"{log}: time steps collapsed, run stopped")
    text = log.read_text(errors="replace")
    errors = [match.group(0).strip() for match in spice._ERROR.finditer(text)]
    if process.returncode != 0 or errors or spice.DONE not in text:
        reason = errors[0] if errors else f"exit {process.returncode}" if process.returncode else "no end marker"
        raise spice.SimulationError(f"{log}: {reason}")
    return usage.ru_utime + usage.ru_stime


def run_case(case, fit, osdi, folder):
    folder = folder / case.name
    folder.mkdir(parents=True, exist_ok=True)
    rising = reference_edges(case)
    text, read_start = stimulus(case, rising)
    (folder / "stimulus.txt").write_text(text)
    cpu = simulate(deck(case, fit, osdi), folder)
    waves = read_vcd((folder / "logic.vcd").read_text())
    if waves["ref"][0].size == 0 or waves["ref"][0][-1] < rising[-1] - 1e-12:
        raise measure.MeasurementError("the VCD ends before the last reference edge")
    start = spice.read_raw(folder / "control.raw")
    if abs(start["v(elapsed)"][0]) > 1e-6 or abs(start["v(vr)"][0]) > 1e-3:
        raise measure.MeasurementError(f"the run starts warm: reference {start['v(elapsed)'][0]:.3g} us after "
                                       f"its enable, vr {start['v(vr)'][0]:.3g} V")
    phase = None
    if case.kind in PHASE_KINDS:
        # The raw file at every time point is large and read once, so it goes after reading.
        wave = spice.read_raw(folder / "phase.raw")
        phase = (wave["time"], wave[f"v({DIVIDED})"])
        (folder / "phase.raw").unlink()
    return waves, rising, read_start, cpu, phase


def plot_ramp(folder, output=ROOT / "doc" / "plots" / "logic_ramp.png"):
    """Temperature, band code, vr's slow part with track_en, and z_p - z_n of a finished ramp run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fit = ring_fit()
    wave = spice.read_raw(folder / "control.raw")
    waves = read_vcd((folder / "logic.vcd").read_text())
    band = [f"xloop.b{bit}" for bit in range(4, -1, -1)]
    times = np.unique(np.concatenate([waves[name][0] for name in band]))
    codes = bus_value([sample(waves[name], times + 1e-15) for name in band])
    slow, celsius = wave["slow"], wave["v(temp)"]
    track_times, track_levels = waves["xloop.track_en_d"]
    track_times = np.append(track_times, wave["time"][-1])
    track_levels = np.append(track_levels, track_levels[-1])
    running = wave["v(vr)"] > 0.5 * fit["vr0"]

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 7))
    axes[0].plot(wave["time"] * 1e6, celsius)
    axes[0].set_ylabel("temperature (C)")
    axes[1].step(times * 1e6, codes, where="post")
    axes[1].set_ylabel("band code")
    axes[2].plot(wave["time"][running] * 1e6, slow[running], label="vr, slow part")
    track = axes[2].twinx()
    track.step(track_times * 1e6, np.maximum(track_levels, 0), where="post", color="0.6", linewidth=0.8)
    track.set_ylim(-0.1, 3)
    track.set_yticks([0, 1])
    track.set_ylabel("track_en", color="0.5")
    top, bottom = slow_range(fit, celsius[running])
    axes[2].plot(wave["time"][running] * 1e6, top * 1e3, color="0.5", linestyle="--", linewidth=0.8)
    axes[2].plot(wave["time"][running] * 1e6, bottom * 1e3, color="0.5", linestyle="--", linewidth=0.8)
    axes[2].set_ylabel("slow path (mV)")
    axes[3].plot(wave["time"] * 1e6, wave["zd"])
    for level in (THRESHOLD, -THRESHOLD):
        axes[3].axhline(level, color="0.5", linestyle="--", linewidth=0.8)
    axes[3].set_ylabel("z_p - z_n (V)")
    axes[3].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.text(0.01, 0.005, f"Generated by mustel/benches/logic.py from {folder}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking bench of the control logic on the behavioural "
                                                 "loop, and its Icarus tests")
    parser.add_argument("--case", action="append", help="run only the named cases")
    parser.add_argument("--charge", nargs=2, type=float, metavar=("DEAD", "TAU"),
                        help="run every case on a reference that stays empty for DEAD us after the bias enable "
                             "and then charges with TAU us")
    parser.add_argument("--plot", type=Path, help="draw doc/plots/logic_ramp.png from a ramp run's folder and stop")
    args = parser.parse_args(argv)
    if args.plot:
        plot_ramp(args.plot)
        return 0

    folder = spice.work_folder("build/work/logic")
    fit = ring_fit()
    parameters = logic_parameters()
    selected = [case for case in cases(fit, parameters["bias_wait"]) if not args.case or case.name in args.case]
    if args.case and len(selected) != len(args.case):
        raise BenchError(f"unknown case in {args.case}")
    if args.charge:
        charge = Charge(dead=args.charge[0] * 1e-6, tau=args.charge[1] * 1e-6)
        selected = [dataclasses.replace(case, charge=charge) for case in selected]

    osdi = build(folder)
    figures = {"reset_unknowns": reset_test(folder), "retry_failures": retry_test(folder)}
    failures, ran, broken = [], 0, []
    # The two ramps take as long as the other cases together, so the longest cases start first.
    selected.sort(key=lambda case: -case.stop)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(run_case, case, fit, osdi, folder): case for case in selected}
        for future in concurrent.futures.as_completed(futures):
            case = futures[future]
            try:
                waves, rising, read_start, cpu, phase = future.result()
                figures[f"{case.name}_cpu_s"] = cpu
                found = analyse(case, waves, rising, read_start, fit, parameters, figures, phase)
            except (spice.SimulationError, measure.MeasurementError, BenchError) as error:
                broken.append(f"{case.name}: {error}")
                continue
            ran += 1
            failures += [f"{case.name}: {failure}" for failure in found]

    for line in failures + broken:
        print(line, file=sys.stderr)
    figures.update(failures=len(failures) + len(broken) + int(figures["reset_unknowns"] > 0)
                   + figures["retry_failures"], cases=ran, cpu_s=cpu_seconds())
    headline = [name for name in HEADLINE if name in figures]
    for name in headline + sorted(set(figures) - set(headline)):
        value = figures[name]
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
