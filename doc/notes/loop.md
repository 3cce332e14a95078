# Closed loop

The whole PLL on transistors costs about 12 CPU seconds a simulated nanosecond at tt (3 ps steps), so a
500 ns settling run would take over 100 CPU minutes a corner. The loop bench (mustel/benches/loop.py)
therefore checks the loop at N = 16 in two runs at every corner: a settling run with transistor PFD, pump,
filter, bias and regulator around a behavioural oscillator fitted at the corner, with the regulator's slow
path tracking as after lock, and ten reference cycles of the whole PLL on transistors, started in lock with
a phase error of each sign. The 500 ns loop on transistors stays as `make loop-full`, outside CI.

## Method

### Preset

The bench fits the behavioural oscillator to short runs of the transistor ring with its buffers and bias
(`tuning_run` of mustel/benches/oscillator.py, each level held for five follower time constants):

- bands 0 and 31 at the window centre,
- the band that 1/f interpolation between them points to and its neighbour across 4.0 GHz, and up to two
  more bands while the nearest one lacks a measured neighbour across 4.0 GHz,
- the band whose centre lies nearest 4.0 GHz at -0.1 and +0.1 V (and at +-0.2 V if 4.0 GHz lies outside).

A quadratic through the three control points gives f0, k1 and k2 and the control voltage for 4.0 GHz, and
Kvco there. A quadratic in the code through the centre frequencies gives the band law (q1, q2). The
follower pole is one pole with the delay of the two followers' poles from `follower_poles` (harmonic mean).

Short runs at the corner give the other block figures:

| Figure | Run |
|---|---|
| divider delay | buf, div2 and div678 behind the behavioural oscillator at 4.0 GHz, loaded by the PFD, clock edge to feedback edge |
| Icp | operating point of bias and pump with both tails steered into lines held at vcm (pfdcp bench's tail deck) |
| R, C1, C2 and the line load | .ac of one line in differential mode: pump (enabled, idle), filter and the ring's tuning input at its operating point, fitted from 100 kHz to 50 MHz |
| pump state | the pfdcp bench's nominal warm-up, 24 cycles: the lines' common mode and the pump's source gate vgp in lock |
| vr at the preset (`vr_v`) | mean of vr over the last 2 ns of the ring snapshot (section "Ten cycles on transistors"), the ring and buffers on reg at the preset |
| ring's load on vr and df/dvr | three runs of the ring and buffers at the preset with vr forced to `vr_v` and 10 mV either side (5.6 ns each, read after 3 ns) |
| slow path | the model bench's `slow_path` twice: .ac of bias and reg on the ring's load line, track_en high, 10 Hz to 1 GHz, at z_p = z_n and at the preset's control (10 mV of its sign if it lies nearer the centre) |

From the three forced runs, a quadratic in vr - vr0 through the frequencies gives df/dvr (`dfdvr_ghz_per_v`),
kvr1 = (df/dvr) / f and kvr2, and the supply current's slope gives the load line: `ring_load_ma` at vr0 and
the incremental resistance `ring_load_ohm`. The slow path's .ac loads vr with that line, rload to a source
at vr0 - iload rload. Its response vr / (z_p - z_n) is fitted as
K / ((s + wl) (1 + s / wp)) from 100 Hz to 3 MHz (note "Loop model", section "Model bench"): K
(`slow_gain_per_s`, d vr/dt per volt), the leak wl (`slow_leak_hz`) and the regulator's pole wp
(`reg_pole_mhz`), each from the centre's .ac. The transconductor's gain falls away from z_p = z_n, and the
behavioural regulator takes it as the slope of K zsat tanh(z / zsat), so the ratio of the two rates,
sech^2(z / zsat), gives zsat (`slow_zsat_mv`). The secant rate at the preset's control, K zsat tanh(z /
zsat) / z (`slow_secant_per_s`), is the drive per volt at the lock state, which the linear model takes.

### Settling run

Transistor PFD, pump, filter and bias drive the behavioural oscillator, whose divided clock (divide ratio
16, the measured divider delay) stands in for the ring, buffers and dividers. reg runs on transistors beside
them: bias feeds its vbp, its slow path reads the transistor filter's z_p and z_n, and its vr supplies the
oscillator model, which runs at f (1 + kvr1 (vr - vr0) + kvr2 (vr - vr0)^2) and draws the ring's load line
from vr. osc_en and track_en are high, osc_start and preset low, each through a kit BUFx2, so the slow path
tracks as after lock. The lines start at the preset, at the pump state's common mode, with vgp at its lock
level and the pump on from the operating point. z_p and z_n start at the lines' levels, and vr, the pass
device's gate (xreg.pg) and the slow path's capacitor node (xreg.vs) at the ring snapshot's values.
A run with the pump off finds the first feedback edge, and the reference is placed 0.5 ns ahead of it, so
the run is a 0.5 ns phase step with the residual frequency error of the fit, and the slow path then moves
vr as it integrates z_p - z_n. It lasts 500 ns at a 50 ps
maximum step, and the oscillator model bounds the step to 3 ps toward each of its fb edges (`edge_step`, note
"Behavioural loop"), at every corner.

