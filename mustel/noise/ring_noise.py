"""The ring's noise sources at 4.0 GHz: impulse sensitivity of its phase nodes and their device noise along
the cycle, at one corner.

    SIGNOFF_CORNER=tt python3 -m mustel.noise.ring_noise [--kicks 32]

Writes isf.csv and node_noise.csv to its run folder and prints the figures as `name = number`.
"""
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from mustel import measure, spice
from mustel.benches import oscillator as osc
from mustel.benches.quad import setting
from mustel.noise import budget, isf

TARGET = 4.0e9
SETTLE_RUN = 10e-9  # ring and buffers at the preset before the kicked window
SETTLE_STEPS = 50  # a cycle, for the settling run
STEPS_PER_CYCLE = 200  # for the reference and kicked runs
# A kick falls within the first period of its slot, so slots of six periods leave at least 3.5 periods of
# edges after the 1.5 periods that the ring takes to settle from a kick.
KICK_SPACING = 6
KICK_SETTLE = 1.5
LEAD = 2  # periods from the start of the window to the first kick
KICK_WIDTH = 2e-12  # base of each triangular current pulse
KICK_CHARGE = 1e-15  # C, under 1 % of a phase node's charge swing (about 125 fC at tt)
PLACE_STEP = 0.6180339887  # successive kicks move by this share of a cycle, so they cover it evenly
BIAS_POINTS = 16  # along one cycle, for the device noise
NOISE_FREQUENCIES = {"100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7, "100mhz": 1e8}
PHASE_NODES = [f"ph{index}" for index in range(8)]


# RUNS

def ring_body(band, volts, extra=(), ac=None):
    lines = osc.stimulus(band, [(0.0, volts)], osc.ring_and_buffers(), ac=ac) + list(extra)
    return spice.netlist(osc.BLOCKS) + "\n".join(lines) + "\n"


def settle(folder, band, volts):
    """Node voltages of the ring and buffers after SETTLE_RUN at the preset, from the operating point."""
    body = ring_body(band, volts)
    vectors = [f"v({node})" for node in PHASE_NODES]
    text = osc.deck("ring settling before the kicks", body, SETTLE_RUN, 1 / (TARGET * SETTLE_STEPS), vectors,
                    "settle.raw", state="settle_state.raw")
    osc.simulate(folder, "settle", text, SETTLE_RUN, vectors)
    return osc.final_state(Path(folder) / "settle_state.raw")


def window(folder, name, band, volts, state, stop, kicks=(), power=False):
    """The ring carried on from state for stop seconds at STEPS_PER_CYCLE, with kicks as (time, node), and with the
    supply current where power is set."""
    sources = []
    for node in PHASE_NODES:
        times = [time for time, target in kicks if target == node]
        if not times:
            continue
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        points = ["0 0"] + [f"{time:.6e} 0 {time + KICK_WIDTH / 2:.6e} {peak:.6e} {time + KICK_WIDTH:.6e} 0"
                            for time in times]
        sources.append(f"Ikick_{node} 0 {node} pwl({' '.join(points)})")
    body = ring_body(band, volts, sources)
    body += osc.held(state, body)
    vectors = [f"v({node})" for node in PHASE_NODES] + (["i(vdd)"] if power else [])
    text = osc.deck(f"ring {name}", body, stop, 1 / (TARGET * STEPS_PER_CYCLE), vectors, f"{name}.raw")
    return osc.simulate(folder, name, text, stop, vectors)


# KICKS

def schedule(reference, count, period, spacing=KICK_SPACING):
    """(time, node, place) of count kicks, each on the next phase node at the next place of its own cycle.

    reference holds the unkicked run's waveforms; each node's place is counted from its own rising edge, and
    each kick falls within the first period of its slot of spacing periods.
    """
    level = spice.vdd() / 2
    rises = {node: measure.crossings(reference["time"], reference[f"v({node})"], level, "rise")
             for node in PHASE_NODES}
    kicks = []
    for index in range(count):
        node = PHASE_NODES[index % len(PHASE_NODES)]
        place = (index * PLACE_STEP) % 1.0
        start = (LEAD + index * spacing) * period
        edge = rises[node][rises[node] + place * period >= start]
        if edge.size == 0:
            raise measure.MeasurementError(f"{node} has no rising edge after {start * 1e9:.3f} ns")
        kicks.append((float(edge[0] + place * period), node, place))
    return kicks, rises


def edge_trains(wave):
    level = spice.vdd() / 2
    return [measure.crossings(wave["time"], wave[f"v({node})"], level, edge)
            for node in PHASE_NODES for edge in ("rise", "fall")]


def shifts(reference, kicked, times, settle=KICK_SETTLE, least=2):
    """Each kick's phase shift (rad), the mean over the sixteen edge trains of the phase nodes, each train
    with at least `least` edges from settle periods after a kick to the next."""
    found = []
    for plain, moved in zip(edge_trains(reference), edge_trains(kicked)):
        count = min(plain.size, moved.size)
        found.append(isf.phase_shifts(plain[:count], moved[:count], times, settle=settle, least=least))
    return np.mean(found, axis=0)


def node_capacitance(reference, kicked, kicks):
    """Median of charge over the voltage step that each kick leaves on its node at the end of its pulse."""
    values = []
    for time, node, _ in kicks:
        end = time + KICK_WIDTH
        step = np.interp(end, kicked["time"], kicked[f"v({node})"]) - np.interp(end, reference["time"],
                                                                                reference[f"v({node})"])
        if step > 0:
            values.append(KICK_CHARGE / step)
    if len(values) < len(kicks) // 2:
        raise measure.MeasurementError("fewer than half the kicks raised their node")
    return float(np.median(values))


# DEVICE NOISE

def noise_point(folder, index, band, volts, state, levels):
    """Noise current density (A/sqrt(Hz)) into ph0 against frequency with the phase nodes held at levels.

    The holding sources take the devices' noise currents, and a 1 Ohm current-controlled source reads ph0's.
    The default solver serves .noise, and the operating point starts from the running ring's voltages.
    Returns the sweep's frequencies and densities.
    """
    holds = [f"Vhold_{node} {node} 0 {levels[node]:.6f}" for node in PHASE_NODES]
    body = ring_body(band, volts, holds + ["Hsense sense 0 Vhold_ph0 1"], ac="vc_p")
    nodeset = osc.held({key: value for key, value in state.items() if key not in PHASE_NODES}, body)
    lines = [f"ring device noise, point {index}", osc.header().rstrip(), f".param osc_wire={osc.osc_wire():g}",
             body.rstrip(), nodeset.replace(".ic ", ".nodeset ").rstrip(), ".options method=trap rshunt=1e9",
             ".control", "noise v(sense) vc_p dec 10 1e4 2e8", "setplot noise1",
             f"wrdata point{index}.txt onoise_spectrum", "echo mustel: run complete", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, f"point{index}")
    return read_spectrum(Path(folder) / f"point{index}.txt")


def read_spectrum(path, least=10):
    """Frequencies and densities of a wrdata noise spectrum; fails on a short, garbled or non-positive table."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < least or not np.all(np.isfinite(table)) \
            or np.any(table <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise measure.MeasurementError(f"{path}: garbled noise table")
    return table[:, 0], table[:, 1]


# MEASUREMENT

def sources(folder, band, volts, kicks, spacing=KICK_SPACING, read_from=KICK_SETTLE, least=2,
            points=BIAS_POINTS, workers=2):
    """ISF samples and device noise of the ring at one band and control voltage, and its supply power.

    Kicks come every spacing periods, and each shift is read from read_from periods after its kick on, over at
    least `least` edges of each edge train. The kicked window runs beside the device noise. Returns a dict:
    kicks [(time, node, place)], shifts (rad), node capacitance and q_max (F, C), phases and gamma sorted by
    phase, the Fourier dc term and pairs, frequency (Hz), power (W, ring, buffers and bias over the plain
    window), and spectra, one (frequencies, densities) per bias point along ph0's cycle.
    """
    folder = Path(folder)
    state = settle(folder / "settle", band, volts)
    period = 1 / TARGET
    stop = float(f"{(LEAD + kicks * spacing + 2) * period:.5e}")
    reference = window(folder / "reference", "reference", band, volts, state, stop, power=True)
    frequency = osc.clock_frequency(reference, 0.0, stop)
    period = 1 / frequency
    placed, rises = schedule(reference, kicks, period, spacing)
    if placed[-1][0] > stop - 3 * period:
        raise measure.MeasurementError("the last kick leaves fewer than three periods of the window")
    start = rises["ph0"][rises["ph0"] > LEAD * period][0]
    levels = [{node: float(np.interp(start + index * period / points, reference["time"], reference[f"v({node})"]))
               for node in PHASE_NODES} for index in range(points)]

    # KICKED RUN BESIDE THE DEVICE NOISE
    calls = [(window, folder / "kicked", "kicked", band, volts, state, stop, [(time, node) for time, node, _ in placed])]
    calls += [(noise_point, folder / "noise", index, band, volts, state, levels[index]) for index in range(points)]
    kicked, *spectra = spice.together(calls, workers=workers)
    found = shifts(reference, kicked, np.array([time for time, _, _ in placed]), read_from, least)
    capacitance = node_capacitance(reference, kicked, placed)
    q_max = capacitance * spice.vdd()
    phases, gamma = isf.isf(np.array([2 * np.pi * place for _, _, place in placed]), found, KICK_CHARGE, q_max)
    dc, pairs = isf.fourier(phases, gamma, harmonics=4)
    power = measure.supply_power(reference["time"], reference["i(vdd)"], spice.vdd(), 0.0)
    return {"kicks": placed, "shifts": found, "node_cap": capacitance, "q_max": q_max, "phases": phases,
            "gamma": gamma, "dc": dc, "pairs": pairs, "frequency": frequency, "power": power, "spectra": spectra}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kicks", type=int, default=32, help="kicks in the window, 20 to 50")
    arguments = parser.parse_args(argv)
    if not 8 <= arguments.kicks <= 64:
        parser.error("kicks must lie between 8 and 64")
    folder = spice.work_folder(f"build/work/ring_noise/{osc.corner_tag()}")

    band, volts = setting(folder / "preset")
    found = sources(folder, band, volts, arguments.kicks)
    q_max = found["q_max"]
    with open(folder / "isf.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["node", "time_s", "phase_rad", "shift_rad", "gamma"])
        for (time, node, place), shift in zip(found["kicks"], found["shifts"]):
            writer.writerow([node, f"{time:.6e}", f"{2 * np.pi * place:.5f}", f"{shift:.6e}",
                             f"{shift * q_max / KICK_CHARGE:.5f}"])
    densities = [{label: float(budget.log_interp(frequency, *spectrum))
                  for label, frequency in NOISE_FREQUENCIES.items()} for spectrum in found["spectra"]]
    with open(folder / "node_noise.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["point", "phase_rad"] + [f"in_{label}_a_per_rthz" for label in NOISE_FREQUENCIES])
        for index, row in enumerate(densities):
            writer.writerow([index, f"{2 * np.pi * index / len(densities):.5f}"] +
                            [f"{row[label]:.5e}" for label in NOISE_FREQUENCIES])

    gamma = found["gamma"]
    print(f"band = {band}")
    print(f"v_diff = {volts:.4f}")
    print(f"f_ghz = {found['frequency'] / 1e9:.4f}")
    print(f"kicks = {len(found['kicks'])}")
    print(f"node_cap_ff = {found['node_cap'] * 1e15:.2f}")
    print(f"q_max_fc = {q_max * 1e15:.2f}")
    print(f"isf_dc = {found['dc']:.4f}")
    print(f"isf_rms = {isf.rms(found['dc'], found['pairs']):.4f}")
    print(f"isf_max = {gamma.max():.4f}")
    print(f"isf_min = {gamma.min():.4f}")
    for label in NOISE_FREQUENCIES:
        values = [row[label] for row in densities]
        print(f"in_{label}_max_pa = {max(values) * 1e12:.3f}")
        print(f"in_{label}_rms_pa = {float(np.sqrt(np.mean(np.square(values)))) * 1e12:.3f}")
    print(f"power_mw = {found['power'] * 1e3:.3f}")
    print(f"cpu_s = {osc.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
