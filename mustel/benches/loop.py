import resource
import sys

import numpy as np

from mustel import measure, spice

REFERENCE_PERIOD = 4e-9
DIVIDE_RATIO = 16
TARGET_HZ = DIVIDE_RATIO / REFERENCE_PERIOD
SELECT = {12: (0, 0), 14: (1, 0), 16: (0, 1)}  # N -> (sel0, sel1)

RUN_END = 500e-9
LOCK_WINDOW = (372e-9, 500e-9)
SPUR_WINDOW = (436e-9, 500e-9)
PHASE_STEP = 0.5e-9  # feedback edge this much after the reference edge when the pump starts
SETTLED = 12e-9  # ring and dividers settled after enable
BAND_RUN = (3e-9, 6e-9)  # measurement window of the band search, filter preset to the window centre
PRESET_RUN = (8e-9, 13e-9)  # measurement window of the control-voltage runs, before the pump starts
PRESET_SPANS = (0.1, 0.2)  # control points at -span, 0 and +span V differential, the wider if needed
PRESET_TOLERANCE = 3e6  # open-loop error at the preset, so the run stays a phase step

# Longer steps let the counter's edges drive the kit model to NaN (doc/notes/loop.md). At ff a 3 ps step still
# stopped the closed run, so the fastest corner takes 2 ps.
MAX_STEP = {"ff": 2e-12}
MAX_STEP_DEFAULT = 3e-12


# DECK

def drivers(band, preset_high, pump_start, reference_delay):
    """Static levels, the enable steps and the reference, on the bench supply vddx."""
    vdd = spice.vdd()
    sel0, sel1 = SELECT[DIVIDE_RATIO]
    lines = []
    static = {f"band{index}": (band >> index) & 1 for index in range(5)}
    static.update(sel0=sel0, sel1=sel1, en=1, osc_start=0, preset=int(preset_high), presetb=1 - int(preset_high))
    for name, bit in static.items():
        lines.append(f"Vlevel_{name} {name} 0 dc {vdd * bit}")
    lines.append(f"Vosc osc_src 0 pwl(0 0 100p 0 120p {vdd})")
    lines.append("Xosc_en 0 vddx osc_src osc_en BUFx2_ASAP7_75t_L")
    cp_level = "dc 0" if pump_start is None else f"pwl(0 0 {pump_start} 0 {pump_start + 20e-12} {vdd})"
    lines.append(f"Vcp cp_src 0 {cp_level}")
    lines.append("Xcp_en 0 vddx cp_src cp_en BUFx2_ASAP7_75t_L")

    # REFERENCE
    if reference_delay is None:
        lines.append("Vref ref_src 0 dc 0")
    else:
        half = REFERENCE_PERIOD / 2 - 20e-12
        lines.append(f"Vref ref_src 0 pulse(0 {vdd} {reference_delay} 20p 20p {half} {REFERENCE_PERIOD})")
    lines.append("Xref 0 vddx ref_src ref_in BUFx2_ASAP7_75t_L")
    return lines


