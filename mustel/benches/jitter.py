import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mustel import measure, spice
from mustel.benches import model
from mustel.benches import oscillator as osc
from mustel.model import ModelError
from mustel.noise import budget, isf, ring_noise, sources

TARGET = 4.0e9  # Hz, output of the jitter budget
NOISE_RATIO = 16
SOURCES = ("ring", "pump", "reference", "regulator", "followers")
KICKS = 20
# A kick falls within the first period of its slot of three, and its shift is read from one period after it,
# over at least one edge of each of the sixteen edge trains. Against slots of five periods and a read from 1.5
# periods on, the ISF's rms and the ring's jitter moved by under 1 % at ss.
KICK_SPACING = 3
KICK_SETTLE = 1.0
NOISE_WORKERS = 3


# SETTING

def noise_setting(pairs):
    """Band and control level that give TARGET: the band of the N = 16 pair nearer it at the window centre."""
    if NOISE_RATIO not in pairs:
        raise measure.MeasurementError(f"no band pair at N = {NOISE_RATIO}")
    band, _ = model.nearest_of_pair(pairs[NOISE_RATIO], TARGET, len(model.LEVELS) // 2)
    frequencies = dict(pairs[NOISE_RATIO])[band]
    return band, measure.control_voltage(model.LEVELS, frequencies, TARGET)


# SOURCES

def noise_sources(folder, band, level):
    """The ring's ISF and device noise, the followers' noise and vr's, the ring's df/dvr and the pump's
    noise."""
    with ThreadPoolExecutor(max_workers=3) as pool:
        tuning = pool.submit(sources.tuning_noise, folder / "tuning", band, level)
        supply = pool.submit(regulator, folder / "regulator", band, level)
        pump = pool.submit(sources.pump_noise, folder / "pump", level)
        ring = ring_noise.sources(folder / "ring", band, level, KICKS, KICK_SPACING, KICK_SETTLE, least=1,
                                 workers=NOISE_WORKERS)
        tuning = tuning.result()
        gain, tuning["regulator"], tuning["vr"] = supply.result()
        return ring, tuning, gain, pump.result()


def regulator(folder, band, level):
    """df/dvr (Hz/V) of the ring at the noise setting, vr's noise spectrum on the ring's load line there and
    vr (V) at that operating point."""
    gain, load = sources.regulator_gain(folder, band, level, TARGET)
    noise, supply = sources.regulator_noise(Path(folder) / "noise", load)
    return gain, noise, supply


def ring_phase(frequency, ring):
    """Free-running S_phi (rad^2/Hz) of the ring's devices.

    The ISF comes from its Fourier fit at the device noise's bias points. The white part of each point's noise
    current is its density at the sweep's top, and the rest is flicker.
    """
    points = len(ring["spectra"])
    phases = 2 * np.pi * np.arange(points) / points
    gamma = ring["dc"] + sum(a * np.cos((order + 1) * phases) + b * np.sin((order + 1) * phases)
                             for order, (a, b) in enumerate(ring["pairs"]))
    white = np.array([spectrum[1][-1] ** 2 for spectrum in ring["spectra"]])
    total = np.array([budget.log_interp(frequency, *spectrum) ** 2 for spectrum in ring["spectra"]])
    flicker = np.maximum(total - white[:, None], 0.0)
    return budget.ring_phase(frequency, gamma, white, flicker, ring["q_max"])


def regulator_phase(frequency, tuning, gain):
    """Free-running S_phi (rad^2/Hz) of the ring supply: vr's noise times df/dvr."""
    frequencies, output, _ = tuning["regulator"]
    return budget.tuning_phase(frequency, gain, budget.log_interp(frequency, frequencies, output) ** 2)


def follower_phase(frequency, tuning, kvco):
    """Free-running S_phi (rad^2/Hz) of the two followers, each referred to its own control line, where the
    frequency moves by Kvco per volt as for the differential control."""
    density = sum(budget.log_interp(frequency, tuning[name][0], tuning[name][2]) ** 2 for name in ("tune_p", "tune_n"))
    return budget.tuning_phase(frequency, kvco, density)


def oscillator_noise(frequency, ring, tuning, gain, kvco):
    """Free-running S_phi (rad^2/Hz) at frequency of each source at the oscillator, by name."""
    return {"ring": ring_phase(frequency, ring), "regulator": regulator_phase(frequency, tuning, gain),
            "followers": follower_phase(frequency, tuning, kvco)}


# BUDGET

def jitter(points, ring, tuning, gain, pump, duty):
    """Jitter by source at every N = 16 lock point, the worst first, and its output spectra."""
    frequency = budget.grid()
    reference = budget.reference_phase(frequency)
    pump_current = budget.log_interp(frequency, pump[0], sources.pump_density(pump[1], pump[2], duty))
    found = []
    for point in points:
        if point["n"] != NOISE_RATIO:
            continue
        p = point["parameters"]
        oscillator = oscillator_noise(frequency, ring, tuning, gain, p.kvco)
        spectra = budget.output_noise(p, frequency, reference, pump_current, oscillator)
        found.append((budget.jitters(frequency, spectra, TARGET), point, frequency, spectra))
    if not found:
        raise measure.MeasurementError(f"no lock point at N = {NOISE_RATIO}")
    return sorted(found, key=lambda item: -item[0]["total"])


def write_spectra(path, frequency, spectra):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["frequency_hz"] + [f"{name}_dbc_per_hz" for name in spectra])
        for index, value in enumerate(frequency):
            writer.writerow([f"{value:.6e}"] + [f"{10 * np.log10(spectra[name][index] / 2):.3f}" for name in spectra])


