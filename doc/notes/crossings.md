# Corner crossings

The signed-off corners pair slow transistors with hot, low supply and high passives, and fast transistors
with cold, high supply and low passives. The specification's ranges (0.665 to 0.735 V, -40 to 125 C,
passives within 15 %) allow other pairings, and a designer using the IP wants them too. We run each
block's shortest bench once at four of them, outside CI and outside signoff. Every figure here is from the
schematic.

| Case | Process | Temperature | vdd | res_scale, cap_scale | Bench tables |
|---|---|---|---|---|---|
| ss_cold | ss | -40 C | 0.665 V | 1.15 | ss |
| ff_hot_low | ff | 125 C | 0.665 V | 0.85 | ss (divider, ring), ff (osc, model, pfdcp, edge) |
| ss_fast_passives | ss | 125 C | 0.665 V | 0.85 | ss |
| ff_slow_passives | ff | -40 C | 0.735 V | 1.15 | ff |

## Running a bench off the corners

Outside signoff, mustel/spice.py moves a run off the corner named by SIGNOFF_CORNER with five environment
variables. The corner header, `vdd()` and the accessors `process()`, `temperature()` and `params()` all
follow them, and the benches read the corner only through these, so a crossing moves every deck of a bench
alike. A variable that is unset or empty leaves the corner's value.

| Variable | Value | Checked range |
|---|---|---|
| MUSTEL_PROCESS | tt, ss or ff (model card) | |
| MUSTEL_TEMP | temperature, C | -60 to 175 |
| MUSTEL_VDD | supply, V | 0.3 to 1.0 |
| MUSTEL_RES_SCALE | resistor scale | 0.5 to 2.0 |
| MUSTEL_CAP_SCALE | capacitor scale | 0.5 to 2.0 |

A value that is not a number or lies outside its range stops the run with SimulationError. Under signoff
the header comes from $SIGNOFF_HEADER, and any of these variables set beside it is an error, so a crossing
can never leak into a signed-off figure. With none of them set, every header is byte for byte the one that
signoff's limits give (tests/test_spice.py).

SIGNOFF_CORNER still names a signed-off corner, because some benches keep small per-corner tables: the
divider's input frequency and run length, the ring bench's largest start-up step and the follower hold of
the tuning runs. The runner sets it to the case's process corner, except for ff_hot_low, whose top band
reaches only 5.23 GHz. The divider bench at that case with ff's 7.0 GHz input stopped with "123 input edges
after the start-up allowance", because its run is only long enough for a ring above 6.3 GHz. With ss's
table (4.6 GHz input, runs long enough for 4.14 GHz) it ran. The divider bench has since moved to its
kit-cell stand-in at the table's input (doc/notes/divider.md), so with ss's table it would now run at
4.7 GHz, below that case's top band. The divider figures here come from the bench that the ring drove. The osc and model benches at ff_hot_low ran with
ff's table before that choice was made; their only table entry is the follower hold, 2.5 ns at ff against
3.3 ns at ss, which is still about five follower time constants at ff_hot_low (pole 695 MHz in the model
bench).

The runner is `make crossings` (python3 -m mustel.crossings). It runs osc, model, pfdcp, divider and edge at
the four cases, two benches at a time with one ngspice each, the longest first. `make crossings
CROSSINGS="--benches ring"` adds the ring bench, and `--cases` picks cases. Each run has its folder
build/work/crossings/CASE_BENCH/, and its record (status, reason, figures, both output streams) goes to
build/work/crossings/CASE_BENCH.txt, failures included. build/work/crossings/summary.md tables every record
in the folder against the rows' limits. The runner exits non-zero when any bench failed.

## Results

`make crossings`, then `python3 -m mustel.crossings --cases ff_hot_low --benches divider` after the table
change above, `python3 -m mustel.crossings --benches ring`, and the ring scratch reruns described under
the ring bench. The machine carried other benches at the same
time (load average 6 to 8 on 8 cores), so the CPU times are high by up to a factor of 1.5.

### Ring, osc bench

| Figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives | Limit |
|---|---|---|---|---|---|
| osc.fmin_ghz | 2.365 | 2.047 | 1.787 | 2.612 | <= 3.0 |
| osc.fmax_ghz | 5.705 | 5.229 | 4.633 | 6.589 | >= 4.0 |
| osc.overlap_pct | 59.03 | 60.43 | 58.30 | 60.31 | >= 25 |
| osc.gain_ratio | 1.021 | 1.041 | 1.061 | 1.073 | <= 1.10 (stretch) |
| osc.linearity_ratio (worst band) | 1.186 (31) | 1.138 (23) | 1.154 (31) | 1.129 (30) | <= 1.2 |
| osc.followers_saturated | **0** | 1 | 1 | 1 | >= 1 |
| follower margin, vc_p / vc_n (mV) | -32.0 / 13.2 | 84.8 / 143 | 65.4 / 133 | 23.6 / 64.2 | |
| Kvco at the centre (GHz/V) | 0.48 to 1.05 | 0.42 to 1.02 | 0.38 to 0.84 | 0.54 to 1.31 | |
| cpu_s | 727 | 707 | 612 | 651 | |

