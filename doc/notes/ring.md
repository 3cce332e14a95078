# Ring oscillator

The oscillator is a four-stage pseudo-differential ring. Each of the eight nodes ph0 to ph7 is driven by one
main inverter from ph_k-3 (the inverter from ph_k drives ph_k+5), so ph_k+1 lags ph_k by 45 degrees, and
the pairs ph_k, ph_k+4 are held complementary by cross-coupled inverters at a third of the main inverter's
strength. Every node carries the same load: a base gate capacitor, a base varactor slice, five binary bank
branches, one phase buffer and its wires. The ring runs from vr, the output of the regulator reg (see Ring on
vr); the tables up to Attempts that name a header are those of the earlier ring with its own PMOS header. The control
lines vc_p and vc_n reach the varactors only through two source followers, so the loop filter sees their
gates and nothing of the bank. All figures below are from the schematic.

circuits/ring.sp holds three small subcircuits beside `ring`: `ring_inverter` (one stage inverter, sizes n
and p), `ring_slice` (the two varactors of one node and weight, size nv) and `ring_branch` (a bank branch of
weight w with its own slice). Each is instantiated once per node and weight.

| Part | Devices | Size | Reason |
|---|---|---|---|
| main inverter | 8 x ring_inverter | 120 / 160 fins, l=40n | sets the top band with the base load; l=40n for flicker noise and matching |
| cross-coupled pair | 8 x ring_inverter | 40 / 54 fins, l=40n | 1:3 against the main inverter |
| header | 1 pmos | 1600 fins, l=40n, gate on filtered vbp | about 50 mV drop at tt |
| vbp filter | R, C | 1 MOhm, 10 pF | 16 kHz corner |
| filter bypass | transmission gate | 16 / 16 fins | about 1 kOhm while osc_start is high |
| supply reservoir | C on vr | 5 pF | holds vr through each cycle's edges |
| base capacitor | 8 nmos gates | 660 fins, l=80n | top band near 5.8 GHz at tt |
| base slice | 8 x ring_slice | nv = 94 | Kvco/f of the top band equal to the bank's |
| branch | ring_branch, w = 1 to 16 | gate 11 w, capacitor 41 w, slice 3 w fins | gate time constant about 4 ps in every branch |
| branch keeper | R per branch | 100 kOhm | holds an off branch at its node's mean |
| slice varactors | 2 nmos per slice | nv fins, l=80n | overlap 13 % of the inverted capacitance |
| slice coupling | Cc and R per varactor | 2 fF x nv, 180 kOhm / nv | Cc about ten times the varactor, R (Cc + Cv) = 0.4 ns |
| vc_p follower | nmos, sink | 20000 fins l=20n; sink 700 fins l=40n, 35 uA | weak inversion, at most 0.13 V gate-source at ff |
| vc_n follower | pmos, source | 20000 fins l=20n; source 700 fins l=40n, 35 uA | the same gate load as vc_p |
| hold capacitors | C on tune_p, tune_n | 50 fF | holds the follower outputs against the slices' charge |
| follower bias | 4 devices | 2-fin mirror of vbpf (20 uA), 400-fin diodes | weak-inversion current sources |
| slice bias | 2 replicas, 2 taps | 80000 fins; 56 uA (vc_p), 14 uA (vc_n); taps 0.837 and 0.217 vdd | gbias follows the follower outputs over the corners |
| clear | 8 nmos | 2 fins | every node to vss while disabled |

The ring has 300 devices: 32 in the inverters, 200 in the bank branches (two gate devices, the capacitor and
a slice's two varactors in each), 16 in the base slices, eight base capacitors, and 44 in the header, enable,
start, clear, band complements, followers and their bias. The buffers add 32.

## Tuning

### Slices

Each slice has two nmos varactors at l=80n. The vc_p varactor has its channel (source and drain) on the vc_p
follower's output tune_p and its gate on g_p. The vc_n varactor has its gate on the vc_n follower's output
tune_n and its channel on g_n. Both g_p and g_n are coupled to the ring node (or the branch node) through Cc
and biased from gbias_p and gbias_n through R. The vc_p varactor is inverted while g_p is above
tune_p + Vtn, that is while the node is high, and the vc_n varactor while g_n is below tune_n - Vtn, while
the node is low. A rising vc_p raises tune_p and shortens the part of the cycle in which its varactor adds
load, and a falling vc_n does the same on the other side, so the frequency rises with vc_p - vc_n.

Because the varactors see the node through Cc, their DC levels no longer depend on the node's rails, and
gbias is set so that each varactor switches near mid-swing at the window centre. The share of the cycle in
which it conducts then moves with the control over the whole window, instead of only within about one
threshold of a rail as in the first ring. Cc is about ten times the inverted varactor, so the coupled
terminal follows about 0.9 of the node's swing. R (Cc + Cv) is 0.4 ns: long against the coupling reactance
at 2 GHz, and short enough that a band step settles within a couple of periods.

### Followers

The control lines carry 0.19 to 0.49 V at ff, with the pump's 50 mV common-mode dip, and 0.16 to 0.46 V
at ss. A follower's current source needs its drain-source voltage above Vdsat (about 3 kT/q in weak
inversion, 63 mV at ff and 100 mV at ss) at both window edges, so the NMOS follower's gate-source voltage can
be at most about 0.13 V at ff and 0.06 V at ss. A shift of that size cancels only a fraction of the slices'
threshold, which is why the slices are AC-coupled (see Attempts). Both followers are 20000 fins at l=20n and
run 35 uA in weak inversion, which keeps their gate-source voltage within the headroom, puts the
equivalent pole above 500 MHz at every corner and keeps flicker noise down by area. Their current comes from
the filtered header reference vbpf (the constant-gm current, which rises at hot where the followers need it).

| Corner | tune_p - vc_p | tune_n - vc_n | Least sink margin, vc_p follower | Least source margin, vc_n follower |
|---|---|---|---|---|
| tt | -0.075 V | +0.072 V | 28.8 mV | 80.2 mV |
| ss | +0.005 V | -0.031 V | 69.8 mV | 137.8 mV |
| ff | -0.121 V | +0.133 V | 15.2 mV | 55.5 mV |

The margins are Vds - Vdsat of each current source at vc_p - vc_n = -0.25 and +0.25 V, with the lines at
vdd/2 and 50 mV below it, from operating points of the osc bench (`osc.follower_margin_p_mv` and `_n_mv`).
Vdsat is recovered from the model's Vdseff with the card's MEXP.

Each follower presents about 0.21 pF of gate-drain capacitance to its line, the same on both lines, so the
common-mode dip stays common. That load is constant over bands, and the filter's C2 must count it.

### Slice bias

