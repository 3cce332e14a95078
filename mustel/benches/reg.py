import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from mustel import measure, spice
from mustel.benches import oscillator as osc
from mustel.benches.ring import MAX_STEP

DECKS = spice.ROOT / "benches"

# The ring's lightest load is the bottom band at the window's low edge and its heaviest the top band at the
# high edge. The slow path is put at an end of its range by tracking a full-scale z_p - z_n, which rails its
# capacitor node within the operating point.
LOADS = {"low": (31, -osc.WINDOW, 2.0e9), "high": (0, osc.WINDOW, 5.5e9)}
ENDS = {"top": 0.25, "bottom": -0.25}

SETTLE = 3e-9  # after the operating point: the ring starts and vr recovers within about 2 ns
READ_PERIODS = 8
FORCE_STEP = 0.01  # V above the running vr, for the load line and df/dvr
SUPPLY_STEP = 0.05
RIPPLE = 5e-3  # V on vdd
RIPPLE_FREQUENCY = 10e6
RIPPLE_PERIODS = 1.0
STEP_BANDS = (16, 15)  # every branch switches
STEP_AT = 6e-9
STEP_AFTER = 10e-9
STEP_TOLERANCE = 1e-3  # V, a lobe of vr beyond this counts as ringing
NOISE_FREQUENCIES = {"1mhz": 1e6, "10mhz": 1e7, "100mhz": 1e8}
WORKERS = 4


# CASE NETLISTS

def reg_text():
    """Text of the reg subcircuit that the run includes: the signoff netlist's where it has one."""
    sources = []
    if os.environ.get("SIGNOFF_NETLIST"):
        sources.append(Path(os.environ["SIGNOFF_NETLIST"]))
    sources.append(spice.ROOT / "circuits" / "reg.sp")
    for source in sources:
        found = re.search(r"^\.subckt\s+reg\s.*?^\.ends\s+reg\b", source.read_text(), re.M | re.S | re.I)
        if found:
            return found[0]
    raise spice.SimulationError("no reg subcircuit in the netlist")


def opened_reg():
    """reg_open: reg with the gate of its fb input (Na_f) on a new port fbx, and fb brought out, for the loop gain."""
    text = reg_text()
    lines = text.splitlines()
    lines[0] = re.sub(r"^\.subckt\s+reg\b", ".subckt reg_open", lines[0], flags=re.I) + " fb fbx"
    inputs = [index for index, line in enumerate(lines) if re.match(r"^Na_f\s", line, re.I)]
    if len(inputs) != 1:
        raise spice.SimulationError("reg has no single input device Na_f")
    words = lines[inputs[0]].split()
    if words[2].lower() != "fb":
        raise spice.SimulationError(f"the gate of Na_f is {words[2]}, not fb")
    words[2] = "fbx"
    lines[inputs[0]] = " ".join(words)
    lines[-1] = ".ends reg_open"
    return "\n".join(lines) + "\n"


def slow_inputs(end):
    """Lines that put the slow path at an end of its range: track_en high and z_p - z_n at full scale."""
    vcm, volts = spice.vdd() / 2, ENDS[end]
    return [f"xtie_track vss vdd track_tie {osc.TIE[1]}",
            "xbuf_track_end vss vdd track_tie track_en BUFx2_ASAP7_75t_L",
            f"vz_p z_p 0 {vcm + volts / 2:.6f}", f"vz_n z_n 0 {vcm - volts / 2:.6f}"]


def ring_case(band, level, end, supply=None, forced=None):
    """The ring and buffers on reg at a band (code or (time, code) steps) and control level, with the slow
    path at end, meters on reg's output and supply, and vdd as a DC level or a PWL or SIN text.

    forced replaces reg by a source of that many volts on vr.
    """
    lines = osc.stimulus(band, [(0.0, level)], osc.ring_and_buffers())
    out = []
    for line in lines:
        if line.startswith("xbuf_track "):
            continue
        if line.startswith("xreg "):
            if forced is not None:
                out.append(f"vforce vr 0 {forced:.6f}")
                continue
            words = line.split()
            words[6:8] = ["z_p", "z_n"]
            words[8] = "vr_reg"
            words[11] = "vdd_reg"
            out += [" ".join(words), "vload vr_reg vr 0", "vreg_supply vdd vdd_reg 0"]
            continue
        if line.startswith("vdd ") and supply is not None:
            line = f"vdd vdd 0 {supply}"
        out.append(line)
    return out + slow_inputs(end)


