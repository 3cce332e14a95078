# Ring supply regulator

reg holds the ring supply vr against vdd and gives it a temperature coefficient that cancels most of the
ring's own drift. It sits between the bias block and the ring (circuits/top/pll_top.sp), takes vbp for its
amplifier's tail and osc_en as its enable, and carries the hardware of the slow tracking path, which stays
held (track_en low) until the logic drives it.

## Design

- **Reference.** A weak-inversion beta multiplier (Nc1, Nc2 at an eighth of the density, Rc1) makes a
  current proportional to absolute temperature. An NMOS cascode (Ncc) holds the drain of Nc2, whose
  subthreshold drain dependence otherwise moved the core current by 1.9 % over vdd +-5 %. The cascode's gate
  comes from a diode of its own (Ncd), so no filter hangs on a node of the core. The reference itself is a
  diode (Nd, 32 fins at l=200n) at 16 times the core current, the density of two fins at the core current.
  At that density its gate voltage moves about 0.07 mV/C (0.22 mV/C at one fin; DC runs of reg on a
  100 Ohm load at tt). It is filtered by 100 kOhm and 100 pF (16 kHz).
- **Coefficient.** vr = vref (1 + Rfa/Rfb) + Is Rfa. The amplifier holds fb at vref; Rfa and Rfb give the
  nearly flat reference a gain of 1.32 up to the ring's level, and fb sinks the slow path's share Is of
  the core current (the pair Nso_a, Nso_b), whose drop across Rfa is proportional to absolute
  temperature. The pair's tail takes its gate from a diode copy of Nc1 at 16 core currents (Nxs) through a
  16 kHz filter (100 kOhm, 100 pF). With the slow path at its centre vr moves 0.23 mV/C at tt (0.225 from -40 to 25 C, 0.224
  from 25 to 125 C) and 0.20 to 0.23 mV/C at ff (same DC runs). The sink is NMOS on fb, so the supply does
  not reach it. Cfa carries vr to fb above 7 MHz, which filters the noise of Rfa and of the sink.
- **Slow path.** An integrator (a 5-transistor transconductor on z_p - z_n, idle while held) charges
  Cs = 80 pF while track_en is high. A 10 MOhm keeper to vmid gives the node a DC level while held (0.8 ms,
  far below the crossover). The steering pair compares vs with vmid through a 16 kHz filter (1 MOhm,
  10 pF, node vmidf) and moves its tail out of fb as vs falls, so vr rises while z_p is above z_n. preset
  ties vs to vmidf, so the pair is balanced whatever vmid does, through a T switch (two 32-fin switches in
  series) whose middle node sits at vmid while preset is low, so the off switches' leakage from a railed vs
  flows into vmid and not through the 1 MOhm filter resistor. The level string (vhi, vmid, vlo) runs 16
  core currents through 2.5 kOhm resistors. Two comparators flag vs beyond vlo and vhi (track_high,
  track_low).
- **Amplifier and pass device.** A 5-transistor amplifier drives the gate of a PMOS pass device (14400
  fins, l=80n). The gate's dominant pole is set by 2 pF to vdd, so the gate follows vdd above the
  crossover and the supply does not move the pass device's gate-source voltage. An NMOS gate capacitor of
  2000 fins at l=200n holds vr through the ring's edges.
- **Disable.** While en is low the amplifier's tail bias is pulled to vss and the pass gate to vdd, and the
  ring's own switch empties vr.
- **Start-up.** The core is kicked into running by the bias block's vbp once the bias is enabled, whatever
  osc_en does. The three filters (reference, tail bias, centre, with Cs through preset) are bypassed while
  osc_start is high or en is low, so they charge from their level branches during the sequencer's bias
  wait of 1536 reference cycles (6.1 us), before the ring is enabled. Each level branch runs 16 core
  currents (about 30 uA at tt), which charges its 90 to 100 pF and settles it within 0.1 mV. The branches
  cost about 83 uA (58 uW at tt, from the operating point of bias and reg on a 150 Ohm load).

## Bench

The reg bench (mustel/benches/reg.py with the decks benches/reg_*.sp) runs four cases at each corner: the
ring's lightest load (band 31 at -0.25 V) and heaviest (band 0 at +0.25 V), each with the slow path at the
top and the bottom of its range. An end of the range is reached by tracking a full-scale z_p - z_n, which
rails Cs within the operating point. For each case:

