# Closed loop on transistors

The loop bench (mustel/benches/loop.py) runs the whole PLL of circuits/top/pll_top.sp on transistors at
N = 16. It first finds the band and differential control voltage that give 4.0 GHz, from short open-loop
runs of the same deck: a binary search over the band code with the filter preset to vcm, the nearer of
the last code and the next one, then two runs at -0.1 and +0.1 V and a straight-line fit for 4.0 GHz.
The closed run then starts with the filter at that voltage (set by `.ic` on vc_p and vc_n, with the pump
off and the preset open) and the pump enabled at 16 ns. A short run before it finds the feedback edges, so
that the reference can be placed with its first compared edge 0.5 ns ahead of the feedback edge. The run
is therefore a 0.5 ns phase step with only the residual frequency error of the preset.

The bench judges lock in fixed windows: every feedback edge within 50 ps of its reference edge and the
offset drifting less than 1 ps a cycle from 372 to 500 ns, and the reference spur on clk0 from 436 to
500 ns. It fails when the waveform ends before 500 ns.

| Input | Driver in the bench |
|---|---|
| ref_in | 250 MHz, 20 ps edges, through a kit BUFx2 |
| osc_en, cp_en | kit BUFx2 from a step |
| band0 to band4, sel0, sel1, en, preset, presetb | an ideal static level |
| clk0 to clk270 | 4 fF of serializer input each |

Bench drivers have a supply of their own, so power_mw is the IP's alone.

## Problems met

- The open-loop preset runs first set the filter with `.ic` while the preset gates also tied it to vcm.
  The operating point then failed at some band codes (band 8, tt). With the preset closed, the `.ic` is
  now left out, since the gates set the control voltage.
- The closed run stopped with "timestep too small" between 1 and 60 ns, always naming a band line or a
  node of its driver: the drain of a kit TIELO cell, its output behind a BUFx2, the BUFx2's internal
  node when fed from an ideal level, and the band line itself when held through 1 kOhm or 100 Ohm. With
  band0 pinned by an ideal source, the same run stopped at the same time on band1. Looser tolerances
  (vntol 10 uV, abstol 0.1 nA), itl4 = 60, xmu = 0.45 and gear integration each passed some of these
  cases and failed others. The failures came at moments of fast switching elsewhere (ring start-up,
  the divide-by-2 and the counter), and the step had not been reduced before them. A band line's load is
  nothing but transistor gates, so its current is all gate charge, and we take it that the model's charge
  derivatives on such a weakly held node keep Newton from converging. With every static input held at
  an ideal level, the cases that had failed ran through (60 ns at tt, scratch runs). These lines do not
  switch during the run, so no edge is lost, but their drivers are not the logic's.
- The kit's extracted cells carry contact resistors down to 1e-5 ohm on nodes of a few attofarads.
  mustel/kit.py now writes the cells with their capacitance only (every extracted resistor shorted,
  each net keeping its capacitance). Driving 4 fF at tt, a kit BUFx2 so converted switches in 19.7 ps
  rising and 20.1 ps falling, against 19.9 and 20.2 ps for the extracted cell (scratch ngspice runs of
  one buffer driving another, schematic).
- The closed loop needs `klu rshunt=1e9`: without the 1 GOhm shunt the operating point fails on the
  floating nodes of the off bank branches.
