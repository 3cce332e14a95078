# Loop model

The model (mustel/model/) describes the loop in the phase domain. It is a third-order type-2 loop with
one extra pole from the ring's level-shift followers and a loop delay:

    G(s) = Icp Z(s) Kvco / (s N) x 1 / (1 + s / wp) x exp(-s Td)

    Z(s) = 1 / (s C2' + 1 / (R + 1 / (s C1))),   C2' = C2 + C_line

Icp is the tail current and the PFD's gain is Icp / 2 pi per radian. Kvco is in Hz per differential volt
(vc_p - vc_n), so 2 pi Kvco / s turns volts into radians and the two 2 pi cancel. The filter is one network
from each line to vss, and the pump sinks Icp from one line at a time, so the differential loop sees one
line's impedance Z(s), with the line's own load C_line (the followers' gates, the pump's outputs and the
wire) beside the filter's C2. Td is half a reference period, the PFD's sampling delay, plus the PFD's and
the divider's own delays.

The loop bandwidth is the crossover, where |G| = 1. The search steps a grid of 20 points a decade from
1 Hz to 1000 reference frequencies, requires exactly one place where |G| falls through 1, and bisects it
on the logarithm of frequency. Without the slow path |G| falls monotonically (two integrators against one
zero); the grid guards the slow path's case, where |1 + slow / fast| dips below 1 above the zero and rises
back. The phase margin is 180 degrees plus the phase of G there:

    PM = atan(w R C1) - atan(w R C1 C2' / (C1 + C2')) - atan(w / wp) - w Td + arg(1 + slow / fast)

## Slow path

reg's slow path integrates z_p - z_n, the voltage on the C1 nodes of both lines, onto Cs, which moves vr
and with it the ring's frequency. It acts on z, not on the line voltage vc:

    z = vc / (1 + s R C1)

    f = Kvco / (1 + s / wp) vc + slow_rate / (s + w_leak) x 1 / (1 + s / w_reg) x z

so G(s) above takes the bracket fast + slow in place of Kvco / (1 + s / wp), with

    slow(s) = slow_rate / ((s + w_leak) (1 + s R C1) (1 + s / w_reg))

