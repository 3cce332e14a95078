import resource
import sys
import time

import numpy as np

from mustel import measure, spice

# A pulse source through two kit inverters drives div2 at the top band's highest frequency at each corner
# (osc bench fmax, rounded up: 5.784, 4.613 and 6.804 GHz), so the counters see the fastest input the band
# search can give them. Driving div2 from the ring itself cost three times the CPU for the same delays
# within 0.4 ps.
INPUT_GHZ = {"tt": 5.9, "ss": 4.7, "ff": 7.0}
RATIOS = (12, 14, 16)
ALLOWED_PERIODS = 2
COUNTED_PERIODS = 8
STEPS_PER_CYCLE = 50
DIV2_CYCLES = 24  # input cycles of a div2 range run, the first quarter allowed for start-up

# Kit cells hold 1e-5 ohm resistors, and a run can then stop on a too-small step. Runs of 50 steps a
# cycle pass at the bench frequencies, but the slower div2 range runs need steps of 2 ps or less.
RANGE_STEP = 1e-12


# DECK

def stand_in(frequency, vdd):
    period = 1 / frequency
    return f"""* PHASE BUFFER STAND-IN
Vdd_div2 vdd_div2 0 {vdd}
Vosc osc 0 pulse(0 {vdd} {period / 2} {0.2 * period} {0.2 * period} {0.3 * period} {period})
xdrive1 vss vdd osc osc_b INVx2_ASAP7_75t_L
xdrive2 vss vdd osc_b phase INVx2_ASAP7_75t_L
Cw_phase phase vss {{1f*cap_scale}}
xdiv2 phase half half_b vdd_div2 vss div2
"""


def deck(frequency, stop, step):
    """div2 with three div678 copies. N = 12 and 14 are clocked from outb, so out carries its loop load."""
    vdd = spice.vdd()
    vectors = "v(phase) i(Vdd_div2) v(half) v(fb12) v(fb14) v(fb16) i(Vdd_n12) i(Vdd_n14) i(Vdd_n16)"
    return f"""divider at N = 12, 14 and 16, {frequency / 1e9:.3f} GHz stand-in
{spice.header()}.param osc_wire=1
{spice.netlist(["div2", "div678"])}
* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd_n12 vdd_n12 0 {vdd}
Vdd_n14 vdd_n14 0 {vdd}
Vdd_n16 vdd_n16 0 {vdd}

* RATIO SELECT
* A kit buffer straight on an ideal source needs about 20 Newton iterations a step, so each is fed
* through 1 kOhm.
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
Rhigh high_src high_in 1k
Rlow low_src low_in 1k
xhigh vss vdd high_in high BUFx2_ASAP7_75t_L
xlow vss vdd low_in low BUFx2_ASAP7_75t_L
Cw_high high vss {{1f*cap_scale}}
Cw_low low vss {{1f*cap_scale}}

{stand_in(frequency, vdd)}
* DIVIDE BY 6, 7 AND 8
xn12 half_b low low fb12 vdd_n12 vss div678
xn14 half_b high low fb14 vdd_n14 vss div678
xn16 half low high fb16 vdd_n16 vss div678
Cw_half half vss {{1f*cap_scale}}
Cw_half_b half_b vss {{1f*cap_scale}}

* PFD CLOCK INPUTS AND WIRES
xpfd12 vss vdd fb12 pfd12 INVx1_ASAP7_75t_L
xpfd14 vss vdd fb14 pfd14 INVx1_ASAP7_75t_L
xpfd16 vss vdd fb16 pfd16 INVx1_ASAP7_75t_L
Cw_fb12 fb12 vss {{1f*cap_scale}}
Cw_fb14 fb14 vss {{1f*cap_scale}}
Cw_fb16 fb16 vss {{1f*cap_scale}}

.options method=trap
.control
set filetype=binary
tran {step} {stop} uic
write divider.raw {vectors}
echo mustel: run complete
.endc
.end
"""