gbias_p is the output of a replica of the vc_p follower whose gate sits on a tap at 0.837 vdd, and gbias_n
that of a replica of the vc_n follower on a tap at 0.217 vdd. Each replica carries nearly the gate-source
voltage of its follower, which swings from 0.00 V at ss to 0.12 V at ff, so the step between gbias and the
follower output stays near the varactor's threshold at every corner (0.245 to 0.260 V). The replicas run
below their followers' current density (a tenth for vc_n, 0.4 for vc_p, whose replica needs a strong sink
at start-up): the lower gate-source voltage, n kT/q ln(ratio), grows at hot and moves the slices'
switching point toward the peak of the tuning curve at ss, where it otherwise sat about 0.1 V low.

### Band and corner spread

Kvco/f at the window centre spans 0.188 to 0.192 per V over the 32 bands at tt (0.180 to 0.188 at ss, 0.192
to 0.203 at ff). The base slice is sized against the untuned load of a node and each branch slice against its
on-minus-off step, so Kvco/f holds from band to band.

## Bank

Branch j is a transmission gate from the node to a local branch node, which carries an nmos gate capacitor
to vss and a slice. An off branch is held at its node's mean by a 100 kOhm keeper. Without it the branch
node floated to a level set by leakage, and switching a large branch in kicked its slices' charge into
gbias_p, whose replica recovered in about 15 ns (see Failures). The gate, the capacitor and the slice all
scale as w, so the gate time constant (about 4 ps) is the same in every branch and the added tuning is in
proportion to the added load. We use gate capacitors rather than ideal ones because they track the
inverters' oxide over the corners.

## Header, enable and start

The header gate hg is fed from vbp through a 1 MOhm, 10 pF filter and a transmission gate. While osc_en is
low the gate opens, hg is pulled to vdd, vr is pulled to vss and every node is cleared to vss, so no current
flows. ph0 is held low by a small nmos whose gate is an inverter on vr, until vr passes about 0.3 V, so an
enabled ring leaves its symmetric state at once.