It counts as locked when, from 372 to 500 ns, every feedback edge lies within 50 ps of its reference edge
and the offset drifts by less than 1 ps a cycle (windows fixed in time). The bench fails when a waveform
ends early or a log lacks the end of its run. It also prints the lines' common-mode and differential ripple
in the same window (peak to peak).

### Model and behavioural loop

The model (mustel/model/) takes the bench's own figures: Icp, R, C1 and C2 from the line fit (the ring's
load as c_line), Kvco at the preset, the pole, N = 16, and the divider delay plus the PFD's delay (reference
edge to up, read in the settling run). Its slow path takes slow_rate = df/dvr times the secant rate
(`slow_rate_mhz_per_us`, per volt of z_p - z_n), the leak and the output pole of the slow path's fit, and
z_offset = the preset's control, which is z_p - z_n at the start. It starts from the pump-off offset of the
settling run's first feedback edge, and `model_bw_mhz` and `model_pm_deg` include the slow path. The
all-behavioural loop is the settling run with the XSPICE PFD, the Verilog-A pump and filter (Icp, its
compliance knee, R, C1 and C2 from the same figures) and the behavioural regulator (reg_behavioural: vr0 =
`vr_v`, rate = K, zsat, tkeep = 1 / wl, pole = wp, track_en high, its temperature input and t0 at the corner's
temperature) in place of the transistors, from the same initial state. The regulator is an ideal source, so
the oscillator model there draws no load.
Each agreement figure is the largest difference from the settling run's edge offset over the 125 reference
cycles, as a share of the settling run's largest offset.

### Ten cycles on transistors

Two runs of the whole pll_top start in lock: the preset band and control voltage, the lines at the pump
state's common mode with vgp at its lock level and the pump on, and the ring running. The ring, its
buffers and the slices' bias start from the node voltages of a 10 ns run of the ring and buffers at the
preset (enabled from the operating point, as in the tuning runs), and div678's counter from zero. The first
reference edge is placed 30 ps ahead of the first feedback edge in one run (`late`, fb - ref = +30 ps) and
30 ps behind it in the other (`early`). A 2.6 ns run of the same deck with ref_in held low (`pll_phase`)
finds that edge, at 1.6 to 1.8 ns, and keeps every node voltage. Both runs carry on from the node voltages
of its last time point 0.2 ns ahead of the edge, held by `.ic` through their operating point, and last ten
reference cycles from there, alongside the settling run. Their times are read on the phase run's axis. They
take a 4 ps step (3 ps at ff), bounded to 2 ps from 60 ps ahead of to 150 ps after each edge of the
reference source by a step guard (behavioural/step_guard.va, a Verilog-A element that carries no current),
because the PFD's devices go to NaN when a reference edge falls inside a long step.

- `cycle_errors` counts, over both runs, the reference edges without exactly one feedback edge within half
  a period, and the feedback periods that do not hold 16 periods of clk0.
- `correction_ok` is 1 when the integral control z_p - z_n rises more in the late run than in the early
  run over the same cycles (`correction_mv` is the difference). The static offset and whatever drift the
  ring has move both runs alike.
- `spur_dbc` is the worse reference sideband of clk0 over cycles 2 to 9 of the two runs, `power_mw` the
  mean supply power of the IP over the same cycles, and `cycle_f_error_mhz` the mean frequency error of clk0
  there.
- The bench fails when a first error is under 20 ps or of the wrong sign.

### Drivers

| Input | Driver |
|---|---|
| ref_in | 250 MHz, 20 ps edges, through a kit BUFx2 |
| band0 to band4, sel0, sel1, en, osc_en, osc_start, cp_en, preset, presetb, track_en | DC level through a kit BUFx2 (track_en low in the ten-cycle runs, high in the settling run) |
| clk0 to clk270 | 4 fF of serializer input each |
| track_high, track_low | 1 fF wire each |

In the settling run only the transistor blocks' inputs (en, cp_en, preset, presetb, osc_en, osc_start,
track_en) come through kit buffers, and the behavioural oscillator's inputs are held at ideal levels. Bench drivers have a supply of their own, so
power_mw is the IP's alone.

## Results

