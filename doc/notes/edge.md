# Edge comparators

Block `edge` (circuits/edge.sp) tells the logic when the loop's integral voltage has drifted near either
edge of the control window, so that band_track can step the band before the pump runs out of range. It
compares z_p - z_n, the voltage on the filter's C1 capacitors, with a threshold at 2/7 of vdd (0.2 V at
0.70 V, 80 % of the +-0.25 V window), on each rising edge of the 250 MHz reference. z carries the integral
of the pump current with about 0.1 mV of ripple, where vc carries the pump's spike of up to 38 mV, so the
comparators read z and not vc.

| Port | Direction | Use |
|---|---|---|
| z_p, z_n | input | the filter's capacitor nodes (C1, 15 pF a line) |
| en | input | the bias enable; low stops the clock, opens the ladder and clears both flags |
| clk | input | ref_in, sampled on its rising edge |
| near_high | output | z_p - z_n above the trip, held until it falls below the release |
| near_low | output | z_n - z_p above the trip, held likewise |
| vdd, vss | supply | |

In pll_top the block takes ref_in as clk and en as en, and each net that leaves it carries 1 fF.

## Design

A ladder of 140 kOhm (50k, 40k, 50k, scaled by res_scale) sets two taps, hi at 9/14 and lo at 5/14 of
vdd, so hi - lo is 2/7 of vdd and the two sit symmetrically about vdd/2, where the pump's common-mode loop
holds z. Each tap carries 2 pF, which holds it against the comparators' kickback. Wide enable switches at
both ends of the ladder (16 and 12 fins) open it while en is low and drop about 2 mV each while it is on.
The threshold follows vdd, so it is 0.19 V at ss and 0.21 V at ff, inside the window at both.

Each flag comes from one instance of `edge_compare`, a clocked comparator with two input pairs on one tail:
side a carries inp and lo, side b inn and hi. The sides balance where inp - inn = hi - lo, and there both
sides carry the same set of gate voltages, so the threshold does not depend on the devices' law. The
near_low instance takes z_n as inp and z_p as inn. During precharge (clk low) the latch outputs oa and ob
are high; the side that discharges faster pulls its output low after the rising edge.

A NOR latch holds the decision between samples. An inverter (on oa) and a NAND with en (on ob) stand
between the comparator and the latch, so the latch's own switching is not fed back into the node that is
deciding. The NAND also clears the flag while en is low.

While the flag is set, an extra device on side a (gate on hi, 4 fins against 24 of each input device)
switches in through a series switch on q, and the decision holds until inp - inn falls about 15 mV below
the trip. A dummy of the same size on side b, which never conducts, loads db as the hysteresis device
loads da.

| Part | Size | Reason |
|---|---|---|
| input and reference devices | 4 x 24 fins, l=40n | 2 mV sigma each; the trip spread over seeds stays within about 10 mV |
| latch | 4 x 12 fins | its offset, referred to the input, stays below that of the inputs |
| hysteresis device and dummy | 4 fins, l=40n, 8-fin switch | 15 to 20 mV at every corner |
| tail | 8 fins | |
| ladder | 50k + 40k + 50k, 2 pF on each tap | 5 uA, 3.5 uW |
| output inverter | 3 / 2 fins | 1 fF of wire and a logic input |

The block has 76 devices. Its power is 5 to 8 uW at 250 MHz, mostly the ladder and the clock, against a
budget of 50 uW. With en low both flags fall within one reference period, and the supply current drops
below 0.5 uA (scratch run at tt and ss, en stepped low after 20 ns, schematic).

## Bench

mustel/benches/edge.py runs three copies of the block, each with its own mismatch seed (1, 2 and 3 of
mustel.mismatch, on every device) and its own supply, in one transient at the corner. One kit BUFx2 drives
clk from a 250 MHz pulse with 20 ps edges, en comes from a tie cell through a kit BUFx2, and each flag drives
1 fF and a kit INVx1. z_p and z_n move symmetrically about vdd/2.

The differential input rises in one period to 15 mV below the design trip (2/7 of vdd), rises at 5 mV a
period to 15 mV above it, falls at the same rate to 35 mV below it (the design hysteresis of 20 mV lower),
and then does the same on the negative side. Every figure is the midpoint of the two samples between which
a flag changed, so its resolution is 5 mV. A flag that changes where the input moves faster than that, that
changes other than once up and once down, or that is set at the start or end fails the bench.

