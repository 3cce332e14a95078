# Control logic

The control logic is synthesisable SystemVerilog in rtl/, one module a file, with control_logic as its top.
It runs on the 250 MHz reference (ref_clk) and resets asynchronously from rst_n, with the release
synchronised by two flops. The only other clock is the divided feedback clock fb, which clocks a Gray-coded
edge counter and nothing else. Every output toward the analog side comes straight from a flop. A generic
Yosys synthesis (`read_slang`, `synth`) gives 227 flops and about 930 gates, with no latch, and
`verilator --lint-only -Wall` is clean.

| Module | Function |
|---|---|
| reset_sync | two-flop reset synchroniser, one for each clock |
| freq_counter | Gray counter of fb edges in the fb domain, read through two flops and converted to binary in the reference domain |
| sequencer | start-up order, start-up wait, retries of a stopped ring, hand-over to the loop, recalibration |
| band_search | five-step binary search on 256-cycle counts, then the nearer of codes c and c + 1 |
| lock_detect | running sum of feedback minus reference cycles over 128-cycle windows |
| band_track | one-code band steps on a held edge flag while locked |
| registers | control and status registers on the bus |
| control_logic | top level, output flops and the band multiplexer |

## Ports

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | reference, 250 MHz |
| rst_n | in | asynchronous reset, active low |
| fb | in | divided clock from div678 |
| near_high, near_low | in | flags of block `edge`, sampled on the reference |
| bus_write, bus_addr[2:0], bus_wdata[7:0] | in | register write, taken on a rising reference edge |
| bus_rdata[7:0] | out | register at bus_addr, registered on every rising edge |
| en | out | bias enable |
| osc_en, osc_start | out | ring enable and the header filter's bypass |
| preset, presetb | out | filter preset to vcm and its complement |
| cp_en | out | pump enable |
| band[4:0] | out | bank code, a bit of 1 lowers the frequency |
| div_sel[1:0] | out | {sel1, sel0} of div678: 00 for N = 12, 01 for 14, 10 for 16 |

After reset, en, osc_en, osc_start and cp_en are low, preset is high, band is 10000 and div_sel is 10.

## Sequence

With the enable bit set, which is its reset value, the sequencer starts on its own after reset. It raises
en and waits 16 cycles for the bias, then raises osc_en with osc_start and preset high and holds them for
START_WAIT cycles, so that the header's gate settles through the bypass. It then drops osc_start and runs the
band search with the filter preset and the pump off. After the search it drops preset, raises cp_en and
hands the band to band_track and the loop to lock_detect. A cold start at 250 MHz takes 1375 cycles from en
to the hand-over (5.5 us) and lock is read four windows later (2.05 us) when the loop pulls in within the
first window, which it did in every case of the bench.

A count that reads no feedback edge stops the search. The sequencer then holds osc_en low for eight cycles,
which clears the ring's stopped state, and starts again from the start-up wait. After three such retries a
fourth empty count reports cal_fail. A count that the search finds too far from 256 also reports cal_fail.
In the failed state the pump stays off and the filter preset.

The restart bit starts a new calibration from the tracking or failed state, and so does a loss of lock when
the recalibrate bit is set. Both begin with eight cycles of osc_en low, then the start-up wait. Clearing the
enable bit returns everything to its reset state.

## Band search

Each step sets a trial code, waits four cycles for the bank and the counter's two sampling flops, and counts
fb edges over 256 reference cycles. The trial bit is kept when the count is above 256, so the binary part
ends on the last band still above target (code c). Code c was counted at the step that kept its lowest set
bit, and code c + 1 at the step that rejected c's lowest clear bit, which is always the last rejected trial.
The search therefore keeps the count of the last kept trial and of the last rejected one, and chooses c + 1
when its count is nearer 256. When no bit was kept, code 0 is counted once more. A count resolves 0.4 %,
against a band spacing of 1.8 to 3.8 % at tt (2.0 to 3.7 % in the fitted model). cal_fail is reported when
the chosen count is more than REACH counts from 256.

## Lock detection

lock_detect adds the difference between the window's fb count and 128 to a running sum at the end of each
128-cycle window. The sum is the accumulated phase in cycles. Lock is declared after four windows in a row
with the sum within the lock bound (1), and lost when a locked loop's sum leaves the loss bound (2). A loop
that slips slowly keeps each window within one edge of 128 but not its sum, so it never stays locked. While
not locked, a window outside the lock bound clears the sum and the count of good windows.

