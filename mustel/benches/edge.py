import resource
import sys
from pathlib import Path

import numpy as np

from mustel import measure, mismatch, spice

REFERENCE_PERIOD = 4e-9
EDGE = 20e-12
SEEDS = (1, 2, 3)
TRIP = 20 / 70  # design trip of each flag, share of vdd, from the block's ladder
HYSTERESIS = 0.02  # V, design hysteresis, from the comparators' extra device

# The differential input sweeps slowly up through a window around the design trip and back down through
# it and the hysteresis below, and moves quickly elsewhere. A flag that changes outside the slow sweep
# fails the bench.
WINDOW = 0.015  # V either side of the design trip
SLOW_RATE = 5e-3  # V per reference period, the resolution of every figure
START_PERIODS = 1
MAX_STEP = 100e-12

TIE = {0: "TIELOx1_ASAP7_75t_L", 1: "TIEHIx1_ASAP7_75t_L"}


class BenchError(RuntimeError):
    pass


# STIMULUS

def ramp(vdd):
    """(time, vz) corners of z_p - z_n: up through +trip and back down through the release, then down
    through -trip and back up, slowly from trip - WINDOW to trip + WINDOW and back to trip - WINDOW -
    HYSTERESIS, and in one period between.

    Clock edges fall at (k + 1/2) periods, midway between the corners, so no sample lands on a corner.
    """
    trip = TRIP * vdd
    per_volt = REFERENCE_PERIOD / SLOW_RATE
    corners = [(0.0, 0.0), (START_PERIODS * REFERENCE_PERIOD, 0.0)]
    for sign in (1, -1):
        time = corners[-1][0] + REFERENCE_PERIOD
        top = time + 2 * WINDOW * per_volt
        corners += [(time, sign * (trip - WINDOW)), (top, sign * (trip + WINDOW)),
                    (top + (2 * WINDOW + HYSTERESIS) * per_volt, sign * (trip - WINDOW - HYSTERESIS))]
    corners.append((corners[-1][0] + REFERENCE_PERIOD, 0.0))
    return corners


def deck(definitions, names, vdd):
    """Each copy of the block on its own supply, driven by one z ramp and one clock through a kit BUFx2."""
    vcm = vdd / 2
    corners = ramp(vdd)
    stop = corners[-1][0]
    plus = " ".join(f"{time:.6e} {vcm + vz / 2:.6f}" for time, vz in corners)
    minus = " ".join(f"{time:.6e} {vcm - vz / 2:.6f}" for time, vz in corners)
    lines = ["Mustel edge comparators", spice.header().rstrip(), ".param osc_wire=1", spice.netlist(["edge"]).rstrip(),
             definitions, f"Vbench vddx 0 {vdd}", f"Vz_p z_p 0 pwl({plus})", f"Vz_n z_n 0 pwl({minus})",
             f"Vclk clk_src 0 pulse(0 {vdd} {REFERENCE_PERIOD / 2 - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
             f"{REFERENCE_PERIOD / 2 - EDGE:.6e} {REFERENCE_PERIOD:.6e})",
             "Xclk 0 vddx clk_src clk BUFx2_ASAP7_75t_L", f"Xen_tie 0 vddx en_tie {TIE[1]}",
             "Xen 0 vddx en_tie en BUFx2_ASAP7_75t_L"]
    lines += [f"Cw_{net} {net} 0 {{1f*cap_scale}}" for net in ("clk", "en", "z_p", "z_n")]
    vectors = ["v(clk)", "v(z_p)", "v(z_n)"]
    for index, name in enumerate(names):
        lines += [f"Vdd{index} vdd{index} 0 {vdd}",
                  f"Xedge{index} z_p z_n en clk high{index} low{index} vdd{index} 0 {name}"]
        for flag in ("high", "low"):
            lines += [f"Cw_{flag}{index} {flag}{index} 0 {{1f*cap_scale}}",
                      f"Xload_{flag}{index} 0 vddx {flag}{index} {flag}{index}_load INVx1_ASAP7_75t_L"]
        vectors += [f"v(high{index})", f"v(low{index})", f"i(vdd{index})"]
    # The kit buffer on clk stops the run on a too-small step with the default chgtol, as in the pfdcp bench.
    lines += [".options method=trap abstol=1e-11 chgtol=1e-17 rshunt=1e10", ".control",
              f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
              "set filetype=binary", f"write edge.raw {' '.join(vectors)}", "echo mustel: run complete", ".endc",
              ".end"]
    return "\n".join(lines) + "\n", stop


# TRIP POINTS

