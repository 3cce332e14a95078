# Behavioural loop

The behavioural loop stands in for the transistor PLL in long runs: cold start, calibration, loss of lock
and the logic bench. It is the subcircuit pll_behavioural in behavioural/pll_behavioural.sp, with the ports
of pll_top, so a bench can swap one for the other. The oscillator and the pump are Verilog-A (compiled by
OpenVAF into build/osdi/), and the PFD and the divider are XSPICE gates and bridges. The loop bench fits it
at each corner (note "Closed loop"), and pll_behavioural's defaults are its tt fit.

The model uses ref_in, cp_en, preset, the four clocks, fb, vc_p and vc_n. en, osc_en, presetb, band0 to
band4, sel0 and sel1 of pll_behavioural are connected but not used, because that subcircuit has one band and
one divide ratio and runs from the start. Its oscillator's vr is tied to vss and not read (vr0 = 0). The
oscillator on its own (osc_behavioural) takes the band code, an enable, a fractional shift, the ring supply
vr and the divide ratio of its own divided clock. The regulator on its own (reg_behavioural) wraps
behavioural/regulator.va.

## Blocks

Every figure below is from the model or from the schematic, as the last column says. The ring supply and
regulator rows come from the loop bench's tt run of section "Runs" (schematic with doubled oscillator wire
loads). The oscillator, divided clock, line load and pump rows are pll_behavioural's defaults, from the loop
bench's tt run on the schematic with 1x oscillator wire loads (note "Closed loop", section "Results").

| Block | Model | Parameters at tt | Source |
|---|---|---|---|
| oscillator | phase integrator, f = (f0 + k1 vt + k2 vt^2) r(code) (1 + shift), with vt = vc_p - vc_n behind one pole and r(code) = (1 + q1 code0 + q2 code0^2) / (1 + q1 code + q2 code^2); four clocks vdd/2 (1 + tanh(4 sin(phase))) | band 10: f0 4.0192 GHz, k1 0.7425 GHz/V, k2 -0.2127 GHz/V^2, q1 0.02835, q2 7e-5, pole 826 MHz | the loop bench's tuning runs of the transistor ring, its band law from the centre frequencies of bands 0, 31 and the bands near 4.0 GHz, and one pole with the delay of the two followers' poles (schematic) |
| divided clock | fb of the oscillator, ndiv clock cycles a period, rising `delay` after the clk0 edge that ends its count | ndiv 16, delay 58.5 ps | the loop bench's run of buf, div2 and div678 behind the model oscillator (schematic) |
| line load | capacitor cin from each line to vss in the oscillator | 0.237 pF | the ring's tuning input, .ac at its operating point, in the loop bench (schematic) |
| ring supply | f times 1 + kvr1 (vr - vr0) + kvr2 (vr - vr0)^2; with rload > 0 the oscillator draws iload + (vr - vr0) / rload from vr while enabled | band 6: vr0 0.4956 V, kvr1 3.55 /V, kvr2 -4.6 /V^2, iload 3.29 mA, rload 46.4 Ohm | the loop bench's ring snapshot and three runs of the ring with vr forced to vr0 and 10 mV either side (schematic) |
| regulator | vr0 plus the slow node behind one pole; the slow node integrates rate zsat tanh((z_p - z_n) / zsat) while track_en is high, with a keeper tkeep, soft range ends and end flags | vr0 0.4956 V, rate 5.87e4 /s, zsat 54 mV, tkeep 120 us, pole 6.79 MHz | the loop bench's ring snapshot and the model bench's .ac of reg on the ring's load line at z_p = z_n and at the preset's control (schematic) |
| pump | UP sinks from vc_n and DN from vc_p, tanh switching over 20 mV of the logic input, enabled by cp_en | Icp 297.7 uA at vdd/2 | the loop bench's operating point of bias and pump (schematic) |
| pump compliance | current times tanh(line / knee), normalised at vdd/2 | knee 101.4 mV | the same operating point with the lines at 0.15 V (schematic) |
| common-mode hold | equal currents into both lines, 0.1 mS with an integral of 300 ns, toward vdd/2 | | chosen from the pump swap of the first loop |
| preset | 1 kOhm from each line to vdd/2 while preset is high | | |
| filter | R, C1 and C2 from each line to vss | 5.3 kOhm, 15 pF, 0.12 pF | the loop bench's fit of the line impedance, less the ring's load and the wire |
| PFD | two d_dff with D high, reset through a d_and | reset pulse 55.0 ps | model run (scratch, 40 ns), against 55.4 ps from the pfdcp bench at tt (schematic) |
| divider (pll_behavioural) | d_fdiv by 16 on clk0, count starting at 9 | clk0 to fb 62.4 ps | model run of the first loop (scratch, 40 ns) |
| bridges | adc_bridge at vdd/2, 1 ps; dac_bridge with 20 ps ramps | | |