- the running ring on reg gives f, vr, the load current and reg's own supply current;
- the ring on a forced vr 10 mV higher gives the load line (incremental resistance and its source) and
  df/dvr;
- the loop gain comes from .ac with the loop opened at the gate of the amplifier's fb input (an inductor
  closes it at DC and a capacitor injects the test signal) and the ring replaced by its load line;
- pushing at DC from runs at vdd -5 % and +5 %, and at 10 MHz from a 5 mV sine on vdd, fitted to the ring's
  cycle frequencies over one ripple period;
- vr's noise density from .noise with the load line.

A band step from 16 to 15 at the window centre (every branch switches) is run with the slow path at each
end, and vr, averaged over each ring period, must show the excursion and at most one overshoot beyond 1 mV.

## Results

Figures from the reg bench in the fresh-clone run of the test command of commit 66bc53e on 2026-12-24, on
the schematic with doubled oscillator wire loads. Each is the worst of the four cases at the corner.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| phase margin (deg) | 79.7 | 86.4 | 76.1 | >= 45, met |
| least crossover (MHz) | 217 | 78.6 | 287 | |
| loop gain at 1 kHz (dB) | 38.49 | 25.18 | 43.55 | >= 30, open at ss |
| pushing, largest of DC and 10 MHz (GHz/V) | 0.864 | 1.275 | 0.838 | <= 0.5, open |
| band step: lobes beyond 1 mV | 1 | 2 | 1 | <= 2, met |
| vr noise at 1, 10, 100 MHz (nV/rtHz) | 13.8, 8.7, 4.2 | 16.7, 9.5, 5.4 | 11.5, 8.2, 3.5 | |
| quiescent power (uW) | 193 | 187 | 195 | |
| CPU of the bench (s) | 1291 | 1113 | 1523 | |

The quiescent power rose by about 60 uW at every corner with the cold-start repair's level branches (132,
121 and 135 uW in the fresh-clone run of 9e83b16).

At ss the loop gain is 25.1 to 25.9 dB in all four cases, so the drop left to the pass device at the top of
the slow path's range is not the whole cause: the amplifier's gain at 1 kHz is 11.6 at the top and 8.6 at
the bottom, with its mirror's diode at 0.265 V and its output at 0.44 to 0.47 V, and the pass stage's 2.1 and
3.0 (scratch .ac of the bench's load-line case at ss, commit 9e83b16). The pass device's gate leakage at ss,
125 C (11.6 nA, 6 MOhm incremental) does not load the gate. The jitter bench's regulator line in the run of
66bc53e is 2.11 ps (tt) of 2.56, and at ss 2.01 of 2.44 ps (estimates); only the ss figure has a row (4 ps).

## Cold start

The start bench starts from power-up with every capacitor empty and the sequencer's timing, and prints when
reg's filtered levels (vref, the tail bias xcf, and the steering pair's balance vs - vmidf) last stood more
than 0.1 mV from the settled run's, counted from the bias enable (`charge_settle_us`), and the reference's
charge law. Start bench in the fresh-clone run of 66bc53e, schematic with doubled oscillator wire loads:

| Figure | tt | ss | ff |
|---|---|---|---|
| levels within 0.1 mV of settled, from the bias enable (us) | 3.04 | 4.15 | 2.21 |
| osc_en after the bias enable (us) | 6.146 | 6.146 | 6.146 |
| reference's charge: dead time, time constant (us) | 0.488, 0.318 | 0.414, 0.458 | 0.479, 0.220 |
| start-up error at the end of the first wait (%) | 0.0063 | 0.0401 | 0.0095 |
| vr at the end of the first wait, settled (V) | 0.4911, 0.4911 | 0.5343, 0.5344 | 0.4645, 0.4644 |
| restart from the stopped state: met, first clk0 edge (ns) | 1, 11.1 | 1, 7.7 | 1, 13.4 |
| CPU of the bench (s) | 861 | 878 | 1045 |

The warm start that the bench ran before, from an operating point that held reg running, read 0.0081,
0.0721 and 0.0013 % (fresh-clone run of 9e83b16).

`make start-crossings` runs the same bench at each process corner with its passives at the ten pairings of
0.665 or 0.735 V with -40 or 125 C that are not signed-off corners (doc/notes/crossings.md).

## Failures and fixes

