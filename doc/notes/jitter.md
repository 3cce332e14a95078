# Jitter budget

The random jitter of the PLL is an estimate from simulated sensitivities and device noise, since ngspice has
no periodic noise analysis and its devices are silent in transient. The jitter bench
(mustel/benches/jitter.py, bench `jitter`, every corner) measures every source at its own corner on the
schematic with doubled oscillator wire loads, carries each through the phase-domain model's loop transfer
(mustel/noise/budget.py) and integrates the output phase noise from 100 kHz to 100 MHz at 4.0 GHz. It
prints `jitter_ps` (the jitter row, at ss), `fom_db` (every corner), the share of each source
(`jitter_ring_ps` and so on), the ISF, q_max and df/dvbp, the power, the noisiest point and `cpu_s`, and
writes phase_noise.csv (the noisiest point's spectra) and jitter_points.csv (every N = 16 point) to its
folder.

## Loop parameters

Benches share no results, so the jitter bench measures its own loop at the N = 16 lock points. It calls the
model bench's functions (doc/notes/model.md) for the N = 16 pair only:

| Parameter | Runs |
|---|---|
| bands and f(v) | the ends run, one search run of the N = 16 guess and its two neighbours, five level runs of the pair |
| Icp | the pump's operating points at the five levels |
| R, C1, C2 and C_line | the line run with the pair's two bands |
| follower pole | `oscillator.follower_poles` |
| PFD and divider delays, reset pulse, power | the PFD run and the divider run |

The level runs take the model bench's step (6.015 ps, 50 a cycle of 0.95 x 3.5 GHz) whatever bands they read.
At the pair's own median step (5.29 ps at ss) the jitter bench read the pair's curves slightly higher, so
the control level at 4.0 GHz moved from -0.0776 to -0.0820 V. The pump's noise at the held lines rose by
6 % at 100 kHz with it, and the jitter from 0.972 to 1.007 ps (run /work/runs/jitter/median_step/jitter_ss).
The pump's noise is that sensitive to the line level at ss, and the budget measures it at this one level for
every lock point.

As in the model bench, the block runs go beside the tuning runs, and the noise runs go beside the line run.

## Sources

| Source | Measured by | Reaches the output through |
|---|---|---|
| ring devices | ISF from 20 kicks of 1 fC in one 200-steps-a-cycle window, device noise into a phase node by .noise at 16 bias points along the cycle | 1 / (1 + G) |
| pump and filter | .noise of bias, pump and filter with both lines held at the lock level, as the differential current into the lines, with the tails dumped and with both tails steered into the lines | (2 pi N / Icp) G / (1 + G) |
| regulator | .noise of vr with reg and bias at their operating point and the ring replaced by its load line (vr's output spectrum), times df/dvr; df/dvr and the load line come from two ring runs with a source of +-5 mV in series between reg's vr and the ring's vr port | 1 / (1 + G) |
| tuning followers | .noise of each follower output referred to its own control line, on the stopped ring with vr held at reg's level there, times Kvco | 1 / (1 + G) |
| reference | the input profile, -140 dBc/Hz at 100 kHz falling to a floor of -160 dBc/Hz above 1 MHz, times N^2 | G / (1 + G) |

G is the model's open loop (pump, filter with the line loads, Kvco, follower pole and the loop delay) at each
N = 16 lock point, and the figure is that of the noisiest point: both bands that the search can leave for
4.0 GHz and every control level within the band's reach.

The ring supply is one line of the budget: `sources.regulator_gain` measures df/dvr and the ring's load line,
`sources.regulator_noise` takes vr's noise on that load line, `regulator_phase` turns it into S_phi, and the
budget holds it as the entry `regulator`. The load line is the ring's mean current against vr through the
two runs' points, as the reg bench takes it. Before commit c19246e vr's noise came from a .noise of reg with
the stopped ring on it; there the ring's devices added under 1 % of it from 1 to 100 MHz (tt, a scratch
.noise with each device's share written out), but at ff, -40 C that operating point found no solution with
reg at 0.23 mV/C (doc/notes/reg.md), and a stopped ring draws no running ring's current. The followers'
.noise runs on the stopped ring with vr held at the level reg gives it (oscillator.stopped_supply); the
followers run from vdd.

The ring's phase noise follows Hajimiri and Lee's impulse sensitivity model. For the white part of the noise
current, each of the eight phase nodes contributes the mean over the cycle of Gamma^2 times the density at
each bias point, divided by q_max^2 and (2 pi f)^2. The flicker part (the density above its value at
200 MHz) acts through the dc term of Gamma times the noise amplitude along the cycle, as one source
modulated by the cycle. The ISF is read as in doc/notes/ring_noise.md, with kicks every three periods
instead of six and each shift read from one period after its kick. At ss that moved the ISF's rms from 0.3762
to 0.3757 and the ring's jitter from 0.5234 to 0.5230 ps against kicks every five periods read from 1.5
periods on (both direct runs at ss of the model bench, which held the budget then).

The pump's tails reach the lines only during the PFD's reset pulse at lock, so their extra noise is weighted
by the pulse's share of the reference period (77.9 ps of 4 ns at ss, from the jitter bench's PFD run). The
static phase error, which would lengthen one tail's share by up to 10 ps, is left out.

The power in the figure of merit is the sum of three of the jitter bench's own runs: ring, phase buffers and
bias in the plain ISF window, bias, PFD and pump in the PFD run, and one phase buffer, div2 and div678 in
the divider run. The bias block and one phase buffer are counted twice, so the sum is slightly high. At ss
it reads 3.15 mW against the loop bench's 3.01 mW for the whole PLL.

## Results

From `SIGNOFF_CORNER=<corner> SIGNOFF_DIR=/work/runs/jitter/after_jitter_<corner> python3 -m
mustel.benches.jitter` run directly on this tree, three cores, other jobs sharing the machine. Every figure
is a model estimate from simulated sensitivities and device noise, with every parameter from block
simulations of the schematic with doubled oscillator wire loads.

| Figure | tt | ss | ff |
|---|---|---|---|
| jitter, total (ps) | 0.897 | 0.970 | 0.614 |
| ring devices (ps) | 0.384 | 0.523 | 0.392 |
| pump and filter (ps) | 0.784 | 0.787 | 0.374 |
| reference (ps) | 0.050 | 0.049 | 0.049 |
| header bias (ps) | 0.176 | 0.167 | 0.273 |
| tuning followers (ps) | 0.095 | 0.133 | 0.083 |
| power of the blocks (mW) | 4.718 | 3.149 | 6.866 |
| figure of merit (dB) | -234.21 | -235.28 | -235.87 |
| band, control voltage (V) | 10, +0.046 | 2, -0.077 | 15, -0.003 |
| noisiest point (band, V) | 10, +0.20 | 3, +0.20 | 16, +0.20 |
| ISF rms, dc | 0.343, -0.016 | 0.375, -0.001 | 0.311, -0.022 |
| q_max (fC) | 127.9 | 88.7 | 180.8 |
| df/dvbp (GHz/V) | -1.307 | -0.913 | -2.437 |
| CPU of the bench (s) | 422 | 392 | 612 |

Before the split, the model bench carried the budget. Run on an export of commit b163a54 in the same hour and
in the same way (/work/runs/jitter/before_<corner>), it gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| jitter, combined bench (ps) | 0.8952 | 0.9715 | 0.6163 |
| jitter, jitter bench (ps) | 0.8966 | 0.9700 | 0.6139 |
| change (%) | +0.16 | -0.15 | -0.39 |
| noisiest point, combined bench | 10, +0.20 | 3, +0.20 | 15, +0.20 |
| figure of merit, combined bench (dB) | -234.22 | -235.27 | -235.84 |

Both benches chose the same N = 16 pair at every corner, so the lock points are the same. At ff the
noisiest point moved from band 15 to band 16 at +0.2 V, where the two differ by 0.3 % in jitter, because the
level runs' step changed (doc/notes/model.md). The fresh-clone run of the test command on commit d4cf354
printed the combined bench's figures to the last digit, and doc/plots/phase_noise_ss.png is drawn from its ss
run. The jitter row (4 ps at ss) and its stretch (3 ps) are met with a wide margin, as is the figure of merit
(-230 dB, stretch) at every corner. `signoff sim signoff/mustel.toml jitter --corner tt` (cell ring, run under
build/signoff/mustel.sim.jitter) printed the same figures as the direct run at tt, in 486 CPU s.

The pump and filter lead at ss. Below about 3 MHz their output noise is the pump's flicker (the differential
current into the held lines falls from 47 pA/rtHz at 100 kHz to 5 pA/rtHz at 10 MHz with the tails dumped),
and the ring's devices lead from about 5 MHz up (doc/plots/phase_noise_ss.png). The header sits in triode
behind its filter, so its gain is under 1 GHz/V and its noise adds little.

