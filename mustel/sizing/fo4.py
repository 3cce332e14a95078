"""FO4 delay of the minimum inverters and the kit INVx1, switch on-resistance and gate capacitance per fin."""

import argparse
import sys
import time

import numpy as np

from mustel import spice
from mustel.measure import crossings
from mustel.sizing import (BUILD, CORNERS, DOCUMENT, WORK, check_end, markdown_table, number, paragraph,
                           publish, write_csv)

INVERTERS = {"inv20": "nfin=2, l=20n", "inv40": "nfin=2, l=40n", "INVx1_ASAP7_75t_L": "INVx1_ASAP7_75t_L"}
PERIOD = 240e-12
STEP = 0.2e-12
SWITCH_SPAN = 10e-3               # drain sweep either side of the source
RAMP = (10e-12, 30e-12)           # gate ramp of the charge measurement
CAPACITORS = [("nmos_lvt", 20), ("pmos_lvt", 20), ("nmos_lvt", 40), ("pmos_lvt", 40)]


# FO4 DECK

def _inverter(name, length):
    return "\n".join([f".subckt {name} vss vdd a y",
                      f"Nn y a vss vss nmos_lvt l={length}n nfin=2",
                      f"Np y a vdd vdd pmos_lvt l={length}n nfin=2", ".ends"])


def _chain(cell, tag):
    """A shaping stage, an FO4 stage into the inverter under test, its four loads and their sixteen."""
    lines = [f"X{tag}a 0 vdd in {tag}a {cell}"]
    lines += [f"X{tag}b{k} 0 vdd {tag}a {tag}b{k} {cell}" for k in range(4)]
    lines += [f"X{tag}c{k} 0 vdd {tag}b0 {tag}c{k} {cell}" for k in range(4)]
    for k in range(4):
        lines.append(f"X{tag}d{k} 0 vdd {tag}c0 {tag}d{k} {cell}")
        lines += [f"X{tag}e{k}{j} 0 vdd {tag}d{k} {tag}e{k}{j} {cell}" for j in range(4)]
    return lines


def _levels(tag, supply):
    """The level of every stage of a chain while the input is low."""
    found = {f"{tag}a": supply}
    for k in range(4):
        found.update({f"{tag}b{k}": 0.0, f"{tag}c{k}": supply, f"{tag}d{k}": 0.0})
        found.update({f"{tag}e{k}{j}": supply for j in range(4)})
    return found


