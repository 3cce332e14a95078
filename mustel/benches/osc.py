import csv
import sys

import numpy as np

from mustel import measure, spice
from mustel.benches import oscillator as osc

BANDS = range(32)
PILOT_STOP = 3.6e-9
PILOT_START = 1.8e-9
PILOT_STEP = {0: 2.5e-12, 31: 5e-12}  # 50 steps a cycle up to 8 and 4 GHz
REACH = 0.8 * osc.WINDOW  # where the edge comparators flag
SATURATION_MARGIN = 0.0  # V, least Vds - Vdsat of a follower's current source


def pilot(folder, band, level):
    """Frequency of one band at one level, from the operating point."""
    points = [(0.0, level)]
    name = f"pilot{band}"
    body = spice.netlist(osc.BLOCKS) + "\n".join(osc.stimulus(band, points, osc.ring_and_buffers())) + "\n"
    text = osc.deck(f"ring pilot, band {band}", body, PILOT_STOP, PILOT_STEP[band], ["v(clk0)"], f"{name}.raw")
    wave = osc.simulate(folder, name, text, PILOT_STOP, ["v(clk0)"])
    return measure.frequency(wave["time"], wave["v(clk0)"], spice.vdd() / 2, PILOT_START, PILOT_STOP, least_cycles=2)


def main():
    corner = osc.corner_tag()
    folder = spice.work_folder(f"build/work/ring/osc_{corner}")
    levels = osc.control_levels()
    centre = len(levels) // 2

    # LEVELS
    # 1/f steps almost evenly from code to code, so the two end bands at the lowest level bound every band
    # for the first run, and each level's frequencies bound the next.
    top, bottom = spice.together([(pilot, folder, 0, levels[0]), (pilot, folder, 31, levels[0])])
    estimates = 1 / np.linspace(1 / top, 1 / bottom, len(BANDS)) * 0.97
    columns = []
    for level in levels:
        frequencies = osc.level_runs(folder, level, estimates)
        columns.append(frequencies)
        estimates = frequencies
    curves = np.array(columns).T
    for band, row in zip(BANDS, curves):
        if np.any(np.diff(row) <= 0):
            raise measure.MeasurementError(f"band {band}: frequency does not rise with vc_p - vc_n")
    gains = np.array([measure.slope(levels, row) for row in curves])
    ratios = np.array([osc.linearity(levels, row, REACH) for row in curves])

    # FOLLOWERS
    margins = osc.follower_margins(folder)
    least = min(margins.values())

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
                         "kvco_over_f_per_v", "overlap_with_next_pct", "linearity_ratio"])
        for band in BANDS:
            overlap = f"{overlaps[band]:.2f}" if band < len(overlaps) else ""
            writer.writerow([band, f"{f_min[band] / 1e9:.6f}", f"{f_centre[band] / 1e9:.6f}",
                             f"{f_max[band] / 1e9:.6f}", f"{gain_centre[band] / 1e9:.6f}",
                             f"{relative[band]:.5f}", overlap, f"{ratios[band]:.4f}"])

    print(f"fmin_ghz = {f_min.min() / 1e9:.4f}")
    print(f"fmax_ghz = {f_max.max() / 1e9:.4f}")
    print(f"overlap_pct = {overlaps.min():.2f}")
    print(f"gain_ratio = {measure.gain_ratio(gain_centre, f_centre):.4f}")
    print(f"kvco_ghz_per_v_min = {gain_centre.min() / 1e9:.4f}")
    print(f"kvco_ghz_per_v_max = {gain_centre.max() / 1e9:.4f}")
    print(f"kvco_over_f_min = {relative.min():.4f}")
    print(f"kvco_over_f_max = {relative.max():.4f}")
    print(f"linearity_ratio = {ratios.max():.4f}")
    print(f"linearity_band = {int(np.argmax(ratios))}")
    print(f"followers_saturated = {int(least > SATURATION_MARGIN)}")
    print(f"follower_margin_mv = {least * 1e3:.1f}")
    print(f"follower_margin_p_mv = {margins['p'] * 1e3:.1f}")
    print(f"follower_margin_n_mv = {margins['n'] * 1e3:.1f}")
    print(f"cpu_s = {osc.cpu_seconds():.1f}")


if __name__ == "__main__":
    sys.exit(main())
