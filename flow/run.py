#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "control_logic"
CORNERS = ("slow", "fast")
CORES = 2                                   # signoff runs other benches beside the flow
PLOT_WIDTH = 600                            # pixels
PHYSICAL_ONLY = ("fill_cell", "tap_cell", "endcap_cell")


class FlowError(Exception):
    pass


# REPORT PARSERS

def route_drc(report: str, log: str) -> int:
    """Violations left by detailed routing, from its log, checked against its DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("route log: no violation count from detailed routing")
    if not re.search(r"^Elapsed time: ", log, re.MULTILINE):
        raise FlowError("route log: the stage did not finish")
    logged = int(counts[-1])

    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if report.strip() and not entries:
        raise FlowError("route DRC report: text without a violation entry")
    if entries != logged:
        raise FlowError(f"route DRC report lists {entries} violations, the log {logged}")
    return logged


def final_figures(text: str, corners=CORNERS) -> dict:
    """Worst slacks in ns at each corner and the antenna count, from the final figures report."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != ["end"]:
        raise FlowError("final figures: no end line, the report is cut short")

    unit = None
    antenna = None
    slack = {"setup": {}, "hold": {}}
    for words in lines[:-1]:
        try:
            if words[0] == "time_unit" and len(words) == 2:
                unit = float(words[1])
            elif words[0] == "antenna_nets" and len(words) == 2:
                antenna = int(words[1])
            elif words[0] in slack and len(words) == 3:
                if words[1] in slack[words[0]]:
                    raise FlowError(f"final figures: {words[0]} at {words[1]} given twice")
                slack[words[0]][words[1]] = float(words[2])
            else:
                raise FlowError(f"final figures: unknown line '{' '.join(words)}'")
        except ValueError:
            raise FlowError(f"final figures: no number in '{' '.join(words)}'") from None

    if unit is None or not 1e-13 < unit < 1e-8:
        raise FlowError("final figures: no time unit")
    if antenna is None or antenna < 0:
        raise FlowError("final figures: no antenna count")

    figures = {"antenna_nets": antenna}
    for check, values in slack.items():
        if set(values) != set(corners):
            raise FlowError(f"final figures: {check} slack at {sorted(values)}, not at {list(corners)}")
        for corner, value in values.items():
            # OpenSTA gives about 1e30 where no path is constrained
            if not math.isfinite(value) or abs(value) * unit > 1e-6:
                raise FlowError(f"final figures: no constrained {check} path at {corner}")
            figures[f"{check}_slack_{corner}_ns"] = value * unit / 1e-9
        figures[f"{check}_slack_ns"] = min(figures[f"{check}_slack_{corner}_ns"] for corner in corners)
    return figures


def design_size(text: str) -> dict:
    """Cells without fill and tap cells, and core area, from the final metrics."""
    prefix = "finish__design__instance__count__class:"
    try:
        metrics = json.loads(text)
        total = int(metrics["finish__design__instance__count__stdcell"])
        area = float(metrics["finish__design__core__area"])
        classes = {key[len(prefix):]: int(value) for key, value in metrics.items() if key.startswith(prefix)}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise FlowError(f"final metrics: unreadable ({error!r})") from None

    # The flow's instance count leaves the fill cells out, but its classes list them.
    if total not in (sum(classes.values()), sum(classes.values()) - classes.get("fill_cell", 0)):
        raise FlowError("final metrics: the cell classes do not add up to the instance count")
    cells = sum(count for name, count in classes.items() if name not in PHYSICAL_ONLY)
    if cells <= 0 or not area > 0:
        raise FlowError("final metrics: no cells or no core area")
    return {"cells": cells, "core_area_um2": area}


# FLOW

def read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run_flow(work: Path, flow_home: str) -> None:
    # The flow's make skips any stage whose result exists, so a reused folder starts empty.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}"]
    try:
        with open(work / "flow.log", "w") as log:
            status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise FlowError(f"make did not start ({error})") from None
    if status:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow stopped with status {status}, log in {work / 'flow.log'}")


def figures(work: Path) -> dict:
    logs = work / "logs" / "asap7" / DESIGN / "base"
    reports = work / "reports" / "asap7" / DESIGN / "base"

    drc = route_drc(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    final = final_figures(read(reports / "mustel_figures.rpt"))
    size = design_size(read(logs / "6_report.json"))
    return {"route_violations": drc + final["antenna_nets"], "drc": drc, **final, **size}


def plot(work: Path, path: Path) -> None:
    from PIL import Image

    odb = work / "results" / "asap7" / DESIGN / "base" / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"missing {odb}")
    drawn = work / "layout.png"
    drawn.unlink(missing_ok=True)
    script = work / "plot.tcl"
    script.write_text(f"read_db {odb}\ngui::show \"save_image -width {PLOT_WIDTH} {drawn}\" false\n")
    environment = dict(os.environ, QT_QPA_PLATFORM="offscreen")
    try:
        status = subprocess.run(["openroad", "-no_splash", "-exit", str(script)], cwd=work,
                                stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
                                env=environment).returncode
    except OSError as error:
        raise FlowError(f"openroad did not start ({error})") from None
    if status or not drawn.is_file():
        raise FlowError(f"the layout was not drawn (openroad status {status})")

    # A palette of 64 colours keeps the routed layout near 100 kB
    path.parent.mkdir(parents=True, exist_ok=True)
    Image.open(drawn).convert("RGB").quantize(64).save(path, optimize=True)
    if path.stat().st_size > 200_000:
        raise FlowError(f"{path} is {path.stat().st_size} bytes, over 200 kB")


def main() -> int:
    parser = argparse.ArgumentParser(description="stock ASAP7 OpenROAD flow of the control logic")
    parser.add_argument("--plot", type=Path, help="draw the routed layout to this PNG")
    parser.add_argument("--reuse", action="store_true", help="read the figures of the last run")
    arguments = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir).resolve() if signoff_dir else ROOT / "build" / "work" / "flow" / "run"

    try:
        if not arguments.reuse:
            if not flow_home or not Path(flow_home, "Makefile").is_file():
                raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
            run_flow(work, flow_home)
        results = figures(work)
        if arguments.plot:
            plot(work, arguments.plot)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # A reused run's flow time is not known here, so cpu_s is left out.
    names = ["route_violations", "setup_slack_ns", "hold_slack_ns"]
    names += [f"{check}_slack_{corner}_ns" for check in ("setup", "hold") for corner in CORNERS]
    names += ["cells", "core_area_um2"]
    if not arguments.reuse:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        results["cpu_s"] = usage.ru_utime + usage.ru_stime
        names.append("cpu_s")
    for name in names:
        value = results[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