Each column is one run of `SIGNOFF_CORNER=<corner> SIGNOFF_DIR=build/work/ci_loop/<corner> python3 -m
mustel.benches.loop` on the schematic with 1x oscillator wire loads, after the cuts of section "Run cost",
with the guarded step of the ten-cycle runs. Its output is build/work/ci_loop/<corner>.txt. The three ran at
once, beside other benches. Figures from the model or the behavioural loop say so. Against the runs before
the guarded step (build/work/loop3/final_<corner>.txt, which the fresh-clone run of commit 8c2a6b7 repeated
figure for figure), only the rows of the ten-cycle runs moved, and those before are given in brackets.

| Figure | tt | ss | ff |
|---|---|---|---|
| preset band, control (V) | 10, -0.0257 | 3, +0.0265 | 16, +0.0544 |
| ring and buffers at the preset after 10 ns, error (MHz) | +1.9 | +3.6 | +6.0 |
| Kvco at the preset (GHz/V) | 0.753 | 0.701 | 0.725 |
| follower pole, one-pole equivalent (MHz) | 826 | 676 | 807 |
| divider delay, PFD delay (ps) | 58.5, 33.8 | 82.2, 46.9 | 42.9, 25.5 |
| Icp (uA), compliance knee (mV) | 297.7, 101 | 260.6, 123 | 286.4, 93 |
| R (kOhm), C1 (pF), C2 with the line load (pF) | 5.30, 15.0, 0.357 | 6.10, 17.3, 0.360 | 4.51, 12.8, 0.354 |
| ring's load on each line (pF) | 0.237 | 0.224 | 0.251 |
| locked (settling run) | 1 | 1 | 1 |
| settle_ns | 189.3 | 213.4 | 169.3 |
| final offset, fb - ref (ps) | -2.66 | +0.51 | +0.70 |
| drift in the lock window (ps a cycle) | 0.014 | 0.040 | 0.001 |
| common-mode, differential ripple at lock (mV peak to peak) | 35.3, 1.7 | 43.2, 2.6 | 25.7, 4.9 |
| crossover (MHz), phase margin (deg), model | 11.6, 63.0 | 10.8, 64.5 | 9.4, 60.7 |
| model_error_pct | 12.3 | 14.2 | 13.3 |
| behavioural_error_pct | 2.8 | 2.3 | 5.0 |
| cycle_errors | 0 | 0 | 0 |
| correction_ok (correction_mv) | 1 (3.06) [3.07] | 1 (2.63) [2.63] | 1 (3.91) [3.90] |
| first errors, late and early (ps) | +29.2, -30.7 [+29.6, -30.4] | +29.2, -30.7 [+29.3, -30.7] | +29.5, -30.4 [+29.5, -30.5] |
| spur_dbc, clk0, cycles 2 to 9 | -53.7 [-50.6] | -54.8 [-50.9] | -46.7 [-44.0] |
| power_mw | 4.53 [4.53] | 3.01 [3.01] | 6.71 [6.70] |
| clk0 frequency error over cycles 2 to 9 (MHz) | +0.15 [+0.46] | +0.51 [+0.96] | +0.54 [+0.91] |

The bench misses its budget of about 700 CPU seconds and 8 wall minutes a corner, before and after the cuts
below: the two ten-cycle runs alone cost 11 to 16 CPU minutes (ci_loop runs: 716, 705 and 952 CPU seconds at
tt, ss and ff), and the wall time is set by one of them plus the preset, snapshot and phase runs before it.

## Results with reg

