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

The loop bandwidth is the crossover, where |G| = 1. |G| falls monotonically with frequency (two integrators
against one zero), so bisection on the logarithm of frequency finds it. The phase margin is 180 degrees
plus the phase of G there:

    PM = atan(w R C1) - atan(w R C1 C2' / (C1 + C2')) - atan(w / wp) - w Td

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
| `LoopParameters(icp, r, c1, c2, c_line, kvco, n, f_ref, pole_hz, delay_s)` | one lock point in SI units; `pole_hz` None for no follower, `delay_s` the PFD and divider delays only |
| `LoopParameters.from_figures(mapping)` | the same from a mapping; a missing or unknown key raises |
| `crossover_hz(p)` | unity-gain frequency, the loop bandwidth |
| `phase_margin_deg(p)` | phase margin at the crossover, with the sampling delay |
| `step_offsets(p, phase_step_s, cycles, freq_error_hz=0)` | fb - ref at reference edges 0 to cycles - 1, in s |
| `open_loop(p, f)`, `open_loop_phase_deg(p, f)`, `impedance(p, s)` | G(j 2 pi f), its unwrapped phase, Z(s) |

Every figure must be a finite number, positive where zero makes no sense (icp, r, c1, kvco, f_ref, pole_hz)
and not negative elsewhere; n must be a whole number. Anything else raises `ModelError`.

tests/test_model.py checks the model against answers worked by hand: a second-order loop (C2 = 0, no pole,
no circuit delay) whose crossover and margin have a closed form, the factor of two in Icp, Kvco or N that
moves the crossover by the closed form's amount (about 2), the margin that a delay costs (360 fc Td), each
third-order term, the first two offsets after a phase step in the second-order loop (two quadratics), the
first offset after a frequency error, the sign of the response, and garbled or missing figures.

## Model bench

mustel/benches/model.py (bench `model`, every corner) measures the blocks at its own corner and then
evaluates the model at every lock point that the loop can hold after calibration.

| Parameter | Run in the bench | Source |
|---|---|---|
| f and Kvco | `oscillator.tuning_run`, ring and buffers, at -0.2, -0.1, 0, +0.1, +0.2 V | Kvco from a cubic least-squares fit of f(v) |
| bands | band 0 and band 31 at the window centre, then the bands of each pair | 1/f linear in the code between measured bands for the first guess, then a walk to the pair whose centres bracket N x 250 MHz |
| Icp | operating point of bias and pump with the lines on sources at vdd/2 +- v/2, tails dumping and steered | mean of the UP and DN tails at each level |
| R, C1, C2 | .ac of the filter alone, lines held at their level through 1 MH | linear least squares of Y (1 + s R C1) = G + s (G R C1 + C1 + C2) + s^2 R C1 C2, which must match within 1 % from 100 kHz to 1 GHz |
| C_line | .ac of the filter with the pump's outputs, the ring's tuning inputs and the wires, per band and level | least squares of Im(Y - Y_filter) = w C from 10 to 100 MHz |
| pole | `oscillator.follower_poles`, the lower of the two followers | the ring's own .ac of each follower |
| PFD delay | 6 cycles of bias, PFD, pump and filter, fb 200 ps late and early | ref to UP rising and fb to DN rising at the pump's switch gates, mean |
| divider delay | buf, div2 and div678 at N = 16 from a ring-node stand-in at 4.0 GHz | ring node to fb, one div2 input edge to the fb edge it makes |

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
| cpu_s | CPU time of the bench and its runs |

The bench writes every lock point to model_points.csv in its folder and names the widest, the narrowest and
the least-margin point on stderr. It stops with an error when `oscillator.follower_poles` is missing, so a
ring without it never gives a model figure.

## Results

