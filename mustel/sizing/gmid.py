"""gm/ID tables of one-fin nmos_lvt and pmos_lvt devices at |Vds| = vdd/2."""

import argparse
import sys
import time

import numpy as np

from mustel import spice
from mustel.sizing import (BUILD, CORNERS, DOCUMENT, WORK, check_end, markdown_table, number, paragraph,
                           publish, write_csv)

DEVICES = [("nmos_lvt", 20), ("nmos_lvt", 40), ("pmos_lvt", 20), ("pmos_lvt", 40)]
STEP = 2.5e-3
OFFSET = 5e-3                     # drain offset of the twin devices that give gds
TARGETS = [5, 10, 15, 20]         # gm/ID rows of the table, 1/V
FLOOR = 1e-9                      # least current of the gm/ID branch, A


# DECK

def _name(device, length):
    return f"{device[0]}{length}"


def deck(corner):
    """One gate sweep for every device, each with two twins at a drain offset of -OFFSET and +OFFSET."""
    supply = spice.vdd(corner)
    lines = [f"gm/ID sweep, {corner}", spice.header(corner).rstrip(), f"Vdd vdd 0 {supply}",
             "Vsweep x 0 0", "Egp gp vdd 0 x 1"]
    saves, writes = [], ["v(x)"]
    for device, length in DEVICES:
        name = _name(device, length)
        for twin, shift in (("", 0.0), ("lo", -OFFSET), ("hi", OFFSET)):
            drain = f"d{name}{twin}"
            if device.startswith("n"):
                lines.append(f"V{drain} {drain} 0 {supply / 2 + shift:.6g}")
                lines.append(f"N{name}{twin} {drain} x 0 0 {device} l={length}n nfin=1")
            else:
                lines.append(f"V{drain} {drain} 0 {supply / 2 - shift:.6g}")
                lines.append(f"N{name}{twin} {drain} gp vdd vdd {device} l={length}n nfin=1")
            writes.append(f"i(v{drain})")
        saves += [f"@n{name}[gm]", f"@n{name}[gds]", f"@n{name}[cgg]"]
    writes += saves
    lines += [".control", "set filetype=binary", "save " + " ".join(writes),
              f"dc Vsweep 0 {supply} {STEP}", "write gmid_" + corner + ".raw " + " ".join(writes),
              "echo mustel: run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ARITHMETIC

def characteristics(vgs, current, current_low, current_high, offset):
    """gm, gds, gm/ID and intrinsic gain from the currents of a gate sweep and its two drain twins."""
    vgs, current = np.asarray(vgs, float), np.abs(np.asarray(current, float))
    gm = np.gradient(current, vgs)
    gds = (np.abs(np.asarray(current_high, float)) - np.abs(np.asarray(current_low, float))) / (2 * offset)
    with np.errstate(divide="ignore", invalid="ignore"):
        return {"vgs": vgs, "id": current, "gm": gm, "gds": gds, "gmid": gm / current, "gain": gm / gds}


def at_gmid(table, targets, columns):
    """Columns of a sweep interpolated at the given gm/ID, on the branch above the gm/ID peak."""
    # Start the branch above FLOOR, because gate leakage and GIDL distort gm/ID at the picoamps of ff.
    peak = int(np.argmax(np.where(table["id"] >= FLOOR, table["gmid"], -np.inf)))
    gmid = np.minimum.accumulate(table["gmid"][peak:])
    rows = []
    for target in targets:
        row = {"gmid": target}
        inside = gmid[-1] <= target <= gmid[0]
        for column in columns:
            values = table[column][peak:]
            row[column] = float(np.interp(target, gmid[::-1], values[::-1])) if inside else float("nan")
        rows.append(row)
    return rows


# SWEEP

def sweep(corner):
    spice.run(deck(corner), WORK, f"gmid_{corner}")
    raw = spice.read_raw(WORK / f"gmid_{corner}.raw")
    vgs = raw["v(x)"]
    check_end(vgs, spice.vdd(corner), STEP / 2, f"gmid_{corner}")
    tables = {}
    for device, length in DEVICES:
        name = _name(device, length)
        currents = [raw[f"i(vd{name}{twin})"] for twin in ("", "lo", "hi")]
        table = characteristics(vgs, *currents, OFFSET)
        table["cgg"] = raw[f"@n{name}[cgg]"]
        table["gm_model"] = raw[f"@n{name}[gm]"]
        table["gds_model"] = raw[f"@n{name}[gds]"]
        table["ft"] = table["gm"] / (2 * np.pi * table["cgg"])
        tables[(device, length)] = table
    return tables


def sweep_rows(corner, tables):
    rows = []
    for (device, length), table in tables.items():
        for index in range(len(table["vgs"])):
            rows.append({"corner": corner, "device": device, "l_nm": length,
                         "vgs_v": f"{table['vgs'][index]:.4f}",
                         "id_ua": f"{table['id'][index] * 1e6:.6g}",
                         "gm_us": f"{table['gm'][index] * 1e6:.6g}",
                         "gds_us": f"{table['gds'][index] * 1e6:.6g}",
                         "gmid": f"{table['gmid'][index]:.5g}",
                         "gain": f"{table['gain'][index]:.5g}",
                         "cgg_af": f"{table['cgg'][index] * 1e18:.5g}",
                         "ft_ghz": f"{table['ft'][index] * 1e-9:.5g}",
                         "gm_model_us": f"{table['gm_model'][index] * 1e6:.6g}",
                         "gds_model_us": f"{table['gds_model'][index] * 1e6:.6g}"})
    return rows


# REPORT

def section(results):
    tables = [table for corner in results.values() for table in corner.values()]
    strong = [table["id"] > 1e-6 for table in tables]
    errors = {key: max(np.max(np.abs(table[key][above] / table[f"{key}_model"][above] - 1))
                       for table, above in zip(tables, strong)) for key in ("gm", "gds")}
    text = ["## gm/ID", "",
            paragraph("Every device is one fin with its drain at |VDS| = vdd/2 of its corner, and its gate",
                      f"is swept from 0 to vdd in {STEP * 1e3:g} mV steps. We take gm as the central",
                      "difference of the DC drain current, and gds from two more copies with the drain moved",
                      f"by ±{OFFSET * 1e3:g} mV. The OSDI BSIM-CMG gives its operating point as",
                      "`@instance[gm]`, `@instance[gds]` and `@instance[cgg]`, which can be saved in a DC",
                      "sweep. Its gm and gds agree with the finite differences to within",
                      f"{errors['gm'] * 100:.1f} % and {errors['gds'] * 100:.1f} % above 1 uA. We take Cgg",
                      "from it, and fT = gm / (2π Cgg)."),
            "Rows are interpolated on the branch above the gm/ID peak. For pmos_lvt, VGS and ID are "
            "magnitudes."]
    rows_by_device = {}
    missing = False
    for device, length in DEVICES:
        for target in TARGETS:
            row = [f"{length}n", target]
            for corner in results:
                point = at_gmid(results[corner][(device, length)], [target], ["vgs", "id", "gain", "ft"])[0]
                missing = missing or point["id"] != point["id"]
                if corner == "tt":
                    row.append(number(point["vgs"] * 1e3))
                row += [number(point["id"] * 1e6), number(point["gain"], 2)]
                if corner == "tt":
                    row.append(number(point["ft"] * 1e-9))
            rows_by_device.setdefault(device, []).append(row)
    if missing:
        text[-1] += " A dash marks a gm/ID that the device does not reach at that corner."
    text[-1] = paragraph(text[-1])

    header = ["L", "gm/ID (1/V)", "tt VGS (mV)", "tt ID/fin (uA)", "tt gm/gds", "tt fT (GHz)"]
    for corner in results:
        if corner != "tt":
            header += [f"{corner} ID/fin (uA)", f"{corner} gm/gds"]
    for device, rows in rows_by_device.items():
        text += [f"### {device}", "", markdown_table(header, rows)]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", default=str(DOCUMENT),
                        help="Markdown note whose gm/ID section is rewritten, or - to print it")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    results, rows, table_rows = {}, [], []
    for corner in CORNERS:
        results[corner] = sweep(corner)
        rows += sweep_rows(corner, results[corner])
        for (device, length), table in results[corner].items():
            for point in at_gmid(table, TARGETS, ["vgs", "id", "gain", "cgg", "ft"]):
                table_rows.append({"corner": corner, "device": device, "l_nm": length,
                                   "gmid": point["gmid"], "vgs_v": f"{point['vgs']:.4f}",
                                   "id_ua": f"{point['id'] * 1e6:.5g}", "gain": f"{point['gain']:.4g}",
                                   "cgg_af": f"{point['cgg'] * 1e18:.4g}",
                                   "ft_ghz": f"{point['ft'] * 1e-9:.4g}"})
    write_csv(BUILD / "gmid_sweep.csv", rows)
    write_csv(BUILD / "gmid_table.csv", table_rows)

    text = section(results)
    publish(arguments.doc, "gmid", text)
    print(f"gm/ID: {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