The ring now runs from vr, the output of reg, in every run where it is on transistors: the tuning runs, the
line sweep and the follower runs of the preset (through `oscillator.stimulus`, with the slow path held and
its inputs at vcm), the ring snapshot, the phase run and the two ten-cycle runs (pll_top, with track_en low
from a kit BUFx2 as the logic drives it, and track_high and track_low each loaded by a 1 fF wire). The
settling run and the behavioural loop had no transistor ring and no reg in these runs (section "Results with
the slow path tracking" has them with reg). The snapshot carries reg's nodes
and vr with the ring's, and the ten-cycle runs carry on from the phase run's state. `carried` fails the bench
when the held state lacks vr, the pass device's gate (xreg.pg) or the slow path's capacitor node (xreg.vs),
and the snapshot fails the same way. The mean of vr over cycles 2 to 9 of the two runs was printed as `vr_v`
in these runs, and is now `cycle_vr_v`.

Each column is one run of `signoff sim signoff/mustel.toml loop --corner <corner>` on the schematic with the
doubled oscillator wire loads, with MUSTEL_WORKERS at 3 (tt, ss) or 2 (ff), beside other benches. The run
folder is build/signoff/mustel.sim.loop/spec/loop/<corner>, and its output is kept as
build/work/runs/loop_<corner>.log.

| Figure | tt | ss | ff |
|---|---|---|---|
| preset band, control (V) | 8, +0.0245 | 10, -0.0256 | 4, +0.0188 |
| ring and buffers at the preset after 10 ns, error (MHz) | +10.6 | +13.5 | +8.6 |
| Kvco at the preset (GHz/V) | 0.775 | 0.540 | 1.015 |
| follower pole, one-pole equivalent (MHz) | 965 | 795 | 936 |
| divider delay, PFD delay (ps) | 61.3, 33.8 | 86.6, 46.8 | 44.5, 25.5 |
| Icp (uA), ring's load on each line (fF) | 297.7, 237 | 260.6, 224 | 286.4, 251 |
| locked (settling run), settle_ns | 1, 177.3 | 1, 233.4 | 1, 145.3 |
| final offset (ps), drift (ps a cycle) | -0.47, 0.013 | -1.66, 0.045 | -1.24, 0.002 |
| common-mode, differential ripple at lock (mV peak to peak) | 35.3, 2.8 | 43.4, 2.5 | 25.2, 2.4 |
| crossover (MHz), phase margin (deg), model | 11.9, 62.9 | 8.4, 66.2 | 12.9, 60.3 |
| model_error_pct (limit 20) | 11.0 | 5.6 | 10.5 |
| behavioural_error_pct (limit 20) | 3.2 | 2.2 | 5.4 |
| cycle_errors | 0 | 0 | 0 |
| correction_ok (correction_mv) | 1 (3.17) | 1 (3.47) | 1 (2.88) |
| first errors, late and early (ps) | +28.3, -30.5 | +29.2, -30.7 | +29.5, -30.4 |
| spur_dbc (limit -32) | -43.2 | -39.1 | -43.4 |
| power_mw (limit 20 at tt) | 3.58 | 3.80 | 3.48 |
| clk0 frequency error over cycles 2 to 9 (MHz) | +1.1 | +7.0 | +0.6 |
| vr at lock (V) | 0.507 | 0.595 | 0.454 |
| CPU s, bench (late, early) | 556 (168, 167) | 582 (161, 162) | 791 (255, 245) |

Every row is met at every corner. Against the runs before reg, power fell at ff from 6.71 to 3.48 mW, because
the ring no longer runs from vdd. The ring at the preset after 10 ns now runs 8.6 to 13.5 MHz above the
fitted 4.0 GHz (0.2 to 0.3 %), against 1.9 to 6.0 MHz before, and at ss the ten-cycle runs' clk0 runs 7 MHz
high. The cause was not isolated. Over the ten cycles vr moved by under 3 mV peak to peak (ff), and the
ten-cycle runs' vr lay 1 mV below the snapshot's at ff.

## Results with the slow path tracking

The settling run now has reg on transistors with track_en high, and the behavioural loop the behavioural
regulator (section "Settling run"). Each column is one run of `signoff sim signoff/mustel.toml loop --corner
<corner> --out /work/scratch/i14/loop_<corner>3` at commit d1a78d5, on the schematic with doubled oscillator
wire loads, MUSTEL_WORKERS at 3, one corner at a time beside other benches. Figures marked model come from the
phase-domain model, the others from the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| preset band, control (V) | 6, +0.0184 | 5, +0.0377 | 6, -0.0351 |
| vr at the preset (V) | 0.4956 | 0.5402 | 0.4678 |
| ring's load on vr: current (mA), incremental resistance (Ohm) | 3.294, 46.4 | 3.317, 60.6 | 3.557, 34.1 |
| df/dvr (GHz/V), kvr1 (1/V), kvr2 (1/V^2) | 14.23, 3.552, -4.64 | 9.46, 2.360, -2.54 | 19.55, 4.877, -8.10 |
| ring on vr0 forced, against the snapshot on reg (MHz) | +3.3 | +1.5 | +5.6 |
| slow path at the centre: K (1/s), leak (Hz), regulator pole (MHz) | 5.87e+04, 1330, 6.79 | 4.07e+04, 1192, 5.06 | 8.4e+04, 1743, 9.38 |
| zsat (mV), secant rate at the preset (1/s) | 54.4, 5.66e+04 | 75.1, 3.76e+04 | 46.0, 7.08e+04 |
| slow_rate, df/dt per volt of z_p - z_n (MHz/us) | 805 | 356 | 1384 |
| vr over the run, settling and behavioural (mV) | +0.59, +0.54 | +0.47, +0.71 | -1.11, -0.85 |
| locked (settling run), settle_ns | 1, 213.3 | 1, 229.4 | 1, 157.3 |
| final offset (ps), drift (ps a cycle) | -3.31, 0.029 | -3.81, 0.052 | +4.09, -0.035 |
| common-mode, differential ripple at lock (mV peak to peak) | 35.5, 1.9 | 43.7, 4.1 | 27.1, 13.1 |
| crossover (MHz), phase margin (deg), model with the slow path | 10.92, 63.6 | 9.25, 65.9 | 11.67, 60.9 |
| model_error_pct (limit 20) | 13.8 | 9.4 | 7.0 |
| behavioural_error_pct (limit 20) | 2.7 | 1.0 | 2.0 |
| cycle_errors | 0 | 0 | 0 |
| correction_ok (correction_mv) | 1 (3.24) | 1 (3.42) | 1 (3.19) |
| spur_dbc (limit -32) | -54.5 | -48.8 | -50.1 |
| power_mw (limit 20 at tt) | 3.45 | 3.18 | 3.87 |
| CPU s: bench (settling run, behavioural loop, late, early) | 594 (113, 18, 156, 151) | 579 (105, 18, 143, 142) | 771 (125, 23, 211, 212) |

Every row is met at every corner. Against the last clean run before the change (fresh clone of 9e83b16, the
same preset at every corner), the ten-cycle rows are unchanged to the last digit, since those runs did not
change. The settling run now ends with the slow path moving vr by 0.5 to 1.1 mV over 500 ns, because it
integrates the preset's control (z_p - z_n of 18 to 38 mV). The loop follows that frequency ramp (8 to
22 MHz over the run) with a static offset of 3 to 4 ps, against -0.65, +1.29 and -3.66 ps before at tt, ss
and ff, and the control moves toward the centre, which the lock window's differential "ripple" shows at ff
(13.1 mV against 1.6 mV). settle_ns moved from 189.3 to 213.3 (tt), 221.4 to 229.4 (ss) and stayed 157.3
(ff). model_error_pct went from 13.7, 10.6 and 9.9 % to 13.8, 9.4 and 7.0 %, and behavioural_error_pct
from 2.7, 2.2 and 4.7 % to 2.7, 1.0 and 2.0 %. The model with the slow path ends within 0.4 ps of the
settling run's final offset at tt (offsets.csv). The settling run costs 105 to 125 CPU seconds against 81
to 97 before, and the bench 579 to 771 against 677 to 844 (CPU from other hours, so only roughly
comparable).