A band step restarts the sum. A reference step can push the control to the window's edge, and band_track
then steps within 64 cycles, before the next window end would have shown the slip. A restart that does not
lock again within eight windows therefore also counts as a loss of lock. The loss sets the sticky lost_lock
bit, which a write clears.

## Band tracking

band_track acts only while the loop reads locked. A flag from `edge` held for 64 cycles in a row steps the
band one code toward the window centre: near_high (control near the top, ring slow) steps to code - 1, the
faster band, and near_low to code + 1. The step restarts lock detection, so the next step waits for the
relock. A step that would pass code 0 or 31 sets track_fail and leaves the band. The steps since the last
calibration are counted, saturating at 255.

## Registers

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CONTROL | [0] enable, [1] restart (pulse), [2] recalibrate on loss of lock, [3] track enable, [4] clear lost_lock (pulse) | 0x09 | write; [1] and [4] read 0 |
| 1 | DIVIDE | [1:0] div_sel | 0x02 | read and write |
| 2 | BAND | [4:0] override code, [7] override (skips the search and the tracking) | 0x00 | read and write |
| 3 | LOCK | [3:0] lock bound, [7:4] loss bound, in cycles | 0x21 | read and write |
| 4 | STATUS | [0] locked, [1] cal_done, [2] cal_fail, [3] lost_lock, [4] track_fail | 0x00 | read |
| 5 | CODE | [4:0] band code, [6:5] retries of the last calibration | 0x10 | read |
| 6 | STEPS | [7:0] band steps since the last calibration | 0x00 | read |

## Constants that depend on the ring

| Constant | Value | Set in | Basis |
|---|---|---|---|
| START_WAIT | 56 cycles (224 ns) | control_logic parameter | the ring bench's start-up wait. At its end the ring is 0.124, 0.054 and 0.127 % from its settled frequency at tt, ss and ff (ring bench, runs ring7_tt, ring7_ss and ring7_ff, schematic), against a count resolution of 0.4 % |
| REACH | 10 counts (3.9 % of 256) | control_logic parameter | below the least reach of a band from its centre at ss, 4.3 % of f (band 7, osc bench, ss, run osc7_ss), so a target that passes can be reached at every corner |
| HOLD | 64 cycles | band_track parameter | plan |
| BIAS_WAIT, OFF_WAIT, RETRIES | 16, 8 and 3 | sequencer parameters | bias start-up, enable discharge of the ring (about 20 ns at ss), plan |

The bench reads START_WAIT, BIAS_WAIT and OFF_WAIT from the RTL, so its checks follow a change.

## Bench

`python3 -m mustel.benches.logic` (bench `logic`, no corners) closes the loops of the logic around the
behavioural loop in ngspice. `make logic` builds what it needs: the Verilog-A models (`make osdi`) and the
Verilator library build/logic/control_cosim.so, made by `ngspice vlnggen` from tb/control_cosim.v and rtl/.
The bench runs `make logic` itself when the library or an OSDI file is missing or older than its sources,
and fails when they are still missing. tb/control_cosim.v gives d_cosim one 17-bit input vector (rst_n,
ref_clk, fb, near_high, near_low, bus_write, bus_addr, bus_wdata) and one 21-bit output vector (en, osc_en,
osc_start, preset, presetb, cp_en, band, div_sel, bus_rdata), most significant bit first.

### Behavioural loop

The top level is pll_logic_behavioural in behavioural/logic_loop.sp. It uses the PFD, the pump and filter and
the oscillator model of behavioural/pll_behavioural.sp, and adds the logic, two edge comparators, the ring's
start and stopped state and the header's settling. The model is fitted at tt to the rebuilt ring (AC-coupled
slices behind followers), from the few figures that the bench types in. The ring's own tables stay in the
note "Ring oscillator".

