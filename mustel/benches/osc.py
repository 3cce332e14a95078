import csv
import sys

import numpy as np

from mustel import measure, spice
from mustel.benches import oscillator as osc

BANDS = range(32)
PILOT_STOP = 2e-9
PILOT_START = 0.8e-9
PILOT_STEP = 2.5e-12  # 50 steps a cycle up to 8 GHz


def pilot(folder):
    """Band 0 at the top of the window, the highest frequency of the bank."""
    points = [(0.0, osc.WINDOW)]
    body = spice.netlist(osc.BLOCKS) + "\n".join(osc.stimulus(0, points, osc.ring_and_buffers())) + "\n"
    text = osc.deck("ring pilot", body, PILOT_STOP, PILOT_STEP, ["v(clk0)"], "pilot.raw")
    wave = osc.simulate(folder, "pilot", text, PILOT_STOP, ["v(clk0)"])
    return measure.frequency(wave["time"], wave["v(clk0)"], spice.vdd() / 2, PILOT_START, PILOT_STOP, least_cycles=2)


def main():
    corner = osc.corner_tag()
    folder = spice.work_folder(f"build/work/ring/osc_{corner}")
    levels = osc.control_levels()
    centre = len(levels) // 2

    # Each band's bounds come from the bands above it: 1/f steps almost evenly from code to code.
    top = pilot(folder)
    f_high, f_low = top * 1.02, top * 0.85
    curves = []
    for band in BANDS:
        frequencies = osc.tuning_run(folder, band, f_low, f_high, levels)
        if np.any(np.diff(frequencies) <= 0):
            raise measure.MeasurementError(f"band {band}: frequency does not rise with vc_p - vc_n")
        curves.append(frequencies)
        step = curves[-2][0] / frequencies[0] if len(curves) > 1 else 1.06
        f_high, f_low = frequencies[-1] * 1.01, frequencies[0] / step * 0.98
    curves = np.array(curves)
    gains = np.array([measure.slope(levels, row) for row in curves])

    # TUNING CURVES
    with open(folder / "osc_tuning.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "v_diff", "f_ghz", "kvco_ghz_per_v"])
        for band, row, gain in zip(BANDS, curves, gains):
            for level, frequency, slope in zip(levels, row, gain):
                writer.writerow([band, f"{level:.4f}", f"{frequency / 1e9:.6f}", f"{slope / 1e9:.6f}"])

    # FIGURES
    f_min, f_max, f_centre = curves[:, 0], curves[:, -1], curves[:, centre]
    overlaps = measure.overlap_pct(f_min, f_max)
    gain_centre = gains[:, centre]
    relative = measure.relative_gain(gain_centre, f_centre)
    with open(folder / "osc_bands.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "f_min_ghz", "f_centre_ghz", "f_max_ghz", "kvco_centre_ghz_per_v",
                         "kvco_over_f_per_v", "overlap_with_next_pct"])
        for band in BANDS:
            overlap = f"{overlaps[band]:.2f}" if band < len(overlaps) else ""
            writer.writerow([band, f"{f_min[band] / 1e9:.6f}", f"{f_centre[band] / 1e9:.6f}",
                             f"{f_max[band] / 1e9:.6f}", f"{gain_centre[band] / 1e9:.6f}",
                             f"{relative[band]:.5f}", overlap])

    print(f"fmin_ghz = {f_min.min() / 1e9:.4f}")
    print(f"fmax_ghz = {f_max.max() / 1e9:.4f}")
    print(f"overlap_pct = {overlaps.min():.2f}")
    print(f"gain_ratio = {measure.gain_ratio(gain_centre, f_centre):.4f}")
    print(f"kvco_ghz_per_v_min = {gain_centre.min() / 1e9:.4f}")
    print(f"kvco_ghz_per_v_max = {gain_centre.max() / 1e9:.4f}")
    print(f"kvco_over_f_min = {relative.min():.4f}")
    print(f"kvco_over_f_max = {relative.max():.4f}")
    print(f"cpu_s = {osc.cpu_seconds():.1f}")


if __name__ == "__main__":
    sys.exit(main())
