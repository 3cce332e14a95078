# Ring oscillator

The oscillator is a four-stage pseudo-differential ring. Each of the eight nodes ph0 to ph7 is driven by one
main inverter from ph_k-3 (the inverter from ph_k drives ph_k+5), so ph_k+1 lags ph_k by 45 degrees, and
the pairs ph_k, ph_k+4 are held complementary by cross-coupled inverters at a third of the main inverter's
strength. Every node carries the same load: a base gate capacitor, a base varactor pair, five binary bank
branches, one phase buffer and its wires. All figures below are from the schematic.

| Part | Devices | Size | Reason |
|---|---|---|---|
| main inverter | 8 x (n, p) | 120 / 160 fins, l=40n | sets the top band with the base load; l=40n for flicker noise and matching |
| cross-coupled pair | 8 x (n, p) | 40 / 54 fins, l=40n | 1:3 against the main inverter |
| header | 1 pmos | 1600 fins, l=40n, gate on filtered vbp | about 50 mV drop at tt and ss |
| vbp filter | R, C | 1 MOhm, 10 pF | 16 kHz corner |
| supply reservoir | C on vr | 5 pF | holds vr through each cycle's edges |
| base capacitor | 8 nmos gates | 660 fins, l=80n | top band at 5.64 GHz (tt, window centre) |
| base varactor pair | 8 x 2 pmos | 135 fins each, l=80n | Kvco/f of the top band equal to the bank's |
| branch j | gate n, p; nmos gate capacitor; 2 pmos varactors | 11 x 2^j; 41 x 2^j; 6 x 2^j fins | gate time constant about 4 ps |
| enable, start, band complements | 19 | small | see below |

The ring has 276 devices, 200 of them in the bank (8 nodes, 5 branches, 5 devices a branch), which is more
than the 200 planned for ring and bank together. The gate capacitor in each branch costs the extra 40. The
buffers have 4 devices each, 32 in all.

## Tuning

Each varactor is a pmos_lvt with source and drain tied, at l=80n so that the fixed overlap is only 12 % of
the inverted capacitance (0.023 against 0.19 fF a fin at tt). On the vc_p side the gate is on vc_p and the
source and drain on the node, so the slice turns on while the node is above vc_p + |Vtp|. On the vc_n side
the gate is on the node and the source and drain on vc_n, so the slice turns on while the node is below
vc_n - |Vtp|. Both slices add capacitance as the control moves toward the node's rails, so frequency rises
with vc_p - vc_n and every node is loaded alike.

We chose pmos over the nmos arrangement (gate on the node, source and drain on vc_p; gate on vc_n, source
and drain on the node) because the pmos turns on about 30 mV earlier. In a ring with 100 fF ideal node loads
and 100-fin slices at tt the pmos pair gave a 5.1 % window against 4.5 % for nmos, and a Kvco ratio between
the lowest and the highest quarter of the window of 2.5 against 3.4.

The base varactor pair is sized against all the untuned load of a node (base capacitor, stage devices,
buffer input, wires and the off state of the bank), and each branch pair against its on-minus-off step.
We set the two ratios from measured Kvco/f of bands 0, 16 and 31 and checked the rest with the osc bench:
Kvco/f at the window centre stays within 1.06 over all 32 bands at every corner.

### In-band linearity

The tuning is strongly nonlinear inside the window, and this is not set by sizing. With vcm at vdd/2 the
slices only conduct within about one threshold of the rails: at the centre of the window the vc_p slice is on
above 0.6 V and the vc_n slice below 0.1 V. Toward vc_p - vc_n = +0.25 V both leave the node's swing, and the
slope falls to a fraction of its centre value. Kvco from the osc bench in the band nearest 4.0 GHz:

| Corner | Band | Kvco at -0.25 / -0.125 / 0 / +0.125 / +0.25 V (GHz/V) | Kvco(-0.125) / Kvco(+0.125) |
|---|---|---|---|
| tt | 10 | 0.93 / 0.82 / 0.66 / 0.43 / 0.16 | 1.91 |
| ss | 2 | 0.91 / 0.84 / 0.74 / 0.57 / 0.37 | 1.46 |
| ff | 16 | 0.99 / 0.80 / 0.58 / 0.32 / 0.03 | 2.48 |

The band search leaves the control within about half a band spacing of the centre (near +-0.09 V at 4 GHz),
where Kvco moves from +17 % to -25 % of its centre value at tt and from +27 % to -33 % at ff. The loop model
must take Kvco at the settled control voltage from the tuning curves, not the centre value. A header twice as
large (3200 fins, less starving) only moved the ff ratio from 2.48 to 2.36 (ff, band 16, exploration run). A lasting fix needs the varactor
terminals about one threshold inside the rails, for example source followers between vc_p, vc_n and the
slices; that changes the loop's interface and has not been done.

## Bank

