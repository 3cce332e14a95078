# Mustel

Mustel is a 3.0 to 4.0 GHz integer-N charge-pump PLL, delivered as hard IP for ASAP7 low-threshold
FinFETs at 0.7 V. It multiplies a 250 MHz reference by N = 12, 14 or 16 and gives four quadrature
clocks to a quarter-rate serializer at 12, 14 or 16 Gb/s. The loop is differential from the pump
through the filter to a four-stage pseudo-differential ring oscillator. A 5-bit capacitor bank sets the
band, and the control lines reach the ring's varactor slices through two source followers, each slice
AC-coupled to its node so that it switches near mid-swing. Kvco then holds within 1.2 : 1 across each
band's reach, and because the slices follow the bank's weights, Kvco/f and with it the loop bandwidth
barely move with band or divide ratio.

```
            up, dn              vc_p, vc_n
ref_in --> PFD -------> pump --------+--------------------> ring --------> buf x 8 --> clk0, clk90,
(250 MHz)   ^            ^           |                      ^    |                     clk180, clk270
            |            | ibias   filter                vr |    | ph1
            |            |         z_p, z_n --+---------->  reg   v
            |           bias -- vbp ----------|----------->  ^   div2 (TSPC, /2)
            |                                 |              |    |
            |                                edge            |    |
            |                                 | near_high,   |    |
            +---- fb -------------------------|--------------|- div678 (/6, /7, /8)
                                              v              |
                      control logic (band, osc_en, osc_start, track_en, preset, cp_en, sel)
```

The ring runs from its own supply vr, which the regulator reg holds against vdd with a loop that crosses
at 79 MHz (ss) to 287 MHz (ff), and which rises with temperature (about 0.23 mV/C) to cancel most of the
ring's own drift. reg also holds a slow integral path from the filter's integral (z_p - z_n) into its
reference, with end flags, which the logic lets track (track_en high) once lock is read. The bias block (constant-gm, strong inversion) feeds the pump
tails, reg's amplifier and the ring's tuning followers (vbp), and the filter's common mode (vcm). The
control logic (rtl/, synthesisable SystemVerilog) enables the bias and waits 1536 reference cycles (6.1 us),
in which reg's filters charge from empty through their bypasses, then starts the ring, waits for its
supply and followers to settle, picks the band by a binary search on 256-cycle counts, hands over to the
loop, reads lock, and steps the band by one code when the edge comparators flag that the filter's integral
nears a window edge. The
design is pre-layout, on the kit's predictive models. No analog block is drawn, so
every wire load of the oscillator (ring, phase buffers and osc_core) is doubled as the layout estimate.

## Results

