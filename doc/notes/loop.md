# Closed loop on transistors

The loop bench (mustel/benches/loop.py) runs the whole PLL of circuits/top/pll_top.sp on transistors at
N = 16. It first finds the band and differential control voltage that give 4.0 GHz, from short open-loop
runs of the same deck:

- a binary search over the band code with the filter preset to vcm (3 to 6 ns of each run measured),
  then the nearer of the last code and the next one,
- three runs of that band with the filter lines started at -0.1, 0 and +0.1 V differential and left
  floating with the pump off (8 to 13 ns measured), widened to +-0.2 V if 4.0 GHz lies outside,
- a quadratic through the three points for 4.0 GHz, because the tuning curve bends inside the window,
  and one more run at that voltage, which must land within 3 MHz of 4.0 GHz.

A run with the pump off then finds the feedback edges. The closed run starts the filter at the preset
voltage (`.ic` on vc_p and vc_n), enables the pump 1 ns after the first feedback edge past 12 ns, and
places the reference 0.5 ns ahead of the next feedback edge. The run is therefore a 0.5 ns phase step
with only the residual frequency error of the preset.

The bench judges lock in fixed windows: every feedback edge within 50 ps of its reference edge and the
offset drifting less than 1 ps a cycle from 372 to 500 ns, and the reference spur on clk0 from 436 to
500 ns. It fails when the waveform ends before 500 ns or the log lacks the end of the run.

| Input | Driver in the bench |
|---|---|
| ref_in | 250 MHz, 20 ps edges, through a kit BUFx2 |
| osc_en, cp_en | kit BUFx2 from a step |
| band0 to band4, sel0, sel1, en, preset, presetb | an ideal static level |
| clk0 to clk270 | 4 fF of serializer input each |

Bench drivers have a supply of their own, so power_mw is the IP's alone.

## Results

| Figure | tt | ss | ff, 2 ps step |
|---|---|---|---|
| preset band, control (V) | 10, -0.0443 | 2, -0.0808 | 16, -0.0580 |
| preset error (MHz) | -0.38 | -0.21 | -0.58 |
| Kvco at the preset (GHz/V) | 0.672 | 0.749 | 0.605 |
| locked | 1 | 1 | 1 |
| settle_ns | 230.3 | 354.7 | 214.2 |
| final offset, fb - ref (ps) | -6.07 | -2.01 | -6.41 |
| spur_dbc, clk0 | -49.8 | -47.3 | -48.8 |
| power_mw | 3.80 | 2.44 | 5.76 |
| CPU, preset runs (s) | 552 | 713 | 830 |
| CPU, 500 ns closed run (s) | 3179 | 3159 | 4247 |

tt is `signoff sim signoff/mustel.toml loop --corner tt`; ss and ff are the same bench run directly outside
sign-off, ff with a 2 ps maximum step. A direct run of the bench at tt, with the same deck, gave the same figures for 665 and 3358 CPU
seconds on a busier machine, and the sign-off run of a fresh clone (`.ci/run`) for 563 and 2844. Both are schematic with 1x oscillator wire loads and a 3 ps maximum step. doc/plots/lock_tt.png
shows the tt run's edge offset per reference cycle and its differential control voltage. The offset
falls from +500 ps to zero in about 50 ns, undershoots to about -70 ps and then creeps in on the filter
zero's time constant (R C1 = 80 ns), which sets the settling time against the 50 ps and 1 ps a cycle
criteria.

## Simulator settings

The bench uses trap integration with `klu rshunt=1e9` and a maximum step of 3 ps (2 ps at ff), about 83
steps a cycle at 4 GHz.

- The 1 GOhm shunt gives the floating nodes of the off bank branches and the TSPC's dynamic nodes an
  operating point. It costs 0.35 nA on each control line at vcm, under 0.01 ps of static error.
