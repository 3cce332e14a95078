"""ngspice runs for the command benches: header, netlist, batch run, log check and raw reading."""

import contextlib
import os
import re
import subprocess
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mustel.limits.toml"
KIT_CELLS = ROOT / "build" / "kit" / "asap7_cells.sp"
LEAF_BLOCKS = ["bias", "buf", "cp", "div2", "div678", "edge", "lf", "pfd", "reg", "ring"]


class SimulationError(RuntimeError):
    pass


# CORNERS

def corners():
    """The signed-off corners, read from the locked limits file."""
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


# CROSSINGS
# Outside signoff, these variables move a run off the signed-off corner named by SIGNOFF_CORNER, which still
# selects the benches' own per-corner tables (time steps, input frequencies).
CROSSING = {"process": "MUSTEL_PROCESS", "temp": "MUSTEL_TEMP", "vdd": "MUSTEL_VDD",
            "res_scale": "MUSTEL_RES_SCALE", "cap_scale": "MUSTEL_CAP_SCALE"}
PROCESSES = ("tt", "ss", "ff")


def _crossing_value(key):
    variable = CROSSING[key]
    text = os.environ.get(variable, "").strip()
    if not text:
        return None
    if os.environ.get("SIGNOFF_HEADER"):
        raise SimulationError(f"{variable} is set under signoff, whose header fixes the corner")
    if key == "process":
        if text.lower() not in PROCESSES:
            raise SimulationError(f"{variable}={text!r} is not one of {', '.join(PROCESSES)}")
        return text.lower()
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{variable}={text!r} is not a number") from None
    low, high = (-60.0, 175.0) if key == "temp" else (0.3, 1.0) if key == "vdd" else (0.5, 2.0)
    if not low <= value <= high:
        raise SimulationError(f"{variable}={text!r} is outside {low:g} to {high:g}")
    return value


def conditions(name=None):
    """The corner's process, temperature, vdd and passive scales, moved by any crossing variable.

    A named corner is returned as the limits file gives it.
    """
    corner = corners()[name or corner_name()]
    result = {"name": corner["name"], "process": corner["process"], "temp": corner["temp"],
              "vdd": corner["vdd"], "params": dict(corner.get("params", {}))}
    if name is not None:
        return result
    for key in CROSSING:
        value = _crossing_value(key)
        if value is None:
            continue
        if key.endswith("_scale"):
            result["params"][key] = value
        else:
            result[key] = value
    return result


def process():
    return conditions()["process"]


def temperature():
    return float(conditions()["temp"])


def params():
    """res_scale and cap_scale of the runs."""
    return {key: float(value) for key, value in conditions()["params"].items()}


def header(name=None):
    """Models, temperature, vdd and the passive scales of a corner, as signoff writes them."""
    if name is None and os.environ.get("SIGNOFF_HEADER"):
        for key in CROSSING:
            _crossing_value(key)
        return f".include {os.environ['SIGNOFF_HEADER']}\n"
    corner = conditions(name)
    pdk = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice"
    lines = [f".include {pdk / ('7nm_' + corner['process'].upper() + '.pm')}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def netlist(blocks=LEAF_BLOCKS):
    """The named leaf blocks, the levels above them and the kit cells.

    Under signoff, the block that the bench names comes from its netlist and the others from circuits/.
    """
    lines, given = [], set()
    if os.environ.get("SIGNOFF_NETLIST"):
        path = Path(os.environ["SIGNOFF_NETLIST"])
        given = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I)}
        lines.append(f".include {path}")
    for block in blocks:
        if block not in given:
            source = ROOT / "circuits" / f"{block}.sp"
            if not source.is_file():
                raise SimulationError(f"{source} is missing")
            lines.append(f".include {source}")
    lines += [f".include {path}" for path in sorted((ROOT / "circuits" / "top").glob("*.sp"))]
    if not KIT_CELLS.is_file():
        raise SimulationError(f"{KIT_CELLS} is missing: run 'make kit'")
    lines.append(f".include {KIT_CELLS}")
    return "\n".join(lines) + "\n"


def vdd(name=None):
    if name is None and os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(conditions(name)["vdd"])


def work_folder(default):
    folder = Path(os.environ.get("SIGNOFF_DIR", default))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# RUNS

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"^Too (few|many) parameters for subcircuit|doAnalyses: .*failed", re.M)
DONE = "mustel: run complete"

# MUSTEL_WORKERS caps the ngspice runs that one bench process has going at once, whatever its thread pools
# ask for, on a machine shared with other work.
_LIMIT = os.environ.get("MUSTEL_WORKERS", "").strip()
_SLOTS = threading.BoundedSemaphore(int(_LIMIT)) if _LIMIT else None


def _environment(folder):
    if os.environ.get("SPICE_USERINIT_DIR"):
        return dict(os.environ)
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", f"osdi {osdi}"]
    # Runs of one folder may start together, so the file is replaced whole and never seen half written.
    text = "\n".join(init) + "\n"
    path = folder / ".spiceinit"
    if not path.is_file() or path.read_text() != text:
        partial = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        partial.write_text(text)
        os.replace(partial, path)
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


# OPERATING POINT BY TEMPERATURE CONTINUATION
# At -40 C the operating point of a deck with reg often finds no solution from every node at 0 V: dynamic and
# true gmin stepping, source stepping and the transient operating point all fail, the kit model going to NaN
# on the way, while the same deck converges at 25 C (doc/notes/reg.md). A .dc sweep of the temperature from
# 25 C starts each point from the one before, so it walks the solution to the deck's temperature. The deck
# then runs again from that solution, given as .nodeset, which only starts Newton's iterations; the circuit
# and its operating point are the same.