Every figure is from the schematic with doubled oscillator wire loads unless its row says model or belongs to
the logic (its RTL bench or its routed layout), and comes from one run of the test command on a fresh clone
(commit 66bc53e, 2026-12-24), which ended SIGNOFF OPEN. Limits are the specification's, or the project's own
where marked. Rows on the open list (signoff/pending) are run and printed by every sign-off run.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| Lowest frequency, bottom band at the window edge (GHz) | 2.315 | 2.342 | 2.246 | <= 3.0 | osc |
| Highest frequency, top band at the window edge (GHz) | 4.897 | 4.676 | 5.064 | >= 4.0 | osc |
| Least band overlap (%) | 62.49 | 52.12 | 69.36 | >= 25 | osc |
| Kvco/f spread over bands | 1.026 | 1.035 | 1.074 | <= 1.10 (stretch) | osc |
| Kvco max/min over each band's reach, worst band | 1.132 | 1.130 | 1.127 | <= 1.2 (own) | osc |
| Tuning followers saturated at both window edges | 1 | 1 | 1 | 1 (own) | osc |
| Tuning follower pole, one-pole equivalent (MHz) | 910 | 739 | 876 | >= 500 (own) | ring |
| Least reach left at -40 C and 125 C, preset band, slow path at its ends (%) | 10.26 | 7.67 | 11.86 | >= 0 (own) | ring |
| Least reach left at vdd -5 % and +5 %, preset band, slow path at its ends (%) | 10.01 | 7.01 | 13.05 | >= 0 (own) | ring |
| The same two with the slow path held at its centre (%) | 2.53, 3.75 | 2.69, 2.37 | 0.53, 4.44 |  | ring |
| Frequency error at the end of the first start-up wait, from power-up with every capacitor empty (%) | 0.0063 | 0.0401 | 0.0095 | <= 0.1 (own) | start |
| reg's filtered levels within 0.1 mV of settled, after the bias enable (us) | 3.04 | 4.15 | 2.21 | before osc_en, 6.146 | start |
| Restart from the stopped state by an osc_en pulse | 1 | 1 | 1 | 1 (own) | start |
| Ring supply loop: least phase margin (deg), least crossover (MHz) | 79.7, 216.5 | 86.3, 78.6 | 76.1, 287.1 | >= 45 (own) | reg |
| Ring supply loop gain, worst case (dB) | 38.49 | 25.18 | 43.55 | >= 30 (own) | reg |
| Pushing, largest of DC and 10 MHz (GHz/V) | 0.864 | 1.275 | 0.838 | <= 0.5 (own) | reg |
| vr after a band step: lobes beyond 1 mV | 1 | 2 | 1 | <= 2 (own) | reg |
| vr noise at 1, 10, 100 MHz (nV/rtHz) | 13.8, 8.7, 4.2 | 16.7, 9.5, 5.4 | 11.4, 8.2, 3.5 |  | reg |
| reg's quiescent power (uW) | 193 | 187 | 195 |  | reg |
| Quadrature error, worst of 16 seeds (deg) |  | 1.88 |  | <= 3.0 at ss | quad |
| PFD and pump static error, worst of 16 seeds (ps) | 8.11 | 7.05 | 9.86 | <= 50 | pfdcp |
| Divider count errors, N = 12, 14, 16 | 0 | 0 | 0 | 0 | divider |
| Loop bandwidth max/min over bands, ratios and reach (model) | 1.146 | 1.259 | 1.209 | <= 1.3 | model |
| Least phase margin (deg, model) | 63.0 | 65.8 | 60.6 | >= 55 | model |
| Largest and smallest loop bandwidth (MHz, model) | 11.69, 10.20 | 9.16, 7.28 | 11.95, 9.88 | <= 12.65, >= 7.9 (stretch) | model |
| Settling run locked at N = 16 | 1 | 1 | 1 | 1 | loop |
| Settling time (ns) | 197.3 | 217.4 | 157.3 | stretch | loop |
| Ten transistor cycles: feedback periods off N | 0 | 0 | 0 | 0 | loop |
| Ten transistor cycles: control corrects either sign | 1 | 1 | 1 | 1 | loop |
| Reference spur on clk0 (dBc) | -54.5 | -49.8 | -50.3 | <= -32 | loop |
| Power at 4.0 GHz (mW) | 3.51 | 3.23 | 3.93 | <= 20 at tt | loop |
| Phase-step response, model against settling run (%) | 13.9 | 10.1 | 6.8 | <= 20 | loop |
| Phase-step response, behavioural loop against settling run (%) | 2.7 | 0.8 | 2.2 | <= 20 | loop |
| Common-mode ripple of the control lines at lock (mV p-p) | 35.2 | 43.2 | 25.2 |  | loop |
| Edge comparator trips on z_p - z_n (V) | +0.205, -0.210 | +0.195, -0.195 | +0.215, -0.220 | +-0.17 to +-0.23 (own) | edge |
| Edge comparator least hysteresis (mV), power (uW) | 15.0, 5.5 | 15.1, 4.7 | 15.0, 6.9 | >= 5, <= 50 (own) | edge |
| Logic bench failures, cases, unknowns after reset | 0, 14, 0 |  |  | 0, >= 6, 0 | logic |
| Temperature ramp: locked at the end, band steps, longest relock (us) | 1, 0, 0.1826 |  |  | 1, 0, 2 us (own) | logic |
| Random jitter, 100 kHz to 100 MHz (ps, estimate) | 2.561 | 2.443 | 3.434 | <= 4.0 at ss, <= 3.0 (stretch) | jitter |
| Jitter-power figure of merit (dB, estimate) | -226.2 | -227.0 | -223.1 | <= -230 (stretch) | jitter |
| Logic flow: route violations, worst setup and hold slack (ns) | 0, 0.8368, 0.0181 |  |  | 0, >= 0, >= 0 | flow |

The logic bench runs the RTL through d_cosim (Verilator) in the behavioural loop fitted at tt to the ring on
reg, with reg's coefficient, slow path and measured drift, and reads no corner. The flow bench takes the logic through the stock ASAP7
OpenROAD flow at 250 MHz with slow and fast corners and 5 % derates (doc/notes/flow.md,
doc/plots/logic_layout.png). The open rows are the regulator's loop gain at ss and its pushing
(signoff/pending, doc/notes/reg.md): at tt and ff the 10 MHz pushing is mostly the ring's own move through
its slice taps and the bank switches' gates on vdd, and at ss the DC figure is reg's line regulation at the
top of the slow path's range. The shipped control logic raises track_en in tracking once lock is read,
unless CONTROL[5] holds it, and band steps then wait for the slow path's end flags (doc/notes/logic.md).

The closed loop is signed off in two runs a corner: a 500 ns settling run with the transistor PFD, pump,
filter and bias around a behavioural oscillator fitted at that corner, and ten reference cycles of the
whole PLL on transistors started in lock with a phase error of each sign (doc/notes/loop.md). The 500 ns
run of the whole PLL on transistors stays outside CI as `make loop-full`; at tt it locked with a settling
time of 185.2 ns, a spur of -55.8 dBc and 4.53 mW, in 5912 CPU seconds (schematic, doc/notes/loop.md), on the
earlier ring with its own header; it has not been run on reg.
`make crossings` runs each block's shortest bench at four pairings of process, temperature, supply and
passives that the signed-off corners do not cover (doc/notes/crossings.md); its open cases are listed.
They were run with 1x oscillator wire loads, as was the 500 ns loop. `make start-crossings` runs the start
bench's cold start at every process corner at the ten pairings of 0.665 or 0.735 V with -40 or 125 C that
are not signed-off corners (doc/notes/crossings.md).