| Figure | Meaning |
|---|---|
| high_trip_v, low_trip_v | trip of near_high and near_low (signed), the seed farthest from the design trip |
| high_release_v, low_release_v | release of each, the seed farthest from the design trip less 20 mV |
| *_seed | the seed that gave the figure |
| hysteresis_min_mv | least trip minus release over both flags and all seeds |
| power_uw | largest supply power over the seeds, averaged over the run |
| cpu_s | CPU time of the bench and its ngspice run |

The waveform functions are `samples(time, clock, vz, flag, level)`, `thresholds(vz, flag, sign,
resolution)` and `worst(values, target)`, with known-answer tests in tests/test_edge.py.

## Results

`SIGNOFF_CORNER=<corner> python3 -m mustel.benches.edge`, schematic, seeds 1 to 3.

| Figure | tt | ss | ff |
|---|---|---|---|
| design trip, 2/7 of vdd (V) | 0.200 | 0.190 | 0.210 |
| trips over the seeds, both flags (V) | 0.195 to 0.210 | 0.185 to 0.195 | 0.205 to 0.220 |
| high_trip_v | 0.2050 | 0.1950 | 0.2150 |
| high_release_v | 0.1900 | 0.1650 | 0.2000 |
| low_trip_v | -0.2100 | -0.1950 | -0.2200 |
| low_release_v | -0.1950 | -0.1800 | -0.2050 |
| hysteresis_min_mv | 15.0 | 15.1 | 15.0 |
| power_uw | 5.46 | 4.68 | 6.91 |
| cpu_s | 52.2 | 50.7 | 48.2 |

Seed 2 gives the worst trip of both flags at every corner. The CPU figures are from a machine with a load
average of about 7 on its 8 cores.

We propose these rows of the project's own for the block:

- each trip between 0.17 and 0.23 V in magnitude (high_trip_v and low_trip_v, max 0.23 and min 0.17, or
  max -0.17 and min -0.23 for low_trip_v), because band_track must step before the pump leaves its linear
  range at 0.25 V and after the loop has used most of the window;
- hysteresis_min_mv at least 5 mV, so a flag does not toggle on the pump's ripple or on noise;
- power_uw at most 50 uW, the block's budget.

## Problems met

- Kickback on a switched reference. The first cut moved the reference between trip and release taps
  through transmission gates, with the hold capacitors on the taps. The input gate at the high reference
  took its charge through the gate's resistance and dipped refp by 15 to 20 mV during each decision, while
  z_p and z_n sit on the filter's 15 pF, so the trip fell to about 0.14 V (tt, scratch ramp, schematic).
  Capacitors of 1 pF behind the gates cured the dip but then settled through the ladder with a 70 ns time
  constant after each change of state. Fix: a fixed reference on 2 pF taps, and the hysteresis from an
  extra device on side a.
- Latch on the comparator's outputs. A NAND latch on oa and ob gave an offset of several mV toward the
  state held, because the gate that is about to flip couples its output's swing back into the node that
  is deciding (tt, a static input 10 mV above the trip decided the wrong way). Fix: an inverter and a NAND
  between the comparator and a NOR latch.
- Enable switches. Switches of 4 and 3 fins dropped 9 mV each and lowered the trip by 5 mV at tt and 8 mV
  at ss (operating point of the block, schematic). Fix: 16 and 12 fins, 2 mV each.
- Mismatch. With input devices of 8 fins and latch devices of 4 the trip spread over six seeds from 0.178
  to 0.214 V at tt. Fix: 24 and 12 fins.
- CPU. Each comparison costs about 0.5 CPU s a copy of the block at 100 to 150 time points a period,
  because the kit buffer on clk needs `chgtol=1e-17` (default tolerances and a 5 to 20 ps maximum step
  stopped on a too-small step within two periods) and `trtol=30` stopped a seven-copy run the same way. A
  sweep over the whole range at 2 mV a period cost 850 CPU s for seven copies, so the bench sweeps only
  around the design trip, at 5 mV a period, with three seeds.

Not run: the block inside the closed loop (the loop bench does not read the flags), the corner crossings,
and more than three seeds.
