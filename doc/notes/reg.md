# Ring supply regulator

reg holds the ring supply vr against vdd and gives it a temperature coefficient that cancels most of the
ring's own drift. It sits between the bias block and the ring (circuits/top/pll_top.sp), takes vbp for its
amplifier's tail and osc_en as its enable, and carries the hardware of the slow tracking path, which stays
held (track_en low) until the logic drives it.

## Design

- **Reference.** A weak-inversion beta multiplier (Nc1, Nc2 at an eighth of the density, Rc1) makes a
  current proportional to absolute temperature. An NMOS cascode (Ncc) holds the drain of Nc2, whose
  subthreshold drain dependence otherwise moved the core current by 1.9 % over vdd +-5 %. The reference
  itself is a diode (Nd, l=200n) at the core current, whose gate voltage hardly moves with temperature at
  that density, filtered by 1 MOhm and 10 pF (16 kHz) and bypassed while osc_start is high.
- **Coefficient.** vr = vref + (If + Is) Rfa. The amplifier holds fb at vref, and fb sinks a fixed share of
  the core current (Nfix) and the slow path's share (the pair Nso_a, Nso_b), so the drop across Rfa is
  proportional to absolute temperature and set by the ratio Rfa/Rc1 and the fin ratios. Both sinks are NMOS
  on fb, so the supply does not reach them. Cfa carries vr to fb above 0.6 MHz, which filters Rfa's noise.
- **Slow path.** An integrator (a 5-transistor transconductor on z_p - z_n, idle while held) charges
  Cs = 20 pF while track_en is high. A 10 MOhm keeper to vmid gives the node a DC level while held (0.2 ms,
  far below the crossover). preset ties vs to vmid. The steering pair moves its tail out of fb as vs falls,
  so vr rises while z_p is above z_n. Two comparators flag vs beyond vlo and vhi (track_high, track_low).
- **Amplifier and pass device.** A 5-transistor amplifier drives the gate of a PMOS pass device (14400
  fins, l=80n). The gate's dominant pole is set by 2 pF to vdd, so the gate follows vdd above the
  crossover and the supply does not move the pass device's gate-source voltage. An NMOS gate capacitor of
  2000 fins at l=200n holds vr through the ring's edges.
- **Disable.** While en is low the amplifier's tail bias is pulled to vss and the pass gate to vdd; the
  ring's own switch empties vr.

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

FIGURES

## Failures and fixes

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
- **.noise found no operating point.** The default solver that .noise needs stops in the operating point;
  the noise run takes a KLU run's point as .nodeset.
- **Ring's own supply sensitivity.** With vr forced (tt, 0.538 V) the ring moves -0.60 GHz/V (band 0,
  +0.25 V) and -0.89 GHz/V (band 31, -0.25 V) with vdd, because the slice gate taps (0.87 and 0.18 of vdd)
  and the control common mode (vdd/2) both move the slices toward conduction as vdd rises. This floor lies
  above the pushing row's 0.5 GHz/V by itself. Taps that follow the control common mode would cancel it; a
  passive divider from vdd, vr and vss cannot give the low tap a slope of one half, so it needs the
  common-mode level from the bias block.
