import argparse
import math
import os
import resource
import subprocess
import sys

from mustel import measure, spice
from mustel.benches import oscillator
from mustel.benches.loop import (DIVIDE_RATIO, LOCK_WINDOW, PHASE_REFERENCE, REFERENCE_PERIOD, RUN_END,
                                 SETTLED, SPUR_WINDOW, drivers, step_timing)

MODELS = ["oscillator", "pump_filter", "regulator", "step_guard"]
SOURCE = spice.ROOT / "behavioural"
OSDI = spice.ROOT / "build" / "osdi"

TARGET_HZ = DIVIDE_RATIO / REFERENCE_PERIOD
BAND = 8
FIT = {"f0": 3.9812e9, "k1": 0.7654e9, "k2": 0.1971e9, "pole": 965e6}  # band 8, tt, the loop bench's fit on reg
PUMP = {"icp": 297.7e-6, "r": 5.3e3, "c1": 15e-12, "c2": 0.12e-12, "knee": 0.1014}
LINE_LOAD = 0.237e-12  # ring's tuning input on each control line

# The adc_bridge reads the clock and the reference at the time points only, so the step bounds the jitter
# that the bridges add, and the TSPC divider stands no more than 3 ps. The step is not a whole number of ps:
# the bridges' events then fall on one grid with the time points, and the rounding that builds up leaves a
# step of about 1e-22 s before an event, on which Newton fails ("Timestep too small").
MAX_STEP = 2.9979e-12
RING_RUN_END = 200e-9  # the transistor ring costs about 5 s of CPU a simulated ns
SWAPS = {
    None: [],
    "pfd": ["pfd"],
    "divider": ["buf", "div2", "div678"],
    "pump": ["bias", "cp", "lf"],
    "ring": ["bias", "buf", "div2", "reg", "ring"],
}
SWITCH_GATE = "4f"  # one 64-fin steering gate of the pump, estimate


# MODELS

def compile_models(folder=OSDI):
    """The OSDI files of the Verilog-A models, compiled by openvaf when missing or older than the source."""
    folder.mkdir(parents=True, exist_ok=True)
    targets = []
    for name in MODELS:
        source, target = SOURCE / f"{name}.va", folder / f"{name}.osdi"
        if not target.is_file() or target.stat().st_mtime < source.stat().st_mtime:
            # Written aside and moved, so that a bench starting meanwhile never loads half a file.
            partial = target.with_name(f"{target.name}.{os.getpid()}")
            result = subprocess.run(["openvaf", str(source), "-o", str(partial)], capture_output=True,
                                    text=True)
            if result.returncode != 0:
                raise spice.SimulationError(f"openvaf {source}: {result.stdout}{result.stderr}")
            os.replace(partial, target)
        targets.append(target)
    return targets


def preset_vdiff(target=TARGET_HZ, fit=FIT):
    """Differential control voltage at which the fitted oscillator runs at target, on the rising branch."""
    f0, k1, k2 = fit["f0"], fit["k1"], fit["k2"]
    if k2 == 0:
        return (target - f0) / k1
    return (-k1 + math.sqrt(k1 * k1 - 4 * k2 * (f0 - target))) / (2 * k2)


# DECK