While osc_start is high a 16-fin transmission gate shorts the filter resistor. The bias block's header
reference now runs 100 uA (five times the current that the ring's mirrors need), because it charges the
10 pF filter capacitor through the bypass. At 20 uA it slewed for about 250 ns at ss.

## Phase buffers and core

buf is two inverters (12/16 and 6/8 fins, l=20n), with 1.8 fF of input and about 10 ps edges into 4 fF of
serializer and 1 fF of wire. osc_core puts one on every phase, the divider on the buffered ph1 and three
div2 replicas on ph3, ph5 and ph7. The nets between its blocks carry 1 fF times osc_wire. The first stage was
4/5 fins on the header ring and grew for the quadrature row on vr (see Ring on vr).

## Bands near 4 GHz

osc bench, tt, schematic (run osc7_tt), frequency in GHz and Kvco in GHz per differential volt.

| Band | f at -0.25 V | -0.125 V | 0 V | +0.125 V | +0.25 V | Kvco at 0 V |
|---|---|---|---|---|---|---|
| 8 | 4.063 | 4.161 | 4.263 | 4.364 | 4.458 | 0.812 |
| 9 | 3.937 | 4.033 | 4.131 | 4.229 | 4.319 | 0.783 |
| 10 | 3.827 | 3.920 | 4.015 | 4.110 | 4.198 | 0.761 |
| 11 | 3.715 | 3.805 | 3.898 | 3.989 | 4.074 | 0.735 |
| 12 | 3.625 | 3.714 | 3.804 | 3.893 | 3.976 | 0.717 |

## Ring on vr

The ring has no header of its own. It runs from vr, the output of block reg, which sits near 0.45 V at ff and
-40 C, 0.51 V at tt and 25 C and 0.59 V at ss and 125 C with the slow path at its centre (ring bench). While
osc_en is low the regulator's pass device is off and the ring empties vr through Ndis and clears its nodes.
The sizes below differ from the header ring's table above.

| Part | Size | Reason |
|---|---|---|
| main inverter | 180 / 240 fins, l=40n | range on the lower supply |
| cross-coupled pair | 60 / 81 fins, l=40n | a third of the main inverter |
| base capacitor | 760 fins, l=80n | |
| base slice | nv = 78 | Kvco/f of the top band against the bank's at every corner |
| branch | gate 11 w, capacitor 36 w, slice 2 w fins | |
| slice taps | 0.87 and 0.18 vdd | the node swing ends at vr |
| supply discharge Ndis | 16 fins | vr below 50 mV after the eight-cycle osc_en pulse at ss |
| phase buffer first stage | 12 / 16 fins | quadrature row |

### Benches on vr

Every deck places reg with the bias block. Its slow path is held at its centre (track_en and preset low,
z_p = z_n = vcm) unless a drift run asks for an end: track_en is then high and z_p - z_n is +0.25 V (top) or
-0.25 V (bottom), and the operating point leaves the path's capacitor at that rail. The start-up and settled
runs hold preset high, as the sequencer does through the wait and the band search, so the slow path starts
at its centre, and they read the ring phases at the middle of their swing. The start-up run begins at
power-up with no operating point, so every node starts at 0 V (the bench checks the first point), with the
supply and the bias enable ramped in 2 ns. It then follows the sequencer's own timing, read from the RTL:
osc_en and osc_start after the bias wait, the frequency read over the last 4 ns of the start-up wait, and,
while the ring gives no edge there, the count, the eight-cycle osc_en low run and the next attempt, up to
the fourth. The run is a chain of segments, each continued from the last one's state: 200 ps steps where
the ring is disabled or quiet and no control edge falls, 5 ps over each enable edge and the ring's own step
over the end of each wait (benches/start_power.sp, benches/start_stage.sp). The settled run starts from the
operating point with the filters in. The restart run puts the odd
nodes of the stopped state at vr from an operating point, and counts the restart only if vr and every node
are below 50 mV by the end of the osc_en pulse (`start.restart_vr_mv`, `start.restart_node_mv`). The quad
bench reads after ten periods. The ring bench's noise runs keep only the two followers.

### Results on vr

Figures from the fresh-clone run of the test command of commit 66bc53e on 2026-12-24, on the schematic with
the doubled oscillator wire loads, from its osc, quad, ring and start benches.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| osc.fmin_ghz | 2.315 | 2.342 | 2.246 | <= 3.0 |
| osc.fmax_ghz | 4.897 | 4.676 | 5.064 | >= 4.0 |
| osc.overlap_pct | 62.49 | 52.12 | 69.36 | >= 25 |
| osc.gain_ratio | 1.026 | 1.035 | 1.074 | <= 1.10 |
| osc.linearity_ratio | 1.132 | 1.130 | 1.127 | <= 1.2 |
| osc.followers_saturated | 1 | 1 | 1 | 1 |
| quad.error_deg, worst of 16 seeds | | 1.877 | | <= 3.0 at ss |
| quad.error_nominal_deg | | 0.324 | | |
| ring.follower_pole_mhz (p, n) | 909.8, 1072.7 | 739.3, 895.0 | 876.2, 1054.7 | >= 500 on the lower |
| ring band, control for 4.0 GHz | 6, +0.024 V | 5, +0.050 V | 6, -0.037 V | |
| ring.drift_reach_pct | 10.26 | 7.67 | 11.86 | >= 0 |
| ring.supply_reach_pct | 10.01 | 7.01 | 13.05 | >= 0 |
| ring.drift_reach_centre_pct | 2.53 | 2.69 | 0.53 | |
| ring.supply_reach_centre_pct | 3.75 | 2.37 | 4.44 | |
| start.startup_error_pct, from power-up (f at the end of the first wait, settled) | 0.0063 (2.3807, 2.3806 GHz) | 0.0401 (2.3956, 2.3966 GHz) | 0.0095 (2.3279, 2.3276 GHz) | <= 0.1 |
| start.restart_ok (vr left, first clk0 edge) | 1 (1.7 mV, 11.1 ns) | 1 (11.1 mV, 7.7 ns) | 1 (0.9 mV, 13.4 ns) | 1 |
| CPU of osc, ring, start (s) | 447, 586, 861 | 448, 639, 878 | 479, 538, 1045 | |

The aims of 2.5 degrees and 0.08 % are met at ss with 1.88 degrees and 0.0401 %.

Each drift case runs the band and control that give 4.0 GHz at the corner with the slow path at its bottom,
its centre and its top; the reach is the lesser of the top's high window edge above 4.0 GHz and the bottom's
low edge below it (ring bench, fresh-clone run of 9e83b16, before reg's cold-start repair, which moved
the least reaches by under half a point; the table above has the run of 66bc53e):

| Case | vr, bottom / centre / top (V) | f, bottom / centre / top (GHz) | reach, ends / centre (%) |
|---|---|---|---|
| tt, 25 C | 0.462 / 0.496 / 0.513 | 3.505 / 4.002 / 4.238 | 9.90 / 3.94 |
| tt, -40 C | 0.454 / 0.480 / 0.492 | 3.490 / 4.001 / 4.221 | 9.84 / 4.25 |
| tt, 125 C | 0.479 / 0.522 / 0.546 | 3.621 / 4.067 / 4.300 | 10.94 / 2.35 |
| tt, 0.665 V | 0.461 / 0.494 / 0.510 | 3.518 / 4.012 / 4.243 | 9.97 / 4.15 |
| tt, 0.735 V | 0.463 / 0.497 / 0.515 | 3.494 / 3.993 / 4.234 | 9.82 / 3.76 |
| ss, 125 C | 0.498 / 0.540 / 0.561 | 3.584 / 4.002 / 4.196 | 7.78 / 2.91 |
| ss, -40 C | 0.469 / 0.496 / 0.507 | 3.502 / 3.989 / 4.179 | 8.01 / 3.22 |
| ss, 0.632 V | 0.496 / 0.536 / 0.555 | 3.588 / 3.990 / 4.168 | 7.10 / 2.62 |
| ss, 0.698 V | 0.500 / 0.543 / 0.566 | 3.580 / 4.007 / 4.211 | 8.17 / 3.06 |
| ff, -40 C | 0.442 / 0.468 / 0.481 | 3.470 / 4.001 / 4.255 | 12.68 / 4.83 |
| ff, 125 C | 0.464 / 0.507 / 0.533 | 3.657 / 4.121 / 4.385 | 11.86 / 0.41 |
| ff, 0.698 V | 0.441 / 0.467 / 0.479 | 3.485 / 4.013 / 4.262 | 12.80 / 4.58 |
| ff, 0.772 V | 0.443 / 0.469 / 0.483 | 3.459 / 3.992 / 4.251 | 12.64 / 4.99 |

With reg's coefficient of about 0.23 mV/C the band alone, with the slow path at its centre, reaches 4.0 GHz
at every temperature and supply of every corner (0.41 % at ff, 125 C the least). The drift law at the preset
with the slow path at its centre: f(-40 C)/f(25 C) = 0.9997 and f(125 C)/f(25 C) = 1.0162 at tt,
f(-40 C)/f(125 C) = 0.9969 at ss, and f(125 C)/f(-40 C) = 1.0300 at ff, against 1.0996, 0.8952, 1.2342 and
0.8225 on the raw supply (Temperature and supply drift, below).

### Resizes and what they did to quadrature and start-up

| Change | Quadrature at ss, worst of 16 seeds | Start-up error | Run |
|---|---|---|---|
| header ring, doubled wire loads | 2.91 degrees | 0.0995 % at ss | fresh-clone run of 6c2a42f |
| ring on vr, main inverters 180/240, base 760 fins, bank 36 w (7867034) | 1.71 degrees (2.93 with the old phase buffers) | 0.024 % at tt with reg's first cut | scratch runs |
| phase buffers' first stage 12/16 fins, base slice 78 (00dcc14) | 1.571 degrees | 55.2 % at tt, 35.5 % at ss, with reg's Cfa across Rfa (doc/notes/reg.md) | quad_e_ss, start_d (below) |
| reg's drop replica and filters, Rfa 5 kOhm | 1.66 degrees | 0.0095, 0.0429, 0.0068 % | fresh-clone run of fd735fd |
| reg's coefficient change and steering filter | 1.85 degrees | 0.0081, 0.0721, 0.0013 % | fresh-clone run of 9e83b16 |

### First runs on vr

These runs had reg before its start-up fixes and its coefficient change (doc/notes/reg.md).

Schematic with the doubled oscillator wire loads (osc_wire = 2), each bench run alone at one corner with
`signoff sim`. The run folders are under build/work/vr, named by bench, a version letter and corner: osc_e,
quad_e_ss, ring_c and start_d hold the figures below. The ring runs had the ring's sizes of that time; the osc and quad
runs of version b, before Ndis grew from 4 to 16 fins, agree with version e within 0.0008 in every ratio.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| osc.fmin_ghz | 2.417 | 2.656 | 2.061 | <= 3.0 |
| osc.fmax_ghz | 5.065 | 5.213 | 4.719 | >= 4.0 |
| osc.overlap_pct | 62.38 | 50.00 | 70.85 | >= 25 |
| osc.gain_ratio | 1.021 | 1.031 | 1.082 | <= 1.10 |
| osc.linearity_ratio (worst band) | 1.131 (31) | 1.096 (27) | 1.136 (30) | <= 1.2 |
| osc.followers_saturated, least margin | 1, 28.8 mV | 1, 69.3 mV | 1, 15.4 mV | 1 |
| osc cpu_s | 370.0 | 340.6 | 359.2 | |
| quad.error_deg, worst of 16 seeds (seed) | | 1.571 (9) | | <= 3.0 at ss |
| quad.error_nominal_deg, band, control | | 0.239, 10, -0.010 V | | |
| quad cpu_s | | 353.2 | | |
| ring.follower_pole_mhz (p, n) | 909.8, 1072.7 | 739.3, 895.0 | 876.1, 1054.3 | >= 500 on the lower |
| ring band, control for 4.0 GHz | 7, -0.033 V | 10, -0.010 V | 3, -0.064 V | |
| ring.drift_reach_pct | 4.89 | -5.34 | -2.33 | >= 0 |
| ring.supply_reach_pct | 15.15 | 7.22 | 19.87 | >= 0 |
| ring.drift_reach_centre_pct | -6.82 | -13.54 | -20.58 | |
| ring.supply_reach_centre_pct | 3.76 | 2.98 | 4.03 | |
| ring cpu_s | 550.3 | 499.4 | 427.9 | |
| start.startup_error_pct (f at the end of the wait, settled) | 55.24 (1.081, 2.414 GHz) | 35.47 (1.728, 2.677 GHz) | 69.72 (0.620, 2.048 GHz) | <= 0.1 |
| start.restart_ok (vr left, first clk0 edge) | 1 (6.1 mV, 10.9 ns) | 1 (25.0 mV, 11.1 ns) | 0 (3.0 mV, 15.1 ns) | 1 |
| start cpu_s | 354.8 | 439.7 | 528.3 | |

The CPU times were taken with up to eight other ngspice runs on the 8 cores, so they compare only with each
other. The quad bench now reads after ten periods, which doubled its run length.

The drift rows are judged at the band and control that give 4.0 GHz with the slow path held at its centre.
Each case then runs that band's window with the slow path at the top and at the bottom of its range, and the
reach is the lesser of the top's high edge above 4.0 GHz and the bottom's low edge below it. With the slow
path held at its centre the band alone misses 4.0 GHz by 7 to 21 % over temperature.

| Case | vr at the preset, bottom / centre / top | f at the preset, bottom / centre / top |
|---|---|---|
| tt, 25 C | 0.450 / 0.507 / 0.539 V | 3.185 / 4.002 / 4.412 GHz |
| tt, -40 C | 0.421 / 0.466 / 0.488 V | 2.676 / 3.582 / 3.987 GHz |
| tt, 125 C | 0.503 / 0.574 / 0.621 V | 3.738 / 4.403 / 4.776 GHz |
| ss, 125 C | 0.524 / 0.594 / 0.631 V | 3.427 / 4.002 / 4.271 GHz |
| ss, -40 C | 0.434 / 0.481 / 0.501 V | 2.486 / 3.309 / 3.633 GHz |
| ss, 0.632 V | 0.525 / 0.588 / 0.611 V | 3.468 / 3.993 / 4.165 GHz |
| ff, -40 C | 0.410 / 0.454 / 0.478 V | 2.988 / 4.000 / 4.509 GHz |
| ff, 125 C | 0.488 / 0.558 / 0.609 V | 4.219 / 4.954 / 5.405 GHz |

The regulator's temperature coefficient now overshoots the ring's own drift. At the preset the frequency
falls by 10.5 % from 25 C to -40 C at tt and rises by 10.0 % to 125 C (ring_c_tt), by 17.3 % from 125 C to
-40 C at ss and by 23.8 % from -40 C to 125 C at ff, each with the slow path at its centre. vr moves by
0.66 mV/C at tt, and the ring by about 0.33 % a millivolt of vr near the preset (13 GHz/V: the slow path's
top end adds 32 mV and 10.3 %), well above the 5 GHz/V that the coefficient was set from. Taken apart
linearly, the ring's own drift at a fixed vr is about +3 % at -40 C and -10 % at 125 C at tt, which a
coefficient of about 0.15 to 0.3 mV/C would cancel. The drift row at ss and ff waits for that change in
reg. The slow path's range is also uneven about its centre (+32 and -57 mV at tt), and at ss and 0.632 V
its top end is 20 mV short of the nominal supply's, where the pass device runs out of drop. The supply cases
still keep 7 % of reach.

The start-up error is far outside its row at every corner, for a reason in reg. Its feedback capacitor Cfa
(10 pF) lies across Rfa (50 kOhm), and must charge to Rfa times the feedback current, about 0.11 V with vr
above fb. At the enable it starts near -0.08 V, because vr is empty and fb rests on its sinks, and it can
charge only through Rfa, with a time constant of 0.5 us. At tt, vr rose to 0.38 V by the end of the 224 ns
wait and crept on at 0.25 mV/ns towards 0.51 V, so the ring read 1.08 GHz against 2.41 GHz settled
(start_tt_a, a run that saved vr, fb and the reference nodes). vref had settled by 10 ns and vbp by about
100 ns. No change in reg's enable lines reaches that charge, since vr must be emptied while osc_en is low.
A scratch copy of reg with Cfa at 0.5 pF (25 ns) read 0.048 % at tt (scratch start_cfa_tt),
but its restart gave the first clk0 edge 14.9 ns after the new enable and no four regular cycles within
20 ns, so the capacitor's part in the regulator's loop needs its own study on reg's bench. At ff vr stayed
near 0.35 V at the end of the wait and the ring ran at 0.62 GHz, below the buffers' threshold.

The osc_en pulse empties vr to 3 to 25 mV at every corner. At the new enable the regulator's amplifier slews
the pass gate down from vdd against its 1.5 pF Miller capacitor, so vr rises at about 60 mV/ns and the first
clk0 edge comes 10.9 ns (tt) and 11.1 ns (ss) after the enable, which the sequencer's count after a restart
must allow. The restart run therefore lasts 20 ns and counts four regular cycles over its last 3 ns. At ff
the ring restarts but the row fails: vr settles at 0.375 V with fb on vref, 80 mV below its operating level,
because Cfa was emptied with vr, and clk0 runs at 0.85 GHz, two and a half cycles in the last 3 ns (scratch
rff, the bench's restart run with vr and the regulator's nodes saved).


## Results

Schematic, osc_wire = 1, run directly as `SIGNOFF_CORNER=<corner> SIGNOFF_DIR=build/work/ring3/<bench>_<corner>
python3 -m mustel.benches.<bench>`.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| osc.fmin_ghz | 2.351 | 1.918 | 2.683 | <= 3.0 |
| osc.fmax_ghz | 5.784 | 4.613 | 6.804 | >= 4.0 |
| osc.overlap_pct | 58.92 | 56.59 | 60.72 | >= 25 |
| osc.gain_ratio | 1.022 | 1.041 | 1.062 | <= 1.10 (stretch) |
| osc.linearity_ratio (worst band) | 1.134 (22) | 1.124 (31) | 1.129 (30) | <= 1.2 |
| Kvco/f at the centre, per V | 0.188 to 0.192 | 0.181 to 0.188 | 0.192 to 0.204 | |
| osc.followers_saturated, least margin | 1, 28.8 mV | 1, 69.8 mV | 1, 15.2 mV | 1 |
| osc cpu_s | 684 | 680 | 787 | 450 |
| quad.error_deg, worst of 16 seeds (seed) | 2.39 (12) | 2.85 (12) | 2.31 (12) | <= 3.0 at ss |
| quad.error_nominal_deg | 0.145 | 0.220 | 0.044 | |
| quad band, control | 10, -0.019 V | 3, +0.032 V | 15, -0.052 V | |
| quad cpu_s | 413 | 471 | 459 | 300 |
| ring.follower_pole_p_mhz, _n_mhz | 761, 904 | 618, 747 | 732, 899 | >= 500 on the lower |
| ring.follower_tau_ns (fitted pole) | 0.418 | 0.536 | 0.405 | |
| ring band, control for 4.0 GHz | 10, -0.019 V | 3, +0.032 V | 15, -0.052 V | |
| ring.drift_reach_pct | -6.22 | -16.96 | -13.38 | >= 0 |
| ring.supply_reach_pct | 0.57 | -0.81 | 1.11 | >= 0 |
| ring.startup_error_pct (56 cycles) | 0.0505 | 0.0987 | 0.0298 | <= 0.1 |
| ring.stopped_holds, ring.restart_ok | 1, 1 | 1, 1 | 1, 1 | restart >= 1 |
| ring cpu_s | 880 | 868 | 1383 | 300 |

Runs: osc_, quad_ and ring_ with the corner's name, under build/work/ring3. The CPU times were taken with
seven to nine other ngspice runs on the 8 cores (see Bench cost). Under that load every bench exceeds its
budget. In a lighter hour the osc runs took 489 s at tt, and a quad run of the same 20588 time points took
245 s at ss (quad_b_ss), so the osc bench exceeds its budget by about a tenth and the quad bench meets its
own; the ring bench exceeds its budget by two to three times in any case.

The quadrature error of the worst seed is 2.3 to 2.9 degrees, inside the limit at ss. The slices conduct
around mid-swing, where a varactor's threshold offset moves its node's load the most. Seed 12 is the worst
at every corner. The cause of the error without mismatch (0.04 to 0.22 degrees) was not traced.

Nothing was rerun with the doubled oscillator wire loads.


## Temperature and supply drift

This section is the header ring's, on the raw supply before reg (Results on vr, above, gives the ring on
reg). The ring bench finds the band and control voltage that give 4.0 GHz at the corner (as the quad bench does)
and runs the same band at -0.25 V, that voltage and +0.25 V at -40 C, at 125 C and at the corner's supply
+-5 %, with the corner's process and passives. The reach is how far 4.0 GHz lies inside the band's range, in
percent of 4.0 GHz, negative when it lies outside.

