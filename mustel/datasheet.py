"""Writes doc/datasheet.md from a sign-off run's report.

    python3 -m mustel.datasheet REPORT_FOLDER "RUN"

REPORT_FOLDER is build/signoff/mustel of a whole `signoff run signoff/mustel.toml` (report.json,
spec/values.csv, spec/table.md and each bench's spec/BENCH/CORNER/command.log), and RUN names that run in the text, for
example "fresh-clone .ci/run of commit abc1234".
"""

import csv
import json
import sys
from pathlib import Path

from mustel import crossings, spice
from mustel.benches.ring import REFERENCE_PERIOD

CORNERS = ("tt", "ss", "ff")
OUTPUT = spice.ROOT / "doc" / "datasheet.md"
PLOTS = [("tuning.png", "Tuning curves of all 32 bands at tt, ss and ff (osc bench)"),
         ("lock_tt.png", "Settling run at tt against the behavioural loop and the model (loop bench)"),
         ("phase_noise_ss.png", "Phase noise by source at ss, estimate (jitter bench)"),
         ("ring_isf.png", "Impulse sensitivity of the ring's phase nodes (make ring-noise)"),
         ("logic_layout.png", "The control logic after routing (flow bench)")]
SOURCE = {"osc": "schematic", "ring": "schematic", "start": "schematic", "quad": "schematic",
          "pfdcp": "schematic", "divider": "schematic", "edge": "schematic", "loop": "schematic",
          "model": "model", "jitter": "model", "logic": "RTL in the behavioural loop", "flow": "routed layout of the logic"}


class DatasheetError(ValueError):
    pass


# INPUTS

def rows():
    """Every [[spec]] of the locked limits and the project's configuration, in file order."""
    found = crossings.specs()
    if not found:
        raise DatasheetError("no [[spec]] rows in the configuration")
    return found


def read_values(folder):
    """{(row, corner): (value, unit)} from spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            table = list(csv.DictReader(stream))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    values = {}
    for line in table:
        try:
            values[(line["row"], line["where"])] = (float(line["value"]), line["unit"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: garbled line {line}") from None
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_verdict(folder):
    """The run's verdict from report.json."""
    path = Path(folder) / "report.json"
    try:
        return json.loads(path.read_text())["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_status(folder, specs):
    """Each row's status as sign-off's spec/table.md gives it, row for row in the configuration's order."""
    path = Path(folder) / "spec" / "table.md"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    table = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines[2:] if line.startswith("|")]
    if len(table) != len(specs) or any(len(cells) != 8 for cells in table):
        raise DatasheetError(f"{path}: {len(table)} rows for {len(specs)} in the configuration")
    for cells, row in zip(table, specs):
        if cells[0] != row["about"]:
            raise DatasheetError(f"{path}: '{cells[0]}' where '{row['about']}' was expected")
    return [cells[7] for cells in table]


def read_figures(folder, bench, corner):
    """{name: value} of the `name = number` lines that a bench printed at a corner."""
    path = Path(folder) / "spec" / bench / corner / "command.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    figures = crossings.figures(text)
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures


# TABLES

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = ", ".join(parts) or "printed"
    return text + (" (stretch)" if row.get("stretch") else "")