slow_rate is in Hz/s per volt of z_p - z_n, df/dvr times the integrator's d(vr)/dt per volt. w_leak is
the pole of the leaky integrator (Rkeep and the transconductor's output resistance across Cs), and w_reg
the regulator's closed-loop pole from the slow path's steering pair to vr. `slow_crossover_hz` is where
|slow| = |fast|. The ratio falls monotonically, since the slow path has at least two poles more than the
fast path, and the same grid and bisection find it.

Because z falls above the filter's zero, the slow path's share at the loop crossover is nearly real.
For a leak-free slow path with w_s = slow_rate / Kvco, the second-order loop becomes exactly

    G = K (tau s^2 + s + w_s) / s^3,   tau = R C1,   K = Icp Kvco / (N C1)

so the slow path moves the filter's zero down by about w_s and adds a pole at 0 and a zero near -w_s.
To first order in w_s the doublet's phase at wc is -w_s / (wc (1 + wc^2 tau^2)) rad, not the
atan(w_s / wc) of a slow path on vc, and the gain falls by w_s tau / (1 + wc^2 tau^2). In the second-order
loop at the plan's values, with the slow crossover at fc/60 (180 kHz against 10.6 MHz), the margin falls by
0.043 degree (the model). The regulator's pole turns the measured slow path's phase past -180 degrees near
fc, so there it adds a few hundredths of a degree of margin instead.

In `step_offsets` the slow path adds two states, the integrator and the regulator's output, both in volts
of the tuning input (frequency over Kvco), which keeps the matrix's entries near the loop's own rates:

    slow' = w_s (z_offset + z) - w_leak slow,   reg' = w_reg (slow - reg)

and the oscillator runs at Kvco (control + reg). `z_offset` is z_p - z_n at the lock state. The slow
path integrates it from the first instant, so a run that starts with the control off centre sees the slow
path ramp the frequency, and the loop then walks z to -z_offset at the rate w_s + w_leak. Without a slow
path (slow_rate = 0) the states are absent and the offsets are those of the model before.

## Step response

`step_offsets` follows the loop one reference cycle at a time, as the settling run shows it: the offset of
each feedback edge from its reference edge (fb - ref) after a phase step, and optionally with a frequency
error of the oscillator. The PFD is tri-state: a reference edge raises UP, a feedback edge raises DN, and
the later edge ends the pulse. The pump delivers +-Icp into Z for that time; the reset pulse carries no
differential charge, since both tails sink during it. Between events the state (the C1 node, the line, the
follower output and the feedback phase) advances exactly by the matrix exponential of the linear system,
and each feedback edge is the time at which the phase integral of Kvco times the control reaches its next
target, found by Newton steps inside a bracket. The PFD and divider delays act as one delay between the
edges and the pump current, which gives the same offsets as delays on both sides of the PFD.

The phase step is the offset that the first feedback edge would have with the pump held off, which is how
the loop bench sets it up. A pump that acts before that edge (an UP pulse from an earlier reference edge)
brings it in a little.

## Interface

| Name | Use |
|---|---|
| `LoopParameters(icp, r, c1, c2, c_line, kvco, n, f_ref, pole_hz, delay_s, slow_rate=0, slow_leak_hz=0, reg_pole_hz=None)` | one lock point in SI units; `pole_hz` None for no follower, `delay_s` the PFD and divider delays only; `slow_rate` in Hz/s/V, 0 for no slow path |
| `LoopParameters.from_figures(mapping)` | the same from a mapping; the three slow-path keys may be left out, any other missing key and every unknown key raises |
| `crossover_hz(p)` | unity-gain frequency, the loop bandwidth |
| `phase_margin_deg(p)` | phase margin at the crossover, with the sampling delay and the slow path |
| `slow_crossover_hz(p)` | where the slow path's gain from the line equals the fast path's; raises without a slow path or with no crossing |
| `step_offsets(p, phase_step_s, cycles, freq_error_hz=0, z_offset=0)` | fb - ref at reference edges 0 to cycles - 1, in s |
| `open_loop(p, f)`, `open_loop_phase_deg(p, f)`, `impedance(p, s)` | G(j 2 pi f), its unwrapped phase, Z(s) |
| `fast_path(p, s)`, `slow_path(p, s)` | frequency per volt of the line through the followers and through the slow path |

Every figure must be a finite number, positive where zero makes no sense (icp, r, c1, kvco, f_ref, pole_hz,
reg_pole_hz) and not negative elsewhere; n must be a whole number. Anything else raises `ModelError`.

tests/test_model.py checks the model against answers worked by hand: a second-order loop (C2 = 0, no pole,
no circuit delay) whose crossover and margin have a closed form, the factor of two in Icp, Kvco or N that
moves the crossover by the closed form's amount (about 2), the margin that a delay costs (360 fc Td), each
third-order term, the first two offsets after a phase step in the second-order loop (two quadratics), the
first offset after a frequency error, the sign of the response, and garbled or missing figures. For the
slow path it checks the second-order loop's crossover and margin against the exact cubic of
K (tau s^2 + s + w_s) / s^3, the doublet's cost and the crossover's shift against their first-order forms,
the slow crossover's closed form, the step response without a slow path against the earlier model's
offsets, the first two edges of a slow-path ramp (a quadratic), and a 600-cycle run from z_offset = 0.1 V,
whose offsets follow the ramp's -rho (C1 + C2') / (Kvco Icp f_ref), with rho = slow_rate z_offset
exp(-(w_s + w_leak) t), within 2 % and its decay within 1 %.

## Model bench

mustel/benches/model.py (bench `model`, every corner) measures the blocks at its own corner and then
evaluates the model at every lock point that the loop can hold after calibration. It runs no noise analysis.
The jitter bench (doc/notes/jitter.md) calls its functions for the N = 16 pair and adds the noise runs.

| Parameter | Run in the bench | Source |
|---|---|---|
| f and Kvco | ring and buffers, one transient at each of -0.2, -0.1, 0, +0.1 and +0.2 V stepping through the six chosen bands | Kvco from a cubic least-squares fit of f(v) |
| bands | band 0 and band 31 in one run at the window centre, then one run of each first guess and its two neighbours | 1/f linear in the code between measured bands for the first guess, then the pair whose centres bracket N x 250 MHz |
| Icp | operating point of bias and pump with the lines on sources at vdd/2 +- v/2, tails dumping and steered | mean of the UP and DN tails at each level |
| R, C1, C2 | .ac of the filter alone, lines held at their level through 1 MH | linear least squares of Y (1 + s R C1) = G + s (G R C1 + C1 + C2) + s^2 R C1 C2, which must match within 1 % from 100 kHz to 1 GHz |
| C_line | .ac of the filter with the pump's outputs, the ring's tuning inputs and the wires, per band and level | least squares of Im(Y - Y_filter) = w C from 10 to 100 MHz |
| pole | `oscillator.follower_poles`, the lower of the two followers | the ring's own .ac of each follower |
| PFD delay | 6 cycles of bias, PFD, pump and filter, fb 200 ps late and early | ref to UP rising and fb to DN rising at the pump's switch gates, mean |
| divider delay | buf, div2 and div678 at N = 16 from a ring-node stand-in at 4.0 GHz | ring node to fb, one div2 input edge to the fb edge it makes |
| load line, df/dvr | the preset's band and control on a forced vr at `line_vr_v` and 10 mV above (`reg.forced`) | the current's and the frequency's differences |
| slow path | .ac of reg on that load line, track_en high, z_p - z_n at the preset's control and at 0 (benches/reg_slow.sp) | least squares of 1 / H = a0 + a1 s + a2 s^2 from 100 Hz to 3 MHz, which must match within 5 %; its roots are the leak and the regulator's pole |