The PFD takes fb back through an adc_bridge, like ref_in, so both of its inputs see the same bridge delay and
the offsets read on the analog ref_in and fb are the ones it acts on. The adc_bridge reads its input at the
time points only, so every edge that enters the digital side can be late by up to one step. Offsets are
therefore quantised to about 3 ps.

The oscillator's phase is held at zero at the operating point and then integrates f. Its clocks start an
eighth of a cycle before clk0 rises, so no clock sits at mid-rail at the operating point, and fb starts low.

A non-zero `edge_step` (instance parameter of the oscillator and of osc_behavioural, 0 by default) bounds the
time step with `$bound_step` to half the time to the nearest fb edge, and to edge_step close to it. A
transistor PFD behind the model then sees every fb edge in short steps while the run takes long steps
between edges. The loop bench's settling run uses 3 ps (note "Closed loop").

The ring's frequency depends on each line's level only weakly: with both lines moved together by +-25 mV
around vdd/2 at the preset (band BAND_CM, tt), the transistor ring moved by KCM, against a Kvco of
KVCO_CM. The followers shift the two slices in opposite directions, so the common mode almost cancels,
and the model keeps vc_p - vc_n alone (scratch runs of the ring and buffers, build/work/loopdev).

## Bench

mustel/benches/behavioural.py compiles the two Verilog-A files when an .osdi file is missing or older than its
source, and loads them with `pre_osdi` in each deck. It builds the loop bench's drivers around the model: the
same static levels, osc_en, cp_en and the reference through kit BUFx2 cells on their own supply, and 4 fF on
each clock. The lines start at vcm +- vdiff/2 by `.ic`. A 21 ns run with the pump off finds the feedback
edges, and the reference is placed 0.5 ns ahead of the feedback edge for the pump start. The closed run then
lasts 500 ns and is judged with the loop bench's windows and functions (lock from 372 to 500 ns, spur on clk0
from 436 to 500 ns). The bench fails when the offset grows over the first cycle after the pump starts, which
is what a PFD paired with the wrong edges gives. Its swaps put one block on transistors: the PFD, the divider
(buf, div2 and div678), the pump with filter and bias, or the ring with its buffers and div2.

The loop bench builds its own all-behavioural loop from osc_behavioural (with its divided clock and its
supply law), the XSPICE PFD, pump_filter_behavioural and reg_behavioural, each fitted at its corner, and
compares it with its settling run, where reg is on transistors (note "Closed loop"). The regulator's
temperature input is a constant source at the corner's temperature, and its t0 is the same, so its
coefficient does not act. It drives vr as an ideal source, so the oscillator there draws no load. The options are those of the loop bench (`method=trap klu rshunt=1e9`) with a maximum
step of 2.9979 ps.

tests/test_behavioural.py compiles both files afresh and runs the oscillator and the pump alone for 3 ns
(under a second). It checks the frequency at -0.1, 0 and +0.1 V against the fit within 0.5 %, the order of
the three, the quadrature and swing of the clocks, the band law, the shift, the enable, the pole, the
divided clock, the pump's rate on 15 pF lines and its current into a line held at 0.15 V. A supply deck
checks the oscillator's frequency on a vr 20 mV above vr0 against the supply law within 0.2 %, the current
that it draws there (and none while disabled), the fb period at sel0 and sel1 for 12, 14 and 16, and a
change from 16 to 12 mid-run, after which the first fb edge comes when the share of the cycle left at 16 is
done at 12 (within 10 ps). A regulator deck (2 us) checks the tracking rate rate zsat tanh(z / zsat) of
each sign within 1 %, that the node stops within 4 mV beyond each end of its range with that end's flag set
and the other clear, that preset re-centres it within 1.5 mV in 0.2 us, that it holds within 0.1 mV while
track_en is low, the temperature coefficient and the disabled output. A second deck runs
the oscillator alone under a 100 ps maximum step with edge_step = 1 ps and checks that every step within
20 ps of an fb edge keeps to the bound and that the steps away from the edges grow past 20 ps.

## Runs

With the ring supply input and the regulator in place, the behavioural bench was run at tt on its own fit
(BAND 8, FIT), once as the all-behavioural loop and once with the pump swap, `python3 -m
mustel.benches.behavioural [--swap pump]` with SIGNOFF_DIR=/work/scratch/i14/loopb/behavioural, beside the
loop bench. pll_behavioural leaves vr unread, so the all-behavioural loop repeats the run of section "Ring
swap on reg" to the last digit.

| Run | locked | settle_ns | final offset (ps) | drift (ps a cycle) | spur (dBc) | CPU s |
|---|---|---|---|---|---|---|
| all behavioural | 1 | 268.7 | -0.23 | -0.05 | -64.4 | 183 |
| pump, filter and bias on transistors (`--swap pump`) | 1 | 300.7 | -8.57 | 0.17 | -54.5 | 306 |