ss_cold runs close to tt in speed (the top band at 5.70 GHz), and ff_hot_low sits between ss and tt.
Both crossings still cover 3.0 to 4.0 GHz with a wide margin. The linearity ratio at ss_cold, 1.186, is the
closest of any case or corner to its limit.

### PFD and pump, pfdcp bench

| Figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives | Limit |
|---|---|---|---|---|---|
| pfdcp.static_error_ps (worst seed) | 11.25 | 6.14 | 6.66 | 12.47 | <= 50 |
| icp_ua | 216.7 | 376.7 | 308.2 | 184.3 | |
| icp_mismatch_pct | 1.15 | 0.82 | 0.72 | 1.54 | |
| reset_pulse_ps | 63.5 | 55.3 | 72.6 | 43.5 | |
| cpu_s | 241 | 207 | 180 | 238 | |

### Dividers, divider bench

| Figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives | Limit |
|---|---|---|---|---|---|
| divider.errors | 0 | 0 | 0 | 0 | <= 0 |
| divider.ratios | 3 | 3 | 3 | 3 | >= 3 |
| input_ghz (ring, top band) | 5.676 | 5.214 | 4.630 | 6.499 | |
| delay_ps | 41.39 | 30.82 | 42.21 | 26.71 | |
| div678_power_uw | 6.9 | 7.9 | 5.8 | 11.9 | |
| cpu_s | 335 | 356 | 322 | 341 | |

The ring drives div2 through its phase buffer in the bench (the oscillator core as in the tree), so these
runs also show the ring, buf and bias running at each case.

### Edge comparators, edge bench

| Figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives | Limit |
|---|---|---|---|---|---|
| edge.high_trip_v | 0.195 | 0.195 | 0.195 | 0.215 | 0.17 to 0.23 |
| edge.low_trip_v | -0.195 | -0.200 | -0.195 | -0.220 | -0.23 to -0.17 |
| edge.hysteresis_min_mv | 10.1 | 15.0 | 15.1 | 15.0 | >= 5 |
| edge.power_uw | 4.25 | 7.06 | 6.04 | 5.82 | <= 50 |
| cpu_s | 53 | 45 | 48 | 59 | |

### Loop, model bench

| Figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives | Limit |
|---|---|---|---|---|---|
| model.bw_ratio | 1.178 | 1.169 | 1.159 | 1.127 | <= 1.3 |
| model.pm_min_deg | 65.16 | 59.43 | 60.85 | 65.22 | >= 55 |
| model.bw_max_mhz | 10.19 | **13.78** | 10.89 | 8.79 | <= 12.65 (stretch) |
| model.bw_min_mhz | 8.65 | 11.79 | 9.40 | **7.80** | >= 7.9 (stretch) |
| icp_ua at 0 V | 216.6 | 375.3 | 307.5 | 184.0 | |
| R (kOhm) | 6.095 | 4.505 | 4.505 | 6.095 | |
| follower pole (MHz) | 756 | 695 | 742 | 481 | |
| Kvco over the points (GHz/V) | 0.506 to 0.793 | 0.535 to 0.821 | 0.516 to 0.785 | 0.533 to 0.795 | |
| bands at N = 12, 14, 16 | 22, 15, 10 | 17, 11, 6 | 12, 7, 3 | 27, 20, 14 | |
| cpu_s | 324 | 278 | 325 | 331 | |

The jitter rows (jitter.jitter_ps, jitter.fom_db) come from the jitter bench, which the crossings do not run.

### Ring, ring bench

The ring bench (follower pole, preset, drift, start-up and restart, noise) prints its figures only at its
end. Under the runner it finished at ss_cold only. At the other three cases it stopped in its start-up run,
after the follower, preset and drift runs, so those records hold no figures (see Failures). The other three
columns come from scratch reruns of the same bench with the start-up hand-off at 10 ns (scratch
build/work/crossings/ring_quiet10.py), and at ff_slow_passives also a 5 ps bias-start step
(ring_quiet10_fine.py), in the runner's environment for the case. Their folders are
build/work/crossings/CASE_ring_quiet10/ and their output CASE_ring_quiet10.log.

| Figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives | Limit |
|---|---|---|---|---|---|
| ring.follower_pole_mhz (p, n) | 756 (756, 868) | 695 (695, 871) | 742 (742, 896) | **481** (481, 582) | >= 500 |
| ring.drift_reach_pct | **-15.44** | **-16.26** | **-18.68** | **-12.04** | >= 0 |
| ring.supply_reach_pct | **-0.90** | 0.06 | **-0.81** | 2.07 | >= 0 |
| ring.startup_error_pct | 0.030 | **0.117** | 0.089 | 0.098 | <= 0.1 |
| ring.restart_ok | 1 | 1 | 1 | 1 | >= 1 |
| band, v_diff for 4.0 GHz | 10, +0.007 V | 6, -0.060 V | 3, +0.022 V | 14, -0.012 V | |
| f move at -40, 25 and 125 C from the case's own (%) | 0, -9.4, -18.9 | +21.3, +11.1, 0 | +25.2, +12.4, 0 | 0, -7.1, -15.9 | |
| cpu_s | 1037 | 1009 | 946 | 1563 | |

The temperature drift row fails at all three signed-off corners as well (-6.2 to -17.0 %, Ring
oscillator, Results) and stays listed as drift_after_calibration. The supply row fails at ss too
(-0.81 %). At ss_cold and ss_fast_passives, as at ss, its low point is 5 % below the case's 0.665 V, which
is already the low end of the specification's supply.

### Cold start, start bench

`make start-crossings` runs the start bench at every process corner, with the corner's own passives, at the
ten pairings of 0.665 or 0.735 V with -40 or 125 C that are not signed-off corners (ss_cold and ff_hot_low
among them). The run starts at power-up with every capacitor empty and follows the sequencer's timing,
BIAS_WAIT 1536 cycles (osc_en 6.146 us after the bias enable). Figures from the run on commit 66bc53e,
schematic with doubled oscillator wire loads (the bench's default); settle is the time from the bias enable
at which reg's filtered levels last stood 0.1 mV from the settled run's.

| Case | Start-up error (%) | Settle (us) | vr at the wait's end, settled (V) | Restart, first clk0 edge (ns) | CPU (s) |
|---|---|---|---|---|---|
| tt_cold_low | 0.0053 | 3.43 | 0.4752, 0.4752 | 0, 13.33 | 769 |
| tt_cold_high | 0.0094 | 3.14 | 0.4777, 0.4777 | 1, 16.74 | 725 |
| tt_hot_low | 0.0161 | 2.95 | 0.5138, 0.5138 | 1, 6.53 | 790 |
| tt_hot_high | 0.0182 | 2.80 | 0.5186, 0.5187 | 1, 8.85 | 785 |
| ss_cold (ss, -40 C, 0.665 V) | 0.0464 | 4.80 | 0.4912, 0.4913 | 0, 15.72 | 781 |
| ss_cold_high | 0.0367 | 4.33 | 0.4938, 0.4938 | 0, 18.55 | 708 |
| ss_hot_high | 0.0447 | 3.84 | 0.5399, 0.5401 | 1, 8.51 | 777 |
| ff_cold_low | 0.0051 | 2.38 | 0.4620, 0.4620 | 1, 11.02 | 944 |
| ff_hot_low (ff, 125 C, 0.665 V) | 0.0138 | 2.08 | 0.4979, 0.4980 | 1, 5.57 | 792 |
| ff_hot_high | 0.0136 | 1.99 | 0.5022, 0.5023 | 1, 8.61 | 975 |

The ring runs at the end of the first start-up wait in every case, and the startup_error row (0.1 %) is met
with at least 1.3 us of the bias wait to spare (ss_cold). The restart row misses at three cold cases (see
Failures). The same run on 26442e6, before the preset's T switch and the Rfb trim, gave start-up errors
within 0.002 points of these and the same settle times, with the restart met at tt_cold_low and
ss_cold_high.

## Failures

### Follower current source out of saturation at ss_cold

The vc_p follower's sink leaves saturation at the low edge of the window (vc_p - vc_n = -0.25 V) with the
lines 50 mV below vdd/2, by 32 mV. The operating points of the osc bench give:

| Point (ss_cold) | tune_p | vc_p sink margin | vc_n source margin |
|---|---|---|---|
| -0.25 V, lines at vdd/2 | 75 mV | 12.4 mV | 13.2 mV |
| -0.25 V, lines 50 mV low | 31 mV | -32.0 mV | 60.8 mV |
| +0.25 V, lines at vdd/2 | 318 mV | 255 mV | 253 mV |

Cause: the followers' gate-source voltage grows as the threshold rises at cold. At ss_cold the vc_p
follower drops 0.13 V (vc_p at 0.2075 V, tune_p at 0.075 V), where it drops nearly nothing at ss (125 C). The
supply is the low one, as at ss, so the lines have no more room. Both margins are near 13 mV with the
lines at vdd/2, so moving the line common mode cannot help one follower without failing the other.

Proposed fix: there is no small one within the low-threshold devices. A follower twice as wide lowers its
gate-source voltage by about n kT/q ln 2, 18 mV at -40 C, and four times as wide by 36 mV, which would just
clear the dip, at four times the follower's 0.21 pF of line load (the filter's C2 must count it). Less
follower current would do the same without the load, but ff_slow_passives, also at -40 C, already has the
lowest follower pole (below). The case stays listed.