The pump is disabled in the .ac decks. With no pulses to balance, its common-mode loop would rail and put
the sources' whole current on the held lines (45 to 75 uS of conductance and a negative capacitance in the
first try); disabled, its outputs add 2.6 fF, about what they add when enabled (2.4 fF).

The band search keeps the band whose count at the window centre lies nearest the target, so for each divide
ratio (12, 14 and 16) the loop can run in either band of the pair whose centres bracket N x 250 MHz. Drift
can then take the control anywhere between the edge comparators' thresholds (+-0.2 V) before band_track
steps. The bench takes every one of these points at nine levels from -0.2 to +0.2 V, with Kvco from the
band's own curve at that level and Icp and C_line interpolated between their measured levels.

| Figure | Meaning |
|---|---|
| bw_ratio | largest over smallest crossover of all lock points |
| pm_min_deg | least phase margin of all lock points |
| bw_max_mhz, bw_min_mhz | largest and smallest crossover |
| icp_ua, icp_ua_min, icp_ua_max | Icp at 0 V, and its range over the reach |
| r_kohm, c1_pf, c2_pf | the filter's fitted values |
| c_line_ff_min, c_line_ff_max | the line load over bands and levels |
| pole_mhz | the follower pole used |
| pfd_delay_ps, divider_delay_ps | the two circuit delays |
| kvco_ghz_per_v_min, kvco_ghz_per_v_max | Kvco over all lock points |
| band_nN, band_nN_neighbour | the band nearest N x 250 MHz at the centre, and the other of its pair |
| slow_preset_band, slow_preset_v | the preset: the N = 16 band nearest 4.0 GHz and the control that gives 4.0 GHz in it |
| slow_load_ohm, slow_load_source_v | the ring's load line at the preset |
| dfdvr_ghz_per_v | df/dvr at the preset |
| slow_rate_per_s, slow_leak_hz, reg_pole_mhz | the slow path at the preset's control |
| slow_rate_centre_per_s, slow_leak_centre_hz, reg_pole_centre_mhz | the same at z_p = z_n |
| slow_crossover_khz, slow_separation | the slow crossover at the preset's lock point, and its loop bandwidth over it |
| slow_separation_min | the least loop bandwidth over slow crossover of all lock points |
| cpu_s | CPU time of the bench and its runs |

`model.slow_path(folder, resistance, source, vdiff)` makes the slow path's measurement for a load line
(resistance in Ohm to a source in V) and a z_p - z_n, and returns its rate (1/s), leak_hz and pole_hz.
The deck's 1 GH inductor from Cs to vmid holds Cs at the centre at DC, as the preset leaves it; without
it the transconductor's DC current at any control off centre would rail Cs in the operating point.
The transconductor's gain peaks at z_p = z_n (5.88e4 /s there at tt against 4.69e4 /s at the preset's
+27 mV, Cs of 20 pF) and the loop always ends its tracking there, so every lock point takes the larger
of the two rates. df/dvr enters each lock point as the preset's df/dvr over f times the point's
frequency. The reg bench's forced runs give df/dvr / f 4 to 5 /V from 5.4 to 1.9 GHz, higher toward the
bottom, so the N = 12 points may read their slow crossover up to about 20 % low.

The bench writes every lock point to model_points.csv in its folder and names the widest, the narrowest and
the least-margin point on stderr. It stops with an error when `oscillator.follower_poles` is missing, so a
ring without it never gives a model figure.

### Ring runs

Every ring run holds one control level from the operating point and steps the band code through kit
buffers inside the transient, as `oscillator.level_runs` does for the osc bench. The followers then settle
once a run, where a run of one band at five levels needs a settled hold after every control step. The
runs use the osc bench's stimulus, deck and read (both edges of the eight ring phases), and save only the
eight phases.

