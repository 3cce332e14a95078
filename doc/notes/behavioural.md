# Behavioural loop

The behavioural loop stands in for the transistor PLL in long runs: cold start, calibration, loss of lock
and the logic bench. It is the subcircuit pll_behavioural in behavioural/pll_behavioural.sp, with the ports
of pll_top, so a bench can swap one for the other. The oscillator and the pump are Verilog-A (compiled by
OpenVAF into build/osdi/), and the PFD and the divider are XSPICE gates and bridges. It is fitted at tt
(0.70 V, 25 C, passives unscaled) for band 10 and N = 16.

The model uses ref_in, cp_en, preset, the four clocks, fb, vc_p and vc_n. en, osc_en, presetb, band0 to
band4, sel0 and sel1 are connected but not used, because the model has one band and one divide ratio and
runs from the start.

## Blocks

Every figure below is from the model or from the schematic, as the last column says.

| Block | Model | Parameters | Source |
|---|---|---|---|
| oscillator | phase integrator, f = f0 + k1 vd + k2 vd^2 with vd = vc_p - vc_n, four clocks vdd/2 (1 + tanh(4 sin(phase))) | f0 = 4.0246 GHz, k1 = 0.6685 GHz/V, k2 = -0.795 GHz/V^2 | quadratic through the transistor ring's 3.9498, 4.0246 and 4.0835 GHz at -0.1, 0 and +0.1 V, band 10, from the loop bench's preset runs (schematic, osc_wire 1) |
| line load | capacitor from each line to vss in the oscillator | 0.1 pF | assumed, not measured |
| pump | UP sinks from vc_n and DN from vc_p, tanh switching over 20 mV of the logic input, enabled by cp_en | Icp = 298 uA at vdd/2 | pfdcp bench, nominal, tt (schematic) |
| pump compliance | current times tanh(line / 0.102 V), normalised at vdd/2 | 0.90 of Icp at 0.15 V | DC sweep of bias and pump, tt (schematic), in the note "PFD, charge pump, loop filter and bias", section Results |
| common-mode hold | equal currents into both lines, 0.1 mS with an integral of 300 ns, toward vdd/2 | | chosen from the pump swap below |
| preset | 1 kOhm from each line to vdd/2 while preset is high | | |
| filter | R, C1 and C2 from each line to vss, as in lf.sp | 5.3 kOhm, 15 pF, 0.1 pF | netlist |
| PFD | two d_dff with D high, reset through a d_and | reset pulse 55.0 ps | model run (scratch, 40 ns), against 55.4 ps from the pfdcp bench at tt (schematic) |
| divider | d_fdiv by 16 on clk0, count starting at 9 | clk0 to fb 62.4 ps, mean of 9 periods | model run (scratch, 40 ns), against 62.0 ps for buf, div2 and div678 behind the model oscillator (scratch run of the divider swap deck, schematic) |
| bridges | adc_bridge at vdd/2, 1 ps; dac_bridge with 20 ps ramps | | |

The PFD takes fb back through an adc_bridge, like ref_in, so both of its inputs see the same bridge delay and
the offsets read on the analog ref_in and fb are the ones it acts on. The adc_bridge reads its input at the
time points only, so every edge that enters the digital side can be late by up to one step. Offsets are
therefore quantised to about 3 ps.

The oscillator's phase is held at zero at the operating point and then integrates f. Its clocks start an
eighth of a cycle before clk0 rises, so no clock sits at mid-rail at the operating point. With vd = -0.0353 V,
the fit's root for 4.0 GHz, the model runs at 3.99996 GHz before the pump starts (scratch run of the
behavioural deck, clk0 and clk90 from 3 to 15 ns).

## Bench

mustel/benches/behavioural.py compiles the two Verilog-A files when an .osdi file is missing or older than its
source, and loads them with `pre_osdi` in each deck. It builds the loop bench's drivers around the model:
the same static levels, osc_en, cp_en and the reference through kit BUFx2 cells on their own supply, and 4 fF
on each clock. The lines start at vcm +- vdiff/2 by `.ic`. A 21 ns run with the pump off finds the feedback
edges, and the reference is placed 0.5 ns ahead of the feedback edge for the pump start, as in the loop
bench. The closed run then lasts 500 ns and is judged with the loop bench's windows and functions (lock from
372 to 500 ns, spur on clk0 from 436 to 500 ns). The bench fails when the offset grows over the first cycle
after the pump starts, which is what a PFD paired with the wrong edges gives.

`edge_offsets(wave, pump_start)` returns the reference edges from the pump start on and the offset of each
one's feedback edge (fb - ref), for a cycle-by-cycle comparison with the transistor loop.

The options are those of the loop bench (`method=trap klu rshunt=1e9`) with a maximum step of 2.9979 ps.

tests/test_behavioural.py compiles both files afresh and runs the oscillator and the pump alone for 3 ns
(under a second). It checks the frequency at -0.1, 0 and +0.1 V against the fit within 0.5 %, the order of
the three, the quadrature and swing of the clocks, the pump's rate on 15 pF lines and its current into a
line held at 0.15 V.

## Runs

Each swap replaces one block of the behavioural loop by its transistor circuit, at tt, from the same preset
and phase step. The agreement column is the largest per-cycle difference of the offsets from those of the
behavioural loop, as a share of its largest offset (477 ps), over all 121 cycles. CPU time is that of the
closed run, with the 21 ns phase run in parentheses, and varies with the machine's load by tens of percent.
All runs are from `python3 -m mustel.benches.behavioural [--swap NAME]`, the swaps on the schematic.

| Case | locked | settle_ns | final_offset_ps | spur_dbc | agreement | CPU (s) |
|---|---|---|---|---|---|---|
| behavioural | 1 | 221.4 | -0.80 | -64.0 | | 61.8 (3.1) |
| PFD (`--swap pfd`) | 1 | 213.4 | -1.29 | -63.9 | 0.78 % | 322.6 (18.8) |
| div2 and div678 behind a buf (`--swap divider`) | 1 | 225.4 | +0.65 | -64.7 | 0.68 % | 561.2 (21.1) |
| pump, filter and bias (`--swap pump`) | 1 | 225.4 | -1.46 | -85.8 | 3.77 % | 261.8 (12.5) |
| ring with its buffers and div2 (`--swap ring`), 200 ns | 0 | | -54.86 | -33.5 | 7.63 % | 889.0 (75.3) |

The PFD swap loads up, upb, dn and dnb with 4 fF each, an estimate of one 64-fin steering gate, and 1 fF of
wire. The pump swap has the model oscillator's 0.1 pF on each line, besides the filter's own C2.

The ring costs about 4.4 s of CPU a simulated ns, so its run stops at 200 ns, and its windows keep their
lengths and end at 200 ns (lock from 72 ns, spur from 136 ns). It overshoots to -91 ps, where the behavioural
loop reaches -64 ps, and is still drifting by 2.5 ps a cycle at 200 ns, so it does not count as locked. Two
effects that the model lacks show in the run. The ring's open-loop frequency at the preset rises from 4.002
to 4.008 GHz over the first 19 ns (phase run, fb periods), and the common mode of the lines falls from 0.35
to 0.30 V under the model's weak hold, while the ring's varactor slices turn on at levels set by each line
against the rails, not by vc_p - vc_n alone. The comparison with the transistor loop needs the ring's
common-mode sensitivity in the model, or a stronger hold, before it can be read over the whole settling.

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
  current a line), while the ring's varactor slices turn on at each line's own level (note "Ring
  oscillator", section Tuning), so the hold has an integral.
