"""Block benches at process, temperature, supply and passive crossings that the signed-off corners leave out."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mustel import spice

CONFIG = spice.ROOT / "signoff" / "mustel.toml"
OUTPUT = spice.ROOT / "build" / "work" / "crossings"

# The benches' per-corner tables (time steps, divider input, settling holds) follow the process corner,
# except where the ring runs nearer another corner's speed, as at ff_hot_low. Its top band reaches about
# 5.2 GHz there, above the 4.7 GHz that the ss table gives the divider bench's stand-in, so that case's
# divider figures do not cover the top band.
CASES = {
    "ss_cold": {"process": "ss", "temp": -40, "vdd": 0.665, "res_scale": 1.15, "cap_scale": 1.15},
    "ff_hot_low": {"process": "ff", "temp": 125, "vdd": 0.665, "res_scale": 0.85, "cap_scale": 0.85,
                   "tables": "ss"},
    "ss_fast_passives": {"process": "ss", "temp": 125, "vdd": 0.665, "res_scale": 0.85, "cap_scale": 0.85},
    "ff_slow_passives": {"process": "ff", "temp": -40, "vdd": 0.735, "res_scale": 1.15, "cap_scale": 1.15},
}
BENCHES = ["osc", "model", "pfdcp", "divider", "edge"]  # the ring bench, 15 to 25 CPU minutes a case, on request

# Each process corner with its own passives at the four ends of the supply and temperature range, for the
# start bench's cold start (make start-crossings). The signed-off corners are left out, and a crossing above
# keeps its name.
PASSIVES = {"tt": 1.0, "ss": 1.15, "ff": 0.85}
SIGNED_OFF = {("ss", 125, 0.665), ("ff", -40, 0.735)}
DEFAULT_CASES = list(CASES)


def supply_cases():
    """Names of the supply and temperature crossings, each added to CASES."""
    names = []
    for process, scale in PASSIVES.items():
        for temp, side in ((-40, "cold"), (125, "hot")):
            for vdd, level in ((0.665, "low"), (0.735, "high")):
                if (process, temp, vdd) in SIGNED_OFF:
                    continue
                case = {"process": process, "temp": temp, "vdd": vdd, "res_scale": scale, "cap_scale": scale}
                same = [name for name, known in CASES.items() if {key: known[key] for key in case} == case]
                name = same[0] if same else f"{process}_{side}_{level}"
                CASES.setdefault(name, case)
                names.append(name)
    return names


SUPPLY_CASES = supply_cases()

END = "# END OF RECORD"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class CrossingError(RuntimeError):
    pass


# CONFIGURATION

def commands(config=CONFIG):
    table = tomllib.loads(Path(config).read_text())
    return {bench["name"]: bench["command"] for bench in table["bench"]}


def specs(config=CONFIG):
    """Every [[spec]] row as the configuration gives it, the locked ones first."""
    return [row for source in (spice.LIMITS, Path(config))
            for row in tomllib.loads(source.read_text()).get("spec", [])]


def rows(config=CONFIG):
    """Every row with a figure and a limit, the locked ones first, as (name, figure, min, max, note)."""
    found = []
    for row in specs(config):
        if "min" not in row and "max" not in row:
            continue
        note = "stretch" if row.get("stretch") else ""
        if row.get("corners"):
            note = f"set at {', '.join(row['corners'])} only"
        found.append((row["name"], row["figure"], row.get("min"), row.get("max"), note))
    return found


# FIGURES

def figures(text):
    """`name = number` lines of a bench's standard output; a repeated name keeps its last value."""
    return {match[1]: float(match[2]) for match in FIGURE.finditer(text)}


def judge(value, low, high):
    if value is None:
        return "missing"
    if (low is not None and value < low) or (high is not None and value > high):
        return "fails"
    return "passes"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


# RUNS

def environment(case):
    conditions = CASES[case]
    env = {key: value for key, value in os.environ.items()
           if key not in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")}
    env["SIGNOFF_CORNER"] = conditions.get("tables", conditions["process"])
    for key, variable in spice.CROSSING.items():
        env[variable] = str(conditions[key])
    return env


def run_bench(case, bench, command, output=OUTPUT):
    """Run one bench at one case and write its status, figures and output to <case>_<bench>.txt."""
    folder = output / f"{case}_{bench}"
    env = dict(environment(case), SIGNOFF_DIR=str(folder))
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command.split(), cwd=spice.ROOT, env=env, capture_output=True, text=True)
    fields = {"case": case, "bench": bench, "command": command, "folder": folder, "tables": env["SIGNOFF_CORNER"]}
    return write_record(output / f"{case}_{bench}.txt", fields, result)