- **No cold start.** From power-up with every capacitor empty, reg's core never reached its current. Csg
  (100 pF) hung on the core's diode node xc through Rsg, and the cascode's gate sat on vraw, where Cf
  (100 pF) hung through Rf. Both drew about as much as the whole core current while they charged, which held
  the core starved (a scratch transient of bias and reg from power-up at tt: xc at 0.194 V against 0.280 V
  settled and vraw at 0.110 V against 0.346 V through the bias wait), and when osc_start closed the bypasses
  the empty capacitors pulled xc to 26 mV and stopped the core. At the core's current 100 pF takes about
  18 us to charge, against a bias wait of 16 cycles (64 ns) and a start-up wait of 224 ns. The start bench,
  begun from an operating point, had started warm.
  On the start bench from power-up (the present bench, on the reg and sequencer of aee9e97, BIAS_WAIT 16)
  the ring gave no edge at any of the four start-up waits at tt, ss and ff, so the logic ends in cal_fail:
  start-up error 100 %, vr at the end of the first wait 7.1 mV (tt), 106 mV (ss) and 0.1 mV (ff) against
  0.491, 0.535 and 0.464 V settled, and Cf still 345, 365 and 332 mV from its level. Fix: no filter on a
  core node (the cascode's gate from its own diode Ncd, the tail bias filter from its own diode Nxs), the
  filters bypassed while reg is disabled as well as while osc_start is high, the level branches at 16 core
  currents, vs preset to vmidf rather than vmid, and a bias wait of 1536 cycles in the sequencer (see Cold
  start).
- **Pushing, reach and jitter after the cold-start repair.** The repair's first version (commit 26442e6)
  tied vs to vmidf through one 16-fin switch. With the slow path at the top of its range vs rails near
  55 mV, and at ss, 125 C the switch's leakage pulled vmidf 7 mV below vmid through Rmf, so the steering
  pair's tail, already in its linear region, lost current with the supply. In the fresh-clone run of
  c6d6362 (reg and ring benches, ss) the pushing read 1.494 GHz/V against 1.288 on aee9e97, the supply
  reach 6.18 % against 7.10 % and the temperature reach 7.03 % against 7.78 % (the same benches on aee9e97,
  `SIGNOFF_CORNER=ss python3 -m mustel.benches.reg` and `... ring`). The T switch carries the leakage into
  vmid: a DC run of bias and reg at ss with the slow path at its top moves vr 0.156 of vdd, against 0.178
  with the single switch and 0.158 on aee9e97 (scratch operating points at 0.632, 0.665 and 0.698 V). The
  level branches' PMOS mirrors (768 fins at l=800n on pc) also draw gate current (3.8 nA for 256 fins at
  ss, 125 C, 1.5 nA at tt), which lowered the core current and vr by 0.47, 1.30 and 0.16 mV at tt, ss and
  ff. The lock then sat at a larger control level, where the pump's noise is higher: the jitter bench's
  pump line rose from 0.53 to 0.67 ps at tt and from 0.49 to 0.67 ps at ss (c6d6362 against aee9e97).
  Rfb went from 15.5 to 15.435 kOhm, which puts vr back at 0.4912 V at tt, and leaves it 0.81 mV low at ss
  and 0.30 mV high at ff against aee9e97 (operating points of bias and reg on a 150 Ohm load). In the
  fresh-clone run of 66bc53e the jitter reads 2.56, 2.44 and 3.43 ps at tt, ss and ff (2.55, 2.43 and 3.35
  on aee9e97): at ff the lock sits at -0.034 V and the pump's line reads 1.61 ps against 1.36. The model's
  bandwidth ratio at ff rose from 1.157 to 1.209 (limit 1.3), because band 18's Kvco at +0.2 V (N = 12)
  fell from 0.601 to 0.578 GHz/V with vr 0.4 mV higher (model bench, c6d6362 against 66bc53e). Both figures
  move this much with well under a millivolt of vr: the pump's line follows the lock's control level, and
  the in-band Kvco near the window's edge sets the bandwidth spread. Neither is mended here.

- **No operating point with a CTAT resistor in the core.** A resistor from Nc1's gate to vss, meant to add
  a current of Vgs/R to the multiplier's PTAT current, left the core with no non-zero operating point (the
  op fell to the zero state with a start-up injection removed, and the state it found with one moved 7 %
  over vdd +-5 %). The coefficient now comes from the PTAT drop on fb above a flat diode reference.
- **Reference moved with the supply.** A PMOS current source in weak inversion moves about 3 % for 100 mV
  of drain voltage at any length up to 2 um (device sweep at tt), and a reference of I R on a PMOS source
  moved vr 0.36 of the supply. The PTAT part now sits on NMOS sinks at fb, the PMOS source feeds only a
  diode, and the cascode on Nc2 halved the core's own move (tt, vdd +-5 %: vr within 4.3 mV).