In the transistor run vr rises by 0.3 mV (ff, 0.04 mV at tt) in the first 4 ns after the release from the
snapshot's state, as reg settles to the model's DC load in place of the ring's pulsed one, and from 100 ns
on it falls at the behavioural regulator's rate within 8 %. With the slow path's rate taken at the preset's
control alone (first runs, commit 600a99a, /work/scratch/i14/loop_<corner>2), the behavioural regulator's vr
moved half as far as reg's at ff (-0.57 against -1.11 mV), because the transconductor's gain at z_p = z_n is
1.7 times that at the preset there. The agreement rows moved by under 0.1 point.

## Run cost

The CPU seconds above are load dependent. The bench was run with other benches on the machine each time, and
runs that did not change cost 1.2 to 1.5 times as much in the later runs, so the time points of each run (the
raw file's rows, load independent) are given beside its CPU.

What was cut:

- Settling run. Its step was 10 ps (6 ps at ff) because a feedback edge inside a longer step drives the
  PFD's devices to NaN. In lock, though, the truncation error sets the step near the edges (1 to 2 ps over
  about 150 ps) and the maximum step only over the quiet rest of each period. The oscillator model now bounds
  the step to 3 ps toward each fb edge, so the maximum step can be 50 ps at every corner.
- Phase run of the whole PLL. With the ring started from its snapshot and the counter at zero, fb first
  rises at 1.6 to 1.8 ns, so the run is 2.6 ns long instead of 4.5 ns.
- Ten-cycle runs. Both carry on from the phase run's node voltages 0.2 ns ahead of its feedback edge, so the
  1.4 to 1.6 ns before it are simulated once, in the phase run, instead of three times.

| Run, time points | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| settling run | 63276 | 27622 | 60635 | 25620 | 97407 | 29676 |
| phase run | 1510 | 876 | 1510 | 876 | 2259 | 1309 |
| ten cycles, late | 13381 | 12877 | 13346 | 12877 | 20040 | 19244 |

CPU seconds of each run (`cpu_*_s`) and in all (`cpu_s`), before the cuts (build/work/loopdev/final_<corner>.txt,
two workers) and after them (build/work/loop3/final_<corner>.txt, three workers). The estimate scales the runs
that changed by the load factor, the CPU of the unchanged runs after over before.