On the header ring, before reg, `make wire-report` ran the osc, quad, loop and model benches at every corner
with the oscillator's wire loads at 1x and at 2x (doc/notes/wire_loads.md, generated; not rerun on reg).
Going to 2x lowered the bands by 0.7 to 1.6 %, the least band overlap by 1.6 to 3.9 points and the loop
bandwidths by 1.3 to 3.1 %; the bandwidth ratio, phase margin, tuning linearity and gain spread moved by
under 0.01 or half a degree, and the quadrature error at ss rose from 2.85 to 2.91 degrees. doc/plots/tuning.png
(all bands at each corner) and doc/plots/lock_tt.png (the tt settling run against the behavioural loop and
the model) are drawn from the run of 9e83b16.

The jitter is an estimate from simulated sensitivities and device noise (doc/notes/jitter.md). At every
corner the jitter bench measures the ring's impulse sensitivity from 20 charge kicks and its device noise
along the cycle, the pump and filter's noise at the lock level, the followers' noise with their gain, and
reg's noise at vr on the ring's load line through the ring's df/dvr, and carries each through the model's
loop transfer at the noisiest N = 16 lock point, whose loop parameters it measures with the model bench's
runs for the N = 16 band pair. At ss the run of 66bc53e gives 2.44 ps, of which the regulator's noise at vr
gives 2.01 ps, the ring's devices 1.24 ps, the pump and filter 0.61 ps, the followers 0.11 ps and the
reference 0.04 ps (jitter bench; doc/plots/phase_noise_ss.png). The pump and filter's line follows the
control level at which the loop locks: reg's cold-start repair moved vr by under 1 mV, and that line from
0.49 to 0.61 ps at ss and from 1.36 to 1.61 ps at ff against the run of aee9e97 (doc/notes/reg.md). The figure of merit takes the power of the
jitter bench's own block runs. `make -j3 ring-noise` measures the ring's noise sources with 32 kicks,
outside CI (doc/notes/ring_noise.md, doc/plots/ring_isf.png); it ran on the header ring.

Open: the regulator's loop gain at ss and its pushing, the corner crossings that
missed once (run on the header ring), and the cost of the test command.
doc/datasheet.md gathers every row at every corner from the test command's run, and doc/design_review.rst
holds the project's reviews of the plan and their answers.

## Running

```
make          # kit cells, Verilog-A models, sizing tables, then the typical closed loop and its figures
make test     # the Python tests, then signoff run signoff/mustel.toml and the open list
```

`make test` is the test command, and `.ci/run` runs it on a fresh clone. On 8 cores it took 43.7 minutes of
wall time and 316 CPU minutes (commit 66bc53e, 2026-12-24), against an aim of 30 minutes; the start bench
from power-up is on its critical path (doc/notes/ci.md). The cost stays on the open list. `make bench BENCH=osc
CORNER=ss` runs one bench at one corner, `make logic` builds the logic's Verilator library for the logic
bench, `make loop-full` runs the 500 ns transistor loop (about an hour of one core), `make wire-report` the
wire-load report, `make -j3 ring-noise` the ring's noise sources at the three corners, `make crossings`
runs the corner crossings and `make start-crossings` the cold start at the supply and temperature crossings. `make flow` runs the logic's flow and redraws its layout plot, and `make datasheet
REPORT=build/signoff/mustel RUN="..."` writes doc/datasheet.md and the phase-noise plot from a whole sign-off
run's report.

## Tools

The project needs ngspice 45 with OSDI (the kit's BSIM-CMG model) and XSPICE d_cosim, OpenVAF, Verilator
and Icarus Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 with the
packages in requirements.txt, GNU make, and the ASAP7 kit under `$PDK_ROOT/asap7`. Sign-off is the machine's `signoff` command (`signoff help`), which the project uses as
it is and does not wrap or test. The last line of its output is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is on the open list, signoff/pending.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one leaf block a file (bias, buf, cp, div2, div678, edge, lf, pfd, reg, ring); circuits/top/ for the levels above |
| behavioural/ | Verilog-A oscillator, pump-filter and step guard, XSPICE PFD and divider, the logic bench's loop |
| rtl/ | control logic, one module a file |
| tb/ | the logic's d_cosim wrapper and its Icarus tests |
| mustel/ | Python: kit cell conversion, ngspice runs, measurements, mismatch, sizing tables, the loop model (mustel/model/), the noise budget (mustel/noise/), command benches, the datasheet generator |
| flow/ | the logic's OpenROAD configuration, constraints, pin placement and flow script |
| signoff/ | the sign-off configuration, the locked limits (a copy) and the open items (pending) |
| tests/ | pytest; tests/cases holds own inputs, tests/fixtures outside files, tests/faults planted bugs |
| doc/ | datasheet (generated), design review, sizing tables, design notes, plots |