| Part | Model | Values | Source |
|---|---|---|---|
| tuning | f0 + k1 vd + k2 vd^2 at band 10, flat above +0.25 V | f0 = 4.0153 GHz, k1 = 0.746 GHz/V, k2 = -0.048 GHz/V^2 | least squares through band 10 at -0.25 to +0.25 V, within 0.05 % of each point (osc bench, tt, run osc7_tt, schematic) |
| band law | 1/f goes as 1 + q1 code + q2 code^2 | q1 = 0.03684, q2 = 1.076e-4; band 0 at 5.538 GHz, band 31 at 2.466 GHz | least squares through the centres of bands 0, 8, 10, 12, 15, 21 and 31 (run osc7_tt), within 0.32 % of every band's centre |
| drift | shift = a1 (T - 25) + a2 (T - 25)^2 | a1 = -1.34e-3 per C, a2 = 2.9e-6 per C^2 | band 10 at its preset, +9.9 % at -40 C and -10.5 % at 125 C (ring bench, tt, run ring7_tt) |
| header | no edge until tstart after osc_en, then the error settles from e0 toward eoff with tbypass while osc_start is high, and toward zero with tfilter after | tt: tstart 27.7 ns, e0 -70 %, tbypass 12.6 ns, eoff -0.126 %. ss (header case): 31.2 ns, -39 %, 18.9 ns, +0.037 %. tfilter 10 us | fitted to the start-up runs of the ring bench (band 31, ring7_tt and ring7_ss, schematic), see below; tfilter from 1 MOhm and 10 pF |
| start and stopped state | the ring runs from tstart after each rising edge of osc_en, in the stopped case from the second one only | | Mustel architecture, Blocks (ring) |
| follower pole | first-order lag of vd | 761 MHz | equivalent pole of the vc_p follower, the slower one (ring bench, tt, run ring7_tt) |
| fb | the oscillator's divided output, ndiv = N, 62 ps after clk0 | | the divider's delay at tt (note "Behavioural loop") |
| pump and filter | pump_filter_behavioural | Icp 298 uA, R 5.3 kOhm, C1 15 pF, C2 0.35 pF with the followers' gates, no other line load | the filter's netlist and the pfdcp bench at tt |
| edge comparators | z_p - z_n against +-0.2 V, 20 mV of hysteresis, sampled on the rising reference edge | | plan |
| logic | d_cosim on the Verilator library, 250 ps from clock to output | | see Problems met |

