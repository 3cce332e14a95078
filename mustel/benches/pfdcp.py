import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from mustel import measure, mismatch, spice

REFERENCE_PERIOD = 4e-9
EDGE = 20e-12
SEEDS = range(1, 17)
MISMATCHED = {"xpfd": "pfd", "xcp": "cp", "xbias": "bias"}

# An ideal capacitor on each control line stands in for the ring's tuning input, the gates of its level-shift
# followers (0.24 pF below 100 MHz at tt). The ring itself would cost more CPU than the whole bench.
LINE_LOAD = 0.24e-12

FIRST_EDGE = 2.1e-9
WARM_CYCLES = 24  # nominal run that brings the common-mode loop to its steady state
SETTLE_CYCLES = 3
OFFSETS = (-20e-12, 20e-12)  # feedback edge after reference edge
PATTERN = (0, 1, 1, 0)  # measured cycles, symmetric in time so that a linear drift cancels
MAX_STEP = 50e-12


# TRANSIENT

def block_text():
    """Text of the leaf blocks that the seeds rewrite, from the files the run's netlist names."""
    paths = re.findall(r"^\.include\s+(\S+)", spice.netlist(["bias", "cp", "pfd"]), re.M)
    return "\n".join(Path(path).read_text() for path in paths if "asap7_cells" not in path)


def clock_source(name, node, edges, vdd):
    """PWL clock with a rising edge at each given time, high for half a period."""
    points = ["0 0"]
    for edge in edges:
        fall = edge + REFERENCE_PERIOD / 2
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")"