- **Miller compensation tied the gate to vr.** With 1.5 pF from the gate to vr the gate followed vr at
  10 MHz, so the supply ripple moved the pass device's gate-source voltage: 10 MHz pushing 0.81 to
  1.36 GHz/V at tt (reg bench, build/signoff/mustel.sim.reg/spec/reg/tt, first run). A gate capacitor to
  vdd brought it to 0.15 to 0.81 GHz/V with the crossover at 111 to 123 MHz.
- **Pass device in the linear region at ss.** At ss, 125 C, 0.665 V the top of the slow path's range put
  vr at 0.63 V, 35 mV below vdd, and the loop gain fell to 4.7 dB with 5.8 GHz/V of pushing. The reference
  diode now has two fins (23 mV lower), the slow path's range is +-37 mV (tail 6 fins, fixed sink 5), and
  the pass device is 14400 fins at l=80n, whose drain-induced barrier lowering at l=20n had held its own gain
  near 2.
- **Start-up error of 55 % at tt.** Cfa (10 pF) across Rfa (50 kOhm) starts empty at the enable and must
  charge to the drop through Rfa, 0.5 us against the 224 ns wait, so vr crept up through the wait (start
  bench on the first cut, doc/notes/ring.md). With Rfa at 5 kOhm, ten times the sink currents and Cfa at
  6 pF (30 ns) the error read 0.107 % at tt and 0.192 % at ss (start bench), and the sinks' noise, no
  longer filtered below 5 MHz, put 59 nV/rtHz on vr at 10 MHz at ff (reg bench). Two more parts of the
  error were found on the way: the amplifier input's gate leakage through the 1 MOhm reference filter
  resistor, which the bypass removes during the wait (100 kOhm and 100 pF gave 0.068 % at tt against
  0.107 %), and the time constant of Rfa and Cfa itself at ss (40 ns). Fix: the reference filter at
  100 kOhm and 100 pF, the sinks' gate filtered (100 kOhm, 100 pF, bypassed during start-up), and a replica
  of the drop (a tenth of Rfa at ten times the current) to which fb is tied while osc_start is high, so
  Cfa (now 40 pF) charges within the wait.
- **Loop gain below 30 dB at ss.** At ss, 125 C, 0.665 V the loop gain stays near 26 dB with the slow path
  at the top of its range. Attempts, each on the reg bench's load line at ss (top and bottom ends):
  1. 5-transistor amplifier at l=80n and 200n with a 4800-fin pass device at l=20n: 4.7 and 21.3 dB, the
     pass device in its linear region at 35 mV of drop.
  2. vr lowered, the range narrowed to +-37 mV, the pass device 7200 fins at l=40n and the amplifier at
     l=160n and 400n: 21.3 and 20.2 dB, the amplifier's gain 6.5 with its tail in the linear region.
  3. Input pair 200 fins, load 120 fins, a 60-fin tail, the pass device 14400 fins at l=80n: 26.9 and
     25.2 dB, the amplifier's gain 11 and the pass stage's 2.1; the same at l=400n and 800n gave 27.4 and
     25.4 dB, so channel length does not hold it.
  4. A preamplifier with current-source loads: 46 to 49 dB at ss, but 61 to 69 dB with a crossover of 0.6
     to 1 GHz and 30 to -8 degrees of margin at tt and ff, since its diodes' share of the branch current
     moves with the corner; with diode loads only, the output stage's inputs sat too low and the
     crossover fell to 0.3 MHz at ss. Not kept.
  5. The coefficient's change (attempt 4 under the coefficient below) lowers vr at ss, 125 C, which leaves
     the pass device more drop at the top of the slow path's range: 25.11 dB at ss, 38.55 dB at tt and
     43.57 dB at ff (fresh-clone run of 9e78323, reg bench; 25.11 dB at ss again on 8ff060f). Still open.