def number(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def row_table(specs, values, status):
    lines = ["| Row | Limit | Unit | tt | ss | ff | Source | Status |", "|---|---|---|---|---|---|---|---|"]
    for row, state in zip(specs, status):
        bench = row["figure"].split(".")[0]
        cells = [number(values.get((row["name"], corner), (None, ""))[0]) for corner in CORNERS]
        source = f"{bench} bench, {SOURCE.get(bench, 'schematic')}"
        lines.append(f"| {row['about']} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) +
                     f" | {source} | {state} |")
    return "\n".join(lines)


def jitter_table(folder):
    lines = ["| Source (ps rms, 100 kHz to 100 MHz) | tt | ss | ff |", "|---|---|---|---|"]
    figures = {corner: read_figures(folder, "jitter", corner) for corner in CORNERS}
    for name, label in (("ring", "ring devices (ISF and .noise)"), ("pump", "pump and filter"),
                        ("reference", "reference input profile"), ("regulator", "ring supply (reg at vr)"),
                        ("followers", "tuning followers"), (None, "total")):
        key = f"jitter_{name}_ps" if name else "jitter_ps"
        try:
            lines.append(f"| {label} | " + " | ".join(f"{figures[corner][key]:.3f}" for corner in CORNERS) + " |")
        except KeyError:
            raise DatasheetError(f"the jitter bench printed no {key}") from None
    for key, label in (("power_mw", "power of the blocks at 4.0 GHz (mW)"), ("fom_db", "figure of merit (dB)")):
        lines.append(f"| {label} | " + " | ".join(f"{figures[corner][key]:.2f}" for corner in CORNERS) + " |")
    return "\n".join(lines)


SUPPLY_FIGURES = [
    ("ring", "vr_nominal_centre_v", "vr at the preset, slow path at its centre (V)", 4),
    ("ring", "drift_reach_pct", "drift: least reach at -40 C and 125 C, slow path at its ends (%)", 2),
    ("ring", "drift_reach_centre_pct", "drift: the same with the slow path held at its centre (%)", 2),
    ("ring", "supply_reach_pct", "supply: least reach at vdd -5 % and +5 %, slow path at its ends (%)", 2),
    ("ring", "supply_reach_centre_pct", "supply: the same with the slow path held at its centre (%)", 2),
    ("reg", "phase_margin_deg", "reg loop: least phase margin (deg)", 1),
    ("reg", "unity_min_mhz", "reg loop: least crossover (MHz)", 1),
    ("reg", "dc_gain_db", "reg loop gain, worst case (dB)", 2),
    ("reg", "pushing_ghz_per_v", "frequency pushing, largest of DC and 10 MHz (GHz/V)", 3),
    ("reg", "noise_1mhz_nv", "vr noise at 1 MHz (nV/rtHz)", 1),
    ("reg", "noise_10mhz_nv", "vr noise at 10 MHz (nV/rtHz)", 1),
    ("reg", "noise_100mhz_nv", "vr noise at 100 MHz (nV/rtHz)", 1),
    ("reg", "power_uw", "reg quiescent power (uW)", 0),
]


def supply_table(folder):
    """The ring supply's and the drift's figures at each corner, from the ring and reg benches."""
    lines = ["| Figure | tt | ss | ff | Bench |", "|---|---|---|---|---|"]
    figures = {(bench, corner): read_figures(folder, bench, corner)
               for bench in ("ring", "reg") for corner in CORNERS}
    for bench, key, label, digits in SUPPLY_FIGURES:
        try:
            cells = [f"{figures[bench, corner][key]:.{digits}f}" for corner in CORNERS]
        except KeyError:
            raise DatasheetError(f"the {bench} bench printed no {key}") from None
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {bench} |")
    return "\n".join(lines)


# TEXT

INTRO = """\
Mustel is a 3.0 to 4.0 GHz integer-N charge-pump PLL, delivered as hard IP for ASAP7 low-threshold FinFETs at
0.7 V. It multiplies a 250 MHz reference by 12, 14 or 16 and drives four quadrature clocks into a quarter-rate
serializer. The loop is differential from the pump through the filter to a four-stage pseudo-differential
ring oscillator. A 5-bit capacitor bank sets the band, and the control lines tune the ring through two source
followers and AC-coupled varactor slices, so that Kvco holds within 1.2 : 1 across each band's reach. A
digital controller starts the ring, calibrates the band, hands over to the loop, reports lock and steps the
band when temperature drift takes the control near a window edge.

The design is pre-layout on the kit's predictive models. No analog block is drawn, so every wire load of the
oscillator is doubled as the layout estimate, and every schematic figure below includes it. Random jitter is an
estimate from simulated sensitivities and device noise, since ngspice has no periodic noise analysis.
"""

PORTS = """\
| Port | Direction | Description |
|---|---|---|
| ref_in | input | 250 MHz reference clock |
| clk0, clk90, clk180, clk270 | output | quadrature clocks at N x 250 MHz, 4 fF serializer load each |
| fb | output | divided clock to the controller's counter |
| en, osc_en, osc_start, cp_en, preset, presetb | input | enables and start-up controls from the controller |
| band0 to band4 | input | band code, a bit of 1 lowers the frequency |
| track_en | input | slow supply tracking: z_p - z_n integrates into the ring supply while high, held while low |
| track_high, track_low | output | the slow path's end flags, at the top and the bottom of its range |
| sel0, sel1 | input | divide ratio of div678 (N = 12, 14 or 16 after div2) |
| near_high, near_low | output | edge comparator flags on the filter's integral |
| vc_p, vc_n | analog | control lines, for test only |
| vdd, vss | supply | 0.70 V, +-5 % |

The controller (control_logic) takes ref_in, rst_n, fb, the two edge flags, the slow path's end flags and an 8-bit register bus
(bus_write, bus_addr[2:0], bus_wdata[7:0], bus_rdata[7:0]), and drives every control input above.

| Register | Address | Fields |
|---|---|---|
| CONTROL | 0 | enable (0), restart (1, self-clearing), recalibrate on loss of lock (2), band tracking enable (3), clear lost_lock (4), hold the slow path, track_en low (5, test) |
| DIVIDE | 1 | div_sel[1:0]: 0 for N = 12, 1 for 14, 2 for 16 (reset); a new ratio starts a calibration |
| BAND | 2 | override_code[4:0], override (7) |
| LOCK | 3 | lock_bound[3:0], loss_bound[7:4] |
| STATUS | 4 | locked, cal_done, cal_fail, lost_lock, track_fail, track_high, track_low, track_en (bits 0 to 7) |
| CODE | 5 | band[4:0], retries[6:5] |
| STEPS | 6 | band steps taken by tracking |
"""

CONDITIONS = """\
| Condition | Value |
|---|---|
| Supply | 0.70 V, 0.665 to 0.735 V |
| Temperature | -40 to 125 C |
| Reference | 250 MHz, phase noise -140 dBc/Hz at 100 kHz falling to -160 dBc/Hz above 1 MHz |
| Output | 3.0 to 4.0 GHz at N = 12, 14, 16 |
| Corners signed off | tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives +15 %), ff (0.735 V, -40 C, passives -15 %) |
"""

MODES = """\
| Mode | Set by | Behaviour |
|---|---|---|
| Calibrated (after reset) | CONTROL enable = 1, BAND override = 0 | start-up, band search, lock, then continuous tracking by the slow path, with a band step only at the end of its range |
| Fixed band | BAND override = 1 with override_code | the search is skipped and the loop locks in the register's band, with no band tracking |
| Slow path held (test) | CONTROL bit 5 = 1 | track_en stays low and band tracking steps on the edge flags alone |
| Tracking off | CONTROL band tracking enable = 0 | no band steps, so drift beyond the reach of the band and the slow path loses lock |
| Rate change | DIVIDE write of a new ratio | a calibration for the new ratio, the slow path re-centred, then lock |
| Recalibration on loss of lock | CONTROL recalibrate = 1 | a loss of lock starts a new calibration from the oscillator's restart |
| Restart | CONTROL restart | a new calibration from the oscillator's restart, taken while locked or failed |
| Off | CONTROL enable = 0 | bias, oscillator and pump off |
"""

SEQUENCE = """\
After reset the controller enables the bias, and {bias_wait} reference cycles ({bias_wait_us:.3g} us) later
the oscillator with osc_start high. The ring runs from vr, the output of its supply regulator reg, whose
coefficient of about 0.23 mV/C cancels most of the ring's own drift over temperature. reg's reference, bias
and centre filters are bypassed while reg is disabled or osc_start is high, so from empty capacitors at
power-up they charge during the bias wait: within 0.1 mV of their settled levels {settle} us after the bias
enable at tt, ss and ff (start bench, schematic). osc_start also bypasses the ring's follower bias filter,
which settles within the start-up wait of 56 reference cycles. The band search then counts feedback edges
over 256 reference cycles for each bit, from the most significant down, and keeps the band whose count lies nearest the target. A count with no edges
cycles osc_en low for eight reference cycles and retries, up to three times, which clears the ring's stopped
state. With the band chosen, the filter is preset to its centre, the pump is enabled and the loop locks. A
cold start hands over to the loop {handover:.3g} us after the bias enable and reads lock {lock:.3g} us later
(logic bench, tt, RTL in the behavioural loop). The lock detector compares counts against
lock_bound and loss_bound. A reference that no band reaches ends in cal_fail.

Once lock is declared the controller raises track_en, and reg's slow path integrates z_p - z_n into the ring
supply, so the control returns toward the window's centre as temperature and supply move the ring. Every
calibration re-centres the slow path while preset is high. An edge flag held for four reference cycles
without the slow path's end flag in the same direction is taken as a slip: track_en falls at once and lock
detection restarts, so the slow path never integrates a railed control. A band step, one code toward the
centre, is not hitless and comes only at an end of the slow path's range: it is taken when an edge flag and
the matching end flag (track_high or track_low) are both held for 64 reference cycles, or on an edge flag
alone with the hold bit (CONTROL bit 5) set, and STEPS counts it.
"""


def sequence_text(folder):
    start = {corner: read_figures(folder, "start", corner) for corner in ("tt", "ss", "ff")}
    logic = read_figures(folder, "logic", "tt")
    try:
        return SEQUENCE.format(
            bias_wait=number(start["tt"]["bias_wait_cycles"]),
            bias_wait_us=start["tt"]["bias_wait_cycles"] * REFERENCE_PERIOD * 1e6,
            settle=", ".join(f"{start[corner]['charge_settle_us']:.2f}" for corner in start),
            handover=logic["cold_n16_handover_us"], lock=logic["cold_n16_lock_us"])
    except KeyError as missing:
        raise DatasheetError(f"a bench printed no {missing}") from None


def tracking_text(folder):
    figures = read_figures(folder, "logic", "tt")
    try:
        return (f"In the logic bench's temperature ramp from -40 to 125 C and back (behavioural loop fitted to the "
                f"ring bench's drift of the ring on reg at tt, schematic with doubled oscillator wire loads), after a "
                f"reference step held 1 us and released, the loop took {number(figures['ramp_band_steps'])} band "
                f"steps and ended locked ({number(figures['ramp_locked'])}). With the slow path held the same ramp "
                f"took {number(figures['drift_steps'])}, because reg's coefficient alone keeps the control inside "
                f"the thresholds at tt. Driven to the end of its range by a slow reference ramp, the slow path let "
                f"the band step once, by {figures['range_end_step_pct']:.3g} % of f, with a phase transient of "
                f"{figures['range_end_step_error_ps']:.3g} ps at the feedback edge and a relock within "
                f"{figures['relock_max_us']:.3g} us.")
    except KeyError as missing:
        raise DatasheetError(f"the logic bench printed no {missing}") from None


def write(folder, run, output=OUTPUT, root=spice.ROOT):
    folder = Path(folder)
    verdict = read_verdict(folder)
    values = read_values(folder)
    specs = rows()
    status = read_status(folder, specs)
    plots = "\n".join(f"![{caption}](plots/{name})\n\n{caption}.\n" for name, caption in PLOTS
                      if (root / "doc" / "plots" / name).exists())
    text = "\n".join([
        "# Mustel datasheet", "",
        f"Generated by mustel/datasheet.py from the report of `signoff run signoff/mustel.toml` ({run}), "
        f"whose verdict was SIGNOFF {verdict}. Every figure comes from that run. Edit the generator, not this "
        "file.", "",
        INTRO, "## Ports", "", PORTS, "## Operating conditions", "", CONDITIONS, "## Modes", "", MODES,
        "## Calibration and tracking", "", sequence_text(folder), tracking_text(folder), "",
        "## Figures at each corner", "",
        "Schematic figures are from the transistor schematic with doubled oscillator wire loads. Model figures "
        "are from the phase-domain model with every parameter from block simulations of that schematic at the "
        "same corner. The status is sign-off's, and a row that it gives as missed is on the project's open list with its "
        "reason.", "",
        row_table(specs, values, status), "",
        "## Ring supply and drift", "",
        "reg's own figures (reg bench: the worst of the ring's lightest and heaviest load, each with the slow path "
        "at both ends of its range) and the drift of the band that gives 4.0 GHz at the corner's temperature (ring "
        "bench), schematic.", "",
        supply_table(folder), "",
        "## Jitter by source", "",
        "An estimate from the ring's impulse sensitivity function and device noise, the pump's and filter's "
        ".noise at the lock bias, vr's .noise with reg on the ring's load line, the followers' .noise, and the reference profile, each "
        "through the model's loop transfer at the noisiest N = 16 lock point (jitter bench).", "",
        jitter_table(folder), "",
        "## Plots", "", plots])
    output.write_text(text.rstrip() + "\n")
    return output


def main(arguments):
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(write(arguments[0], arguments[1]))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