def transient_deck(title, raw, definitions, names, offsets, start, guess=None):
    """PFD, pump and filter with the bias block, one feedback offset per reference cycle.

    names maps each instance to its subcircuit. start is the common-mode state the run begins from:
    the filter voltage on both lines (no differential voltage) and the gate of the pump's sources.
    guess holds node voltages for the operating point to start from. Without offsets the deck stops
    just after the operating point and writes every node voltage.
    """
    vdd = spice.vdd()
    edges = FIRST_EDGE + REFERENCE_PERIOD * np.arange(len(offsets))
    stop = FIRST_EDGE + REFERENCE_PERIOD * (len(offsets) - 0.5) + 0.1e-9
    lines = [title, spice.header(), ".param osc_wire=1", spice.netlist(["bias", "cp", "lf", "pfd"]),
             definitions, f"Vdd vdd 0 {vdd}", f"Vbench vddx 0 {vdd}"]

    # CONTROL INPUTS
    lines += ["Xen 0 vddx en TIEHIx1_ASAP7_75t_L", "Xcp_en 0 vddx cp_en TIEHIx1_ASAP7_75t_L",
              "Xpreset 0 vddx preset TIELOx1_ASAP7_75t_L", "Xpresetb 0 vddx presetb TIEHIx1_ASAP7_75t_L"]

    # CLOCKS
    lines += [clock_source("Vref", "ref_src", edges, vdd),
              clock_source("Vfb", "fb_src", edges + np.asarray(offsets), vdd),
              "Xref 0 vddx ref_src ref BUFx2_ASAP7_75t_L", "Xfb 0 vddx fb_src fb BUFx2_ASAP7_75t_L"]

    # BLOCKS
    lines += [f"Xbias en ibias vbp vcm vdd 0 {names['xbias']}",
              f"Xpfd ref fb up upb dn dnb vdd 0 {names['xpfd']}",
              f"Xcp up upb dn dnb cp_p cp_n vcm ibias cp_en vdd 0 {names['xcp']}",
              "Vsense_p cp_p vc_p 0", "Vsense_n cp_n vc_n 0",
              "Xlf vc_p vc_n z_p z_n vcm preset presetb 0 lf",
              f"Cline_p vc_p 0 {LINE_LOAD}", f"Cline_n vc_n 0 {LINE_LOAD}"]
    lines += [f"Cw_{net} {net} 0 {{1f*cap_scale}}" for net in ("ibias", "vbp", "vcm", "ref", "fb", "up", "upb",
                                                               "dn", "dnb", "cp_p", "cp_n", "z_p", "z_n")]

    # INITIAL STATE
    # The flops are held reset for the operating point, which otherwise settles on a metastable latch.
    held = {f"xpfd.{side}{node}": level for side in "rf"
            for node, level in (("1", vdd), ("2", vdd), ("3", vdd), ("4", 0), ("qb", vdd))}
    held.update({f"xpfd.q{side}": 0 for side in "rf"})
    held.update({"xpfd.rst0": vdd, "xpfd.rst1": 0, "xpfd.rstb": vdd, "xcp.vgp": start["vgp"]})
    held.update({node: start["line"] for node in ("vc_p", "vc_n", "z_p", "z_n")})
    lines.append(".ic " + " ".join(f"v({node})={level:.6g}" for node, level in held.items()))
    if guess:
        lines += [f".nodeset v({node})={level:.6g}" for node, level in guess.items() if node not in held]

    # Kit cells stall the step control at the default abstol of 1 pA, and the default chgtol of 10 fC
    # lets steps run through the switching of 0.2 fF nodes until Newton fails. At -40 C the tie cells
    # and the off devices hold some nodes with femtoamperes only, so 10 GOhm shunts (under 0.1 nA a
    # node) let the operating point converge.
    lines += [".options method=trap abstol=1e-11 chgtol=1e-17 rshunt=1e10", ".control", "set filetype=binary"]
    if len(offsets):
        lines += [f"tran 1p {stop:.6e} 0 {MAX_STEP}", f"write {raw} v(ref) v(fb) v(up) v(dn) v(xcp.vgp) "
                  "v(z_p) v(z_n) i(vsense_p) i(vsense_n) i(vdd)"]
    else:
        lines += ["tran 1p 2p", f"write {raw} all"]
    lines += ["echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n", edges


def operating_point(folder, start):
    """Node voltages of the nominal operating point, as a guess for the seeds' operating points."""
    text, _ = transient_deck("Mustel pfdcp, operating point", "point.raw", "", dict(MISMATCHED), [], start)
    spice.run(text, folder, "point")
    values = spice.read_raw(Path(folder) / "point.raw")
    return {name[2:-1]: value[0] for name, value in values.items()
            if name.startswith("v(") and "#" not in name}


def transient(folder, name, definitions, names, offsets, start, guess=None):
    """Runs a transient and returns its waves and the reference and feedback edges at the PFD."""
    text, edges = transient_deck(f"Mustel pfdcp, {name}", f"{name}.raw", definitions, names, offsets, start,
                                 guess)
    spice.run(text, folder, name)
    waves = spice.read_raw(Path(folder) / f"{name}.raw")
    level = spice.vdd() / 2
    reference = measure.crossings(waves["time"], waves["v(ref)"], level, "rise")
    feedback = measure.crossings(waves["time"], waves["v(fb)"], level, "rise")
    if reference.size != edges.size or feedback.size != edges.size:
        raise measure.MeasurementError(f"{name}: {reference.size} reference and {feedback.size} "
                                       f"feedback edges, {edges.size} expected")
    return waves, reference, feedback


def end_state(waves):
    """Common-mode state over the last period of a run."""
    last = waves["time"] >= waves["time"][-1] - REFERENCE_PERIOD
    line = (waves["v(z_p)"][last].mean() + waves["v(z_n)"][last].mean()) / 2
    return {"line": line, "vgp": waves["v(xcp.vgp)"][last].mean()}


# TAIL CURRENTS

def tail_deck(seeds, line):
    """Operating points of bias and pump, nominal and per seed, each built twice.

    Every pump drives voltage sources at the line level. In the idle set both tails dump, in the
    steered set up and dn steer both tails into the lines, so a tail current is the difference of a
    line source's current between the sets.
    """
    vdd = spice.vdd()
    lines = ["Mustel pfdcp tail currents", spice.header(), ".param osc_wire=1",
             spice.netlist(["bias", "cp", "pfd"]), f"Vdd vdd 0 {vdd}", f"Vbench vddx 0 {vdd}",
             "Xen 0 vddx vddx en BUFx2_ASAP7_75t_L", "Xhigh 0 vddx vddx high BUFx2_ASAP7_75t_L",
             "Xlow 0 vddx 0 low BUFx2_ASAP7_75t_L"]
    text = block_text()
    copies = {0: ("bias", "cp")}
    for seed in seeds:
        definitions, _ = mismatch.apply(text, MISMATCHED, seed)
        lines.append(re.sub(r"__(x\w+)", rf"__\g<1>_{seed}", definitions))
        copies[seed] = (f"bias__xbias_{seed}", f"cp__xcp_{seed}")
    for seed, (bias, cp) in copies.items():
        for state, steer, dump in (("idle", "low", "high"), ("on", "high", "low")):
            name = f"{state}{seed}"
            lines += [f"Xbias_{name} en ibias_{name} vbp_{name} vcm_{name} vdd 0 {bias}",
                      f"Xcp_{name} {steer} {dump} {steer} {dump} p_{name} n_{name} vcm_{name} "
                      f"ibias_{name} en vdd 0 {cp}",
                      f"Vp_{name} p_{name} 0 {line:.6f}", f"Vn_{name} n_{name} 0 {line:.6f}"]
    probes = " ".join(f"i(vp_{state}{seed}) i(vn_{state}{seed})"
                      for seed in copies for state in ("idle", "on"))
    lines += [".options rshunt=1e10", ".control", "op", f"print {probes} > tails.txt",
              "echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n", list(copies)


def tail_currents(folder, seeds, line):
    """Up and down tail currents (A) at the line level per seed, seed 0 being the nominal pump."""
    text, copies = tail_deck(seeds, line)
    spice.run(text, folder, "tails")
    found = {match[1].lower(): float(match[2]) for match in
             re.finditer(r"^(i\(\w+\))\s*=\s*(\S+)", (Path(folder) / "tails.txt").read_text(), re.M)}
    missing = [seed for seed in copies if f"i(vn_on{seed})" not in found or f"i(vp_on{seed})" not in found]
    if missing:
        raise measure.MeasurementError(f"tail currents missing for seeds {missing}")
    # A tail that sinks from a line draws that current out of the line's source.
    return {seed: (found[f"i(vn_idle{seed})"] - found[f"i(vn_on{seed})"],
                   found[f"i(vp_idle{seed})"] - found[f"i(vp_on{seed})"]) for seed in copies}


# BENCH

def main():
    folder = spice.work_folder("build/work/pfdcp")
    started = time.process_time()
    vdd = spice.vdd()
    measured = [OFFSETS[index] for index in PATTERN]

    # WARM-UP, NOMINAL
    offsets = [0.0] * WARM_CYCLES + measured
    waves, reference, feedback = transient(folder, "nominal", "", dict(MISMATCHED), offsets,
                                           {"line": vdd / 2, "vgp": vdd / 2})
    current = waves["i(vsense_p)"] - waves["i(vsense_n)"]
    nominal = measure.static_offset(waves["time"], current, reference[-len(PATTERN):],
                                    feedback[-len(PATTERN):], REFERENCE_PERIOD)
    start = end_state(waves)
    print(f"nominal: static offset {nominal * 1e12:.2f} ps, line {start['line']:.4f} V, "
          f"vgp {start['vgp']:.4f} V", file=sys.stderr)

    # SEEDS
    # ff at -40 C can miss the operating point of a mismatched copy without a guess.
    guess = operating_point(folder, start)
    offsets = [measured[0]] * SETTLE_CYCLES + measured
    names = {instance: f"{subckt}__{instance}" for instance, subckt in MISMATCHED.items()}
    text = block_text()
    errors, widths = [], []
    for seed in SEEDS:
        definitions, _ = mismatch.apply(text, MISMATCHED, seed)
        waves, reference, feedback = transient(folder, f"seed{seed}", definitions, names, offsets, start,
                                               guess)
        current = waves["i(vsense_p)"] - waves["i(vsense_n)"]
        errors.append(measure.static_offset(waves["time"], current, reference[SETTLE_CYCLES:],
                                            feedback[SETTLE_CYCLES:], REFERENCE_PERIOD))
        widths.append(measure.reset_pulse_width(waves["time"], waves["v(up)"], waves["v(dn)"], vdd / 2,
                                                len(PATTERN)))
        print(f"seed {seed}: static offset {errors[-1] * 1e12:.2f} ps, "
              f"reset pulse {widths[-1] * 1e12:.1f} ps", file=sys.stderr)

    # TAILS
    tails = tail_currents(folder, SEEDS, start["line"])
    icp = np.mean(tails[0])
    up, down = zip(*(tails[seed] for seed in SEEDS))
    icp_mismatch = measure.current_mismatch_pct(up, down)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"static_error_ps = {np.max(np.abs(errors)) * 1e12:.2f}")
    print(f"icp_ua = {icp * 1e6:.1f}")
    print(f"icp_mismatch_pct = {icp_mismatch:.2f}")
    print(f"reset_pulse_ps = {np.mean(widths) * 1e12:.1f}")
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