Against the plan's budget at ss (budget, aim), every source is inside its budget, and all but the pump and
filter inside their aims: ring devices 0.52 ps (2.5, 0.7), pump and filter 0.79 ps (1.5, 0.4), header bias
0.17 ps (1.5, 0.3), reference 0.05 ps (1.0, 0.3), followers 0.13 ps (1.0, 0.3), total 0.97 ps (3.6, 1.0).
The pump's excess over its aim comes from the pump's own devices with their tails dumped, whose noise rises
toward low frequency and which the loop passes below its bandwidth. The filter resistors' share of the held
lines' current is under 2 pA/rtHz at 1 MHz (hand estimate from 4kTR through R and C1), against 26 pA/rtHz
in all. Which of the pump's devices dominates was not isolated.

## Results with reg

The ring runs from vr, the output of reg, and the header line of the budget is now the regulator's (section
"Sources"). Each column is one run of `signoff sim signoff/mustel.toml jitter --corner <corner>` on the
schematic with the doubled oscillator wire loads, MUSTEL_WORKERS at 2 (tt, ss) or 3 (ff), beside other
benches. The run folder is build/signoff/mustel.sim.jitter/spec/jitter/<corner>, and its output and
phase_noise.csv are kept as build/work/runs/jitter_<corner>.log and jitter_<corner>_phase_noise.csv. Every
figure is an estimate, as above.