The PFD, divider and ring swaps were not run again. The loop bench's all-behavioural loop with the
behavioural regulator, fitted at each corner, is compared with its settling run in the note "Closed loop".

## Problems met

- The first closed run stopped with "Timestep too small" at 179.6 ns (3 ps steps), and with 2 ps steps at
  7.568 ns, exactly on an edge of the reference source. The bridges' events come a whole number of ps after
  a time point, so with a step of a whole number of ps the events and the time points fall on one grid. The
  rounding that builds up then leaves a step of about 3e-22 s before an event, on which Newton fails.
  Looser abstol passed one case and failed another. A step of 2.9979 ps breaks the grid, and every run since
  has passed.
- The first runs settled at +13.5 ps because the PFD took fb from the digital side while the offset was read
  on the dac_bridge output, 10 ps later. fb now goes back through an adc_bridge.
- With the counter started at 0, fb rose 0.08 ns into the run, before the first reference edge. The PFD then
  paired each fb edge with the next reference edge, held DN high for 3.5 ns of each period, and the pump
  drove vc_p to -0.5 V when it started. Starting the count at 8 moved the first fb edge to 2 ns, but left fb
  high at the operating point, and the transistor PFD, released from its held reset with fb high, set DN and
  gave the same pairing (PFD swap, first run). The count now starts at 9, so fb starts low and first rises on
  the eighth clock edge.
- The divider swap failed at the operating point (singular matrix in div678, then NaN). ngspice does not flag
  its transient operating point as static, so `analysis("static")` was false there, the oscillator's phase
  node was held only by gmin, and its clocks took arbitrary levels. The phase is now also held at
  `$abstime <= 0`, and the same is done for the pump's common-mode integral.
- With an ideal pump the first pulses of the phase step took vc_n to -0.06 V and vc_p - vc_n to 0.54 V,
  where the transistor pump's tails lose current and its lines stop near 0.04 V. The compliance term above
  brought the pump swap's agreement from 18.9 % to 11.3 %, and the weaker common-mode hold (0.1 mS instead of
  1 mS) to 3.8 %. A purely proportional 0.1 mS hold left the common mode 41 mV low (4.1 uA of average pulse
  current a line), so the hold has an integral.
- In the first loop the ring's varactor slices turned on at each line's own level, and the ring swap drifted
  away from the behavioural loop as the common mode fell (7.6 % apart over 200 ns). The level-shifted ring
  removes most of that dependence (above).

## Ring swap on reg

The ring swap (`--swap ring`) places reg beside osc_core, with vr between them, the regulator's slow path
reading the behavioural filter's z_p and z_n, and track_en held low from a kit BUFx2. The ring and reg run
enabled from the operating point, with ph0 held low and ph4 high there, as in the tuning runs.

- Enabled at 0.1 ns from the disabled state, reg brought vr only to 0.29 V after 8 ns, and the ring had not
  started, so the phase run saw no feedback edge after 12 ns (tt, build/work/behavioural_ring_band10). vr
  also dipped to -0.10 V in the first 0.4 ns after the enable, with osc_start low. Fix: the ring and reg
  start enabled from the operating point.
- With the fit of the ring before reg (band 10), the transistor ring ran at 3.78 GHz before the pump
  started, the control went to +0.48 V, beyond the window, and the loop slipped cycles over 200 ns, so the
  first-cycle check failed. Fix: BAND and FIT follow the loop bench's tt fit on reg (band 8).

With both fixes the ring swap at tt (build/work/behavioural_ring/ring, 765 CPU s) ran its 200 ns but did not
read locked: the offset went from +495 ps through -82 ps near 45 ns to -17 ps at 199 ns, drifting 2.3 ps a
cycle in the lock window shifted to 72 to 200 ns, and the spur read -42.1 dBc. The loop bench's settling run
at tt settles only at 177 ns, so a window from 72 ns asks more of this loop than the 500 ns rows do. The
all-behavioural loop on the same fit (build/work/behavioural_ring/behavioural, 205 CPU s) locked at
268.7 ns with a final offset of -0.23 ps, but its offset overshot to -900 ps near 60 ns, where the ring swap's
reached -82 ps, so the two differ by up to 836 ps (92 % of the behavioural loop's largest offset). The cause
of the difference was not isolated. The loop bench's own all-behavioural loop, built from its measured
figures, agrees with its settling run within 2.2 to 5.4 % at every corner (note "Closed loop").

On the fit of the ring before reg (band 10, the same bench at tt, build/work/behavioural_oldfit, 195 CPU s)
the all-behavioural loop locked at 201.5 ns, and its offset followed the ring swap's shape (+492 ps, then
-58 ps near 60 ns, -13 ps at 199 ns), so the overshoot comes with the new fit. Passing the new fit's band
law (code0 8, q1 0.02405, q2 2e-5) to the behavioural oscillator left every figure unchanged to the last
digit, so the band law is not its cause either.