def blocks(swap):
    """Netlist lines of the loop between the bench's nets, behavioural except for the swapped block."""
    def values(table):
        return " ".join(f"{key}={value:.6g}" for key, value in table.items())

    def wires(*nets):
        return [f"Cw_{net} {net} 0 {{1f*cap_scale}}" for net in nets]

    if swap is None:
        return ["Xpll ref_in en osc_en osc_start cp_en preset presetb band0 band1 band2 band3 band4 sel0 sel1",
                "+ clk0 clk90 clk180 clk270 fb vc_p vc_n near_high near_low vdd 0 pll_behavioural "
                + values({**FIT, **PUMP, "cline": LINE_LOAD})]

    oscillator = ("Xosc vc_p vc_n band0 band1 band2 band3 band4 osc_en 0 0 clk0 clk90 clk180 clk270 osc_fb 0 "
                  "osc_behavioural " + values(FIT | {"cin": LINE_LOAD}))
    divider = "Xdiv clk0 fb vdd 0 divider_behavioural"
    pfd = "Xpfd ref_in fb up upb dn dnb vdd 0 pfd_behavioural"
    pump = "Xpump up dn cp_en preset vc_p vc_n z_p z_n 0 pump_filter_behavioural " + values(PUMP)

    if swap == "pfd":
        lines = [oscillator, divider, "Xpfd ref_in fb up upb dn dnb vdd 0 pfd", pump]
        lines += [f"Cgate_{net} {net} 0 {SWITCH_GATE}" for net in ("up", "upb", "dn", "dnb")]
        return lines + wires("ref_in", "fb", "up", "upb", "dn", "dnb")
    if swap == "divider":
        # The buffer stands in for the phase buffer that drives the divider from ph1 in osc_core.
        lines = [oscillator, "Xtap clk0 tap1 vdd 0 buf", "Xdiv2 tap1 div2_out div2_outb vdd 0 div2",
                 "Xdiv div2_out sel0 sel1 fb vdd 0 div678", pfd, pump,
                 "Cw_tap1 tap1 0 {1f*cap_scale*osc_wire}", "Cpfd_fb fb 0 1f"]
        return lines + wires("div2_out", "div2_outb", "fb")
    if swap == "pump":
        lines = [oscillator, divider, pfd, "Xbias en ibias vbp vcm vdd 0 bias",
                 "Xcp up upb dn dnb vc_p vc_n vcm ibias cp_en vdd 0 cp",
                 "Xlf vc_p vc_n z_p z_n vcm preset presetb 0 lf"]
        return lines + wires("ibias", "vbp", "vcm", "up", "upb", "dn", "dnb", "vc_p", "vc_n", "z_p", "z_n")
    if swap == "ring":
        # The pump's reference diode stands in as the load of ibias. The regulator's slow path reads the
        # behavioural filter's z_p and z_n and is held, as after calibration.
        lines = ["Xbias en ibias vbp vcm vdd 0 bias", "Nref ibias ibias 0 0 nmos_lvt l=480n nfin=78",
                 "Xreg vbp osc_en osc_start preset track_en z_p z_n vr track_high track_low vdd 0 reg",
                 "Xosc vc_p vc_n band0 band1 band2 band3 band4 osc_en osc_start vbp vr clk0 clk90 clk180 clk270",
                 "+ div2_out div2_outb vdd 0 osc_core", "Cdiv_div2_out div2_out 0 0.25f", divider, pfd, pump]
        return lines + wires("ibias", "vbp", "vcm", "vr", "track_high", "track_low", "div2_out", "div2_outb", "fb",
                             "vc_p", "vc_n", "z_p", "z_n")
    raise ValueError(f"unknown swap {swap!r}")


def initial_state(swap, vdiff, vdd):
    """.ic and .nodeset lines: the filter at vcm +- vdiff/2, and the transistor PFD and counter held."""
    vcm = vdd / 2
    held = {"vc_p": vcm + vdiff / 2, "vc_n": vcm - vdiff / 2}
    lines = []
    if swap == "pfd":
        held.update({f"xpfd.{side}{node}": level for side in "rf"
                     for node, level in (("1", vdd), ("2", vdd), ("3", vdd), ("4", 0), ("qb", vdd))})
        held.update({"xpfd.qr": 0, "xpfd.qf": 0, "xpfd.rst0": vdd, "xpfd.rst1": 0, "xpfd.rstb": vdd})
    if swap == "ring":
        held.update({"xosc.ph0": 0, "xosc.ph4": 0.45 * vdd / 0.7})
    lines.append(".ic " + " ".join(f"v({node})={level:.6g}" for node, level in held.items()))
    if swap == "divider":
        counter = {f"xdiv.{node}{bit}": level for bit in range(3)
                   for node, level in (("m", 0), ("mb", vdd), ("qb", vdd), ("q", 0))}
        lines.append(".nodeset " + " ".join(f"v({node})={level:.6g}" for node, level in counter.items()))
    return lines