Branch j is a transmission gate from the node to a local branch node, which carries an nmos gate capacitor
to vss and the varactor pair. An off branch floats behind the gate's off capacitance. The gate, the
capacitor and the varactors all scale as 2^j, so the gate time constant (about 4 ps) is the same in every
branch and the added tuning is in proportion to the added load.

We use gate capacitors rather than ideal ones, in the base load and in every branch, because they track
the oxide of the inverters. With ideal capacitors the bank's +-15 % spread adds to the devices' own: a ring
with 130 fF ideal node loads ran at 0.61 of tt at ss and 1.62 at ff, so the tt span would have had to reach
3.5 to 1 and the top band spacing about 8 %, beyond what a 25 % overlap allows with this window. With gate
capacitors of the same load (600 + 600 fins) the ratios were 0.77 and 1.19. The bank spans 2.34 to 5.79 GHz
at tt and the measured top band spacing is 3.9 %.

## Bias, enable and start

The header gate hg is fed from vbp through a 1 MOhm, 10 pF filter and a transmission gate. While osc_en is
low the gate opens, hg is pulled to vdd, and vr is pulled to vss, so every ring node sits at vss and no
current flows (ring supply 0.11 uA at tt, 4.1 uA at ss, 0.02 uA at ff, all leakage). ph0 is held low by a
small nmos whose gate is an inverter on vr, until vr passes about 0.3 V after enable, so the ring leaves its
symmetric state at once. Note that hg's charge (about 80 fC) is dumped into the filter capacitor at enable,
which dips vbpf by about 8 mV and recovers with the filter's 10 us time constant.

| Check (ring and buffers, band 31) | tt | ss | ff |
|---|---|---|---|
| first clk0 edge after osc_en rises | 0.86 ns | 1.00 ns | 0.78 ns |
| clk180 after clk0 | 179.95 deg | 180.10 deg | 179.90 deg |

The ring also starts from its DC operating point with osc_en high and no kick: every osc and quad run does,
at every corner, with the first clk0 edge about 0.5 ns into the run. No run showed a latched pair or a
common-mode oscillation (ph0 + ph4 stays between 0.57 and 0.82 V).

Power at 4.0 GHz and tt (band 10, vc_p - vc_n = -0.05 V, 3.99 GHz) is 3.14 mW for the ring and 0.07 mW for the
eight buffers with the serializer and divider-input loads as capacitors.

## Phase buffers and core

buf is two inverters (4/5 and 6/8 fins, l=20n), with 0.6 fF of input and about 10 ps edges into 4 fF of
serializer and 1 fF of wire. osc_core puts one on every phase, the divider on the buffered ph1 and three
div2 replicas on ph3, ph5 and ph7. The nets between its blocks (ph0 to ph7 and the four buffered odd phases)
carry 1 fF times osc_wire. The replica outputs carry the same 1 fF, since an output with no load switches in
under a picosecond and stops ngspice. The level above loads clk0 to clk270, div2_out and div2_outb.

## Bands near 4 GHz

osc bench, tt, schematic (`signoff sim signoff/mustel.toml osc --corner tt`), frequency in GHz and Kvco in
GHz per differential volt at the window centre.

| Band | f at -0.25 V | -0.125 V | 0 V | +0.125 V | +0.25 V | Kvco at 0 V |
|---|---|---|---|---|---|---|
| 8 | 4.068 | 4.184 | 4.285 | 4.360 | 4.399 | 0.703 |
| 9 | 3.943 | 4.055 | 4.153 | 4.226 | 4.263 | 0.681 |
| 10 | 3.827 | 3.936 | 4.032 | 4.102 | 4.138 | 0.662 |
| 11 | 3.715 | 3.821 | 3.913 | 3.981 | 4.017 | 0.642 |
| 12 | 3.613 | 3.717 | 3.806 | 3.872 | 3.907 | 0.621 |

4.0 GHz lies in band 10 at about -0.05 V (the quad bench found -0.049 V). Kvco falls across each band's
window, from about 0.92 GHz/V at -0.25 V to 0.16 GHz/V at +0.25 V in band 10 (see In-band linearity).

## Results

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| osc.fmin_ghz | 2.337 | 1.836 | 2.749 | <= 3.0 |
| osc.fmax_ghz | 5.791 | 4.527 | 6.893 | >= 4.0 |
| osc.overlap_pct | 49.7 | 55.6 | 43.8 | >= 25 |
| osc.gain_ratio | 1.033 | 1.041 | 1.053 | <= 1.10 (stretch) |
| Kvco/f at the centre, per V | 0.162 to 0.167 | 0.180 to 0.187 | 0.142 to 0.150 | |
| osc cpu_s | 397 | 347 | 385 | |
| quad.error_deg, worst of 16 seeds | 1.67 | 1.84 | 1.66 | <= 3.0 at ss |
| quad band, control | 10, -0.049 V | 2, -0.086 V | 16, -0.070 V | |
| quad cpu_s | 187 | 270 | 210 | |