| Run | Level | Bands | Hold before the first read |
|---|---|---|---|
| ends | 0 V | 0, 31 | start only |
| search | 0 V | each first guess and its two neighbours (nine bands) | start and settle_time() |
| levels | each of the five levels | the six chosen bands, in rising code | start and settle_time() |

The start is 0.3 ns and two periods, and settle_time() is five follower time constants (2.25 ns at tt,
3.3 ns at ss). Every later band in a run holds for 1.5 periods after its step and is read over 2.05
periods. The maximum step is 50 steps a cycle of the run's median band, except in the level runs, which
take 50 steps a cycle of 0.95 x 3.5 GHz (6.015 ps, `LEVEL_STEP`) whatever bands they read, so that the jitter
bench reads the N = 16 pair at the same step.

- The ends run serves the first guesses only, so it is not settled. Its read windows come from 4.0 GHz
  for band 0 and 1.8 GHz for band 31, below their 4.4 and 2.0 GHz at ss, and its maximum step from
  6.5 GHz, band 0 at ff.
- A second search run is made only for a ratio whose pair is not among the bands read so far, around new
  guesses from all of them, and the walk of `bracketing_pair` reads further bands after that. At tt, ss
  and ff the first search found every pair.
- The five level runs share one timeline, set from 0.95 of each band's centre, so every band is read at
  the same times and after the same steps at every level. The small remainder of each band step is then
  alike at every level and cancels in Kvco.

## Results

`SIGNOFF_CORNER=<corner> SIGNOFF_DIR=<folder> python3 -m mustel.benches.model`, every figure from the
model on block figures that the bench measured on the schematic at that corner. The ring has AC-coupled
slices behind its followers, and lf.sp holds C2 = 0.12 pF a line, 0.357 to 0.361 pF with the line's own
load at tt.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bw_ratio | 1.165 | 1.155 | 1.140 | <= 1.3 |
| pm_min_deg | 62.65 | 63.64 | 60.48 | >= 55 |
| bw_max_mhz | 11.96 | 11.58 | 10.28 | <= 12.65 (stretch) |
| bw_min_mhz | 10.27 | 10.02 | 9.02 | >= 7.9 (stretch) |
| widest point (N, band, V) | 14, 14, -0.05 | 12, 12, 0 | 14, 20, -0.05 | |
| narrowest point | 16, 11, +0.2 | 14, 8, +0.2 | 14, 21, +0.2 | |
| least margin at | the widest | the widest | the narrowest | |
| Kvco over the points (GHz/V) | 0.511 to 0.763 | 0.493 to 0.747 | 0.524 to 0.788 | |
| Icp at 0 V (uA), range over the reach | 297.7, 295.9 to 297.7 | 260.6, 257.7 to 260.6 | 286.4, 284.8 to 286.4 | |
| R, C1, C2 | 5.300k, 15.00p, 0.120p | 6.095k, 17.25p, 0.138p | 4.505k, 12.75p, 0.102p | |
| C_line (fF) | 236.9 to 240.7 | 223.9 to 227.2 | 251.6 to 256.0 | |
| follower pole (MHz) | 761 | 618 | 732 | |
| PFD and divider delay (ps) | 34.3 + 57.4 | 47.5 + 82.2 | 25.9 + 42.0 | |
| bands, N = 12 (nearest, other) | 22, 21 | 13, 12 | 28, 27 | |
| bands, N = 14 | 15, 14 | 7, 8 | 21, 20 | |
| bands, N = 16 | 10, 11 | 3, 2 | 15, 16 | |
| cpu_s (ring runs) | 217 (152) | 198 (154) | 239 (180) | 300 (budget) |

Over all three corners the crossover spans 9.02 to 11.96 MHz, a ratio of 1.33 against the stretch goal of
1.6. The margin is least at ff, where the passives are 15 % low: the zero (R C1 = 57 ns, 2.8 MHz) lies
nearer the narrowest crossover there. The CPU figures are from a machine with a load average of 3 to 7
on its 8 cores, other benches running.

### Results with reg