- **Temperature coefficient too large.** vr moved about 0.6 mV/C (0.59 and 0.63 mV/C below and above
  25 C at tt, DC runs on a 100 Ohm load), set from the plan's 5 GHz/V of df/dvr, but the ring on vr
  measures 8 to 23 GHz/V (reg and ring benches) and its own drift at a fixed vr is about +3 % at -40 C and
  -10 % at 125 C at tt (ring bench, doc/notes/ring.md), which 0.15 to 0.3 mV/C would cancel. In the ring
  bench of the fresh-clone run of fd735fd the drift was -0.13 % (tt) and -9.81 % (ff), and -10.49 % at ss
  in a run of eea459d (signoff sim ring --corner ss), cold running 11 to 19 % slow at the slow path's
  centre. Attempts:
  1. A diode at twice the current or at l=300n to 400n (DC, tt, ss and ff): its own coefficient rose to
     0.33 to 0.53 mV/C.
  2. A diode of two fins with the fixed sink kept: vr 50 mV lower, out of the ring's range at ff.
  3. A gate-voltage multiplier of 1.5 MOhm and 300 kOhm: 0.51 mV/C at tt and an erratic operating point
     at ss, 125 C.
  4. The diode at two fins (0.07 mV/C), the fixed sink on fb replaced by Rfb (15.5 kOhm) to vss, so that
     vr = vref (1 + Rfa/Rfb) + Is Rfa keeps its level at 25 C (0.4906 V against 0.4921 V at tt, 0.4773
     against 0.4800 V at ff) with 0.23 mV/C. The drift row is met at tt and ss in the ring bench runs of
     the change (below).