def deck(band, vdiff, stop, pump_start=None, preset_high=False, reference_delay=None, save=("v(clk0)",)):
    """The whole PLL at the bench's corner, started with the filter at vcm +- vdiff/2 and the given band.

    Bench drivers sit on a supply of their own, so the supply current of the IP is its own.
    """
    vdd = spice.vdd()

    lines = [f"Mustel closed loop, band {band}, {vdiff:+.4f} V", spice.header(), spice.netlist(),
             ".param osc_wire=1", "Vdd vdd 0 {vdd}", "Vbench vddx 0 {vdd}"]

    # CONTROL INPUTS
    # Inputs that switch in the run come through kit buffers, the static ones are held at ideal levels.
    lines += drivers(band, preset_high, pump_start, reference_delay)

    # PLL AND SERIALIZER LOAD
    lines.append("Xpll ref_in en osc_en osc_start cp_en preset presetb band0 band1 band2 band3 band4 sel0 sel1")
    lines.append("+ clk0 clk90 clk180 clk270 fb vc_p vc_n near_high near_low vdd 0 pll_top")
    lines += [f"Cser{name} {name} 0 4f" for name in ("clk0", "clk90", "clk180", "clk270")]

    # INITIAL STATE
    # The PFD is held reset and the counter at zero for the operating point, which otherwise lands on a
    # metastable latch or fails to converge.
    held = {f"xpll.xpfd.{side}{node}": level for side in "rf"
            for node, level in (("1", vdd), ("2", vdd), ("3", vdd), ("4", 0), ("qb", vdd))}
    held.update({"xpll.xpfd.qr": 0, "xpll.xpfd.qf": 0, "xpll.xpfd.rst0": vdd, "xpll.xpfd.rst1": 0,
                 "xpll.xpfd.rstb": vdd})
    if not preset_high:
        vcm = vdd / 2
        held.update({"vc_p": vcm + vdiff / 2, "vc_n": vcm - vdiff / 2})
    lines.append(".ic " + " ".join(f"v({node})={level:.6g}" for node, level in held.items()))
    counter = {f"xpll.xdiv.{node}{bit}": level for bit in range(3)
               for node, level in (("m", 0), ("mb", vdd), ("qb", vdd), ("q", 0))}
    lines.append(".nodeset " + " ".join(f"v({node})={level:.6g}" for node, level in counter.items()))
    # The 1 GOhm shunt gives the floating nodes of the off bank branches an operating point.
    lines.append(".options method=trap klu rshunt=1e9")

    max_step = MAX_STEP.get(spice.corner_name(), MAX_STEP_DEFAULT)
    lines += [".control", f"tran 1p {stop} 0 {max_step}", "set filetype=binary",
              f"write loop.raw {' '.join(save)}", "echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# PRESET SEARCH

def oscillator_hz(folder, band, vdiff=None):
    """Open-loop frequency of the PLL with the pump off.

    With vdiff None the filter is preset to vcm (the band search); otherwise the lines start at
    vcm +- vdiff/2 and float, as they do before the pump starts in the closed run, and the frequency is
    read over the same time.
    """
    if vdiff is None:
        name, (start, stop), preset = f"band{band}", BAND_RUN, True
    else:
        name, (start, stop), preset = f"preset_b{band}_{vdiff:+.5f}", PRESET_RUN, False
    spice.run(deck(band, vdiff or 0.0, stop, preset_high=preset), folder / name, "loop")
    wave = spice.read_raw(folder / name / "loop.raw")
    return measure.frequency(wave["time"], wave["v(clk0)"], spice.vdd() / 2, start=start)


def find_preset(folder):
    """Band and differential control voltage that give 4.0 GHz, from short open-loop runs.

    A band bit of 1 lowers the frequency, so the bit is kept while the band is still above target, as
    the band search of the logic does, and then the neighbour nearer target at the window centre wins.
    The control voltage comes from a quadratic through three points of that band, because the tuning
    curve bends inside the window, and is checked by one more run.
    """
    found = {}

    def hz(band, vdiff=None):
        if (band, vdiff) not in found:
            found[band, vdiff] = oscillator_hz(folder, band, vdiff)
        return found[band, vdiff]

    code = 0
    for bit in reversed(range(5)):
        if hz(code | (1 << bit)) > TARGET_HZ:
            code |= 1 << bit
    band = min([code, code + 1] if code < 31 else [code], key=lambda key: abs(hz(key) - TARGET_HZ))

    for span in PRESET_SPANS:
        levels = [-span, 0.0, span]
        frequencies = [hz(band, level) for level in levels]
        if frequencies[0] <= TARGET_HZ <= frequencies[-1]:
            break
    vdiff = round(measure.control_voltage(levels, frequencies, TARGET_HZ), 5)
    error = hz(band, vdiff) - TARGET_HZ
    if abs(error) > PRESET_TOLERANCE:
        raise measure.MeasurementError(f"band {band} at {vdiff:+.4f} V runs {error / 1e6:+.2f} MHz off 4.0 GHz")
    return band, vdiff, error, measure.slope(levels, frequencies)[1]


# PHASE STEP

def step_timing(wave):
    """Reference delay and pump start from a pump-off run saving ref_src, ref_in and fb."""
    level = spice.vdd() / 2
    source = measure.crossings(wave["time"], wave["v(ref_src)"], level, "rise")
    buffered = measure.crossings(wave["time"], wave["v(ref_in)"], level, "rise")
    if source.size == 0 or buffered.size == 0:
        raise measure.MeasurementError("no reference edge in the phase run")
    buffer_delay = buffered[0] - source[0]
    feedback = measure.crossings(wave["time"], wave["v(fb)"], level, "rise")
    feedback = feedback[feedback > SETTLED]
    if feedback.size < 2:
        raise measure.MeasurementError(f"{feedback.size} feedback edges after {SETTLED * 1e9:.0f} ns")
    if abs(feedback[1] - feedback[0] - REFERENCE_PERIOD) > 0.1 * REFERENCE_PERIOD:
        raise measure.MeasurementError("the preset feedback period is more than 10 % off the reference")
    pump_start = feedback[0] + 1e-9
    delay = (feedback[1] - PHASE_STEP - buffer_delay) % REFERENCE_PERIOD
    return delay, pump_start


def phase_step(folder, band, vdiff):
    """Reference delay and pump start for a phase step of PHASE_STEP.

    A run with the pump off gives the feedback edges. The pump starts 1 ns after the first feedback edge
    past SETTLED, when the PFD has just reset, and the reference is placed PHASE_STEP ahead of every
    feedback edge, so the first pulse that the pump acts on is an UP pulse of PHASE_STEP.
    """
    stop = SETTLED + 2 * REFERENCE_PERIOD + 1e-9
    spice.run(deck(band, vdiff, stop, reference_delay=1e-9, save=("v(ref_src)", "v(ref_in)", "v(fb)")),
              folder / "phase", "loop")
    wave = spice.read_raw(folder / "phase" / "loop.raw")
    return step_timing(wave)


def cpu_seconds():
    """CPU time of this process and of the ngspice runs it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    # The 500 ns transistor run costs about an hour at each corner, so sign-off runs it at tt only until the
    # corner method (behavioural settling fitted at the corner, ten reference cycles on transistors) is
    # built. `make loop-corners` runs it at ss and ff outside sign-off.
    corner = spice.corner_name()
    if corner != "tt" and "--all-corners" not in sys.argv[1:]:
        print(f"loop: the transistor loop runs at tt only in sign-off; {corner} needs the corner method, "
              "which is not built", file=sys.stderr)
        return 1

    folder = spice.work_folder("build/work/loop")

    band, vdiff, preset_error, kvco = find_preset(folder)
    delay, pump_start = phase_step(folder, band, vdiff)
    preset_cpu = cpu_seconds()

    spice.run(deck(band, vdiff, RUN_END, pump_start=pump_start, reference_delay=delay,
                   save=("v(ref_in)", "v(fb)", "v(clk0)", "v(vc_p)", "v(vc_n)", "i(vdd)")),
              folder / "closed", "loop")
    loop_cpu = cpu_seconds() - preset_cpu
    wave = spice.read_raw(folder / "closed" / "loop.raw")

    vdd = spice.vdd()
    level = vdd / 2
    t = wave["time"]
    reference = measure.crossings(t, wave["v(ref_in)"], level, "rise")
    feedback = measure.crossings(t, wave["v(fb)"], level, "rise")
    report = measure.lock_report(t[-1], reference, feedback, window=LOCK_WINDOW, run_end=RUN_END)
    spur = measure.spur_dbc(t, wave["v(clk0)"], 1 / REFERENCE_PERIOD, *SPUR_WINDOW)
    inside = (t >= LOCK_WINDOW[0]) & (t <= LOCK_WINDOW[1])
    current = -np.trapezoid(wave["i(vdd)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])

    print(f"preset_band = {band}")
    print(f"preset_vdiff_v = {vdiff:.4f}")
    print(f"preset_error_mhz = {preset_error / 1e6:.3f}")
    print(f"pump_start_ns = {pump_start * 1e9:.3f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"locked = {int(report.locked)}")
    if report.settle_time is not None:
        print(f"settle_ns = {report.settle_time * 1e9:.1f}")
    print(f"final_offset_ps = {report.mean_offset * 1e12:.2f}")
    print(f"spur_dbc = {spur:.1f}")
    print(f"power_mw = {current * vdd * 1e3:.3f}")
    print(f"preset_cpu_s = {preset_cpu:.0f}")
    print(f"loop_cpu_s = {loop_cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