def fo4_deck(corner):
    supply = spice.vdd(corner)
    lines = [f"FO4 delay, {corner}", spice.header(corner).rstrip(), f".include {spice.KIT_CELLS}",
             _inverter("inv20", 20), _inverter("inv40", 40), f"Vdd vdd 0 {supply}",
             f"Vin in 0 PULSE(0 {supply} 20p 10p 10p {PERIOD / 2 - 10e-12:.4g} {PERIOD:.4g})"]
    writes, levels = [], {}
    for tag, cell in enumerate(INVERTERS):
        lines += _chain(cell, f"s{tag}")
        levels.update(_levels(f"s{tag}", supply))
        writes += [f"v(s{tag}b0)", f"v(s{tag}c0)"]

    # From every node at 0 V the operating point needs gmin stepping at tt and ss and fails at ff, where the
    # kit model returns NaN. The stage levels with the input low let it converge directly at every corner.
    lines.append(".nodeset " + " ".join(f"v({node})={level:g}" for node, level in levels.items()))
    lines += [".options method=trap", ".control", "set filetype=binary",
              f"tran {STEP:.4g} {2 * PERIOD:.4g} 0 {STEP:.4g}",
              f"write fo4_{corner}.raw " + " ".join(writes), "echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# SWITCH AND GATE DECK

def device_deck(corner):
    """Switches at the rail and at mid-rail, swept across zero drain voltage, then the gate ramps."""
    supply = spice.vdd(corner)
    on, off = supply, 0.0
    lines = [f"Switch and gate capacitance, {corner}", spice.header(corner).rstrip(),
             f"Vdd vdd 0 {supply}", f"Vmid mid 0 {supply / 2}", "Vx x 0 0",
             "Exm xm mid x 0 1", "Exh xh vdd x 0 1",
             "Vanl x dnl 0", "Nnl dnl vdd 0 0 nmos_lvt l=20n nfin=1",
             "Vanm xm dnm 0", "Nnm dnm vdd mid 0 nmos_lvt l=20n nfin=1",
             "Vaph xh dph 0", "Nph dph 0 vdd vdd pmos_lvt l=20n nfin=1",
             "Vapm xm dpm 0", "Npm dpm 0 mid vdd pmos_lvt l=20n nfin=1"]
    start, stop = RAMP
    saves = []
    for device, length in CAPACITORS:
        name = f"{device[0]}{length}"
        first, last, rail = (off, on, "0") if device.startswith("n") else (on, off, "vdd")
        lines.append(f"Vg{name} g{name} 0 PWL(0 {first} {start:.4g} {first} {stop:.4g} {last} "
                     f"{2 * stop:.4g} {last})")
        lines.append(f"Nc{name} {rail} g{name} {rail} {rail} {device} l={length}n nfin=1")
        saves += [f"v(g{name})", f"i(vg{name})", f"@nc{name}[cgg]"]
    currents = ["v(x)", "i(vanl)", "i(vanm)", "i(vaph)", "i(vapm)"]
    lines += [".options method=trap", ".control", "set filetype=binary",
              f"dc Vx {-SWITCH_SPAN:.4g} {SWITCH_SPAN:.4g} 1m",
              f"write switch_{corner}.raw " + " ".join(currents),
              "save " + " ".join(saves),
              f"tran 0.05p {2 * stop:.4g} 0 0.05p", f"write gate_{corner}.raw " + " ".join(saves),
              "echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ARITHMETIC

def delays(time, node_in, node_out, level, after=0.0):
    """Fall and rise delay of an inverting stage, from an input edge to the next output edge."""
    result = {}
    for edge, other in (("fall", "rise"), ("rise", "fall")):
        inputs = crossings(time, node_in, level, other)
        outputs = crossings(time, node_out, level, edge)
        inputs = inputs[inputs >= after]
        if inputs.size == 0:
            raise spice.SimulationError(f"no {other} edge at the input after {after:.3g} s")
        later = outputs[outputs > inputs[0]]
        if later.size == 0:
            raise spice.SimulationError(f"no {edge} edge at the output after {inputs[0]:.3g} s")
        result[edge] = later[0] - inputs[0]
    result["average"] = (result["rise"] + result["fall"]) / 2
    return result


def resistance(voltage, current):
    """Small-signal resistance from a straight-line fit of current against voltage."""
    slope = np.polyfit(np.asarray(voltage, float), np.asarray(current, float), 1)[0]
    return 1 / slope


def gate_charge(time, current, start, stop):
    """Charge delivered through a source between two times, from its branch current."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= start) & (time <= stop)
    return abs(float(np.trapezoid(current[inside], time[inside])))


# RUNS

def fo4(corner):
    spice.run(fo4_deck(corner), WORK, f"fo4_{corner}")
    raw = spice.read_raw(WORK / f"fo4_{corner}.raw")
    check_end(raw["time"], 2 * PERIOD, STEP / 100, f"fo4_{corner}")
    level = spice.vdd(corner) / 2
    return {cell: delays(raw["time"], raw[f"v(s{tag}b0)"], raw[f"v(s{tag}c0)"], level, after=PERIOD)
            for tag, cell in enumerate(INVERTERS)}


def devices(corner):
    spice.run(device_deck(corner), WORK, f"devices_{corner}")
    supply = spice.vdd(corner)
    switch = spice.read_raw(WORK / f"switch_{corner}.raw")
    check_end(switch["v(x)"], SWITCH_SPAN, 1e-6, f"switch_{corner}")
    ammeters = {"nmos_rail": "vanl", "nmos_mid": "vanm", "pmos_rail": "vaph", "pmos_mid": "vapm"}
    result = {key: resistance(switch["v(x)"], switch[f"i({source})"]) for key, source in ammeters.items()}
    gate = spice.read_raw(WORK / f"gate_{corner}.raw")
    start, stop = RAMP
    check_end(gate["time"], 2 * stop, 1e-15, f"gate_{corner}")
    for device, length in CAPACITORS:
        name = f"{device[0]}{length}"
        charge = gate_charge(gate["time"], gate[f"i(vg{name})"], start / 2, stop + (stop - start) / 2)
        cgg = gate[f"@nc{name}[cgg]"]
        result[f"{name}_charge"] = charge / supply
        result[f"{name}_off"] = float(cgg[0])
        result[f"{name}_on"] = float(cgg[-1])
        voltage = np.abs(gate[f"v(g{name})"] - gate[f"v(g{name})"][0])
        result[f"{name}_model"] = float(np.trapezoid(cgg, voltage)) / supply
    return result


# REPORT

def _spread(switch):
    return max(abs(values[f"{device[0]}{length}_model"] / values[f"{device[0]}{length}_charge"] - 1)
               for values in switch.values() for device, length in CAPACITORS)


def section(delay, switch):
    kit = delay["tt"]["INVx1_ASAP7_75t_L"]["average"] / delay["tt"]["inv20"]["average"]
    text = ["## FO4 delay", "",
            paragraph("The minimum inverters are nmos_lvt and pmos_lvt of two fins each, and the kit",
                      "INVx1_ASAP7_75t_L (three fins, with its extracted parasitics) is shown beside",
                      "them. Each inverter drives four copies of itself, and each copy drives four more.",
                      "Its input comes from an FO4 stage behind a shaping inverter, so the input edge has",
                      "the FO4 slope. Delays are taken at vdd/2 on the second cycle of a",
                      f"{PERIOD * 1e12:g} ps pulse with a {STEP * 1e12:g} ps step, and a rise is the",
                      f"output rising. At tt the kit cell is {kit:.1f} times slower than the bare two-fin",
                      "inverter at l=20n.")]
    rows = []
    for cell, label in INVERTERS.items():
        for corner in delay:
            value = delay[corner][cell]
            rows.append([label, corner] + [number(value[key] * 1e12) for key in ("rise", "fall", "average")])
    text += [markdown_table(["Inverter", "Corner", "Rise (ps)", "Fall (ps)", "Average (ps)"], rows)]

    text += ["## Switch on-resistance", "",
             paragraph("The on-resistance is that of one fin at l=20n with the gate at the full rail, taken",
                       f"from a straight line through ±{SWITCH_SPAN * 1e3:g} mV of drain-source voltage.",
                       "The source sits at its own rail or at vdd/2, as in a transmission gate. A device",
                       "of n fins has 1/n of this resistance.")]
    keys = ("nmos_rail", "nmos_mid", "pmos_rail", "pmos_mid")
    rows = [[corner] + [number(switch[corner][key] * 1e-3) for key in keys] for corner in switch]
    text += [markdown_table(["Corner", "nmos_lvt, source 0 (kOhm)", "nmos_lvt, source vdd/2 (kOhm)",
                             "pmos_lvt, source vdd (kOhm)", "pmos_lvt, source vdd/2 (kOhm)"], rows)]

    text += ["## Gate capacitance", "",
             paragraph("One fin with source, drain and body tied to its rail has its gate ramped across",
                       f"the full swing in {(RAMP[1] - RAMP[0]) * 1e12:g} ps. The switching capacitance is",
                       "the charge drawn from the ramp divided by vdd. The off and on values are the",
                       "model's Cgg at the two ends of the swing, which bound a varactor's range. Cgg",
                       "integrated over the swing matches the ramp charge to within",
                       f"{_spread(switch) * 100:.2f} %.")]
    rows = []
    for device, length in CAPACITORS:
        name = f"{device[0]}{length}"
        row = [device, f"{length}n"] + [number(values[f"{name}_charge"] * 1e18) for values in switch.values()]
        row += [number(switch["tt"][f"{name}_{state}"] * 1e18) for state in ("off", "on")]
        rows.append(row)
    header = ["Device", "L"] + [f"{corner} switching (aF)" for corner in switch]
    header += ["tt off (aF)", "tt on (aF)"]
    text += [markdown_table(header, rows)]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", default=str(DOCUMENT),
                        help="Markdown note whose FO4 section is rewritten, or - to print it")
    arguments = parser.parse_args(argv)
    if not spice.KIT_CELLS.is_file():
        raise SystemExit(f"{spice.KIT_CELLS} is missing: run python3 -m mustel.kit")

    start = time.monotonic()
    delay, switch = {}, {}
    for corner in CORNERS:
        delay[corner] = fo4(corner)
        switch[corner] = devices(corner)

    rows = []
    for corner in delay:
        for cell in INVERTERS:
            values = {f"{key}_ps": f"{value * 1e12:.4g}" for key, value in delay[corner][cell].items()}
            rows.append({"corner": corner, "inverter": cell, **values})
    write_csv(BUILD / "fo4.csv", rows)
    write_csv(BUILD / "devices.csv",
              [{"corner": corner, **{key: f"{value:.5g}" for key, value in values.items()}}
               for corner, values in switch.items()])

    text = section(delay, switch)
    publish(arguments.doc, "fo4", text)
    print(f"FO4 and devices: {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