| Figure | tt | ss | ff |
|---|---|---|---|
| jitter, total (ps) | 3.078 | 2.256 | 4.047 |
| ring devices (ps) | 1.292 | 0.997 | 1.718 |
| pump and filter (ps) | 0.567 | 0.278 | 1.070 |
| reference (ps) | 0.049 | 0.044 | 0.055 |
| regulator (ps) | 2.734 | 2.001 | 3.502 |
| tuning followers (ps) | 0.092 | 0.109 | 0.101 |
| power of the blocks (mW) | 3.752 | 3.935 | 3.661 |
| figure of merit (dB) | -224.49 | -226.99 | -222.22 |
| df/dvr (GHz/V) | 13.19 | 7.29 | 21.44 |
| vr at the noise operating point (V) | 0.509 | 0.597 | 0.456 |
| vr noise at 1, 10, 100 MHz (nV/rtHz) | 52.2, 7.1, 3.2 | 39.6, 9.5, 2.3 | 57.7, 7.2, 3.2 |
| band, control voltage (V) | 8, +0.031 | 10, -0.014 | 4, +0.022 |
| noisiest point (band, V) | 7, +0.20 | 11, +0.20 | 4, +0.20 |
| ISF rms, dc | 0.390, -0.025 | 0.342, -0.011 | 0.617, -0.039 |
| q_max (fC) | 110.4 | 111.7 | 153.7 |
| CPU of the bench (s) | 475 | 392 | 480 |

The jitter row (4 ps, ss only) and its stretch (3 ps) are met at ss, 2.26 ps. The figure of merit misses
-230 dB at every corner, and ff reads 4.05 ps, above the ss row's limit. The regulator leads at every
corner, against 0.17 to 0.27 ps for the header bias before. About 70 % of its variance lies between 1 and
10 MHz (tt and ss), where vr carries 7 to 58 nV/rtHz against the plan's 5 nV/rtHz, and df/dvr is 7.3 to
21.4 GHz/V against the plan's 5 GHz/V. A scratch .noise of the tt deck with each device's share written out
puts the reference core (Nc1 to Nc4 and Rc1) first at 1 MHz and the error amplifier's pair and load (Na_f,
Na_r, Na_d, Na_m) first at 100 MHz. The ring's devices doubled at ss (0.52 to 1.00 ps) and at ff (0.39 to
1.72 ps), with the ISF rms at ff at 0.62 against 0.31 before, on the ring resized for vr. Neither was
changed here: the regulator's noise and gain and the ring's sensitivity belong to those blocks.

## Cost

| Bench (CPU s) | tt | ss | ff |
|---|---|---|---|
| combined model bench, before the split | 523 | 671 | 669 |
| model bench | 253 | 166 | 260 |
| jitter bench | 422 | 392 | 612 |

All are direct runs on three cores within one hour, with a load average of 3 to 7 on the machine's 8 cores
(runs named above and in doc/notes/model.md). The jitter bench repeats the model bench's block runs and
its tuning runs for one band pair, so the two cost more than the combined bench did. The planted pump fault
reruns only the model bench, which no longer carries the noise runs (233 CPU s at tt with the fault). Over
the three corners and the fault, the test command's share drops from about 3720 to 2780 CPU s (estimate from
these runs with the fault's runs taken as the model bench's, not a sign-off run).