`SIGNOFF_CORNER=<corner> SIGNOFF_DIR=<folder> python3 -m mustel.benches.model`, every figure from the
model on block figures that the bench measured on the schematic at that corner. The ring was the
level-shifted one (followers on both lines, coupled slices) while it was still being rebuilt, and lf.sp
held C2 = 0.12 pF a line; later changes of either move these figures.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bw_ratio | 1.141 | 1.154 | 1.189 | <= 1.3 |
| pm_min_deg | 62.81 | 63.63 | 60.23 | >= 55 |
| bw_max_mhz | 11.78 | 11.52 | 10.14 | <= 12.65 (stretch) |
| bw_min_mhz | 10.33 | 9.99 | 8.53 | >= 7.9 (stretch) |
| widest point (N, band, V) | 14, 14, 0 | 14, 6, 0 | 14, 20, 0 | |
| narrowest point | 16, 11, -0.2 | 16, 3, -0.2 | 12, 29, -0.2 | |
| least margin at | the widest | the widest | the narrowest | |
| Kvco over the points (GHz/V) | 0.507 to 0.750 | 0.489 to 0.746 | 0.492 to 0.778 | |
| Icp at 0 V (uA), range over the reach | 297.7, 295.9 to 297.7 | 260.6, 257.7 to 260.6 | 286.4, 284.8 to 286.4 | |
| R, C1, C2 | 5.300k, 15.00p, 0.120p | 6.095k, 17.25p, 0.138p | 4.505k, 12.75p, 0.102p | |
| C_line (fF) | 236.9 to 240.6 | 224.2 to 227.7 | 251.6 to 255.7 | |
| follower pole (MHz) | 780 | 586 | 783 | |
| PFD and divider delay (ps) | 34.3 + 57.4 | 47.5 + 82.2 | 25.9 + 42.0 | |
| bands, N = 12 (nearest, other) | 22, 21 | 13, 12 | 28, 29 | |
| bands, N = 14 | 15, 14 | 7, 6 | 21, 20 | |
| bands, N = 16 | 10, 11 | 3, 2 | 16, 15 | |
| cpu_s (ring runs) | 458 (387) | 513 (465) | 473 (410) | 360 planned |

Over all three corners the crossover spans 8.53 to 11.78 MHz, a ratio of 1.38 against the stretch goal of
1.6. The margin is least at ff, where the passives are 15 % low: the zero (R C1 = 57 ns, 2.8 MHz) lies
nearer the narrowest crossover there. The CPU figures are from a machine with a load average of about 7
on its 8 cores.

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
ring as the tt column above):

| Figure | Without the fault | With the fault |
|---|---|---|
| icp_ua | 297.7 | 1401.0 |
| bw_min_mhz to bw_max_mhz | 10.33 to 11.78 | 41.61 to 48.08 |
| bw_ratio | 1.141 | 1.156 |
| pm_min_deg | 62.81 | 18.62 |

## Problems met

- Three reach levels. A first version measured f at -0.2, 0 and +0.2 V only. Its Kvco is linear in v and
  misses the fall at both ends of the reach: bw_ratio read 1.10 at tt against 1.15 from five levels on the
  same ring (scratch runs of the bench). The bench now measures five levels and fits a cubic.
- Guesses off by one band. With 1/f linear between bands 0 and 31 alone, the first guess for N = 12 fell
  on band 19 where the pair was 20 and 21, and rounding down instead put N = 16 on band 8 where the pair
  was 9 and 10 (tt), so the walk paid a whole tuning run each time. The guess is now the band nearest
  target with 1/f interpolated between all the bands measured so far, from N = 16 down; the nearest band
  belongs to the pair whichever side of target it falls.
- Divider run at ff. At 50 steps a cycle (5 ps) the stand-in run stopped on a too-small step at the tie
  cell's output 0.17 ns in; 3 ps passed, and the run now takes 2.5 ps. At ss the second feedback edge came
  at 6.75 ns, after the first version's stop, and the run now lasts 7.5 ns.
- PFD delay from the pump's charge. The first version took the centroid of the differential pump charge
  behind the midpoint of the two input edges (38.7 ps at tt, against 34 ps from the PFD's output edges).
  With the planted fault's 1.4 mA tails it read -66 ps, because the tails' mismatch during the reset pulse
  carries differential charge, and the model refused the negative delay. The bench now takes the PFD's
  output edges, which leaves out the few ps that the pump's switches add.
- CPU. Each tuning run now holds every level for five follower time constants (2 ns at tt), so a band
  costs 14 to 16 ns of ring, 45 to 80 CPU s, and the bench 460 to 510 CPU s. That is over the 6 minutes that the
  bench was planned for. Stepping both bands of a pair, or all six bands, inside one transient at each level
  would remove most of the holds; it is not done, and the bench keeps `oscillator.tuning_run`.

Not run: the model against the settling run (the loop bench does this), jitter, and corner crossings.