All from the schematic with osc_wire = 1: osc at tt and quad at ss by `signoff sim signoff/mustel.toml osc
--corner tt` (and `quad --corner ss`), the others by `SIGNOFF_CORNER=<corner> python3 -m mustel.benches.osc`
(or `.quad`). Seed 14 is the worst at every corner. The quad error without mismatch is 0.015 degrees, the
floor of the measurement, and repeated runs agree within about 0.06 degrees. Kvco/f of a single band repeats
within about 1 %, which is the noise on gain_ratio.

With every oscillator wire doubled (`MUSTEL_OSC_WIRE=2`), the corners that set the range move little,
because the wires are under 1 % of a node's load:

| Figure | ss, osc_wire 1 | ss, osc_wire 2 | ff, osc_wire 1 | ff, osc_wire 2 |
|---|---|---|---|---|
| osc.fmin_ghz | 1.836 | 1.822 | 2.749 | 2.739 |
| osc.fmax_ghz | 4.527 | 4.479 | 6.893 | 6.856 |
| osc.overlap_pct | 55.6 | 54.2 | 43.8 | 43.0 |
| osc.gain_ratio | 1.041 | 1.044 | 1.053 | 1.039 |

## Benches

The osc bench runs the ring with its eight buffers, the bias block and kit control buffers, one transient a
band. The control steps through -0.25, -0.125, 0, +0.125 and +0.25 V inside the run, one period settling and
2.2 periods measured at each level, and the frequency is the mean over the rising and falling edges of the
four clocks. Kvco is the second-order slope of those five points. The divider inputs are capacitors
(0.45 fF each) in these runs, because the TSPC divider stops ngspice on a too-small step at the 50 steps a
cycle of the lower bands. Overlap between code c and the next code down is
(f_max(c+1) - f_min(c)) / (f_max(c) - f_min(c)) x 100, after Collins (section 5.3.3), with f_min and f_max at
the window edges. The tuning curves go to osc_tuning.csv and the band summary to osc_bands.csv in the
bench's work folder.

The quad bench places 4.0 GHz from band 0 and band 31 at the window centre (1/f is nearly linear in the
code), one run over the window of the chosen band, and a quadratic for the control voltage. It then runs
osc_core with its dividers, nominal and for seeds 1 to 16 of mustel.mismatch on every device below it, at
100 steps a cycle, and takes measure.quadrature_error_deg over four cycles.

Both benches add `.options klu rshunt=1e9`. The default solver stops on a singular matrix at the operating
point, and the TSPC divider's dynamic nodes and the bank's off branch nodes have no DC path without the
1 GOhm shunts (0.7 nA a node).

## Failures and fixes

- Ideal bank capacitors. First sizing with ideal node loads (ring characterisation decks, schematic) gave
  0.61 of tt at ss and 1.62 at ff, which needs a 3.5:1 tt span. Cause: the ideal capacitors' +-15 % adds to the
  devices' spread. Fix: gate capacitors, 0.77 and 1.19.
- nmos varactors. First choice gave 4.5 % window and 3.4:1 slope ratio over the window (tt, 100 fF ideal
  loads). Cause: later turn-on than pmos. Fix: pmos slices, 5.1 % and 2.5:1.
- Header as a current source. 600 to 800 fins at 10 uA a fin starved the swing to 0.60 to 0.62 V at tt and
  cut f by 15 to 20 %, and the corner ratios stayed at 0.63 and 1.54 (800 fins), because the header ran in
  triode, not saturation. A saturated header would need vr near 0.55 V, where the vc_p slices never turn on.
  Fix: a 1600-fin header that drops about 50 mV.
- First bank sizing. Base 300 fins, branch unit 30 and 10 fins gave 8.46 and 3.37 GHz for bands 0 and 31 at tt
  with windows of 9.4 and 13.1 % (exploration run, bench precursor). Cause: too little load, and the bank
  tuned harder than the base. Fix: base 660 / 135, unit 41 / 6 fins.
- Operating point. ngspice's default solver failed at the operating point (singular matrix), and gmin and
  source stepping did not recover. Fix: KLU and rshunt=1e9, as above.
- Unloaded replica outputs. osc_core with nothing on the replica div2 outputs stopped ngspice on a
  too-small step within 1.4 ns (tt, band 0). Fix: 1 fF of wire on each.
- Phase buffer and TSPC. With a 12/16-fin output stage and its divider load, runs stopped on a too-small
  step whenever the maximum step passed about 5 ps (tt, band 31, 5.7 ps). The divider alone, clocked by an
  ideal 60 ps edge, stops the same way at 11 ps steps. Fix: a 6/8-fin output stage, and capacitors for the
  divider inputs in the osc bench, so its steps can follow the band period.
- Settling. The first tuning segment was measured while the ring was still starting (band 0 window 8.14 %
  against 7.46 % settled). Fix: 0.3 ns plus two periods before the first level is read.