| Figure | tt (25 C) | ss (125 C) | ff (-40 C) |
|---|---|---|---|
| reach at the corner | 4.19 % | 3.83 % | 3.71 % |
| f move at -40 C, reach | +9.96 %, -5.21 % | +23.42 %, -16.96 % | 0, 3.71 % |
| f move at 125 C, reach | -10.48 %, -6.22 % | 0, 3.83 % | -17.75 %, -13.38 % |
| f move at vdd -5 %, reach | -4.11 %, 0.86 % | -4.61 %, -0.81 % | -3.08 %, 2.77 % |
| f move at vdd +5 %, reach | +3.50 %, 0.57 % | +4.20 %, 0.53 % | +2.46 %, 1.11 % |

The drift does not fit the window at any corner, as the plan expects, so the logic tracks it by band steps.
The supply moves of 5 % fit at tt and ff and miss by 0.8 % at ss.

The drift law is the fractional frequency at the preset against temperature, from runs at -40, 25 and 125 C,
f(T) / f(T0) - 1 = a (T - T0) + b (T - T0)^2 with T0 the corner's temperature:

| Corner | T0 | f(-40) / f(T0) | f(25) / f(T0) | f(125) / f(T0) | a (ppm/C) | b (ppm/C^2) |
|---|---|---|---|---|---|---|
| tt | 25 C | 1.0996 | 1 | 0.8952 | -1341 | 2.93 |
| ss | 125 C | 1.2342 | 1.1166 | 1 | -777 | 3.89 |
| ff | -40 C | 1 | 0.9172 | 0.8225 | -1402 | 1.98 |