def simulate(folder, frequency, stop, step):
    spice.run(deck(frequency, stop, step), folder, "divider")
    wave = spice.read_raw(folder / "divider.raw")
    if wave["time"][-1] < stop * 0.999:
        raise spice.SimulationError(f"run ended at {wave['time'][-1]:.3e} s of {stop:.3e} s")
    level = spice.vdd() / 2
    edges = {name: measure.crossings(wave["time"], wave[f"v({name})"], level, "rise")
             for name in ("half", "fb12", "fb14", "fb16")}
    edges["in"] = measure.crossings(wave["time"], wave["v(phase)"], level, "rise")
    return wave, edges


# RUNS

def ratios_run(folder, frequency):
    allowance = ALLOWED_PERIODS * max(RATIOS) / frequency
    stop = allowance + (COUNTED_PERIODS + 1.25) * max(RATIOS) / frequency
    wave, edges = simulate(folder, frequency, stop, 1 / (frequency * STEPS_PER_CYCLE))
    vdd = spice.vdd()

    counted = edges["in"][edges["in"] > allowance]
    if counted.size < COUNTED_PERIODS * max(RATIOS) + 1:
        raise measure.MeasurementError(f"{counted.size} input edges after the start-up allowance")
    errors = 0
    for ratio in RATIOS:
        output = edges[f"fb{ratio}"]
        wrong, counts = measure.wrong_periods(edges["in"], output[output > allowance], ratio, COUNTED_PERIODS)
        print(f"counts at N {ratio}: {counts.tolist()}", file=sys.stderr)
        errors += wrong

    print(f"input_ghz = {(counted.size - 1) / (counted[-1] - counted[0]) / 1e9:.3f}")
    print(f"errors = {errors}")
    print(f"ratios = {len(RATIOS)}")
    fb = edges["fb16"][edges["fb16"] > allowance]
    if fb.size:
        clock = measure.preceding(edges["half"], fb)
        print(f"delay_ps = {np.mean(fb - clock) * 1e12:.2f}")
        print(f"total_delay_ps = {np.mean(fb - measure.preceding(edges['in'], clock)) * 1e12:.2f}")
    div2_power = measure.supply_power(wave["time"], wave["i(vdd_div2)"], vdd, allowance)
    print(f"div2_power_uw = {div2_power * 1e6:.1f}")
    power = max(measure.supply_power(wave["time"], wave[f"i(vdd_n{ratio})"], vdd, allowance) for ratio in RATIOS)
    print(f"div678_power_uw = {power * 1e6:.1f}")


def div2_run(folder, frequency):
    """div2 alone on the stand-in at one input frequency, loaded as in the ratio run."""
    stop = DIV2_CYCLES / frequency
    step = min(1 / (frequency * STEPS_PER_CYCLE), RANGE_STEP)
    wave, edges = simulate(folder, frequency, stop, step)
    half = edges["half"][edges["half"] > stop / 4]
    least = DIV2_CYCLES * 3 // 8 - 1
    wrong, counts = measure.wrong_periods(edges["in"], half, 2, least)
    print(f"div2 counts {counts.tolist()}", file=sys.stderr)
    print(f"div2_input_ghz = {frequency / 1e9:.3f}")
    print(f"div2_errors = {wrong}")
    print(f"div2_periods = {counts.size}")
    power = measure.supply_power(wave["time"], wave["i(vdd_div2)"], spice.vdd(), stop / 4)
    print(f"div2_power_uw = {power * 1e6:.1f}")


def main():
    started = time.process_time()
    folder = spice.work_folder("build/work/divider/bench")
    frequency = INPUT_GHZ[spice.corner_name()] * 1e9
    if len(sys.argv) > 1:
        div2_run(folder, float(sys.argv[1]) * 1e9)
    else:
        ratios_run(folder, frequency)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