The tuning is held flat above +0.25 V because the osc bench measures no further, so the model's reach is
the measured one (4.57 % above band 10's centre), which the beyond_reach case needs.

The header values come from a scratch fit on the raw files of the start-up runs. tstart is the run's first
clk0 edge after the enable and eoff the mean error over the last 40 ns of the wait. e0 and tbypass are a
least-squares fit to the error of each clk0 period from 55 ns after the enable to the end of the wait, on a
scale that is logarithmic above 0.1 %, so that the tail counts. From 100 ns on the fit lies within 0.03 % of
the tt run and 0.16 % of the ss run, whose tail is slower than one exponential. At ss the first cycles run
slower than the fit (-59 % against -39 %), which matters for no count.

The oscillator's fb output stands in for the divider, so the run never resolves the 4 GHz clocks. fb
follows the case's N, and the bench checks that div_sel holds the matching code. The reference, reset and
bus come from a d_source file, with edges at exact times.

ngspice reads events at its time points only. With a maximum step of 99.79 ps, a feedback edge far from a
reference edge is read up to one step late. Every rising reference edge is a breakpoint, and a marker
60 ps ahead of it is another, so the steps are small from 60 ps before each reference edge to the end of
the pump pulse, and a locked loop's edges are read within a few ps. Each run costs 0.9 to 1.4 s of CPU a
simulated us, depending on what else the machine runs.

### Reference driver

The reference does not pass through a kit buffer, because the buffer's transistors would take the bench to
about 17 minutes of CPU, against the 10 that it may take. We tried it on cold_n16 in scratch runs: a
BUFx2_ASAP7_75t_L on a bench supply, fed 20 ps edges by a dac_bridge, with a 1 fF wire on its output and
its output sensed back into the loop.

- With the bench's tolerances the buffer's internal node n_m1_g left the matrix singular, and ngspice
  stopped on a too-small step within the first three reference cycles. It ran with `abstol=1e-11
  rshunt=1e10` and chgtol at 1e-15 or below, as the kit cells of the pfdcp bench need.
- cold_n16 then passed and took 60.9 s of CPU with chgtol at 1e-15 and 106.9 s at 1e-17, against 10.9 s
  without the buffer in the run of Results. Scaled by that ratio (5.6), the whole bench would take about
  1050 s.
- The cost is the kit model itself. The buffer alone, clocked at 250 MHz for 3 us, took 7.6 s (about 45 us a
  Newton iteration for its six devices). KLU and device bypass each saved less than a tenth.

In this bench the reference feeds only XSPICE models, which read its threshold crossing, so the buffer would
add its delay (26 ps from the start of the source's edge) and change no check.

### Cases

| Case | Setup | Checks |
|---|---|---|
| cold_n12, cold_n14, cold_n16 | 250 MHz, N written at 60 ns (16 is the reset value) | calibrated band among those the search can keep from exact counts, locked within 4.5 us of cp_en and held, no band step, edges within 50 ps at the end (the loop bench's lock test over the last us) |
| header | as cold_n16 with the ss start-up | as cold_n16. The modelled error left after the wait is +0.036 %, while after a quarter of the wait it is -10.5 % and would choose another band |
| nearer_band | N = 16, target 0.3 % above band 12's centre (238.17 MHz) | the binary part ends on band 11, and band 12 must be kept |
| stopped | the ring stays stopped on the first enable | one retry (CODE register), one osc_en low run of 8 cycles, then as cold_n16 |
| unreachable | N = 16, 400 MHz (6.4 GHz, beyond band 0's reach) | cal_fail set, cal_done clear, pump never on, never locked |
| beyond_reach | N = 16, 0.6 % beyond band 0's top (363.99 MHz) | never locked; cal_fail or cal_done at the end |
| relock | cold_n16 with the recalibrate bit set, then the reference steps by +12 % at 11 us | locked before the step, lost_lock set after it, then recalibrated to the expected band and locked with lost_lock kept |
| ramp | calibrated at -40 C, then to 125 C in 36 us, 1 us held, back to -40 C in 36 us | ends locked, no lost_lock, track_fail or cal_fail, every step one code in the direction of the drift (faster codes while warming), steps seen equal STEPS, every relock within 2 us |

Every case also checks the common sequence: outputs known after reset, presetb the complement of preset,
the pump never on while the filter is preset, osc_en 16 cycles after en, osc_start high for exactly
START_WAIT cycles from each enable, the band still while osc_start is high, and no band code held for fewer
than eight cycles.

A wait of half the count cannot be told from the whole in the header case. With the measured start-up the
error after half the wait is -0.51 % at ss, about one count from the whole wait's, so the case checks a
quarter of the wait.

A relock is the time from a band step to the reference edge from which every feedback edge stays within
50 ps of its reference edge, for at least 0.5 us. The lock detector reads locked again four windows after
the step (2.05 us at least), since a step restarts it.

Two Icarus tests run with the cases. tb/reset_test.sv asserts reset before the first clock edge with every
flop unknown, with every input unknown, low, high, or low with fb running, releases it between two edges
and checks every output bit for 8 cycles of reset and 3000 cycles after. It prints reset_unknowns, the
count of unknown output bits. tb/retry_test.sv holds fb still and checks four enables, three off runs of
eight cycles, then cal_fail and a retry count of 3.

The bench prints failures (failed checks of every case and test), cases (cases that ran), reset_unknowns,
drift_steps, relock_max_us, ramp_locked and cpu_s, then a band, lock time and CPU time for each case. It
exits non-zero when a case cannot run, a log lacks its end or the library cannot be built. Four ngspice
runs go at once, the ramp first, because it takes about as long as the other cases together.

## Results

All from the behavioural model: `SIGNOFF_DIR=build/work/logic2/run1 python3 -m mustel.benches.logic`, the
library built in the run.

| Figure | Value |
|---|---|
| failures | 0 |
| cases | 10 |
| reset_unknowns | 0 |
| drift_steps | 13 (7 warming, 6 cooling), over a drift of 20.4 % each way (ramp_drift_pct) |
| relock_max_us | 0.184 |
| ramp_locked | 1 |
| bands, N = 12, 14, 16 | 22, 15, 10 |
| lock after cp_en, cold starts | 2.048 us (2.150 us for nearer_band) |
| lock after the 12 % reference step, by recalibration | 10.70 us |
| header_residual_pct, header_short_pct | +0.036, -10.47 |
| beyond_reach | cal_fail (band 0 counts 243.4), never locked |
| cpu_s | 200.4 (ramp 81.3, relock 21.0, stopped 11.4, the other cold starts 9.7 to 10.9 each, beyond_reach 9.9, unreachable 5.7, the library build and the Icarus tests about 18) |

A second run (build/work/logic2/final) repeated every figure but the CPU time, which was 216.1 s.

Over the ramp the control stays within -0.22 and +0.22 V, inside the window, and z_p - z_n within -0.21
and +0.21 V, up to 11 mV past a threshold while a flag is held. The calibration at -40 C ends on band 14
and the ramp back on band 13, because a step comes only at a threshold and the two thresholds lie about
two band spacings apart. doc/plots/logic_ramp.png shows the temperature, the band and z_p - z_n
(`python3 -m mustel.benches.logic --plot build/work/logic2/run1/ramp`).

The planted fault tests/faults/band_search_neighbour.patch (the final choice keeps c - 1 for c + 1) gives 5
failed checks on a patched copy of the tree (the bench run in build/work/logic2/fault): cold_n12
calibrates to band 20 for 21 or 22, nearer_band to band 10 for 12 and then steps and loses lock, and the
ramp calibrates to band 12 for 14 at -40 C and then steps against the drift.

## Problems met

- The band output showed the tracker's code (16, its reset value) for one cycle between the end of the
  search and the tracker's load, and the previous search's code for one cycle when a recalibration
  started. cold_n16 showed the first as a band of 16 at the hand-over, and beyond_reach as a 2.75 ns band
  pulse. The multiplexer now shows the search's code until the cycle after the hand-over, and the bench
  fails any band code held for fewer than eight cycles.
- A 6 % reference step relocked through one band step without setting lost_lock, and a 12 % step left the
  loop slipping after the step, unlocked and not flagged, because band_track stepped within 64 cycles of the
  flag and the step restarted the sum before a window end showed the slip. lock_detect now counts a restart
  that does not lock again within eight windows as a loss of lock.
- The first status reads took the DIVIDE register, read in the cycle of its write, for STATUS. The bench now
  takes rdata as status only after a cycle that addressed STATUS.
- d_source refused a file whose reset release and a reference edge printed the same time with different
  rounding. Event times are now whole femtoseconds, and reset is released between edges.
- The ramp stopped advancing at 40.1 us with a 100 ps maximum step and a 100 ps logic delay, and at 30.5 us
  with the delay at 250 ps, while d_cosim printed "XSPICE time is behind vtime" on steps near 1e-20 s. A
  maximum step that is not a whole number of ps (99.79 ps) cured it, as it did for the behavioural loop's
  "Timestep too small". The delay stays longer than the step, so d_cosim never cuts a step back, and the
  bench stops a run after 1000 such lines and fails it.
- Loading fb with a capacitor did not make ngspice resolve its edges: the truncation error of a capacitor
  on a source is judged against its own current, so steps of 200 ps crossed edges of 20 ps (1 pF with
  trtol = 1 left errors up to 195 ps against a 2 ps run). The marker ahead of each reference edge replaced
  it.
- The Verilog-A oscillator costs about 7 us and the pump about 6 us a Newton iteration, at about three
  iterations a time point. Over the first 2 us of cold_n16 (scratch runs) a 20 ps maximum step cost 5.7 s
  of CPU a simulated us and a 50 ps step 2.2 s; the 99.79 ps step costs 1.4 s over whole cases.
- tb/retry_test.sv first saw a full search with fb held low: reset started low with no edge, so the fb
  domain's flops, which get no clock, were never reset in simulation and the count read unknown. Reset
  now falls from unknown, as in the reset test.
- Lags from the enable could not follow the ring bench's start-up runs, because the ring gives no edge for
  the first 28 to 31 ns. Two lags in series, fitted to the tail, needed a start error of -122 % at tt and
  -148 % at ff, a negative frequency. The model now starts the ring tstart after osc_en (a d_buffer delay in
  ring_start) and holds the error until then.

## Not done

- The flow (bench `flow`) has not been run. fb is a second clock, and the only path from it is fb_gray
  into the two sampling flops of freq_counter, which the constraints must declare asynchronous to ref_clk.
- The ring model is fitted at tt alone. The header case takes the ss start-up, but on the tt ring.
- The reference comes from a d_source without a kit buffer, for the CPU time (see Reference driver), and
  the logic's outputs reach the models through dac_bridge ramps.
- The start-up offset (eoff) is modelled as decaying with the filter after the wait. The ring bench saw it
  hold for 14 ns with the filter in and did not find its cause.
- The comparators are behavioural. Verilator is two-state with no delays, so unknowns are covered by the
  Icarus tests alone.
- The bench runs at tt only. It has no case for the band override, the register bounds or the enable bit
  cleared while running.