- **Operating point at -40 C.** In the fresh-clone run of fd735fd the ring bench stopped at ss in its
  -40 C case with the slow path at its centre ("timestep too small" in the transient operating point), and
  the model bench at ff (-40 C) fell back to a transient operating point in its line deck and did not
  finish within its time. A stronger first inverter in reg's comparators (788b211) let that case through,
  and the fresh-clone run of 788b211 stopped on the -40 C case with the slow path at its top instead. In
  short runs of the failing decks (scratch copies, ngspice alone) every scheme of ngspice failed from
  every node at 0 V, the kit model going to NaN on the way: dynamic and true gmin stepping, source
  stepping, the transient operating point, gmin 1e-13 to 1e-10, itl1 up to 1000, gminsteps and srcsteps
  at 50 to 100, lower pivtol, the default solver in place of KLU, a .nodeset of reg's nodes, of vr alone,
  or of every node at the same deck's 25 C solution, and reg's output capacitor as a plain capacitor.
  reg with the bias block failed alone on a resistive load at ss, -40 C; with vbp from a source it
  converged once pivrel was 1e-5, and with reg's output capacitor left out. The same decks converged with
  vr on an ideal source, and at 25 C. Fixes:
  1. The slow path's ends start from a .nodeset of the slow node and the flags at the driven end
     (oscillator.slow_nodeset). The -40 C case at ss then converged with the slow path at its top.
  2. The .ac and noise decks of a stopped ring (the line deck of the model and jitter benches, the
     followers' .ac decks and the ring bench's noise deck) hold vr on a source: at the vr that reg holds
     under the running ring in the line deck (model.running_supply, the centre level's tuning run), and at
     the vr of reg at a held ring's operating point in the others (oscillator.stopped_supply). A stopped
     ring draws no running ring's current, so reg on it gave a vr up to 22 mV off the running one anyway.
     The model bench at ff then ran in 94 s (signoff sim model --corner ff, eea459d).
  3. Where an operating point still fails away from 25 C, spice.run walks the
     solution by a .dc sweep of the temperature from 25 C in 5 C steps (the .ic nodes held by sources),
     and runs the deck again from it as .nodeset. On the ring deck at ss, -40 C, band 5, slow path at its
     centre, which failed every scheme above, the sweep took 2.5 s and the deck's operating point then
     converged without stepping.
  4. Under signoff a bench's deck includes its case file, which includes the corner's header by its path,
     so the deck's temperature lay two includes down and the continuation did not start: the reg bench's
     noise operating point at ff failed in the fresh-clone run of c62bd48 (4 rows without a figure at ff).
     spice.deck_temperature now follows nested includes (commit 9e83b16); the same bench at ff then ran to
     its end (signoff sim reg --corner ff).
- **Jitter at ss over its row after the coefficient change.** The fresh-clone run of 9e78323 read 4.15 ps at
  ss against 4.0 (jitter bench): the regulator line 3.56 ps and the ring's devices 2.09 ps, against 3.28 and
  1.75 ps before, since vr at ss sits 36 mV lower (0.543 V), where df/dvr is 9.1 GHz/V against 7.7 and the
  ring's own noise is higher. A .noise run of reg on the ring's load line at ss (scratch copy of the jitter
  bench's deck, 1 to 10 MHz) named the level string's diode Nsd2 as 69 % of vr's noise power there, with
  the level string's source Nc6 and Rs2 next: vmid drove the steering pair's gate unfiltered, so their
  noise reached fb through the pair and Rfa. Fix: the pair's vmid input through a 16 kHz filter with a
  start-up bypass. The integrated noise from 1 to 10 MHz fell from 74.5 to 37.9 uV in the same deck.
- **.noise found no operating point.** The default solver that .noise needs stops in the operating point;
  the noise run takes a KLU run's point as .nodeset.
- **Pushing over 0.5 GHz/V.** The fresh-clone run of 9e83b16 (reg bench) read 0.870 GHz/V at tt (10 MHz,
  lightest load, top of the slow path's range), 1.288 at ss (DC, heaviest load, top) and 0.835 at ff
  (10 MHz, heaviest load, top); at tt every DC figure was 0.351 or less and every 10 MHz figure 0.630 or
  more. Scratch runs of the bench's own case netlists (mustel.benches.reg's functions, not committed) took
  it apart:
  1. The ring alone, with vr held by a source, moved -0.82 GHz/V with vdd at ss (0.58 V, band 31 at
     -0.25 V), and -0.81 with the control lines held as well, so the control common mode adds nothing. With
     the band bits on a fixed supply it moved -0.27, so the branch switches, whose NMOS gates sit at the
     logic's vdd, gave -0.55; with the slice taps on fixed sources it moved -0.64. In band 0 at +0.25 V
     (tt, 0.53 V) it moved -0.62 GHz/V, and -0.08 with the taps on fixed sources.
  2. reg itself passes little of a 10 MHz ripple to vr (0.004 to 0.007 of it at tt), so at 10 MHz the
     ring's own move is most of the figure; at DC it partly cancels reg's line regulation (vr moves 0.03 to
     0.06 of vdd at tt).
  Attempt, not kept: the branch switches' gates from inverters on vr (4 fins each, a second inverter per
  bit), and each tap a 300 kOhm divider (39k and 261k, 246k and 54k) with 5 pF to vss (0.94 and 0.72 MHz),
  which follows vdd at DC, as the control common mode does, and holds still against the ripple. In a
  fresh-clone run of the change on a branch (2026-12-23, from 05:43) the reg bench read 0.322 (tt), 1.289
  (ss) and 0.295 GHz/V (ff), every 10 MHz figure 0.584 or less, and the osc bench kept every row (fmin 2.421
  and 2.431 GHz at ss and ff, overlap 55.3 and 74.8 %, gain spread 1.052 and 1.046, linearity 1.119 and
  1.135). But the start-up error read 0.539 % at ff (0.0171 % at ss), since the enable's kick through the
  replicas' gates now leaves the taps with a 170 ns time constant against the 224 ns wait, and the model
  bench's line deck at ff found no operating point and was still in its transient operating point after
  20 minutes. Run alone (ngspice on the same deck, scratch), its first operating point converged in 4 s
  and the second, after the first alter of the held lines, fell to the transient operating point and did
  not end; the same deck with the band gates on vr and the stiff taps ran all six operating points and
  their .ac runs at ff within 2 minutes, as the unchanged ring's did, so the taps' high-resistance divider
  is what the operating point cannot solve. A bypass of the taps' filter while osc_start is high (a stiff
  divider of the same ratio on a switch, which carries no current once settled) would answer the start-up
  error, and keeping the present stiff divider with a larger capacitor (about 140 pF a tap for 1 MHz) the
  operating point, at the cost of area; neither is tried yet.
- **Line regulation at ss.** At ss, 125 C, 0.665 V with the slow path at the top of its range vr moves 0.18
  of vdd at DC (reg on a 400 Ohm load line, DC runs at vdd +-5 %, scratch), which gives the 1.29 GHz/V at
  the heaviest load: the reference diode moves 0.040 of vdd (0.053 on vr through the gain of 1.32), the
  steering pair's tail, whose drain sits at 62 mV in its linear region, moves Is from 13.0 to 14.0 uA
  (0.082 on vr through Rfa), and the loop's error at 25 dB of gain gives about 0.05. At tt the same runs give
  0.06 (top) and 0.03 (bottom). Widening the steering pair to 64 fins raised the tail's drain to 0.13 V and
  cut Is's move to 0.66 uA, but vr's top end rose 18 mV at ss, which the loop gain there cannot spare; not
  kept. The pushing row stays open at ss with the loop gain row.