| Run | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| tuning runs of the preset (5 to 6) | 109 | 142 | 101 | 150 | 87 | 137 |
| block figures: divider, follower poles, line sweeps, Icp, pump state | 37 | 53 | 37 | 56 | 41 | 66 |
| ring snapshot | 43 | 54 | 39 | 63 | 61 | 88 |
| settling and whole-PLL phase runs | 48 | 40 | 53 | 59 | 68 | 56 |
| settling run, 500 ns | 267 | 184 | 225 | 194 | 368 | 227 |
| behavioural loop, 500 ns | 29 | 39 | 29 | 44 | 32 | 42 |
| ten cycles, late | 395 | 459 | 308 | 377 | 546 | 715 |
| ten cycles, early | 375 | 446 | 319 | 396 | 564 | 708 |
| total (`cpu_s`) | 1303 | 1420 | 1110 | 1339 | 1767 | 2042 |
| total at the load of the run before (estimate) |  | 1073 |  | 881 |  | 1353 |
| load factor: unchanged runs, after over before | 1 | 1.32 | 1 | 1.52 | 1 | 1.51 |
| wall (s) | 739 | 686 | 638 | 644 | 1020 | 995 |

The figures did not move. Against the runs before the cuts at the same corner, every figure of the bench's
output is the same at tt, ss and ff except these:

| Figure | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| final offset (ps) | -2.668, -2.660 | +0.518, +0.508 | +0.701, +0.704 |
| drift (ps a cycle) | 0.013, 0.014 | 0.040, 0.040 | 0.001, 0.001 |
| PFD delay (ps) | 33.798, 33.804 | 46.835, 46.852 | 25.503, 25.494 |
| common-mode ripple (mV) | 35.298, 35.307 | 43.168, 43.170 | 25.662, 25.652 |
| differential ripple (mV) | 1.662, 1.660 | 2.555, 2.561 | 4.888, 4.885 |
| largest offset (ps) | 494.846, 495.143 | 497.082, 497.138 | 495.170, 495.144 |
| model_error_pct | 12.361, 12.301 | 14.188, 14.175 | 13.343, 13.341 |
| behavioural_error_pct | 2.776, 2.755 | 2.285, 2.260 | 5.004, 4.987 |
| first error, late (ps) | 29.586, 29.596 | 29.283, 29.275 | 29.493, 29.477 |
| first error, early (ps) | -30.522, -30.439 | -30.701, -30.701 | -30.414, -30.498 |
| clk0 frequency error (MHz) | 0.462, 0.460 | 0.958, 0.958 | 0.912, 0.913 |

locked, settle_ns, cycle_errors, correction_ok, correction_mv (within 0.001 mV), spur_dbc and power_mw are
unchanged at every corner.

Steps and options that were tried and not kept (scratch copies of the bench's own decks under
build/work/loop3/, one run each, figures from the schematic):