def samples(time, clock, vz, flag, level):
    """z_p - z_n at each rising clock edge, and the flag as it stands just before the next edge."""
    edges = measure.crossings(time, clock, level, "rise")
    if edges.size < 3:
        raise measure.MeasurementError(f"{edges.size} clock edges")
    taken = np.interp(edges, time, vz)
    settled = np.append((edges[:-1] + edges[1:]) / 2, edges[-1] + np.median(np.diff(edges)) / 2)
    if settled[-1] > time[-1]:
        edges, taken, settled = edges[:-1], taken[:-1], settled[:-1]
    return taken, np.interp(settled, time, flag) > level


def thresholds(vz, flag, sign, resolution):
    """Trip and release (V) of a flag from its samples along the sweep.

    sign is +1 for near_high (set on the way up) and -1 for near_low (set on the way down). Each figure is
    the midpoint of the last sample before the flag changed and the sample at which it did, and the two
    may lie no more than resolution apart. The flag must change exactly twice, set then cleared, and stay
    clear at the start and end.
    """
    vz = np.asarray(vz, dtype=float)
    flag = np.asarray(flag, dtype=bool)
    if vz.shape != flag.shape or vz.size < 3 or not np.all(np.isfinite(vz)):
        raise measure.MeasurementError("samples are garbled")
    if flag[0] or flag[-1]:
        raise measure.MeasurementError("flag set at the start or end of the sweep")
    changes = np.nonzero(flag[1:] != flag[:-1])[0] + 1
    if changes.size != 2:
        raise measure.MeasurementError(f"flag changes {changes.size} times, twice expected")
    found = []
    for index, direction in zip(changes, (sign, -sign)):
        step = vz[index] - vz[index - 1]
        if direction * step <= 0:
            raise measure.MeasurementError("flag changes against the direction of the sweep")
        if abs(step) > resolution:
            raise measure.MeasurementError(f"flag changes at {vz[index]:+.4f} V, outside the slow sweep")
        found.append(float((vz[index - 1] + vz[index]) / 2))
    return found[0], found[1]


def worst(values, target):
    """The value farthest from target, and its index; the first of equals."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("no finite values to pick from")
    index = int(np.argmax(np.abs(values - target)))
    return float(values[index]), index


# BENCH

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def block_text():
    path = spice.ROOT / "circuits" / "edge.sp"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def main():
    folder = spice.work_folder("build/work/edge")
    vdd = spice.vdd()
    text = block_text()
    definitions = [mismatch.apply(text, {f"xedge{seed}": "edge"}, seed)[0] for seed in SEEDS]
    deck_text, stop = deck("\n".join(definitions), [f"edge__xedge{seed}" for seed in SEEDS], vdd)
    spice.run(deck_text, folder, "edge")
    wave = spice.read_raw(Path(folder) / "edge.raw")
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"edge run ends at {wave['time'][-1]:.4e} s, before {stop:.4e} s")

    # THRESHOLDS PER SEED
    level = vdd / 2
    vz = wave["v(z_p)"] - wave["v(z_n)"]
    figures = {key: [] for key in ("high_trip", "high_release", "low_trip", "low_release")}
    powers = []
    for index, seed in enumerate(SEEDS):
        for flag, sign in (("high", 1), ("low", -1)):
            taken, held = samples(wave["time"], wave["v(clk)"], vz, wave[f"v({flag}{index})"], level)
            trip, release = thresholds(taken, held, sign, 1.01 * SLOW_RATE)
            figures[f"{flag}_trip"].append(trip)
            figures[f"{flag}_release"].append(release)
        powers.append(measure.supply_power(wave["time"], wave[f"i(vdd{index})"], vdd, 0.0))
        print(f"seed {seed}: high {figures['high_trip'][-1]:+.4f} / {figures['high_release'][-1]:+.4f} V, "
              f"low {figures['low_trip'][-1]:+.4f} / {figures['low_release'][-1]:+.4f} V, "
              f"{powers[-1] * 1e6:.2f} uW", file=sys.stderr)

    # WORST SEED
    trip, release = TRIP * vdd, TRIP * vdd - HYSTERESIS
    targets = {"high_trip": trip, "high_release": release, "low_trip": -trip, "low_release": -release}
    for key, values in figures.items():
        value, index = worst(values, targets[key])
        print(f"{key}_v = {value:.4f}")
        print(f"{key}_seed = {SEEDS[index]}")
    hysteresis = [high - low for high, low in zip(figures["high_trip"], figures["high_release"])] + \
        [low - high for high, low in zip(figures["low_trip"], figures["low_release"])]
    print(f"hysteresis_min_mv = {min(hysteresis) * 1e3:.1f}")
    print(f"power_uw = {max(powers) * 1e6:.2f}")
    print(f"seeds = {len(SEEDS)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasurementError, spice.SimulationError, ValueError) as error:
        print(f"edge: {error}", file=sys.stderr)
        sys.exit(1)