def write_record(path, fields, result):
    """Write a bench run's record (fields, exit, reason, figures and output) to path and read it back."""
    reason = ""
    if result.returncode != 0:
        tail = [line for line in result.stderr.splitlines() if line.strip()]
        reason = tail[-1] if tail else f"exit {result.returncode}"
    found = figures(result.stdout)
    lines = [f"{key}: {value}" for key, value in fields.items()]
    lines += [f"exit: {result.returncode}", f"reason: {reason}",
              "", "# FIGURES", *(f"{name} = {value:g}" for name, value in found.items()),
              "", "# STANDARD OUTPUT", result.stdout.rstrip(), "", "# STANDARD ERROR", result.stderr.rstrip(),
              "", END]
    Path(path).write_text("\n".join(lines) + "\n")
    return load(path)


def load(path):
    """A bench record written by run_bench. A record without its fields or end line raises CrossingError."""
    text = Path(path).read_text(errors="replace")
    if not text.rstrip().endswith(END):
        raise CrossingError(f"{path}: no end line, so the record is cut short")
    if "\n# FIGURES\n" not in text or "\n# STANDARD OUTPUT\n" not in text:
        raise CrossingError(f"{path}: no figures section")
    head, rest = text.split("\n# FIGURES\n", 1)
    block = rest.split("\n# STANDARD OUTPUT\n", 1)[0]
    fields = dict(re.findall(r"^(case|bench|exit|reason): ?(.*)$", head, re.M))
    if set(fields) != {"case", "bench", "exit", "reason"} or not re.fullmatch(r"-?\d+", fields["exit"]):
        raise CrossingError(f"{path}: garbled record")
    return {"case": fields["case"], "bench": fields["bench"], "exit": int(fields["exit"]),
            "reason": fields["reason"], "figures": figures(block)}


def records(output=OUTPUT):
    return [load(path) for path in sorted(output.glob("*.txt"))]


def summary(results, limit_rows):
    """Markdown tables: every bench run, then every row of a bench that ran, by case."""
    results = sorted(results, key=lambda result: (list(CASES).index(result["case"]), result["bench"]))
    cases = [case for case in CASES if any(result["case"] == case for result in results)]
    by_key = {(result["case"], result["bench"]): result for result in results}
    lines = ["| case | bench | status | reason |", "|---|---|---|---|"]
    for result in results:
        status = "ran" if result["exit"] == 0 else f"failed (exit {result['exit']})"
        lines.append(f"| {result['case']} | {result['bench']} | {status} | {result['reason']} |")
    lines += ["", "| row | figure | limit | note | " + " | ".join(cases) + " |",
              "|---|---|---|---|" + "---|" * len(cases)]
    benches = {result["bench"] for result in results}
    for name, figure, low, high, note in limit_rows:
        bench, _, key = figure.partition(".")
        if bench not in benches:
            continue
        cells = []
        for case in cases:
            result = by_key.get((case, bench))
            if result is None:
                cells.append("not run")
                continue
            value = result["figures"].get(key)
            verdict = judge(value, low, high)
            if result["exit"] != 0 and value is None:
                verdict = "bench failed"
            cells.append(verdict if value is None else f"{value:g} {verdict}")
        lines.append(f"| {name} | {figure} | {limit_text(low, high)} | {note} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", nargs="+", choices=list(CASES), default=DEFAULT_CASES)
    parser.add_argument("--benches", nargs="*", default=BENCHES, help="none rebuilds the summary only")
    parser.add_argument("--jobs", type=int, default=2, help="benches run at once, one ngspice each")
    arguments = parser.parse_args(argv)
    known = commands()
    unknown = [bench for bench in arguments.benches if bench not in known]
    if unknown:
        parser.error(f"no bench {', '.join(unknown)} in {CONFIG}")
    OUTPUT.mkdir(parents=True, exist_ok=True)

    # Benches in the order given, the longest first by default, so the workers finish together
    order = [(case, bench) for bench in arguments.benches for case in arguments.cases]
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = [pool.submit(run_bench, case, bench, known[bench]) for case, bench in order]
        results = []
        for future in futures:
            results.append(future.result())
            result = results[-1]
            print(f"{result['case']} {result['bench']}: exit {result['exit']} {result['reason']}", file=sys.stderr)

    # Earlier runs of other benches stay in the summary.
    text = summary(records(), rows())
    (OUTPUT / "summary.md").write_text(text)
    print(text)
    return 1 if any(result["exit"] != 0 for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
