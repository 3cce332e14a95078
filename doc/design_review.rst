Design review
=============

The plan was reviewed against the specification before any design work, by hand calculation from the
plan, the kit's model cards and the sign-off tool's documentation. No simulation was run for the review.
Each fault below came with a worked failing case, and the plan was changed for every one of them. No
requirement was eased. The last column names the row, bench or test that now covers the case; a row that
is not built yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Band search keeps the last band above target, so at ss the loop needs about -0.37 V differential,
       beyond the +-0.25 V window, and at tt the N = 12 point lands where Kvco is 25 % low (bandwidth
       ratio 1.33).
     - high
     - Count over 256 reference cycles, then compare codes c and c+1 and keep the count nearer target.
       cal_fail is judged on that count.
     - Logic bench case with the target just below a band centre; divide-ratio points of
       ``bandwidth_ratio`` taken at the settled control voltage.
   * - A tt span of 2.4 to 5.4 GHz misses 3.0 GHz at ff (3.11 GHz) and leaves 4.05 GHz at ss, which
       doubled wire loads erase.
     - high
     - tt window edges span at least 2.3 to 5.35 GHz. First cut 2.2 to 5.6 GHz, final span set from the
       measured ss and ff curves with margin for doubled loads.
     - ``range_low`` and ``range_high`` (bench osc) at every corner, rerun with ``osc_wire = 2``.
   * - The ss card's thicker oxide (1.25 nm against 1.0 nm) costs the varactors about 19 % of their
       swing while the bank capacitors grow 15 %. A 7 % tt window becomes 5.6 % at ss against a 4.5 %
       top-band step, about 21 % overlap.
     - high
     - Tuning sized for the ss window (Kvco/f about 0.16 per volt at tt, at least 0.13 at ss), with
       Icp R lowered to keep 10 MHz.
     - ``band_overlap`` (bench osc) at ss, and the ss crossing runs.
   * - Varactor slices scaled with the switched capacitors alone leave the untuned capacitance (stage
       devices, buffer input, wires, off branches) out, so Kvco/f is 1.2 to 1.4 times higher in the
       bottom band.
     - high
     - Base slice sized against all untuned capacitance, each branch slice against its on-minus-off
       step. Icp trim by band code as the fallback.
     - ``gain_spread`` (stretch, bench osc) and ``bandwidth_ratio`` at every corner.
   * - The varactors put about 0.3 pF on each control line, twice the planned C2. The third pole falls to
       19 MHz and the margin to about 47 degrees, while a model reading C2 from the netlist would still
       report 61.
     - high
     - Line capacitance measured per band on the ring and counted in C2, in sizing and in the model.
     - ``phase_margin`` in the lowest band at ss, and ``model_agreement``.
   * - A weak-inversion constant-gm bias makes Icp R proportional to absolute temperature, 34 % high at
       125 C, giving a 14.5 MHz crossover and 53 degrees of margin at ss.
     - medium
     - Bias devices in strong inversion, so Icp R stays flat over temperature. Pole kept at 6 fc or above.
     - ``phase_margin`` at ss, ``bandwidth_max`` and ``bandwidth_min`` over corners.
   * - An unfiltered bias node on the ring header (20 nV per root hertz through about 20 GHz per volt)
       gives 4.8 ps of jitter on its own.
     - high
     - RC on vbp at the ring with its corner far below 1 MHz, and a bias line in the jitter budget.
     - ``jitter`` at ss with the budget printed by source.
   * - A lock detector on 128-cycle counts reads locked on a loop that slips a cycle in every window
       (reference 0.5 % beyond the band's reach).
     - medium
     - Lock judged on the running sum of feedback minus reference counts, which a locked loop keeps
       within +-1.
     - Logic bench cases with the reference just beyond reach and with no band able to reach it.
   * - The loop bench compared only the model, and a run preset at the window centre carries up to
       3.9 % frequency offset, a pull-in that a linear model does not follow.
     - high
     - The loop bench presets the band and control voltage that give 4.0 GHz from its own short runs, so
       the run is a 0.5 ns phase step, and compares both the model and the behavioural loop with it.
     - ``model_agreement`` and ``behavioural_agreement`` at every corner.
   * - A transistor band search inside the loop bench, with the model's full 32-band measurement, takes
       the bench past 30 minutes and pushes CI toward two hours with faults.
     - high
     - The loop bench measures only the bands near 4.0 GHz with short runs, records its CPU time, and
       faults aim at the short benches. The two-run fallback applies if the tt run passes 30 minutes.
     - ``cpu_s`` printed by the loop bench at each corner, and the CI wall time.
   * - ngspice can stop on a too-small step and exit 0, and a run that stops after about 310 ns still
       has 32 final cycles that pass a lock test taken at the end.
     - low
     - Lock and spur windows fixed in time (372 to 500 ns and 436 to 500 ns). The bench fails when the
       waveform ends early or the log lacks the end of the run.
     - Measurement tests that feed a truncated waveform and must fail.

Also checked and found sound: nominal crossover 9.95 MHz and tt margin about 60 degrees after the
sampling delay, power about 9 mW, a reference spur near -40 dBc even with 50 ps of static error,
varactor gate leakage at 125 C (well under 0.1 ps of static error), ring thermal jitter about 0.3 ps,
the Gray-code crossing, TSPC leakage at 125 C, the charge released by the filter preset, and ring
start-up without a latched or common-mode state. The kit's model cards carry no noise parameters, so
flicker noise comes from the BSIM-CMG defaults. The latched state was later simulated and found stable
(second review, below).

Review of the ring as built
---------------------------

The ring was built with nmos gate capacitors in the base load and the bank instead of ideal capacitors,
pmos varactors, and bank branches that float behind their transmission gates when off. With ideal
capacitors a trial ring ran at 0.61 of tt at ss and 1.62 at ff, which a 25 % overlap cannot cover with
this window, while gate capacitors that track the inverters' oxide gave 0.77 and 1.19. This change was
reviewed in the same way, by hand from the netlist, the ring's notes, the osc bench's tuning curves and
the model cards, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Kvco falls across each band's window (band 10 at tt: 0.93 GHz/V at -0.25 V, 0.16 at +0.25 V), so
       at ff with doubled oscillator wires N = 16 settles at 0.66 GHz/V and N = 14 at 0.41 to 0.43,
       a bandwidth ratio of 1.31 to 1.35.
     - high
     - Make the tuning linear: level-shift the control into the slices or AC-couple them and bias them
       from the lines, with the added noise in the jitter budget. Icp trim by band cannot correct
       variation inside a band.
     - ``bandwidth_ratio`` over each band's whole reach at every corner and with ``osc_wire = 2``.
       Open until the model lands.
   * - At ff, band 16 at +0.13 V, Kvco of 0.30 GHz/V puts the crossover near the zero and the margin at
       52 to 53 degrees, and 17 to 25 degrees at the +0.25 V edge.
     - medium
     - The linear tuning above, or C1 about 1.5 times larger.
     - ``phase_margin`` at the low-gain end of each band's reach, and a behavioural-loop case started
       at +0.2 V. Open until the model lands.
   * - The closed loop on transistors has about 610 devices, 276 of them in the ring, which puts the
       500 ns run near or past 30 minutes a corner.
     - medium
     - The loop bench records its CPU time at every corner. The two-run fallback is taken where a corner
       passes 30 minutes. The first 500 ns run at tt took 53 CPU minutes at a 3 ps step, and 9 more
       for the preset runs (``signoff sim`` of the loop bench at tt, schematic), so the fallback is needed at every corner, and only
       the tt run stays in sign-off until it is built.
     - ``loop_cpu_s`` printed by the loop bench, and the CI wall time. The fallback is open as
       ``loop_corners``.
   * - Off branch nodes settle a few tens of millivolts above vss at 25 C and -40 C, where the vc_n
       slices partly invert and add 20 to 25 fF to vc_n alone at band 0.
     - low
     - Measure the capacitance of both lines per band and corner for the model, and take their mean.
     - Line capacitance runs on vc_p and vc_n at bands 0 and 31, ss and ff, with the model.
   * - The loop bench's straight line through -0.1 and +0.1 V misses the 4.0 GHz control voltage by about
       9 mV, leaving 6.6 to 6.9 MHz of frequency error in what should be a phase step.
     - low
     - A quadratic through -0.1, 0 and +0.1 V, checked by one more open-loop run.
     - The loop bench prints ``preset_error_mhz`` and fails above 3 MHz.
   * - The bank no longer follows the passives' +-15 % spread, which the specification sets for
       resistors and capacitors.
     - low
     - The kit has no capacitor device and every ideal capacitor left still scales with cap_scale. The
       reason for gate capacitors is kept in the ring's notes and here.
     - The osc crossing runs with cap_scale at both ends.

Also checked and found sound: the least band overlap stays at 37 % or more at ff with doubled wires even
with the window stopped at +0.10 V, static phase error at the settled points stays inside the pump's
14 to 17 ps at the window edges, the reference spur loses about 2 dB of a 14 dB margin to the higher
Kvco at ss, the varactors' gate leakage is a few picoamperes a fin, the gate capacitors track the
inverters' oxide as stated, and the varactors' ripple on the control lines cancels over the eight phases.
Not checked in this review: jitter at ss with the higher Kvco, the corner crossing runs, and conversion
of common-mode control voltage to frequency.

Second review of the plan
-------------------------

Three cases were raised from the plan and the specification alone. Each was run on the shortest deck
that shows it, outside CI: the ring with its eight phase buffers, wire loads, bias and the divider inputs
as capacitors, built as the osc bench builds it (schematic, 1x oscillator wire loads, scratch runs).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Finding and fix
     - Status
   * - The header bias filter (1 MOhm, 10 pF, about 10 us) is far from settled when the band search
       starts 64 cycles after enable, so the most significant band bit can be decided at the wrong
       ring speed.
     - high
     - Holds for the design: after a 100 ns supply ramp the header gate was still near 0 V and the
       ring ran 2.6 % fast at tt (3.511 against 3.422 GHz after an enable). The filter resistor gets a
       bypass switch during start-up, and the sequencer starts the search only after the bypass has
       settled vbp at the slowest corner.
     - Fixed. The ring's filter resistor is bypassed while ``osc_start`` is high, and the sequencer holds
       it high for 56 reference cycles before the first count. ``startup_error`` (bench ring) compares
       the frequency at the end of the wait with the settled one at every corner, and the logic bench's
       header case shows that a wait of a quarter of that length is caught.
   * - Four stages with a twist allow a stopped state with both outputs of every stage equal (even
       phases low, odd phases high), which the 1:3 cross-coupled pairs do not break.
     - high
     - Holds: started in that state, the ring stayed stopped for 10 ns at tt, ss and ff, and at tt it
       returned to it after a 50 fC kick on ph0 (150 fC started it). The start circuit cannot clear it,
       because it acts only while the ring supply is below about 0.3 V. Both start paths do start the
       ring at every corner: an osc_en edge (ph0 held 0.59 to 0.76 ns) and a 100 ns supply ramp.
       Recovery from a latch entered later needs osc_en to be cycled.
     - Fixed. Every ring node is pulled to vss while ``osc_en`` is low, and the sequencer drops
       ``osc_en`` for eight reference cycles when a count reads no edges. ``restart`` (bench ring) starts
       the ring from the stopped state by such a pulse at every corner, and the logic bench's stopped case
       runs the retry.
   * - Supply and temperature drift after one calibration exceeds the tuning window.
     - high
     - Holds, and by more than the case estimated. At tt in band 10 at the window centre, vdd -5 % and
       +5 % move f by -3.9 % and +3.3 %, and -40 C and 125 C by +11.2 % and -12.2 %, against a window
       reach of +2.7 % and -5.1 %. At ss, 0.665 to 0.70 V moves f by 4.5 %. A supply regulator for the
       ring and a temperature-compensated header bias are needed, with a row for drift at a fixed band
       over the whole supply and temperature range.
     - Still open and listed, as ``drift`` and ``supply_drift`` (bench ring, every corner). The rebuilt
       ring still drifts by about +10 % and -10.5 % at tt from -40 to 125 C at a fixed band. Smaller
       headers, an ideal current source in place of the header and a lower ring supply were tried (scratch
       runs in doc/notes/ring.md) and none keeps 4.0 GHz in the window without losing the range at ss, so
       the header keeps its constant-gm reference. The logic steps the band by one code when the edge
       comparators flag a window edge (``drift_tracking`` and ``drift_relock``, bench logic). A supply
       regulator for the ring, which the specification names as later work, is the remedy.

Review of the revision
----------------------

After the first transistor loop the plan was revised: level-shifted varactor slices, a header whose gate
reference has a temperature coefficient, a start-up bypass of the header filter with an osc_en retry in
the sequencer, band tracking by the logic, and the two-run form of the closed loop at every corner. The
revision was read against the specification and the measured notes of the first loop, by hand and without
simulation, and then the drift measures and the first loop's waveforms once more. Each case below came with
a worked failing case, and the plan was changed for each. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A level shift equal to the slice threshold leaves the NMOS follower's output near 0.04 V at the
       low window edge at ss (band 2, 4.0 GHz), below what its sink needs at 125 C. The follower's gain
       falls to a quarter or half there, and its pole to 3 to 6 times the loop bandwidth.
     - high
     - Size the shift from the headroom at ss and ff with each sink saturated at both window edges, recheck
       Kvco over the reach, and take AC-coupled slices if the linearity row fails.
     - ``tuning_linearity`` (bench osc) at every corner, and the follower saturation that the osc bench
       prints at both window edges.
   * - A follower pole at 10 times the bandwidth takes 1.6 ns to settle, so the osc bench's 0.79 ns levels
       read only part of each step: the window shrinks to 60 %, Kvco seems to triple across it and the
       least overlap reads 16 % instead of 50 %. A model without the pole reports 69 degrees where the loop
       has about 50.
     - high
     - The osc bench holds each level for five follower time constants; the pole is measured by .ac with
       its slice load at each corner and enters the model and the behavioural oscillator.
     - ``band_overlap`` and ``tuning_linearity`` (bench osc), ``follower_pole`` (bench ring),
       ``phase_margin`` and ``model_agreement``.
   * - The header cannot cancel the temperature drift: +11.2 % at -40 C and -12.2 % at 125 C at tt against
       an allowance near 2.5 %, while a fully opened 50 mV header gains at most 4.7 %.
     - high
     - Measure the drift with the level shift in place, let the header cancel what it can, and let the
       logic step the band by one code when the filter's integral nears a window edge. The step is not
       hitless and its count and longest relock are stated.
     - ``drift`` (bench ring) at every corner, ``drift_tracking`` (bench logic).
   * - At ff the preset runs cost 830 s, the settling run about 520 s and each ten-cycle run about 441 s,
       about 2300 s in series while the other benches share the cores.
     - medium
     - Fewer preset runs (bands 0 and 31, interpolation, two or three control points), and the ten-cycle
       runs started from the preset voltage alongside the settling run.
     - The CPU time that the loop bench prints for each run, and the CI wall time.
   * - The behavioural ring settles at -1.5 ps and the transistor loop at -6.1 ps at tt, so starts of
       +-3 ps both lie on one side of the transistor equilibrium and correct the same way.
     - medium
     - Phase errors of at least 20 ps of each sign, judged on the difference between the two runs'
       control changes over the same cycles.
     - ``lock_correction`` at every corner.
   * - A calibration at -40 C followed by 125 C needs 26.6 % plus half a band spacing. Integral slices on
       the filter's capacitor nodes give about 7 %, the fine slices 4 % and the header 5 %.
     - high
     - Dual-path tuning set aside. The header reduces the drift and the logic tracks the rest by one-code
       band steps on flags from the edge comparators.
     - ``drift`` and ``drift_tracking``.
   * - With unshifted integral slices at ff, calibrated hot and run cold, the zero falls to 3.8 MHz and
       the margin to 53.5 degrees.
     - high
     - No integral path. The model takes the margin at both ends of each band's reach at every corner.
     - ``phase_margin``.
   * - A model with one tuning input fed the fine gain alone puts the zero at 0.54 MHz instead of
       2.0 MHz, and fed the summed gain reports a 38 MHz crossover.
     - high
     - No integral path. The model's single input takes Kvco at the settled control voltage and includes
       the follower pole.
     - ``model_agreement``.
   * - With five follower time constants a level and a 100 MHz pole, the osc bench runs eight times
       longer.
     - medium
     - The followers run enough current for a pole at 500 MHz or above, so a step settles within 2 ns.
     - The osc bench's printed CPU time and ``follower_pole``.
   * - Comparators on vc sample the pump's pulse: at the ss edge 6.5 fC on about 0.17 pF is a 38 mV spike
       inside a 50 mV flag zone.
     - low
     - The edge comparators read z_p - z_n on the filter's capacitors, whose ripple is about 0.1 mV.
     - The logic bench's temperature ramp and the edge bench at each corner.
   * - Behind the followers a C2 of 0.1 pF turns the 16.5 fC that both tails sink during each reset pulse
       into a 165 mV common-mode dip, below the pump's compliance and the NMOS follower's range.
     - high
     - A discrete C2 of about 0.35 pF a line, near the first loop's total, with the followers' headroom
       checked with the dip.
     - The common-mode ripple that the settling run prints at every corner, the follower saturation check
       and ``phase_margin``.

Where the revision stands
~~~~~~~~~~~~~~~~~~~~~~~~~

Figures below are from the schematic with 1x oscillator wire loads, from one run of the test command on a
fresh clone (``make test``, commit 8c2a6b7), unless they name another run.

- The AC-coupled slices were taken in place of the level shift. A shift that keeps the NMOS follower's sink
  saturated at the low window edge is at most about 0.06 V at ss and 0.13 V at ff, against a varactor
  threshold of 0.26 to 0.30 V, and the plan's shift gave a Kvco ratio of 1.44 in band 10 at tt (scratch
  runs, doc/notes/ring.md). ``tuning_linearity`` is 1.134, 1.124 and 1.129 at tt, ss and ff against
  1.2, and ``followers_saturated`` holds at every corner with at least 15 mV to spare.