### Loop bandwidth at ff_hot_low and ff_slow_passives (stretch rows)

The crossover reaches 13.78 MHz at ff_hot_low, above the stretch limit of 12.65 MHz, and falls to 7.80 MHz
at ff_slow_passives, below 7.9 MHz. The hard rows (bandwidth ratio within a corner, phase margin) pass at
every case. Over the four crossings the crossover spans 7.80 to 13.78 MHz, a ratio of 1.77 against the goal
of 1.6 over all corners.

Cause: Icp comes from the constant-gm core, whose current falls as its resistor Rs rises and, in strong
inversion, as the mobility rises at cold. The filter's R follows the same res_scale, so the loop gain's
Icp R moves with both. The signed-off corners pair a high Rs with the low mobility of 125 C and a low Rs with
the high mobility of -40 C, and the two partly cancel (Icp R at 1.00, 1.01 and 0.82 of tt, PFD, charge
pump, loop filter and bias, Design history). The crossings pair them the other way, from the pfdcp runs above:

| | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| Icp R relative to tt (298.1 uA, 5.3 kOhm) | 0.84 | 1.07 | 0.88 | 0.71 |

Proposed fix: not small. A pump reference of the form V/R, with V a fraction of a flat reference and R of the
same kind as the filter's, would hold Icp R flat against the passives' spread, leaving the mobility and
the Kvco spread. It would replace the bias block's constant-gm core, so it is listed here and not made.

### Follower pole at ff_slow_passives

The vc_p follower's equivalent pole is 481 MHz at ff_slow_passives, under the 500 MHz row (756 MHz at
ss_cold, 695 MHz at ff_hot_low). The model bench measured the same 481 MHz, and its phase margin there is
still 65 degrees, so the loop keeps its margin.

Cause: the followers run from the header reference (vbpf), a copy of the constant-gm core's current, which
is lowest at this case (Icp 184 uA, 0.64 of its value at ff). The hold and coupling capacitors that the
follower drives are 15 % above nominal at the same time, where ff has them 15 % below. ss_cold, with the
same capacitors and 217 uA, keeps 756 MHz, so the ff devices add to the fall, and we have not split the
shares.

Proposed fix: none small. More follower current raises the pole, and also the gate-source voltage that
ss_cold has no room for. The two follower rows pull in opposite directions at -40 C, so a fix must widen the
follower and raise its current together, at the cost of line load and power. The case stays listed.

### Start-up error at ff_hot_low

On the header ring with 1x oscillator wire loads the ring frequency at the end of the 56-cycle wait was
0.117 % from its settled value at ff_hot_low (scratch run above), against 0.1 %. ss_cold gave 0.030 %,
ss_fast_passives 0.089 % and ff_slow_passives 0.098 %. We did not isolate the cause. On the ring on reg, from
power-up with every capacitor empty, the start bench reads 0.0147 % there (Cold start, above), so the case
is met and leaves the open list.

### Restart at the cold crossings

At ss_cold, ss_cold_high and tt_cold_low the osc_en pulse from the stopped state empties vr and the nodes,
and the ring restarts, but its first clk0 edge comes 13.3 to 18.6 ns after the new enable and it does not
give four regular cycles in the last 3 ns of the 30 ns run, so restart_ok reads 0 (start bench, make
start-crossings on 66bc53e). ring.restart alone at ss_cold on the reg of aee9e97, before its start-up
repair, reads the same first edge (15.73 ns) and misses too. On 26442e6 tt_cold_low and ss_cold_high met
the row with the same first edges, so the count over the run's last 3 ns sits at its edge at cold. The
cause is not isolated yet: the ring on reg restarts from an empty vr through the pass gate's slew, which
is slowest when cold. The cases stay listed.

## Not run

- The quad bench (quadrature, a row set at ss only) and the loop bench, at any crossing.
- The logic bench, which reads no corner.
- The ring bench's noise figures are printed in its records but not judged, because no row holds them.
- The signed-off corners were not rerun with the present ring bench for comparison.
- No crossing of the four cases above the Cold start section was run with the doubled oscillator wire
  loads (MUSTEL_OSC_WIRE); the start bench's crossings were.