- At a 5 ps maximum step ngspice stopped with "timestep too small" within 1 to 3 ns of the ring's
  start at tt and at ff, naming a node of a bench buffer. The TSPC and the counter set it off:
  with the dividers left out the same ff deck ran through. The node named is only the first in
  ngspice's order. In a short deck of the div678 counter clocked at 4 GHz through a kit buffer and
  buf.sp (ff, 5 ps), listing the counter first moved the name to the counter's first node. There every
  node fails the convergence test at every step, and the failure time did not move with vntol up to
  1 mV, reltol 1e-2, the iteration limit, the pivot tolerance, bypass or the solver. With `set ngdebug`
  the deck reports nodes at NaN in the first Newton iterations of the operating point, from which gmin
  stepping recovers. We take it that a large Newton update in the transient also drives the kit's
  BSIM-CMG model (OSDI) to NaN, and that no retry recovers from it. This is inferred, not seen, because
  ngspice stops printing these warnings after ten.
- Shorter steps keep the Newton updates small. The counter deck ran 40 ns at 3 ps and at 2 ps, and
  failed at 5 ps with trap or gear, with xmu 0.3 or 0.4, and with chgtol 1e-15 or 1e-16. chgtol 3e-17
  at 5 ps also passed but cost 1.5 times the 3 ps run.
- The same bench at tt with a 2 ps step (scratch run) gave the same lock: settle_ns 230.3, final offset
  -6.14 ps, spur -49.9 dBc, power 3.797 mW, against -6.07 ps, -49.8 dBc and 3.796 mW at 3 ps, for 4373
  instead of 3358 CPU seconds in the closed run. Its preset landed at -0.0470 V instead of -0.0443 V.
- In the whole PLL at ff (band 16) a 3 ps step ran the preset runs but stopped the closed run at 24.7 ns.
  ss and ff are outside sign-off for now (see below).

## Corners

The 500 ns transistor run costs 53 to 56 CPU minutes at tt and 53 at ss, and the preset runs 9 to 12
more. The specification moves the
settling run to the behavioural loop where the transistor loop takes more than 30 minutes a corner, with
ten reference cycles on transistors started in lock. Until that method is built, the bench runs the
transistor loop at tt only in sign-off and exits with an error at ss and ff, so `lock` and
`reference_spur` stay open there. `make loop-corners` runs the transistor loop at ss and ff outside
sign-off and records its output under build/work/.

At ff the closed run stopped on a too-small step at 24.7 ns with the 3 ps step (scratch run of the bench
at ff, band 16 at -0.0549 V), and locked with a 2 ps step (table above). The bench now takes 2 ps at ff and
3 ps elsewhere.

## Problems met

- The open-loop preset runs first set the filter with `.ic` while the preset gates also tied it to vcm.
  The operating point then failed at some band codes (band 8, tt). With the preset closed, the `.ic` is
  now left out, since the gates set the control voltage.
- The closed run stopped with "timestep too small" between 1 and 60 ns at a 5 ps step, each time naming
  a band line or a node of its driver (a kit TIELO cell, a BUFx2, a 1 kOhm or 100 Ohm source). With
  every static input held at an ideal level the failing cases ran through, which we first took as the
  cure. The later NaN diagnosis above shows that the node named was only first in order and that the
  step was the cause. With all nine static inputs through kit BUFx2 cells, the whole bench at tt ran
  through at 3 ps and locked (scratch run, schematic): settle_ns 230.3, final offset -5.77 ps, spur
  -49.6 dBc, power 3.796 mW, preset -0.0434 V, 3177 CPU seconds in the closed run. The bench still holds
  them at ideal levels, and moves them to kit buffers with its next change, which its sign-off run
  then checks.
- The kit's extracted cells carry contact resistors down to 1e-5 ohm on nodes of a few attofarads.
  mustel/kit.py now writes the cells with their capacitance only (every extracted resistor shorted,
  each net keeping its capacitance). Driving 4 fF at tt, a kit BUFx2 so converted switches in 19.7 ps
  rising and 20.1 ps falling, against 19.9 and 20.2 ps for the extracted cell (scratch ngspice runs of
  one buffer driving another, schematic).
- The closed loop needs `klu rshunt=1e9`: without the 1 GOhm shunt the operating point fails on the
  floating nodes of the off bank branches.