def write_points(path, found):
    """Each N = 16 lock point with its jitter, noisiest first."""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "v_diff", "kvco_ghz_per_v", "bw_mhz", "pm_deg", "jitter_ps"])
        for jitters, point, _, _ in found:
            writer.writerow([point["band"], f"{point['v_diff']:+.3f}", f"{point['kvco_ghz_per_v']:.4f}",
                             f"{point['bw_mhz']:.3f}", f"{point['pm_deg']:.2f}", f"{jitters['total'] * 1e12:.4f}"])


def main():
    folder = spice.work_folder(f"build/work/jitter/{osc.corner_tag()}")

    # LOCK POINTS AT N = 16
    # The same runs as the model bench's, for the N = 16 pair only. The block runs go beside the tuning runs,
    # and the noise runs beside the line run.
    with ThreadPoolExecutor(max_workers=4) as pool:
        blocks = [pool.submit(model.follower_pole, folder / "follower"),
                  pool.submit(model.pump_currents, folder / "pump"),
                  pool.submit(model.pfd_delay, folder / "pfd"), pool.submit(model.divider_delay, folder / "divider")]
        pairs = model.tuning_curves(folder / "ring", ratios=(NOISE_RATIO,))
        bands = [band for band, _ in pairs[NOISE_RATIO]]
        noise_band, noise_level = noise_setting(pairs)
        noise = pool.submit(noise_sources, folder / "noise", noise_band, noise_level)
        supply = model.running_supply(folder / "ring", f"level{len(model.LEVELS) // 2}")
        filter_fit, loads = model.line_loads(folder / "line", bands, supply)
        pole, icp, (pfd, pulse, pfd_power), (divider, divider_power) = [job.result() for job in blocks]
        ring, tuning, gain, pump = noise.result()
    points = model.lock_points(pairs, icp, filter_fit, loads, pole, pfd + divider)

    # BUDGET
    found = jitter(points, ring, tuning, gain, pump, pulse * model.F_REF)
    (jitters, worst, frequency, spectra), *_ = found
    write_spectra(folder / "phase_noise.csv", frequency, spectra)
    write_points(folder / "jitter_points.csv", found)
    power = ring["power"] + pfd_power + divider_power
    print(f"noisiest: N = {worst['n']}, band {worst['band']}, {worst['v_diff']:+.2f} V, "
          f"{jitters['total'] * 1e12:.3f} ps", file=sys.stderr)

    # FIGURES
    nearest, other = model.nearest_of_pair(pairs[NOISE_RATIO], TARGET, len(model.LEVELS) // 2)
    print(f"jitter_ps = {jitters['total'] * 1e12:.4f}")
    print(f"fom_db = {budget.fom_db(jitters['total'], power):.2f}")
    for name in SOURCES:
        print(f"jitter_{name}_ps = {jitters[name] * 1e12:.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"power_osc_mw = {ring['power'] * 1e3:.3f}")
    print(f"power_pump_mw = {pfd_power * 1e3:.3f}")
    print(f"power_divider_mw = {divider_power * 1e3:.3f}")
    print(f"noise_band = {noise_band}")
    print(f"noise_v_diff = {noise_level:.4f}")
    print(f"noise_f_ghz = {ring['frequency'] / 1e9:.4f}")
    print(f"isf_rms = {isf.rms(ring['dc'], ring['pairs']):.4f}")
    print(f"isf_dc = {ring['dc']:.4f}")
    print(f"q_max_fc = {ring['q_max'] * 1e15:.2f}")
    print(f"regulator_gain_ghz_per_v = {gain / 1e9:.3f}")
    print(f"regulator_vr_v = {tuning['vr']:.4f}")
    frequencies, output, _ = tuning["regulator"]
    for label, offset in (("1mhz", 1e6), ("10mhz", 1e7), ("100mhz", 1e8)):
        print(f"regulator_noise_{label}_nv = {float(budget.log_interp(offset, frequencies, output)) * 1e9:.2f}")
    print(f"reset_pulse_ps = {pulse * 1e12:.1f}")
    print(f"noisiest_band = {worst['band']}")
    print(f"noisiest_v_diff = {worst['v_diff']:.3f}")
    print(f"noisiest_bw_mhz = {worst['bw_mhz']:.3f}")
    print(f"noisiest_pm_deg = {worst['pm_deg']:.2f}")
    print(f"icp_ua = {icp[len(model.LEVELS) // 2] * 1e6:.1f}")
    print(f"c_line_ff_min = {min(load.min() for load in loads.values()) * 1e15:.1f}")
    print(f"c_line_ff_max = {max(load.max() for load in loads.values()) * 1e15:.1f}")
    print(f"pole_mhz = {pole / 1e6:.1f}")
    print(f"pfd_delay_ps = {pfd * 1e12:.1f}")
    print(f"divider_delay_ps = {divider * 1e12:.1f}")
    print(f"band_n{NOISE_RATIO} = {nearest}")
    print(f"band_n{NOISE_RATIO}_neighbour = {other}")
    print(f"cpu_s = {osc.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.BenchError, ModelError, measure.MeasurementError, spice.SimulationError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