Referred to 25 C, the tt law is f(T) / f(25 C) = 1 - 1.34e-3 (T - 25) + 2.9e-6 (T - 25)^2, about -0.13 %
a degree near room temperature and -0.08 % a degree at 125 C.


## Start-up and restart

The start-up run begins at the operating point with both enables low (vbp and the filter capacitor at vdd,
the header off, the ring supply and every node at vss), raises the bias and oscillator enables together at
1 ns with osc_start high, and reads the frequency of band 31 over the last 4 ns of the wait. The wait is 56
reference cycles (224 ns), the sequencer's constant. The settled frequency is a run of the same band from the
operating point with osc_start low and the filter in, read from 40 to 44 ns. Both runs take 50 steps a cycle
of band 31 at the window centre (the preset's run of that band), at most 4.5 ps at ff, and rshunt at 1 TOhm.
Up to 16 ns the ring's nodes stay within 15 mV of vss while the bias block starts, so that part runs at a
20 ps step and the rest continues from its last state. The run fails if a phase has passed 0.1 vdd by then.

The slowest parts are the slice bias and the filter capacitor. At enable the nodes' mean rises from 0 to vr/2
and Cc carries that step into every slice's coupled terminal and through R into gbias. The vc_n replica
sinks it at once; the vc_p replica's 56 uA sink takes about 40 ns (tt) to pull gbias_p back from 0.84 V. The
filter capacitor follows vbp through the bypass (the bias block's 100 uA slews it for about 100 ns), and at
ss vbp still approaches its final level with a time constant of about 29 ns at the end of the wait.

The error that remains is mostly the filter's own offset. The header's 1600-fin gate draws gate
tunnelling current and the off switch Noff leaks into hg. With the filter in, both flow through the 1 MOhm
resistor and hold vbpf above vbp, so the ring slows by that offset over the filter's 10 us after osc_start
falls. Offsets from operating points with osc_start low and high (band 31, window centre):

| Corner | vbpf - vbp, filter in | Shares at ss |
|---|---|---|
| tt | 1.47 mV | |
| ss | 4.00 mV | header gate 2.6 mV, Noff 1.4 mV (each device removed in a scratch copy) |
| ff | 0.73 mV | |

The bypassed ring itself has settled by the end of the wait. At ss, held with osc_start high for 400 ns, it
reads 2.01274 GHz at 224 ns and 2.01302 GHz from 300 ns on (0.014 %, scratch run long_ss, 7.14 ps step).
At tt the end of the wait lies within 0.01 % of a bypassed run from the operating point. The wait therefore
needs no more cycles at any corner.

| Corner | f at the end of the wait | Settled f | ring.startup_error_pct |
|---|---|---|---|
| tt | 2.4646 GHz | 2.4634 GHz | 0.0505 |
| ss | 2.0106 GHz | 2.0086 GHz | 0.0987 |
| ff | 2.8173 GHz | 2.8165 GHz | 0.0298 |

The row is met at every corner, at ss by 1.3 % of the limit. At ss the filter offset alone moves the ring by
0.112 % (2.01302 against 2.01077 GHz, settled runs held 60 ns in both filter states, 7.14 ps step), and the
start-up run's last 0.014 % below its own steady state brings the error back to 0.099 %. A 250 kOhm filter
resistor (a 64 kHz corner with the same capacitor) cuts the offset to 1.0 mV at ss, and the start-up error to
0.013 % (scratch copy of the ring, run su_rf250k_ss). The higher corner lets more of the bias block's noise
onto the header; that trade is open.

The restart run forces the stopped state (even phases low, odd high) by .ic with osc_en high, checks over
8 ns that no phase crosses mid-supply and that the pattern holds, then drops osc_en for eight reference
cycles (32 ns) and counts at least four regular cycles of clk0 within 6 ns of the new enable.


## Noise

Output noise density by .noise (default solver, rshunt only), band 31 at the window centre, ring bench:

| Output | Corner | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|
| tune_p (vc_p follower output, its bias and sink) | tt | 8.98 | 5.16 | 4.74 nV/sqrt(Hz) |
| | ss | 12.25 | 7.46 | 6.87 |
| | ff | 7.49 | 4.02 | 3.74 |
| tune_n (vc_n follower output) | tt | 9.44 | 6.29 | 5.98 |
| | ss | 12.73 | 8.90 | 8.48 |
| | ff | 7.77 | 4.91 | 4.71 |
| hg (header gate, bias block and filter) | tt | 22.58 | 7.87 | 7.58 |
| | ss | 22.62 | 10.21 | 10.01 |
| | ff | 23.94 | 6.30 | 5.85 |

The jitter budget (doc/notes/jitter.md) takes the same noise at the 4.0 GHz band and control voltage from
the jitter bench's own run of this deck, with Kvco for the followers and df/dvbp for the header.


## Benches

The osc bench (mustel/benches/osc.py) runs the ring with its eight buffers, the bias block and kit control
buffers. It holds each control level for a whole transient from the operating point and steps through the
bands inside it, because a band step settles in the slices' 0.4 ns while a control step needs five follower
time constants (2 to 3.3 ns). Each level takes two transients, one per half of the codes in Gray order (one
branch switches at each step), with the maximum step from the half's median frequency. After the start and
settle_time() the first band is read; every later band holds for 1.5 periods and is read over 2.05 periods.
The frequency is the mean over both edges of the eight ring phases: the buffered clocks switch in about two
steps at ff, and with them short windows carried about 3 MHz of noise. The levels are -0.25, -0.125, 0,
+0.125 and +0.25 V. Kvco at each level is the second-order slope of the five points, and the linearity
figure is the largest over the smallest Kvco of a least-squares cubic through them, between -0.2 and +0.2 V.
It also prints the followers' saturation margins from operating points at both window edges, with and
without the 50 mV dip. The tuning curves go to osc_tuning.csv and the band summary (with each band's
linearity) to osc_bands.csv.

With the keeper in place, a band held for 1.5 periods reads within 2 MHz of one held for 6 periods, and
mostly within 0.6 MHz (tt, -0.25 V, all bands, scratch runs of `level_runs`). The residual is nearly the same
at every level, so it cancels in Kvco.

`tuning_run` (one band, several levels in one transient) holds each level for settle_time(), five times the
slower of the follower's fitted time constant at the corner (FOLLOWER_TAU, from the ring bench's
`ring.follower_tau_ns`) and the slices' R (Cc + Cv). The loop and model benches use it.

The ring bench (mustel/benches/ring.py) prints the follower poles, the drift figures, the start-up and
restart checks and the noise densities. The follower pole is taken by .ac with band 31 (the largest slice
load) at -0.25, 0 and +0.25 V, at the ring's operating point. Each follower's gate-source capacitance carries
part of the input straight through (about 0.6 of it at high frequency), so its response is a pole-zero pair
and the magnitude never falls far. The printed pole is the single pole with the same phase lag at 50 MHz,
which is what the loop sees. The bench also fits the pole and zero, and `ring.follower_tau_ns` is the time
constant of the lowest fitted pole, which sets how long a control step takes to settle. The bench places its
preset through the quad bench's `setting_runs`, the runs of `setting` with the frequencies they read, and
the frequency of band 31 at the window centre sets the step of the start-up and settled runs.

The quad bench places 4.0 GHz from bands 0 and 31 at the window centre, one run over the chosen band's
window and a quadratic for the control voltage, then runs osc_core nominal and with seeds 1 to 16 of
mustel.mismatch on every device below it, nested subcircuits included.

## Attempts

### Tuning linearity

All in scratch tuning runs of one band (11 or 9 levels, each held for five follower time constants), Kvco
ratio between -0.2 and +0.2 V, unless a row names the osc bench.

| Attempt | tt | ss | ff | Run |
|---|---|---|---|---|
| First ring, no followers | 5.8 (band 10, over the window) | | | osc bench, first loop |
| Plan's level shift: NMOS follower to the vc_p slices' gates, PMOS follower to the vc_n slices' channels, pmos varactors, shift from the headroom (0.11 V at tt) | 1.44 (band 10) | | | scratch, band 10 |
| AC-coupled slices (pmos on vc_n), 4000-fin followers, gbias from dividers | 1.12 (band 10) | 1.14 (band 2) | 1.25 (band 16) | scratch |
| as above, gbias from same-density replicas, 20000-fin followers | 1.12 (band 10) | 1.15 (band 2) | 1.14 (band 16) | scratch |
| as above, whole osc bench (buffered clocks read) | 1.16 | 1.22 | 1.28 | osc bench |
| nmos varactor on vc_n too, ring phases read | 1.17 (band 26) | 1.13 (band 26) | 1.26 (band 26) | scratch |
| the two sides' switching points 0.15 V apart | 1.19 | 1.16 | | scratch, band 26 |
| Cc from 4 to 10 times the varactor | 1.19 | 1.28 | 1.13 | scratch, band 26 |
| replicas at a tenth of the followers' current density, taps re-centred | 1.13 | 1.15 | 1.13 | scratch, band 26 |
| as above, whole osc bench | 1.18 | 1.14 | 1.20 | osc bench |
| base slice 74 to 94 fins, R (Cc + Cv) 0.27 to 0.4 ns (the design) | see Results | | | osc bench |

The plan's level shift could not meet the row. At ss the vc_p line reaches 0.16 V at the low window edge with
the dip, and the NMOS follower's sink needs about 0.1 V, so the shift is at most about 0.06 V there and
0.13 V at ff, against a varactor threshold of 0.26 to 0.30 V. With the largest shift that tt allows, the vc_p
slices still switched well above mid-swing at the window's upper edge. The fallback (AC-coupled slices)
removes the tie between the slices' DC levels and the node's rails. What remained was a peaked Kvco curve
(about 1.13 at its best at one corner) and a shift of its peak from corner to corner, which the replicas'
lower density cancels in part. The varactors' own thresholds move by less than 30 mV over the corners; the
follower's gate-source voltage moves by 0.13 V.

### Temperature drift

Band 10 at tt, the window centre, scratch runs at -40, 25 and 125 C (same process, 0.70 V):

| Header | -40 C | 125 C | f at 25 C | Note |
|---|---|---|---|---|
| 1600 fins (the design) | +10.2 % | -11.1 % | 4.08 GHz | about 40 mV drop |
| 800 fins | +8.1 % | | 3.73 GHz | ss band 0 at +0.25 V falls from 4.66 to 4.33 GHz |
| 500 fins | +4.1 % | -9.0 % | 3.31 GHz | |
| 300 fins | -2.4 % | -5.5 % | 2.66 GHz | |
| ideal 3.3 mA current source | +5.6 % | -7.2 % | 3.26 GHz | diagnostic only |
| ideal supply 0.65, 0.60, 0.50 V | +10.8, +10.5, +7.6 % | -10.7, -10.0, -5.8 % | | diagnostic, the ring before the final slice sizes |

The header mirrors the constant-gm current through vbp, whose rise at hot (+13 % from 25 to 125 C at tt) is
too small to open a starved header at hot. Starving it removes most of the cold drift but costs the range at
ss (band 0 at the window's top must stay above 4.0 GHz there, with 15 % to spare today). The ring's
zero-temperature-coefficient drive lies below 0.5 V, so running the ring supply near 0.55 V gains only about
3 % a side. We kept the 1600-fin header and its reference, and the drift row stays open; the logic tracks the
drift by band steps. A header reference with a stronger temperature coefficient (a PTAT current about
three times the constant-gm current's rise), with the header near saturation and the bank resized for
the lower supply, is the next attempt.


### Start-up offset at ss

The previous bench read 0.157 % at ss against the row's 0.1 %. All runs at ss, band 31, window centre, scratch
scripts under build/work/ring3 unless a row names the bench.

| Attempt | Figure | Run |
|---|---|---|
| Settled run at the start-up run's step and rshunt, read from 8 ns (the previous bench) | 0.157 % | ring_b_ss (bench) |
| Settled run with osc_start high, as at the end of the wait, read from 8 ns | 0.042 % (2.01274 against 2.01189 GHz) | sv_ss_high |
| Settled runs held 60 ns in both filter states | bypassed 2.01189 GHz at 8 ns, 2.01302 GHz from 40 ns; filter in 2.00959 and 2.01077 GHz | sv60_ss_high, sv60_ss_low |
| Start-up run held 400 ns with osc_start high | 2.01274 GHz at 224 ns, 2.01302 GHz from 300 ns | long_ss |
| Bench with the settled run read from 40 ns | 0.0987 % | ring_ss (bench) |
| As above, scratch ring with a 250 kOhm filter resistor | 0.0133 % | su_rf250k_ss |

The first attempt showed that most of the offset came with the filter state, and the operating points gave
its cause (the header's gate current through the filter resistor). The held runs showed that the settled
reference itself was still rising at 8 ns: once the ring runs, gbias_n moves by 2.8 mV with a time constant
of about 7 ns at ss, and the frequency with it by 0.06 %. At tt and ff the same runs settle within 16 ns. The
bench now reads the settled run from 40 ns, which passes at ss with little margin; the filter resistor is the
design change that would give margin.

### Bench cost

Every bench was run with seven to nine other ngspice runs on the 8 cores, which raised the CPU time of a time
point by 40 to 90 % against the previous runs. The time points of all runs of a bench (from the logs) measure
the cut without that load. The previous runs are under build/work/ring2, the new ones under build/work/ring3;
"none" marks a corner that the previous version did not finish.

| Bench | Corner | Time points before, after | cpu_s before, after | Runs |
|---|---|---|---|---|
| ring | tt | 55114, 53953 | 589, 880 | ring_b_tt, ring_tt |
| ring | ss | 58338, 51377 | 691, 868 | ring_b_ss, ring_ss |
| ring | ff | 74885, 79255 | 903, 1383 | ring_b_ff, ring_ff |
| osc | tt | 37791, 37791 | 489, 684 | osc_c_tt, osc_tt |
| osc | ss | none, 38362 | none, 680 | osc_ss |
| osc | ff | none, 39281 | none, 787 | osc_ff |
| quad | tt | none, 19340 | none, 413 | quad_tt |
| quad | ss | 20587, 20587 | 428, 471 | quad7_ss (under build/work/ring), quad_ss |
| quad | ff | none, 19739 | none, 459 | quad_ff |

What was cut, with the figures before and after at the same corner:

- The start-up run's step is 50 steps a cycle of band 31 itself (8.1 ps at tt, 9.95 ps at ss) instead of a
  cycle of 0.7 times 4 GHz (7.14 ps). The error read 0.0580 against 0.0583 % at tt and 0.1564 against
  0.1566 % at ss with the old 8 ns settled read (su_tt, su_ss against ring_b_tt, ring_b_ss). Both runs of the
  row move together, by -0.05 % at tt and -0.11 % at ss in absolute frequency. ff keeps its 4.5 ps limit.
- The first 16 ns of the start-up run, before the ring moves, run at a 20 ps step (about 1100 time points
  fewer at tt, 800 at ss and 2700 at ff).
- The settled run grew from 12 to 44 ns (see Start-up offset at ss), which took back most of the cut at tt
  and more than all of it at ff. The start-up and settled runs together went from 33324 to 32163 time points
  at tt, from 33333 to 26372 at ss and from 52857 to 57227 at ff.

Nothing else in the ring bench changed: every other figure is the same to the printed digit at every corner.
The drift runs, the preset and the restart are the same transients as before. The quad bench's runs did not
change (its figures match the previous ring's quad7 runs to the printed digit), and neither did the osc
bench's (osc_c_tt and osc_tt agree in every figure).

Two cuts were tried and dropped. Continuing each osc level's second half from the first half's last state
saved 5 % of the osc bench's time points (35927 against 37791 at tt), but its first band then follows the
16-weight branch's switch after 1.5 periods and read up to 0.046 % high, and the worst linearity moved from
1.134 (band 22) to 1.145 (band 23) (run osc_cont_tt). Larger steps in the start-up run fail: a run from the
operating point at 7.1 ps stopped at ff with a too-small step at 1.1 ns, with the band bits from tie cells or
from ideal sources alike, and 20 ps stopped at tt at 0.9 ns with or without 1 fF on the tie nets (runs ct_ff7,
ct_ff7_ideal, ct_tt20_caps, ct_tt20_nocaps). ngspice names the first node of the matrix in these failures.

The ring bench cannot reach 300 s with the start-up row as it stands. Its start-up and settled runs alone
take about 32000 time points at tt and 57000 at ff (224 ns of band 31 at 50 steps a cycle, 79 at ff, and the
44 ns settled run), three fifths to three quarters of the bench. Every run already takes its maximum step at
nearly every time point, and 90 % of a run's time goes into loading the ASAP7 BSIM-CMG instances (rusage of a
30 ns start-up run at tt, short_tt), so a time point costs 11 to 12 ms in a lighter hour and 16 to 17 ms
under the load of these runs. At 300 s the whole bench would have to fit in about 27000 time points.

The start-up, settled and restart runs therefore became a bench of their own, `start`
(mustel/benches/start.py), which signoff runs beside the ring bench. It takes the start-up band's step from
the same two pilot runs (bands 0 and 31 at the window centre) as the ring bench's preset, so the start-up
step and error are unchanged (0.0504 % at tt against 0.0505 %, run build/work/split/start_tt), and the
restart's step from 0.7 times 4.0 GHz instead of the preset frequency, within 0.2 % of it. In the test
command the ring bench cost 371 to 424 CPU s and the start bench 612 to 1120 (doc/notes/ci.md). The split
shortens the wall time, not the CPU.


## Failures and fixes

- Follower headroom. The plan's NMOS follower with its sink saturated at the dipped low edge allows at most
  about 0.13 V of shift at ff (tune_p 2 mV above the sink's Vdsat with 12800 fins). Fix: 20000 fins, 15 mV
  of margin at ff, and AC-coupled slices, so the shift no longer sets the slices' switching point.
- Follower pole below 500 MHz at ss (493 MHz equivalent, 30 uA, scratch .ac). Fix: 35 uA.
- Tuning curves with 3 MHz of noise at ff. Cause: the buffered clocks switch in about two time steps, so a
  2.2-period window carried the crossing error. Fix: the frequency is read from both edges of the ring phases.
- Band steps read up to 8 MHz off in the bands after a large branch switched in (tt, -0.25 V, 1.2 against 6
  periods of hold). Cause: an off branch node floated at a leakage-set level, and switching it in kicked its
  slices' charge into gbias_p, whose replica recovers in about 15 ns. Fix: a 100 kOhm keeper per branch; the
  same comparison then agrees within 2 MHz.
- Windows of 1.4 periods failed with one edge in a train (osc bench, every corner). Fix: 2.05 periods.
- The pilot of band 31 at ss held two edges in 1.2 ns. Fix: 1.8 ns window.
- Start-up slew. With the bypass closed the bias block's 20 uA charged the 10 pF filter capacitor for about
  250 ns at ss. Fix: the header reference runs 100 uA.
- Start-up kick. At enable the nodes' mean rises from 0 to vr/2 and Cc carries that step into every slice's
  coupled node, which lifted gbias_p to 0.85 V at tt; its 14 uA sink took about 150 ns to pull it back. Fix:
  a 56 uA sink (the replica then runs at 0.4 of its follower's density, and its tap moved to 0.837 vdd).
- Filter offset at hot. The header's off switch leaked 11 nA at ss into the filtered gate, 13 mV across the
  1 MOhm resistor, so the frequency with the filter in differed by 0.25 % from the end of the bypassed wait.
  Fix: the switch at l=80n, one fin.
- Restart failed (tt, restart run): after 32 ns of osc_en low the odd nodes of the stopped state still sat
  near 0.15 V and the pattern latched again at enable. Fix: every node is cleared to vss while disabled.
- Too-small steps. The ff start-up run and the ss restart run stopped on a too-small step at an internal node
  of the band0 kit buffer when the ring started, at 9 ps and 18 ps maximum steps. Fix: 50 steps a cycle of the
  slowest band in both runs, band bits from sources through buffers, and 1 fF of wire on every control net
  between the bench's buffers and the ring.
- Mismatch copies failed on sizes given as parameters (nfin={nv}). Fix: mustel.mismatch evaluates each
  instance's parameters and the fin expressions in every copy.
- Settled reference read too early (ring bench, ss). The settled run was read 8 ns after the ring started from
  its operating point, while gbias_n was still moving with a time constant of about 7 ns, and read 0.06 % low,
  so the start-up error read 0.157 %. Fix: the settled run is read from 40 ns.
- Quadrature read too early on vr (quad, ss, 3.63 degrees in quad_a_ss). The ring's phase pattern settles with
  a time constant of about 0.5 ns on vr, and the read after one period carried 1.2 degrees of it without
  mismatch. Seed 9 read 3.63 degrees there and 2.60 from 6 ns on (scratch s9long). Fix: the read starts after
  ten periods (0.24 degrees nominal).
- Quadrature margin (ss, band 10). With the phase buffers' first stage at 4/5 fins seed 9 read 2.69 degrees
  after the longer settle (scratch q_base), at 12/16 fins 1.58 (q_buf12). Fix: 12/16 fins, 1.571 degrees
  worst in the bench (quad_b_ss, quad_e_ss), at 0.6 % lower frequency in that band.
- Gain spread at ff, 1.1058 against 1.10 (osc_a_ff, base slice 82 fins). Kvco/f fell steadily from 0.258 in
  band 0 to 0.233 in band 31, because at ff the bank's tuning share is 18 % below the base's, while tt and
  ss were flat. Fix: base slice 78 fins, 1.082 at ff, 1.021 at tt and 1.031 at ss (osc_b, osc_e).
- Start-up quiet check failed at tt (start bench). The tuning runs' initial state (ph4 high) also reached the
  disabled start-up run. Fix: the start-up run takes no initial state.
- Restart at tt counted no cycles within 6 ns of the new enable, because vr rises at about 60 mV/ns through
  the regulator. Fix: a 20 ns run with the cycles counted over its last 3 ns (start_c_tt).
- vr not emptied at ss: 68 mV after the 32 ns osc_en pulse with a 4-fin Ndis against the pass device's
  leakage at 125 C (start_b_ss). Fix: Ndis at 16 fins, 25 mV (start_c_ss).
- Drift window at ss read one edge at -40 C with the slow path at its bottom, where the low edge is 2.3 GHz
  against the run's 3.0 GHz bound (ring_b_ss). Fix: bottom-end windows bounded at 2.0 GHz.
- Start-up error 55 % at tt, 35 % at ss and 70 % at ff (start_d): Cfa in reg charges through Rfa with 0.5 us against the
  224 ns wait (see Ring on vr). Open.
- Start-up run at ff found no clk0 edge at the end of the wait (start_c_ff). The ring ran on a vr of about
  0.35 V, below the vdd/2 level of the tuning runs. Fix: the start-up and settled frequencies cross at the
  middle of the ring phases' swing; the ring then read 0.62 GHz there, and the error stays open with Cfa.
- Restart at ff (start_d_ff): the ring restarts at 0.85 GHz on a vr 80 mV short of its level, for the same
  Cfa charge as the start-up error. Open.