The tuning runs go through `oscillator.stimulus`, which places reg beside the ring. The line deck's ring
copies (`Xring_<band>`) first ran from one reg instance with its slow path held; there every copy sits in
its stopped state, so vr lay up to 22 mV below the single running ring's, and at ff (-40 C) the operating
point with reg on six stopped copies found no solution (one copy of bands 2, or of 13 and 14, converged in
13 and 26 s; bands 7 and 8 did not in 400 s, with or without a .nodeset of vr or of reg's nodes). The
copies now sit on a source at the vr that reg holds under the running ring, the mean of v(vr) over the
second half of the centre level's tuning run (`model.running_supply`), printed as `line_vr_v`; with it
the line deck at ff takes 22 s and the model bench at ff 94 s of wall time (signoff sim model --corner ff,
commit eea459d).

Each column is one run of `signoff sim signoff/mustel.toml model --corner <corner>` on the schematic with the
doubled oscillator wire loads, MUSTEL_WORKERS at 1, beside the loop and jitter benches. The run folder is
build/signoff/mustel.sim.model/spec/model/<corner>, and its output is kept as
build/work/runs/model_<corner>.log.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bw_ratio | 1.173 | 1.158 | 1.172 | <= 1.3 |
| pm_min_deg | 63.04 | 66.17 | 60.09 | >= 55 |
| bw_max_mhz | 11.55 | 8.33 | 13.14 (missed) | <= 12.65 |
| bw_min_mhz | 9.85 | 7.20 (missed) | 11.21 | >= 7.9 |
| widest point (N, band, V) | 16, 7, -0.05 | 12, 25, 0 | 14, 8, -0.05 | |
| narrowest point | 16, 7, +0.2 | 14, 17, +0.2 | 12, 16, +0.2 | |
| Kvco over the points (GHz/V) | 0.496 to 0.750 | 0.358 to 0.522 | 0.662 to 1.025 | |
| bands, N = 12, 14, 16 (nearest) | 21, 13, 8 | 26, 17, 10 | 15, 9, 4 | |
| follower pole (MHz) | 892 | 726 | 857 | |
| C_line (fF) | 236.9 to 240.0 | 223.8 to 226.2 | 251.5 to 255.3 | |
| vr at the line deck's operating point (V) | 0.506 | 0.574 | 0.454 | |
| cpu_s | 175 | 200 | 199 | |

Two rows are missed, and the cause is the ring's Kvco on vr, not the bench. At ss Kvco over the lock points
fell from 0.49 to 0.75 GHz/V before reg to 0.36 to 0.52 GHz/V, under the plan's Kvco/f of 0.13 per volt
(0.52 GHz/V at 4.0 GHz), and the narrowest crossover (N = 14, band 17, +0.2 V) reads 7.20 MHz. At ff it rose
from 0.52 to 0.79 GHz/V to 0.66 to 1.03 GHz/V, and the widest crossover reads 13.14 MHz. The spread of Kvco
over the corners (2.9 from the ss low to the ff high) is now wider than the bandwidth rows allow. Icp, the
filter and the delays are as before. No limit was eased, and the pump and filter were left as they are,
since the ring's gain spread is the ring's to close.

### The split from the jitter bench

The noise runs moved to the jitter bench, and the level runs' step went from the median of the six bands'
estimates (6.011, 6.009 and 5.991 ps at tt, ss and ff) to `LEVEL_STEP` (6.015 ps). Both versions were run
directly on three cores within one hour, the combined bench on an export of commit b163a54
(/work/runs/jitter/before_<corner>) and the model bench on this tree (/work/runs/jitter/after_model_<corner>):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bw_ratio | 1.1622 | 1.1529 | 1.1568 | 1.1536 | 1.1430 | 1.1393 |
| pm_min_deg | 62.76 | 62.77 | 63.95 | 63.96 | 60.41 | 60.43 |
| bw_max_mhz | 11.777 | 11.758 | 11.232 | 11.227 | 10.151 | 10.167 |
| bw_min_mhz | 10.134 | 10.199 | 9.710 | 9.732 | 8.881 | 8.923 |
| Kvco over the points (GHz/V) | 0.493 to 0.765 | 0.496 to 0.764 | 0.478 to 0.726 | 0.479 to 0.723 | 0.514 to 0.773 | 0.517 to 0.771 |
| cpu_s | 523 | 253 | 671 | 166 | 669 | 260 |

Every band, Icp, filter value, line load, pole and delay is the same. The bandwidths moved by up to 0.6 % and
bw_ratio by up to 0.8 %, all at the ends of the reach, where the cubic fit's Kvco follows a small change of
the reads. At ff, band 15's Kvco at +0.2 V moved from 0.690 to 0.709 GHz/V. That is about twice the
spread of the scratch pairs below. The model bench alone at ss with the old step
(/work/runs/jitter/median_step/model_ss) printed the combined bench's figures to the last digit in 175 CPU s.

### Level runs against tuning runs

The bench used to measure each band with `oscillator.tuning_run`, one transient a band that steps the
control through the five levels and holds each for settle_time(), plus one run each for band 0 and band
31. That cost 346 to 427 CPU s a corner, 295 to 384 of them in the ring runs. Both versions were run on
the same tree, the earlier one first, with the command above.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bw_ratio | 1.1647 | 1.1649 | 1.1713 | 1.1554 | 1.1500 | 1.1400 |
| pm_min_deg | 62.66 | 62.65 | 63.55 | 63.64 | 60.40 | 60.48 |
| bw_max_mhz | 11.964 | 11.961 | 11.668 | 11.576 | 10.307 | 10.278 |
| bw_min_mhz | 10.272 | 10.268 | 9.962 | 10.019 | 8.963 | 9.016 |
| Kvco over the points (GHz/V) | 0.505 to 0.764 | 0.511 to 0.763 | 0.494 to 0.755 | 0.493 to 0.747 | 0.519 to 0.791 | 0.524 to 0.788 |
| ring time points | 22341 | 11578 | 29285 | 12455 | 24162 | 11892 |
| cpu_s | 346.0 | 217.4 | 427.2 | 197.9 | 369.4 | 238.8 |
| of which ring runs | 295.2 | 152.0 | 383.9 | 154.2 | 298.5 | 179.9 |

Both versions chose the same bands at every corner. The ring runs take half the time points, mostly
because a level run settles the followers once for six bands instead of once a level and band. A level run
steps at 50 steps a cycle of its median band, where a tuning run took 50 steps a cycle of 1.15 times its
own band. The coarser step reads the bands up to 8 MHz lower, nearly alike at every level, so it can move
the bracketing only where a centre lies that close to N x 250 MHz.

The runs carry some numerical noise. Two pairs of scratch runs of the new bench, whose level timelines
differ by under 0.1 ps (tt, search estimates from an earlier version of the ends run) and by 0.01 % (ss),
show it:

| Pair | Largest read difference | bw_ratio | bw_max_mhz | bw_min_mhz | pm_min_deg |
|---|---|---|---|---|---|
| tt | 1.26 MHz | 1.1691, 1.1649 | 12.005, 11.961 | 10.268, 10.268 | 62.61, 62.65 |
| ss | 0.21 MHz | 1.1549, 1.1554 | 11.579, 11.576 | 10.026, 10.019 | 63.64, 63.64 |

At tt the two versions agree within that noise. At ss and ff bw_ratio fell by 1.4 and 0.9 %, which is more.
The tuning runs read Kvco 3 to 8 % low at -0.2 V in every band, and within 5 % of the level runs
elsewhere in the reach. The narrowest point at tt and ss, which lay at -0.2 V with tuning runs, is now the
same band at +0.2 V, and bw_min_mhz rose by 0.6 % at ss and ff.

A tuning run reads its first level (-0.2 V) from the operating point and every later one after a 0.1 V
step, and five follower time constants leave a little of each step. Scratch runs at tt on band 10, all at
the level runs' step (5.93 ps), compared both reads with the same band held for 9 ns from the operating
point at each level:

| Read against the 9 ns hold (MHz) | -0.2 V | -0.1 V | 0 | +0.1 V | +0.2 V | Largest Kvco error |
|---|---|---|---|---|---|---|
| tuning run | +1.47 | -1.31 | -2.18 | -1.82 | -1.61 | -5.7 % at -0.2 V |
| level runs | +1.52 | +1.61 | +1.66 | +1.18 | +0.83 | -0.7 % at +0.2 V |

The level runs read every level about 1.5 MHz high, because the ring's start still drifts a little at the
first read, and that offset cancels in Kvco. Their curve is therefore the more settled one.

### Slow path figures

Each column is one run of `signoff sim signoff/mustel.toml model --corner <corner>` on the schematic with the
doubled oscillator wire loads, MUSTEL_WORKERS at 2, on this tree with the regulator's Cs at 20 pF
(/work/scratch/i14/model_tt and model_ff) and at 80 pF (/work/scratch/i14/cs80_model_tt, model_ss and
cs80_model_ff). The slow crossover, the separations and the rows are from the model on block figures that
the bench measured there. The figures without the slow path are from the clean run of commit 9e83b16, whose circuits
and model bench are those of this tree.

| Figure | tt 20 pF | ff 20 pF | tt 80 pF | ss 80 pF | ff 80 pF | Limit |
|---|---|---|---|---|---|---|
| preset band, control (V) | 6, +0.027 | 6, -0.028 | 6, +0.027 | 5, +0.048 | 6, -0.028 | |
| load line (Ohm to V) | 45.7 to 0.345 | 33.8 to 0.348 | 45.7 to 0.345 | 59.9 to 0.342 | 33.8 to 0.348 | |
| dfdvr_ghz_per_v | 14.00 | 19.17 | 14.00 | 9.35 | 19.17 | |
| slow rate at the preset, at z_p = z_n (1/s) | 4.69e4, 5.88e4 | 5.93e4, 8.42e4 | 1.17e4, 1.47e4 | 7.00e3, 1.02e4 | 1.48e4, 2.10e4 | |
| leak (Hz), preset and centre | 1213, 1334 | 1727, 1747 | 302, 332 | 247, 298 | 431, 435 | |
| regulator's pole (MHz) | 6.76 | 9.37 | 6.79 | 5.06 | 9.41 | |
| slow_crossover_khz | 183.9 | 278.1 | 46.0 | 27.7 | 69.7 | |
| slow_separation | 59.8 | 41.7 | 239.4 | 308.3 | 166.9 | >= 100 (plan) |
| slow_separation_min | 50.4 | 29.7 | 201.6 | 211.7 | 118.7 | >= 100 (plan) |
| bw_ratio | 1.1518 | 1.1598 | 1.1512 | 1.2773 | 1.1578 | <= 1.3 |
| pm_min_deg | 62.97 | 60.74 | 62.93 | 65.75 | 60.65 | >= 55 |
| bw_max_mhz | 11.727 | 11.740 | 11.734 | 9.207 | 11.763 | <= 12.65 |
| bw_min_mhz | 10.182 | 10.123 | 10.193 | 7.208 (missed) | 10.159 | >= 7.9 |
| cpu_s | 161.2 | 175.2 | 154.5 | 151.0 | 166.2 | |

Without the slow path the same rows read 1.1510, 62.91, 11.736 and 10.196 at tt, 1.2770, 65.74, 9.208 and
7.211 at ss, and 1.1572, 60.62, 11.770 and 10.172 at ff, so with Cs at 80 pF the slow path moves no row by
more than 0.04 degree or 0.02 MHz. bw_min_mhz at ss is missed with and without it, on the ring's Kvco on vr
(Results with reg above). The least separation lies at +0.2 V, where Kvco and the crossover are lowest, and
at N = 12 at ff. With Cs at 20 pF the separation was 50 at tt and 30 at ff, against the plan's 100, so Cs is
now 80 pF (`circuits/reg.sp`). The start bench at ss on the 80 pF tree (/work/scratch/i14/cs80_start_ss)
read a start-up error of 0.0720 % (0.0721 % in the clean run, limit 0.1 %) with restart_ok = 1: the
operating point leaves Cs at the centre and the preset switch holds it there through the wait.

The reg bench at tt on the 80 pF tree (/work/scratch/i14/cs80_reg_tt) printed every figure as the clean run
did, since it puts the slow path at the ends of its range. reg_pushing is missed there with and without the
change (0.87 GHz/V at 10 MHz against 0.5).

The slow path's own runs cost 20 CPU s at tt, rerun alone from the tt run's folder: 7.9 and 8.5 s for the
two forced ring runs and 2.4 and 1.4 s for the two .ac decks. They run beside the line deck. The CPU figures are from a shared machine and compare only roughly with the clean
run's 200.4, 182.2 and 199.8 s at tt, ss and ff, which ran on another.

## Earlier ring

On the ring whose varactor slices sat on the control lines (no followers), a first version of the bench
(five levels, Kvco from second-order differences, lock points at the five levels) run without a pole
through a scratch wrapper, since that ring has no follower_poles, gave at tt:
bw_ratio 3.30, pm_min_deg 58.05, bw 4.18 to 13.79 MHz, Kvco 0.19 to 0.90 GHz/V, C_line 63 to 103 fF,
280 CPU s. The bandwidth ratio failed on the in-band Kvco spread (5.8 to 1 across band 10's window), as the
plan expected. C_line there is the slices' capacitance at the ring's DC operating point, which is below
their average over a cycle (0.1 to 0.3 pF a line), so that margin was optimistic.

## Planted fault

tests/faults/pump_reference_fins.patch enters the pump's reference diode with 8 fins where it needs 78.
The tails then mirror about 4.7 times the bias current, and the crossover and margin move with them, so
`phase_margin` fails while `bandwidth_ratio`, a ratio, hardly moves. The patch applies with `patch -p1`
from the project's root. The bench at tt with the patched cp.sp (given as $SIGNOFF_NETLIST, on the same
tree as the tt column above, 218 CPU s):

| Figure | Without the fault | With the fault |
|---|---|---|
| icp_ua | 297.7 | 1401.0 |
| bw_min_mhz to bw_max_mhz | 10.27 to 11.96 | 41.46 to 48.54 |
| bw_ratio | 1.165 | 1.171 |
| pm_min_deg | 62.65 | 17.95 |

The fault was not run at ss and ff. After the split from the jitter bench, the patched tree's model bench at
tt (/work/runs/jitter/fault_model_tt) gave icp_ua 1401.0, bw 41.21 to 47.88 MHz, bw_ratio 1.162 and
pm_min_deg 18.74 in 233 CPU s, so the fault is still caught by the short bench.

With reg in the line deck, the patch applied to a scratch export of the tree and `signoff sim
signoff/mustel.toml model --corner tt` run there gave icp_ua 1401, bw 39.96 to 47.21 MHz, bw_ratio 1.182 and
pm_min_deg 20.12 in 162 CPU s (output kept as build/work/runs/model_tt_fault.log), so `phase_margin` still
fails on the fault. It was not run at ss and ff.

## Problems met

- Three reach levels. A first version measured f at -0.2, 0 and +0.2 V only. Its Kvco is linear in v and
  misses the fall at both ends of the reach: bw_ratio read 1.10 at tt against 1.15 from five levels on the
  same ring (scratch runs of the bench). The bench now measures five levels and fits a cubic.
- Guesses off by one band. With 1/f linear between bands 0 and 31 alone, the first guess for N = 12 fell
  on band 19 where the pair was 20 and 21, and rounding down instead put N = 16 on band 8 where the pair
  was 9 and 10 (tt), so the walk paid a whole tuning run each time. The guess is now the band nearest
  target, which belongs to the pair whichever side of target it falls, and one search run reads it with
  both neighbours. A second run, only where that misses, guesses again with 1/f interpolated between all
  the bands read so far.
- Divider run at ff. At 50 steps a cycle (5 ps) the stand-in run stopped on a too-small step at the tie
  cell's output 0.17 ns in; 3 ps passed, and the run now takes 2.5 ps. At ss the second feedback edge came
  at 6.75 ns, after the first version's stop, and the run now lasts 7.5 ns.
- PFD delay from the pump's charge. The first version took the centroid of the differential pump charge
  behind the midpoint of the two input edges (38.7 ps at tt, against 34 ps from the PFD's output edges).
  With the planted fault's 1.4 mA tails it read -66 ps, because the tails' mismatch during the reset pulse
  carries differential charge, and the model refused the negative delay. The bench now takes the PFD's
  output edges, which leaves out the few ps that the pump's switches add.
- CPU. With `oscillator.tuning_run` every level of every band was held for five follower time constants
  (2.25 ns at tt), so a band cost 14 to 16 ns of ring and the bench 346 to 427 CPU s on the current tree,
  over its budget of 300. Fix: one transient a level through all six bands, one search run at the window
  centre for the three ratios, and one unsettled run for band 0 and band 31 in place of two settled ones.
  The bench now takes 198 to 239 CPU s.
- Kvco low at -0.2 V. The tuning runs read every level after the first one behind a 0.1 V step that five
  follower time constants do not quite settle (1.3 to 2.2 MHz low at tt), and the first from the operating
  point, slightly high. Kvco at -0.2 V read 3 to 8 % low. Fix: the level runs read every level from the
  operating point at the same time after the start, as in Level runs against tuning runs above.

- Slow path fit at ss. Fitted from 100 Hz to 10 MHz, one pole behind the integrator missed the ss sweep by
  8.9 %, since reg lags 5 degrees beyond one pole at 10 MHz there. The fit now stops at 3 MHz, over a decade
  above the slow crossover, where it misses by 1.3 % at ss. The slow path carries under 0.5 % of the loop
  gain at the crossover, so the lag left out moves the margin by under 0.03 degree.
- Slow crossover at fc/30. With Cs at 20 pF the slow path crossed the fast path at fc/50 at tt and fc/30 at
  ff (N = 12, +0.2 V), against the plan's fc/100. Fix: Cs of 80 pF, which puts the least separation at 119
  (ff) and 202 (tt). Rkeep stays at 10 MOhm, and the leak moves down with Cs to 250 to 440 Hz.

Not run: the model against the settling run (the loop bench does this) and corner crossings. The jitter
budget is a bench of its own (doc/notes/jitter.md), which reuses this bench's runs for the N = 16 pair.