| Run | Change | Result |
|---|---|---|
| settling, tt | 50 ps, bound 3 ps | offsets within 0.55 ps of the 10 ps run over 125 cycles, settle_ns 189.3 as before, 27574 points (kept) |
| settling, tt | 50 ps, bound 5 ps | offsets within 0.48 ps, but settle_ns 185.3 |
| settling, tt | 200 ps, bound 3 ps | stopped ("timestep too small") at 5.313 ns, on a reference edge |
| settling, tt and ff | 200 ps, bound 3 ps, and 3 ps for 60 ps ahead of to 150 ps after each reference source edge (a scratch Verilog-A step guard) | ran through, but 31987 and 35023 points, more than at 50 ps |
| settling, ff | 50 ps, bound 3 ps | offsets within 0.18 ps of the 6 ps run, settle_ns 169.3 as before, 29698 points (kept) |
| ten cycles late, tt | 2 ps | fb 5.4 ps earlier after ten cycles, clk0 error 3.21 MHz against 2.97 MHz, spur of this run -51.9 dBc against -57.6 dBc |
| ten cycles late, tt | 4 ps | fb 7.2 ps later, 2.73 MHz, -52.2 dBc, 10063 points and 43114 Newton iterations (1086 a simulated ns, against 1380 over the first 10 ns at 3 ps) |
| ten cycles late, tt | 5 ps | stopped at 3.70 ns, just after a falling edge of the reference |
| ten cycles late, tt | 5 ps, 2 ps guard at the reference edges | fb 13.8 ps later, 2.48 MHz, -46.1 dBc |
| ten cycles late, tt | 7 ps, 2 ps guard | stopped at 0.04 ns, in the ring |
| ten cycles late, ss | 4 ps | fb 7.7 ps later, 3.14 MHz against 3.52 MHz, -55.3 dBc against -59.8 dBc |
| ten cycles late, ff | 1.5 ps | fb 2.3 ps earlier, 3.77 MHz against 3.67 MHz, -47.0 dBc against -48.5 dBc |
| ten cycles late, ff | 3 ps | stopped at 31.77 ns, on a falling edge of the reference |
| ten cycles late, ff | 3 ps, 2 ps guard | fb 5.8 ps later, 3.39 MHz, -54.4 dBc, 14098 points |
| whole PLL, first 10 ns, tt | reltol 2e-3 or 3e-3, or abstol 1e-10 with vntol 1e-5 | 13488, 13379 and 13284 Newton iterations against 13805: no gain |
| whole PLL, first 10 ns, tt | abstol 1e-11, chgtol 1e-17 (the settling run's), 10 ps | slower than 3 ps without them (stopped after twice the time), since the truncation error then sets steps under 3 ps |
| ring snapshot, tt | the tuning runs' step (4.35 ps) | ring at 3998.0 MHz after 10 ns against 4001.9 MHz at 3 ps, and no saving |

The ring's frequency follows the step by about 0.24 MHz a ps at tt (2, 3 and 4 ps runs above), so each step
moves the ten-cycle edges, and a 4 ps step doubles the 3 ps run's distance from a 2 ps run. The spur of one
run moves by 5 to 6 dB between any two of these steps, which is the scatter of a figure 18 dB inside its
limit. A longer step saves 20 to 26 % of the Newton iterations (tt 3 to 4 ps, ff 2 to 3 ps over the same
10 ns: 19762 and 14608), but moves the ring further from the finer run, and at ff it needs the step guard.
None of the ten-cycle rows reads the ring's absolute phase: the count is exact to a clock period, and the
correction is the difference between two runs that take the same step. The ten-cycle runs therefore first
kept 3 ps (2 ps at ff), and now take 4 ps (3 ps at ff) with the 2 ps guard at every reference edge, to bring
the test command nearer its 30 minutes (doc/notes/ci.md). The figures before come from the fresh-clone run of
commit 8c2a6b7 (eight benches at once), those after from the ci_loop runs (the three corners at once, beside
up to two other benches):

| Ten-cycle runs | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| step | 3 ps, 4 ps guarded | 3 ps, 4 ps guarded | 2 ps, 3 ps guarded |
| CPU s, late | 466, 365 | 449, 334 | 692, 466 |
| CPU s, early | 464, 351 | 452, 371 | 685, 486 |
| bench CPU s, wall s | 1496, 999 | 1467, 997 | 2031, 1242 |
| bench CPU s, wall s, after | 1212, 579 | 1180, 581 | 1546, 746 |

The wall times after also gain from the lighter load. cycle_errors, correction_ok,
power and the settling run's figures did not move (Results). Within the budget, the two ten-cycle runs would
need a whole PLL about twice as cheap a simulated ns, or fewer cycles, which the bench's rows do not allow.

The model's error comes from the first cycles of the step: its linear pump delivers the whole Icp, while the
transistor tails lose current as the first 0.5 ns pulses take a line down to about 0.05 V (tt). The
behavioural pump's compliance knee, fitted at each corner, follows that, so the behavioural loop agrees
within 5 %. doc/plots/lock_tt.png shows the tt settling run with both, from the wire-load report's run with
doubled oscillator wire loads (build/work/wire/2x_tt_loop).

## Whole loop on transistors

`make loop-full CORNER=tt` runs the whole PLL on transistors (ring, buffers, dividers, PFD, pump, filter,
bias and edge comparators, static inputs through kit buffers) for 500 ns at a 3 ps maximum step, from the
same preset band, control voltage and 0.5 ns phase error as the settling run. It was run once on the netlists
of the results above (schematic, 1x oscillator wire loads; output build/work/loop-full-tt.txt), while the
machine carried seven other ngspice runs:

| Figure | tt, whole loop | tt, settling run (above) |
|---|---|---|
| locked | 1 | 1 |
| settle_ns | 185.2 | 189.3 |
| final offset, fb - ref (ps) | -3.18 | -2.66 |
| drift in the lock window (ps a cycle) | 0.012 | 0.014 |
| common-mode, differential ripple at lock (mV peak to peak) | 29.7, 2.9 | 35.3, 1.7 |
| spur_dbc, clk0 | -55.8 (436 to 500 ns) | -50.6 (ten-cycle runs at 3 ps; -53.7 with the guarded 4 ps) |
| power_mw | 4.53 | 4.53 |
| CPU of the 500 ns run (s) | 5912 | |

The settling run's settling time is within 2.2 % of the whole loop's, and its offset at lock within 0.6 ps.
The spur of the whole loop is read later in the lock, after the lines have settled further, and is lower by
5 dB than the ten-cycle runs at the same 3 ps step. The run was not repeated at ss and ff (`make loop-corners`), which would cost about two more CPU hours.

## Simulator settings

- Trap integration with `klu rshunt=1e9`. The 1 GOhm shunt gives the floating nodes of the off bank branches
  and the TSPC's dynamic nodes an operating point, and costs 0.35 nA on each control line at vcm.
- The whole PLL takes a maximum step of 3 ps (2 ps at ff), and the ten-cycle runs 4 ps (3 ps at ff) with
  the 2 ps guard at the reference edges. At a 5 ps step ngspice stopped with "timestep too
  small" within 1 to 3 ns of the ring's start at tt and at ff, set off by the TSPC and the counter, whose
  devices go to NaN in the kit's BSIM-CMG model on a large Newton update. ngspice stops printing these
  warnings after ten, so this is inferred, not seen. In the whole PLL at ff a 3 ps step stopped the first
  loop's closed run at 24.7 ns. Started from the ring's snapshot, the ten-cycle runs stopped on a falling
  edge of the reference instead, at 5 ps (tt, 3.70 ns) and at 3 ps (ff, 31.77 ns). ngspice names the first
  node of the deck (a bench buffer's) in its message whatever node fails.
- The settling run has no ring or divider on transistors. Its step is set by the PFD, whose devices fail the
  same way when a feedback edge from the oscillator model lands inside a long step: the phase run stopped at
  the first feedback edge with 15, 20, 25 and 50 ps maximum steps (tt), also with a kit buffer between the
  model and the PFD and with slower model edges, and ran through with 10 and 12 ps, and with 20 ps when the
  PFD was behavioural too. With abstol 1e-11 and chgtol 1e-17 (the pfdcp bench's settings) it first took
  10 ps (6 ps at ff), whose offsets over the first 100 ns differed from those of a 3 ps run by under 0.7 ps
  (tt). Between edges nothing in it needs a short step: in lock the truncation error holds the step to 1 to
  2 ps for about 150 ps around each reference edge and lets it grow to the maximum over the rest of the
  period. The oscillator model now bounds the step to 3 ps toward each fb edge, and the maximum step is
  50 ps at every corner (section "Run cost").
- The behavioural loop reads its edges through bridges at the time points and keeps a step of 2.9979 ps, off
  the whole-ps grid (note "Behavioural loop").

## Problems met

- Ring start-up. Enabled inside the PLL from a disabled state, the ring ran 2.5 to 3.8 % slow at first and
  was still 1 % slow after 40 ns (scratch runs of the PLL deck at tt with the pump off, the ring of the time),
  because the enable kicks the slices' gate bias, which then settles over about 150 ns. The ten-cycle runs
  then started far from lock: the offsets grew from 30 to 340 ps and the spur read -20 dBc. With the ring
  enabled at the operating point of the whole PLL, the operating point at ss landed on a dead ring (every
  phase at 0.06 V) and fb never moved. Fix: the ring and its buffers start from a snapshot of a 10 ns run at
  the preset, which is how the tuning runs that set the preset run them. The ring note covers the start-up
  itself.
- A PFD released from its held reset with fb high sets DN. Started from a snapshot that held the counter's
  state, fb was high at the operating point and the first DN pulse lasted until the first reference edge,
  2.2 ns, which took 13 mV off z_p - z_n before the first cycle (tt). Fix: the counter is held at zero with
  the snapshot, so fb starts low.
- With the pump on from the operating point and the lines held at vcm, the common-mode loop left vgp where
  the sources lifted both lines by 170 mV in the first nanosecond (settling run, tt). Fix: the runs start from
  the pfdcp bench's nominal warm-up state (line common mode and vgp in lock).
- The first late run applied +17 ps instead of +30 ps. The reference buffer's delay was read from the source's
  mid-swing, 10 ps into its 20 ps ramp, while the pulse delay sets the start of the ramp, and the first
  feedback edge came 3 ps earlier with the pump on than in the pump-off phase run. The delay is now read from
  the start of the ramp, and the phase run has the pump on.
- The settling run at ff stopped on a too-small step at 23.4 ns with a 10 ps step; 7 and 5 ps ran through the
  first 80 ns (scratch runs of the same deck). ff takes 6 ps.
- The behavioural loop's run held one reference edge fewer than the settling run's at ss, because the last
  edge fell within picoseconds of the cut-off half a period before the end, and ref_in carries a different
  load in each. The behavioural loop's offsets are now taken for the settling run's edges by count.
- 1/f is not linear enough in the code to land on the right pair of bands: at tt the interpolation between
  bands 0 and 31 pointed to 9 and 10, and 4.0 GHz lay between 10 and 11. The bench steps on by up to two
  bands until the nearest band has its neighbour across 4.0 GHz measured.
- Above about 100 MHz the followers' gates show a negative conductance (-12 uS at 100 MHz, -245 uS at 1 GHz,
  tt), which the line fit cannot follow, so the fit runs from 100 kHz to 50 MHz. The loop crosses over near
  10 MHz and the C2 pole lies near 85 MHz.