def load_case(end, resistance, source, opened):
    """Bias and reg (opened or not) with the ring replaced by its load line: resistance to source."""
    vdd = spice.vdd()
    lines = [f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    for name, bit in (("en", 1), ("preset", 0)):
        lines += [f"xtie_{name} vss vdd {name}_tie {osc.TIE[bit]}",
                  f"xbuf_{name} vss vdd {name}_tie {name if name != 'en' else 'osc_en'} BUFx2_ASAP7_75t_L"]
    lines += [f"xtie_start vss vdd start_tie {osc.TIE[0]}",
              "xbuf_start vss vdd start_tie osc_start BUFx2_ASAP7_75t_L",
              "xbuf_bias_en vss vdd en_tie bias_en BUFx2_ASAP7_75t_L",
              "xbias bias_en ibias vbp vcm vdd vss bias", "Nref ibias ibias vss vss nmos_lvt l=480n nfin=39"]
    ports = "vbp osc_en osc_start preset track_en z_p z_n vr track_high track_low vdd vss"
    lines.append(f"xreg {ports} fb fbx reg_open" if opened else f"xreg {ports} reg")
    lines += [f"Rring vr ring_source {resistance:.6g}", f"vring ring_source 0 {source:.6f}"]
    lines += [f"Cw_{net} {net} vss {{1f*cap_scale}}" for net in ("vbp", "vcm", "vr", "osc_en", "osc_start",
                                                                   "preset", "track_en", "track_high", "track_low")]
    return lines + slow_inputs(end)


def time_step(f_guess):
    """STEPS_PER_CYCLE of the ring, no longer than the corner's largest safe step."""
    return min(1 / (f_guess * osc.STEPS_PER_CYCLE), MAX_STEP.get(spice.corner_name(), 1.0))


def write_case(folder, lines, extra="", **csparams):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = [osc.header().rstrip(), f".param osc_wire={osc.osc_wire():g}", spice.netlist(osc.BLOCKS).rstrip(),
            extra.rstrip()] + lines
    body += [f".csparam {name}={value:.6e}" for name, value in csparams.items()]
    (folder / "case.sp").write_text("\n".join(body) + "\n")


def run_deck(folder, deck):
    text = (DECKS / f"{deck}.sp").read_text()
    return spice.run(text, folder, deck)


def printed(log, name):
    found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
    if not found:
        raise spice.SimulationError(f"{name} missing from the log")
    return float(found[1])


# RUNNING RING

def running(folder, band, level, end, f_guess, stop, supply=None):
    """Waveforms of the ring on reg, failing when the run ends early or lacks a vector."""
    write_case(folder, ring_case(band, level, end, supply), tstop=stop, tstep=time_step(f_guess))
    run_deck(folder, "reg_tran")
    wave = spice.read_raw(Path(folder) / "reg_tran.raw")
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{folder}: run ends at {wave['time'][-1]:.4e} s, before {stop:.4e} s")
    return wave


def mean_after(wave, name, start):
    return measure.mean_level(wave["time"], wave[name], start, None)


def operating(folder, band, level, end, f_guess, supply=None):
    """Frequency, mean vr, load current and reg's supply current of the running ring."""
    stop = SETTLE + READ_PERIODS / f_guess * 1.3
    wave = running(folder, band, level, end, f_guess, stop, supply)
    return {"f": osc.clock_frequency(wave, SETTLE, stop), "vr": mean_after(wave, "v(vr)", SETTLE),
            "load": mean_after(wave, "i(vload)", SETTLE), "supply": mean_after(wave, "i(vreg_supply)", SETTLE)}


def forced(folder, band, level, end, f_guess, volts):
    """Frequency and current of the ring on a forced vr."""
    stop = SETTLE + READ_PERIODS / f_guess * 1.3
    write_case(folder, ring_case(band, level, end, forced=volts), tstop=stop,
               tstep=time_step(f_guess))
    run_deck(folder, "reg_force")
    wave = spice.read_raw(Path(folder) / "reg_force.raw")
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{folder}: run ends early")
    return osc.clock_frequency(wave, SETTLE, stop), -mean_after(wave, "i(vforce)", SETTLE)


def ripple(folder, band, level, end, f_guess):
    """|df/dvdd| (Hz/V) at RIPPLE_FREQUENCY from a RIPPLE sine on vdd, fitted to the ring's cycle frequencies."""
    vdd = spice.vdd()
    stop = SETTLE + RIPPLE_PERIODS / RIPPLE_FREQUENCY
    supply = f"dc {vdd} sin({vdd} {RIPPLE} {RIPPLE_FREQUENCY:.6e} {SETTLE:.6e})"
    wave = running(folder, band, level, end, f_guess, stop, supply)
    level_v = mean_after(wave, "v(vr)", SETTLE) / 2
    edges = measure.crossings(wave["time"], wave["v(ph0)"], level_v, "rise")
    edges = edges[edges >= SETTLE]
    amplitude = measure.sine_amplitude(edges[:-1] + np.diff(edges) / 2, 1 / np.diff(edges), RIPPLE_FREQUENCY)
    return amplitude / RIPPLE


def band_step(folder, end, f_guess):
    """Largest excursion (V), lobes beyond STEP_TOLERANCE and settling time of vr, averaged over each ring
    period, after a band step at the window centre."""
    steps = [(0.0, STEP_BANDS[0]), (STEP_AT, STEP_BANDS[1])]
    stop = STEP_AT + STEP_AFTER
    wave = running(folder, steps, 0.0, end, f_guess, stop)
    level_v = mean_after(wave, "v(vr)", SETTLE / 2) / 2
    edges = measure.crossings(wave["time"], wave["v(ph0)"], level_v, "rise")
    return measure.step_ringing(wave["time"], wave["v(vr)"], edges, STEP_AT, STEP_TOLERANCE)


# LOOP GAIN AND NOISE

def loop_gain(folder, end, resistance, source):
    write_case(folder, load_case(end, resistance, source, True), extra=opened_reg())
    log = run_deck(folder, "reg_ac")
    table = read_columns(Path(folder) / "loop_gain.txt", 4)
    return measure.loop_gain_margin(table[:, 0], table[:, 1] + 1j * table[:, 3]), printed(log, "v(vr)")


def vr_noise(folder, end, resistance, source):
    """Output noise density of vr (V/sqrt(Hz)) at NOISE_FREQUENCIES. The default solver that .noise needs
    finds the operating point only from a KLU run's, given as .nodeset."""
    lines = [line + " ac 1" if line.startswith("vdd ") else line   # names the input; onoise ignores it
             for line in load_case(end, resistance, source, False)]
    write_case(folder, lines)
    run_deck(folder, "reg_op")
    nodeset = osc.held(osc.final_state(Path(folder) / "reg_op.raw"), "\n".join(lines)).replace(".ic ", ".nodeset ")
    write_case(folder, lines + nodeset.splitlines())
    run_deck(folder, "reg_noise")
    table = read_columns(Path(folder) / "vr_noise.txt", 2)
    return {label: float(np.exp(np.interp(np.log(frequency), np.log(table[:, 0]), np.log(table[:, 1]))))
            for label, frequency in NOISE_FREQUENCIES.items()}


def read_columns(path, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from None
    if table.shape[1] != columns or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"{path}: {table.shape} table")
    return table


# CASES

def case(folder, load, end):
    """Every figure of one load and slow-path end. Runs in a process, since supply runs set conditions."""
    folder = Path(folder)
    band, level, f_guess = LOADS[load]
    nominal = operating(folder / "nominal", band, level, end, f_guess)
    f_guess = nominal["f"]
    vdd = spice.vdd()

    # LOAD LINE AND GAIN
    # The running case on reg gives the load line's other point.
    high = forced(folder / "force_high", band, level, end, f_guess, nominal["vr"] + FORCE_STEP)
    resistance = FORCE_STEP / (high[1] - nominal["load"])
    if not resistance > 0:
        raise measure.MeasurementError(f"{load} load: current does not rise with vr")
    source = nominal["vr"] - nominal["load"] * resistance
    gain = (high[0] - nominal["f"]) / FORCE_STEP

    # SUPPLY
    pushed = []
    for sign in (-1, 1):
        with osc.conditions(supply=vdd * (1 + sign * SUPPLY_STEP)):
            pushed.append(operating(folder / f"supply_{'low' if sign < 0 else 'high'}", band, level, end,
                                    f_guess)["f"])
    dc_pushing = abs(pushed[1] - pushed[0]) / (2 * SUPPLY_STEP * vdd)

    (dc_gain, unity, margin), vr_ac = loop_gain(folder / "loop_gain", end, resistance, source)
    return {"f": nominal["f"], "vr": nominal["vr"], "load": nominal["load"], "supply": nominal["supply"],
            "resistance": resistance, "gain": gain, "dc_pushing": dc_pushing,
            "ripple_pushing": ripple(folder / "ripple", band, level, end, f_guess),
            "dc_gain_db": dc_gain, "unity": unity, "margin": margin, "vr_ac": vr_ac,
            "noise": vr_noise(folder / "noise", end, resistance, source)}


def main():
    folder = spice.work_folder(f"build/work/reg/reg_{osc.corner_tag()}")
    vdd = spice.vdd()
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {(load, end): pool.submit(case, folder / f"{load}_{end}", load, end) for load in LOADS for end in ENDS}
        steps = {end: pool.submit(band_step, folder / f"step_{end}", end, 3.5e9) for end in ENDS}
        found = {key: job.result() for key, job in jobs.items()}
        stepped = {end: job.result() for end, job in steps.items()}

    for (load, end), row in found.items():
        tag = f"{load}_{end}"
        print(f"f_{tag}_ghz = {row['f'] / 1e9:.4f}")
        print(f"vr_{tag}_v = {row['vr']:.4f}")
        print(f"load_{tag}_ma = {row['load'] * 1e3:.3f}")
        print(f"load_{tag}_ohm = {row['resistance']:.1f}")
        print(f"dfdvr_{tag}_ghz_per_v = {row['gain'] / 1e9:.3f}")
        print(f"dc_gain_{tag}_db = {row['dc_gain_db']:.2f}")
        print(f"unity_{tag}_mhz = {row['unity'] / 1e6:.1f}")
        print(f"phase_margin_{tag}_deg = {row['margin']:.2f}")
        print(f"pushing_dc_{tag}_ghz_per_v = {row['dc_pushing'] / 1e9:.3f}")
        print(f"pushing_10mhz_{tag}_ghz_per_v = {row['ripple_pushing'] / 1e9:.3f}")
    for end, (peak, lobes, settle) in stepped.items():
        print(f"step_{end}_peak_mv = {peak * 1e3:.2f}")
        print(f"step_{end}_lobes = {lobes}")
        print(f"step_{end}_settle_ns = {settle * 1e9:.2f}")
    rows = list(found.values())
    print(f"phase_margin_deg = {min(row['margin'] for row in rows):.2f}")
    print(f"dc_gain_db = {min(row['dc_gain_db'] for row in rows):.2f}")
    print(f"unity_min_mhz = {min(row['unity'] for row in rows) / 1e6:.1f}")
    print(f"pushing_ghz_per_v = {max(max(row['dc_pushing'], row['ripple_pushing']) for row in rows) / 1e9:.3f}")
    print(f"step_lobes = {max(row[1] for row in stepped.values())}")
    for label in NOISE_FREQUENCIES:
        print(f"noise_{label}_nv = {max(row['noise'][label] for row in rows) * 1e9:.2f}")
    quiescent = max(vdd * (row["supply"] - row["load"]) for row in rows)
    drop = max((vdd - row["vr"]) * row["load"] for row in rows)
    print(f"power_uw = {quiescent * 1e6:.1f}")
    print(f"drop_power_mw = {drop * 1e3:.3f}")
    print(f"cpu_s = {osc.cpu_seconds():.1f}")


if __name__ == "__main__":
    sys.exit(main())