CONTINUATION_START = 25.0  # C, where the operating point converges from 0 V
CONTINUATION_STEP = 5.0  # C
OPERATING_POINT_FAILED = ("Transient op failed", "DC solution failed", "operating point could not be simulated",
                          "AC operating point failed")


def deck_temperature(text, folder=".", depth=3):
    """The temperature of a deck's last .temp line, else of the last .temp line in a file that it includes,
    followed through up to depth levels of includes (a bench's deck includes its case file, which under
    signoff includes the corner's header), or None."""
    found = re.findall(r"^\.temp\s+(\S+)", text, re.M | re.I)
    if found:
        return float(found[-1])
    if depth <= 0:
        return None
    for include in reversed(re.findall(r"^\.include\s+(\S+)", text, re.M | re.I)):
        path = Path(folder) / include
        if path.suffix != ".pm" and path.is_file():
            found = deck_temperature(path.read_text(errors="replace"), path.parent, depth - 1)
            if found is not None:
                return found
    return None


def continuation_deck(text, temperature, raw):
    """The deck as a .dc sweep of the temperature from CONTINUATION_START to temperature that writes every
    node voltage, with each .ic node held by a source at its level, as the transient operating point holds
    it."""
    driven = _driven(text)
    sources = []
    for line in re.findall(r"^\.ic\s+(.*)$", text, re.M | re.I):
        for node, level in re.findall(r"v\(([^)]+)\)\s*=\s*(\S+)", line):
            if node.lower() not in driven:
                sources.append(f"vcont_{len(sources)} {node} 0 {level}")
    body = re.sub(r"^\.ic\s.*$\n?", "", text, flags=re.M | re.I)
    step = CONTINUATION_STEP if temperature > CONTINUATION_START else -CONTINUATION_STEP
    control = "\n".join([".control", f"dc temp {CONTINUATION_START:g} {temperature:g} {step:g}",
                         f"write {raw}", f"echo {DONE}", ".endc"])
    body = re.sub(r"^\.control\b.*?^\.endc\b", lambda _: control, body, flags=re.M | re.S | re.I)
    return body.replace("\n.end\n", "\n" + "\n".join(sources) + "\n.end\n") if sources else body


def _driven(text):
    """Nodes that a voltage source of text drives."""
    return {line.split()[1].lower() for line in text.splitlines() if len(line.split()) > 2 and line[0] in "vV"}


def nodeset(state, text):
    """.nodeset lines for every node voltage of state that no voltage source in text drives."""
    driven = _driven(text)
    items = [f"v({node})={level:.9g}" for node, level in sorted(state.items()) if node.lower() not in driven]
    return "".join(".nodeset " + " ".join(items[index:index + 8]) + "\n" for index in range(0, len(items), 8))


def run(deck, folder, name):
    """Run a deck in batch mode (run_once). Where its operating point fails at a temperature away from
    CONTINUATION_START, run it again from the solution that a temperature continuation finds."""
    folder = Path(folder)
    try:
        return run_once(deck, folder, name)
    except SimulationError:
        log = (folder / f"{name}.log").read_text(errors="replace")
        temperature = deck_temperature(deck, folder)
        if not any(mark in log for mark in OPERATING_POINT_FAILED) or temperature is None or \
                abs(temperature - CONTINUATION_START) < CONTINUATION_STEP:
            raise
    start = f"{name}_start"
    run_once(continuation_deck(deck, temperature, f"{start}.raw"), folder, start)
    wave = read_raw(folder / f"{start}.raw")
    state = {key[2:-1]: float(values[-1]) for key, values in wave.items() if key.startswith("v(") and "#" not in key}
    if not state or not all(np.isfinite(list(state.values()))):
        raise SimulationError(f"{folder / start}.raw: no finite node voltages at {temperature:g} C")
    return run_once(re.sub(r"^\.control\b", lambda _: nodeset(state, deck) + ".control", deck, count=1,
                           flags=re.M | re.I), folder, name)


def run_once(deck, folder, name):
    """Run a deck in batch mode. The deck's control block must end with `echo mustel: run complete`.

    Returns the log text. Any error line, a missing end marker or a non-zero exit raises SimulationError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as stream, _SLOTS or contextlib.nullcontext():
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, env=_environment(folder))
    text = log.read_text(errors="replace")
    errors = [match.group(0).strip() for match in _ERROR.finditer(text)]
    if result.returncode != 0 or errors or DONE not in text:
        reason = errors[0] if errors else f"exit {result.returncode}" if result.returncode else "no end marker"
        raise SimulationError(f"{log}: {reason}")
    return text


def together(calls, workers=5):
    """Return values of calls, each a (function, argument, ...) tuple, run in threads, in the given order.

    Each call runs its own ngspice, so independent runs finish in about the time of the longest. The calls
    must not change module state (the drift conditions of the ring benches do, and run in processes).
    """
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(calls)))) as pool:
        futures = [pool.submit(call[0], *call[1:]) for call in calls]
        return [future.result() for future in futures]


def measures(text):
    """Values of `meas` results and `print` lines (name = value), failed measures excluded."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", text, re.M):
        values[match[1].lower()] = float(match[2])
    for match in re.finditer(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!", text, re.M | re.I):
        values.pop(match[1].lower(), None)
    return values


# RAW FILES

def read_raw(path):
    """Vectors of an ngspice binary raw file (real transient or DC data) as a dict of numpy arrays."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    head = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names, in_variables = [], False
    for line in head:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: no readable variable or point count") from None
    if "complex" in fields.get("flags", ""):
        raise SimulationError(f"{path}: complex data is not read here")
    if len(names) != count:
        raise SimulationError(f"{path}: {len(names)} names for {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) != expected:
        raise SimulationError(f"{path}: {len(body)} bytes of data, {expected} expected")
    table = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}
