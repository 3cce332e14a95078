import sys

import numpy as np

from mustel import measure, mismatch, spice
from mustel.benches import oscillator as osc

TARGET = 4.0e9
SEEDS = range(1, 17)
STEPS_PER_CYCLE = 100  # edge times to well under 0.1 degree
MEASURED_CYCLES = 4.2
# The followers start at their operating point, but the ring's phase pattern settles with a time constant of
# about 0.5 ns on vr. A read after one period was 1.0 to 1.2 degrees high at ss; from 3 ns on the read holds
# within 0.1 degree of one at 11 ns.
SETTLE_PERIODS = 10.0


# BAND AND CONTROL VOLTAGE

def centre_frequency(folder, band, f_low, f_high):
    return osc.tuning_run(folder, band, f_low, f_high, np.array([0.0]))[0]


def end_bands(folder):
    """Frequencies of bands 0 and 31 at the window centre."""
    top = centre_frequency(folder, 0, 3e9, 9e9)
    return top, centre_frequency(folder, 31, top / 3.5, top / 1.8)


def setting(folder):
    """The band whose window centre lies nearest TARGET, and the control voltage that gives TARGET.

    1/f is nearly linear in the code, since every branch adds the same load, so the two end bands at the
    window centre place the band. One run over its window then gives the voltage.
    """
    found = setting_runs(folder)
    return found["band"], found["volts"]


def setting_runs(folder):
    """setting() with the frequencies that its runs read: the end bands at the window centre ("top" for band 0,
    "bottom" for band 31) and the chosen band at -WINDOW, 0 and +WINDOW ("window")."""
    top, bottom = end_bands(folder)
    band = measure.nearest_band(TARGET, top, bottom, 31)
    levels = np.array([-osc.WINDOW, 0.0, osc.WINDOW])
    frequencies = osc.tuning_run(folder, band, TARGET * 0.85, TARGET * 1.15, levels)
    try:
        volts = measure.control_voltage(levels, frequencies, TARGET)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"band {band}: {error}") from error
    return {"band": band, "volts": volts, "top": top, "bottom": bottom, "window": frequencies}


# MISMATCH RUNS

def library():
    """Text of the blocks and levels below the oscillator core, for the mismatch copies."""
    files = osc.netlist_files()
    return "\n".join(path.read_text() for path in files if path != spice.KIT_CELLS)


def quadrature_run(folder, name, band, volts, core, definitions=""):
    period = 1 / TARGET
    start = osc.START + (osc.START_PERIODS + SETTLE_PERIODS) * period
    stop = float(f"{start + MEASURED_CYCLES * period:.5e}")
    body = spice.netlist(osc.BLOCKS) + definitions + "\n".join(osc.stimulus(band, [(0.0, volts)], core)) + "\n"
    vectors = [f"v({clock})" for clock in osc.CLOCKS]
    text = osc.deck(f"ring quadrature {name}", body, stop, period / STEPS_PER_CYCLE, vectors, f"{name}.raw")
    wave = osc.simulate(folder, name, text, stop, vectors)
    phases = [wave[vector] for vector in vectors]
    error = measure.quadrature_error_deg(wave["time"], phases, spice.vdd() / 2, start, stop)
    frequency = measure.frequency(wave["time"], wave["v(clk0)"], spice.vdd() / 2, start, stop, least_cycles=3)
    return error, frequency


def main():
    folder = spice.work_folder(f"build/work/ring/quad_{osc.corner_tag()}")
    band, volts = setting(folder)
    nominal, frequency = quadrature_run(folder, "nominal", band, volts, osc.osc_core())

    text = library()
    errors = []
    for seed in SEEDS:
        definitions, _ = mismatch.apply(text, {"xcore": "osc_core"}, seed)
        error, _ = quadrature_run(folder, f"seed{seed}", band, volts, osc.osc_core("osc_core__xcore"), definitions)
        errors.append(error)

    print(f"band = {band}")
    print(f"v_diff = {volts:.4f}")
    print(f"f_ghz = {frequency / 1e9:.4f}")
    print(f"error_nominal_deg = {nominal:.3f}")
    print(f"error_deg = {max(errors):.3f}")
    print(f"error_seed = {SEEDS[int(np.argmax(errors))]}")
    print(f"cpu_s = {osc.cpu_seconds():.1f}")


if __name__ == "__main__":
    sys.exit(main())