def deck(stop, vdiff, swap=None, pump_start=None, reference_delay=None, save=("v(clk0)",), max_step=MAX_STEP):
    """The behavioural loop, or the loop with one block on transistors, around the loop bench's drivers."""
    vdd = spice.vdd()
    title = "Mustel behavioural loop" + (f", {swap} on transistors" if swap else "")
    lines = [f"{title}, {vdiff:+.4f} V", spice.header(), spice.netlist(SWAPS[swap]),
             f".include {SOURCE / 'pll_behavioural.sp'}", f".param osc_wire={oscillator.osc_wire():g}", "Vdd vdd 0 {vdd}",
             "Vbench vddx 0 {vdd}"]

    # CONTROL INPUTS
    # The transistor ring runs from its operating point, as in the tuning runs that give its fit. Enabled at
    # OSC_START, reg had brought vr only to 0.29 V after 8 ns and the ring had not started (tt).
    running = swap == "ring"
    lines += drivers(BAND, False, "off" if pump_start is None else pump_start, reference_delay, running=running)

    # LOOP AND SERIALIZER LOAD
    lines += blocks(swap)
    lines += [f"Cser{name} {name} 0 4f" for name in ("clk0", "clk90", "clk180", "clk270")]

    # INITIAL STATE
    lines += initial_state(swap, vdiff, vdd)
    lines.append(".options method=trap klu rshunt=1e9")

    lines.append(".control")
    lines += [f"pre_osdi {path}" for path in compile_models()]
    lines += [f"tran 1p {stop:.6e} 0 {max_step:.4e}", "set filetype=binary",
              f"write loop.raw {' '.join(save)}", "echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def cpu_seconds():
    """CPU time of the ngspice runs this process has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def simulate(text, folder):
    """Run a deck in folder, returning its waveforms and CPU seconds."""
    start = cpu_seconds()
    spice.run(text, folder, "loop")
    return spice.read_raw(folder / "loop.raw"), cpu_seconds() - start


def phase_step(folder, swap, vdiff):
    """Reference delay and pump start for the 0.5 ns phase step, found as the loop bench finds them."""
    stop = SETTLED + 2 * REFERENCE_PERIOD + 1e-9
    save = ("v(ref_in)", "v(fb)")
    wave, cpu = simulate(deck(stop, vdiff, swap, reference_delay=PHASE_REFERENCE, save=save), folder / "phase")
    delay, pump_start = step_timing(wave)
    return delay, pump_start, cpu


def edge_offsets(wave, pump_start, run_end=RUN_END):
    """Reference edges from the pump start on and the offset of each one's feedback edge (fb - ref), in s.

    Edges in the last half period are left out, as in the lock report.
    """
    level = spice.vdd() / 2
    reference = measure.crossings(wave["time"], wave["v(ref_in)"], level, "rise")
    feedback = measure.crossings(wave["time"], wave["v(fb)"], level, "rise")
    reference = reference[(reference >= pump_start) & (reference <= run_end - REFERENCE_PERIOD / 2)]
    return reference, measure.edge_offsets(reference, feedback)


def closed_loop(folder, swap=None, vdiff=None):
    """Phase-step run of the loop. Returns the figures, the waveforms and the pump start."""
    vdiff = preset_vdiff() if vdiff is None else vdiff
    run_end = RING_RUN_END if swap == "ring" else RUN_END
    shift = run_end - RUN_END  # the ring's shorter run keeps the windows' lengths, ending at its end
    lock_window = tuple(limit + shift for limit in LOCK_WINDOW)
    spur_window = tuple(limit + shift for limit in SPUR_WINDOW)

    delay, pump_start, phase_cpu = phase_step(folder, swap, vdiff)
    save = ("v(ref_in)", "v(fb)", "v(clk0)", "v(vc_p)", "v(vc_n)")
    wave, cpu = simulate(deck(run_end, vdiff, swap, pump_start=pump_start, reference_delay=delay, save=save),
                         folder / "closed")

    level = spice.vdd() / 2
    t = wave["time"]
    reference = measure.crossings(t, wave["v(ref_in)"], level, "rise")
    feedback = measure.crossings(t, wave["v(fb)"], level, "rise")
    report = measure.lock_report(t[-1], reference, feedback, window=lock_window, run_end=run_end)

    # A PFD that pairs each fb edge with the next reference edge sees the step as most of a period of
    # lag, and the first correction then widens the offset.
    _, offsets = edge_offsets(wave, pump_start, run_end)
    if offsets.size < 2 or not abs(offsets[1]) < abs(offsets[0]):
        raise measure.MeasurementError("the offset grew over the first cycle after the pump started")
    spur = measure.spur_dbc(t, wave["v(clk0)"], 1 / REFERENCE_PERIOD, *spur_window)
    figures = {"preset_vdiff_v": vdiff, "pump_start_ns": pump_start * 1e9, "run_end_ns": run_end * 1e9,
               "locked": int(report.locked), "settle_ns": None, "final_offset_ps": report.mean_offset * 1e12,
               "largest_offset_ps": report.largest_offset * 1e12, "drift_ps": report.drift * 1e12,
               "spur_dbc": spur, "phase_cpu_s": phase_cpu, "cpu_s": cpu}
    if report.settle_time is not None:
        figures["settle_ns"] = report.settle_time * 1e9
    return figures, wave, pump_start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase step of the behavioural loop, or of it with one block "
                                                 "on transistors")
    parser.add_argument("--swap", choices=[name for name in SWAPS if name], default=None)
    parser.add_argument("--vdiff", type=float, default=None,
                        help="preset vc_p - vc_n in V, by default the fit's value for 4.0 GHz")
    args = parser.parse_args(argv)

    folder = spice.work_folder("build/work/behavioural") / (args.swap or "behavioural")
    figures, _, _ = closed_loop(folder, args.swap, args.vdiff)
    formats = {"preset_vdiff_v": ".4f", "locked": "d", "spur_dbc": ".1f", "phase_cpu_s": ".1f",
               "cpu_s": ".1f"}
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:{formats.get(name, '.2f')}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