- ``follower_pole`` reads 761, 618 and 732 MHz. The osc bench holds each level for five time constants.
- ``drift`` stays open at -6.2 %, -17.0 % and -13.4 %, and ``supply_drift`` at -0.8 % at ss. The logic
  tracks the drift by band steps: ``drift_tracking`` is met, with 13 steps and a longest relock of 0.18 us
  in the -40 to 125 C ramp (logic bench, behavioural loop fitted to the ring's tt drift law).
- The loop bench prints the CPU of each run. The whole bench costs 25 to 34 CPU minutes a corner in the
  test command, over its budget, and two thirds of it go to the two ten-cycle runs at 3 ps (2 ps at ff)
  (doc/notes/loop.md, Run cost; doc/notes/ci.md). With the ten-cycle runs at 4 ps (3 ps at ff) and a 2 ps
  guard at the reference edges (commit 37e30fd) it costs 23 to 29 CPU minutes, and only the ten-cycle
  figures moved (spur -53.7, -54.8 and -46.7 dBc against -50.6, -50.9 and -44.0).
- ``lock_correction`` is met at every corner with first errors of about +29.5 and -30.5 ps.
- ``bandwidth_ratio`` is 1.165, 1.155 and 1.140 and ``phase_margin`` 62.7, 63.6 and 60.5 degrees over
  every band that the search can leave and the whole reach (model bench).
- ``model_agreement`` is 12.3, 14.2 and 13.3 % and ``behavioural_agreement`` 2.8, 2.3 and 5.0 %.
- The settling run's common-mode ripple at lock is 35, 43 and 26 mV peak to peak with C2 of 0.357 pF a line,
  and the followers stay saturated (loop bench runs in doc/notes/loop.md).
- The edge comparators trip at +0.195 to +0.215 V and -0.195 to -0.22 V with at least 15 mV of hysteresis.
- With the oscillator's wire loads doubled as the layout estimate (the fresh-clone run of commit 6c2a42f),
  every row met at 1x is still met, and doc/notes/wire_loads.md gives the movement at each corner. The
  start-up error at ss reads 0.0995 % against 0.1 %, so that row has almost no margin. A 250 kOhm filter
  resistor took it to 0.013 % at 1x (doc/notes/ring.md, scratch run su_rf250k_ss), at the cost of a higher
  filter corner, and is not taken yet.

Review of the regulator revision
--------------------------------

The revision adds the ring supply regulator (block ``reg``): a reference with a temperature coefficient, a
wide-band loop with a PMOS pass device, and a slow integral path from z_p - z_n into the reference, with
``track_en`` and the split of the model bench. It was read against the specification and the measured
drift, supply and CPU figures.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss, 125 C, 0.665 V with the slow path at the top of its range, vr near 0.6 V leaves the pass
       device 33 to 65 mV, in its linear region, so a low-bandwidth regulator passes 55 to 87 % of a
       10 MHz ripple (2.7 to 4.3 GHz/V of pushing against 0.5).
     - high
     - The loop closes near 100 MHz with its dominant pole at the pass gate, a capacitor from the gate to
       vdd so the gate follows the supply above the crossover, and vr lowered so the top of the range
       leaves the pass device about 80 mV at that corner.
     - ``reg_pushing`` at DC and 10 MHz and ``reg_phase_margin``, both at every corner with the slow path
       at both ends and at the ring's lightest and heaviest load; ``startup_error``.
   * - The per-corner CPU budgets summed to more than the stated target, and the loop bench alone exceeded
       its budget at ff.
     - high
     - The target is stated against the measured command; the model bench's split pays for the jitter
       runs that its fault no longer repeats.
     - The CPU time that every bench prints and the fresh-clone runs tabled in doc/notes/ci.md.
   * - One ten-cycle run with a mid-run reference step passes a pump whose up and down are swapped.
     - high
     - The two ten-cycle runs stay, from one saved state that includes vr, the pass gate and the slow
       path's capacitor; the loop bench fails when the state lacks them.
     - ``lock_correction`` and ``lock_count`` at every corner.
   * - The slow path integrates through a loss of lock while ``track_en`` waits for lock_detect's window,
       and can move the frequency 2 to 4 % beyond the loop's reach.
     - high
     - ``track_en`` falls on a fast slip indicator, the slow path re-centres while ``preset`` is high, and
       band_track steps only when the slow path's end flag agrees with the edge flag.
     - The logic bench's ramp, ramp_held, range_end and rate_change cases, ``drift_tracking``,
       ``ramp_band_steps`` and ``drift_relock``.
   * - From power-up, reg's empty filters starve its core and the logic ends in cal_fail.
     - high
     - Filters off the core's nodes, bypassed while disabled, at 16 core currents, 1536-cycle bias wait.
     - ``startup_error`` from power-up, logic bench cold starts.

Where the regulator revision stands
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures are from the schematic with doubled oscillator wire loads, from the fresh-clone run of the test
command of commit 9e83b16 (2026-12-23), unless they name another run. That run ended SIGNOFF OPEN: spec 39
of 41 items, the two open ones listed, and faults 4 of 4.

- Finding 23: ``reg_phase_margin`` is met at every corner (79.6, 86.4 and 76.0 degrees, the least crossover
  217, 78 and 288 MHz at tt, ss and ff, each the worst of both ends of the slow path at the ring's lightest
  and heaviest load), and the band step leaves at most 2 lobes beyond 1 mV. ``reg_loop_gain`` is 38.55,
  25.11 and 43.57 dB, open at ss, where the amplifier's gain at 1 kHz is 8.6 to 11.6 in all four cases.
  ``reg_pushing`` is 0.870, 1.288 and 0.835 GHz/V, open. At tt and ff the 10 MHz figure is mostly the ring's
  own move through its slice taps and the branch switches' vdd gates; with both taken off vdd the same
  bench read 0.322 and 0.295 GHz/V in a fresh-clone run on a branch, but the start-up error at ff rose to
  0.539 %, so the change is not kept. At ss the DC figure is reg's line regulation at the top of the slow
  path's range (vr moves 0.18 of vdd). doc/notes/reg.md records each attempt. ``startup_error`` reads
  0.0081, 0.0721 and 0.0013 % and ``restart`` is met at every corner.
- Finding 24: the test command took 271.1 CPU minutes and 38.4 minutes of wall time, against 170.8 and 29.8
  for eb46bf4 in the same hour on the same machine (doc/notes/ci.md). reg's bench adds 69.5 CPU minutes over
  the three corners and the ring bench's drift cases at both ends of the slow path 19.6, so reg does grow the
  command's cost, and ``ci_time`` stays open.
- Finding 25: the loop bench's two ten-cycle runs start from one saved state that holds vr, the pass gate,
  the reference filter and the slow path's capacitor; ``lock_count`` and ``lock_correction`` are met at
  every corner, and the loop locks at every corner with the model's agreement within 13.7 % and the
  behavioural loop's within 4.7 %.
- Finding 26: the control logic drives ``track_en`` from lock, drops it within a few cycles of a slip,
  gates band steps by the slow path's end flags and holds the slow path on CONTROL[5] (doc/notes/logic.md).
- ``drift`` reads 9.84, 7.78 and 11.86 % and ``supply_drift`` 9.82, 7.10 and 12.64 % at the ends of the slow
  path's range. With the slow path held at its centre the band alone keeps 2.35, 2.91 and 0.41 % over
  temperature and 3.76, 2.62 and 4.58 % over supply, so reg's coefficient alone holds the band.
- The jitter estimate at ss is 2.43 ps against 4 (stretch 3), after the steering pair's centre input was
  filtered (doc/notes/reg.md); at tt and ff it is 2.55 and 3.35 ps, of which the regulator's line gives
  2.11 ps at tt.
