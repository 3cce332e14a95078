import math

import numpy as np

from mustel import measure
from mustel.model import open_loop

BAND = (1e5, 1e8)  # Hz, integration band of the random jitter
POINTS_PER_DECADE = 100

# Reference input profile at 250 MHz: -140 dBc/Hz at 100 kHz, falling straight on a log scale to a floor of
# -160 dBc/Hz from 1 MHz on.
REFERENCE_PROFILE = ((1e5, -140.0), (1e6, -160.0))


# SPECTRA

def grid(band=BAND, per_decade=POINTS_PER_DECADE):
    """Offset frequencies (Hz), evenly spaced on a log scale over band, both ends included."""
    low, high = (measure._positive("band edge", edge) for edge in band)
    if not low < high:
        raise measure.MeasurementError("the band's lower edge must lie below its upper edge")
    count = max(2, int(math.ceil(per_decade * math.log10(high / low))) + 1)
    return np.logspace(math.log10(low), math.log10(high), count)


def log_interp(frequency, frequencies, values):
    """values(frequencies) at frequency, interpolated in log-log and held flat beyond the ends."""
    frequencies = measure._edge_times("spectrum frequency", frequencies, 2)
    values = measure._series("spectrum", values, frequencies.size)
    if values.size != frequencies.size or np.any(frequencies <= 0) or np.any(values <= 0):
        raise measure.MeasurementError("a spectrum needs positive values at positive, rising frequencies")
    return np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(values)))


def integrate(frequency, density):
    """Integral of a one-sided density over frequency (trapezoid rule in ln f on a log grid)."""
    frequency = measure._edge_times("frequency", frequency, 2)
    density = measure._series("density", density, frequency.size)
    if density.size != frequency.size or np.any(density < 0):
        raise measure.MeasurementError("density must be one non-negative value a frequency")
    return float(np.trapezoid(density * frequency, np.log(frequency)))


def jitter_s(phase_variance, f_out):
    """RMS jitter (s) of a clock at f_out (Hz) from its phase variance (rad^2)."""
    if not (np.isfinite(phase_variance) and phase_variance >= 0):
        raise measure.MeasurementError("phase variance must be finite and not negative")
    return math.sqrt(phase_variance) / (2 * math.pi * measure._positive("output frequency", f_out))


def fom_db(jitter, power):
    """Jitter-power figure of merit, 10 log10((jitter / 1 s)^2 (power / 1 mW))."""
    return 10 * math.log10(measure._positive("jitter", jitter) ** 2 * measure._positive("power", power) / 1e-3)


# SOURCES
# Each gives the free-running phase noise S_phi (rad^2/Hz, one-sided) that the source alone would put on the
# oscillator output, or for the pump, its differential noise current (A^2/Hz) into the lines.

def reference_phase(frequency):
    """S_phi of the reference at 250 MHz from its input profile, 2 x 10^(L / 10)."""
    (f_low, l_low), (f_floor, l_floor) = REFERENCE_PROFILE
    slope = (l_floor - l_low) / math.log10(f_floor / f_low)
    frequency = np.asarray(frequency, dtype=float)
    level = np.where(frequency < f_floor, l_low + slope * np.log10(frequency / f_low), l_floor)
    return 2 * 10 ** (level / 10)


def ring_phase(frequency, gamma, white, flicker, q_max, nodes=8):
    """S_phi of the ring from the ISF and the device noise along the cycle (Hajimiri and Lee).

    gamma holds the ISF at P evenly spaced points of a node's cycle, white the white noise current density
    (A^2/Hz) into the node at those points, and flicker a (P, F) array of the flicker part at each of the F
    frequencies. The white part acts through the rms of gamma alpha, the flicker part through its dc term,
    with every point's flicker taken as one source modulated along the cycle. The nodes are alike and their
    noise is independent, so the node's result is multiplied by their number.
    """
    frequency = measure._series("frequency", frequency)
    gamma = measure._series("gamma", gamma, 4)
    white = measure._series("white noise", white, gamma.size)
    flicker = np.asarray(flicker, dtype=float)
    if white.size != gamma.size or flicker.shape != (gamma.size, frequency.size) or np.any(white < 0) \
            or not np.all(np.isfinite(flicker)) or np.any(flicker < 0):
        raise measure.MeasurementError("ring noise: gamma, white and flicker do not match")
    q_max = measure._positive("q_max", q_max)
    upconverted = np.mean(gamma[:, None] * np.sqrt(flicker), axis=0) ** 2
    effective = np.mean(gamma ** 2 * white) + upconverted
    return nodes * effective / (q_max * 2 * np.pi * frequency) ** 2


def tuning_phase(frequency, gain, density):
    """S_phi of a voltage noise density (V^2/Hz) at an input whose frequency gain is gain (Hz/V)."""
    frequency = measure._series("frequency", frequency)
    density = np.broadcast_to(np.asarray(density, dtype=float), frequency.shape)
    if not np.all(np.isfinite(density)) or np.any(density < 0) or not np.isfinite(gain):
        raise measure.MeasurementError("tuning noise: garbled density or gain")
    return gain ** 2 * density / frequency ** 2


# LOOP

def transfers(p, frequency):
    """|G / (1 + G)|^2 and |1 / (1 + G)|^2 of the model's open loop G at frequency."""
    g = open_loop(p, frequency)
    return np.abs(g / (1 + g)) ** 2, np.abs(1 / (1 + g)) ** 2


def output_noise(p, frequency, reference, pump, oscillator):
    """S_phi at the output (rad^2/Hz) of each source through the loop, by name.

    reference is the reference's S_phi, pump the pump and filter's differential noise current (A^2/Hz) into
    the lines, and oscillator maps names to the free-running S_phi of each source at the oscillator (ring,
    regulator, followers). The reference is multiplied by N^2 and low-passed, the pump current reaches the
    output as (2 pi N / Icp) G / (1 + G), and the oscillator's sources are high-passed by 1 / (1 + G).
    """
    through, inside = transfers(p, frequency)
    scaled = {"reference": (reference, p.n ** 2 * through), "pump": (pump, (2 * np.pi * p.n / p.icp) ** 2 * through)}
    scaled.update({name: (density, inside) for name, density in oscillator.items()})
    found = {}
    for name, (density, gain) in scaled.items():
        density = np.asarray(density, dtype=float)
        if density.shape != gain.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
            raise measure.MeasurementError(f"noise of {name} does not match the frequencies or is garbled")
        found[name] = density * gain
    return found


def jitters(frequency, spectra, f_out):
    """RMS jitter (s) of each output spectrum over the band of frequency, and of all together (key "total")."""
    variances = {name: integrate(frequency, density) for name, density in spectra.items()}
    found = {name: jitter_s(variance, f_out) for name, variance in variances.items()}
    found["total"] = jitter_s(sum(variances.values()), f_out)
    return found


def jitter_by_source(p, frequency, f_out, reference, pump, oscillator):
    """RMS jitter (s) of each source through the loop over the band of frequency, and of all together."""
    return jitters(frequency, output_noise(p, frequency, reference, pump, oscillator), f_out)
