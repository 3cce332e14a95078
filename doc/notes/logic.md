# Control logic

The control logic is synthesisable SystemVerilog in rtl/, one module a file, with control_logic as its top.
It runs on the 250 MHz reference (ref_clk) and resets asynchronously from rst_n, with the release
synchronised by two flops. The only other clock is the divided feedback clock fb, which clocks a Gray-coded
edge counter and nothing else. Every output toward the analog side comes straight from a flop. A generic
Yosys synthesis (`read_slang`, `synth`) gives 237 flops and about 970 gates, with no latch, and
`verilator --lint-only -Wall` is clean.

| Module | Function |
|---|---|
| reset_sync | two-flop reset synchroniser, one for each clock |
| freq_counter | Gray counter of fb edges in the fb domain, read through two flops and converted to binary in the reference domain |
| sequencer | start-up order, start-up wait, retries of a stopped ring, hand-over to the loop, recalibration |
| band_search | five-step binary search on 256-cycle counts, then the nearer of codes c and c + 1 |
| lock_detect | running sum of feedback minus reference cycles over 128-cycle windows, restarted by a band step or a slip |
| band_track | one-code band steps on a held edge flag while locked, at the slow path's range ends while it tracks |
| registers | control and status registers on the bus |
| control_logic | top level, end-flag synchronisers, slip detector, output flops and the band multiplexer |

## Ports

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | reference, 250 MHz |
| rst_n | in | asynchronous reset, active low |
| fb | in | divided clock from div678 |
| near_high, near_low | in | flags of block `edge`, sampled on the reference |
| track_high, track_low | in | end flags of the regulator's slow path, asynchronous |
| bus_write, bus_addr[2:0], bus_wdata[7:0] | in | register write, taken on a rising reference edge |
| bus_rdata[7:0] | out | register at bus_addr, registered on every rising edge |
| en | out | bias enable |
| osc_en, osc_start | out | ring enable and the header filter's bypass |
| preset, presetb | out | filter preset to vcm and its complement |
| cp_en | out | pump enable |
| track_en | out | slow path integrates while high, holds while low |
| band[4:0] | out | bank code, a bit of 1 lowers the frequency |
| div_sel[1:0] | out | {sel1, sel0} of div678: 00 for N = 12, 01 for 14, 10 for 16 |

After reset, en, osc_en, osc_start, cp_en and track_en are low, preset is high, band is 10000 and div_sel
is 10.

## Sequence

With the enable bit set, which is its reset value, the sequencer starts on its own after reset. It raises
en and waits BIAS_WAIT (1536 cycles, 6.144 us) for the bias block and the reference filters of reg, then
raises osc_en with osc_start and preset high and holds them for START_WAIT cycles, so that the header's gate
settles through the bypass. It then drops osc_start and runs the band search with the filter preset and the
pump off. After the search it drops preset, raises cp_en and hands the band to band_track and the loop to
lock_detect. A cold start at 250 MHz takes 2895 cycles from en to the hand-over (11.58 us) and lock is read
four windows later (2.048 us) when the loop pulls in within the first window, which it did in every case of
the bench. track_en rises with lock, and the slow path then brings the control back to the window's centre.

On a real power-up every capacitor is empty. reg is enabled by osc_en, but its reference core starts from
the bias block's vbp once en is high, and vr cannot come up before the reference's 100 pF filters have
charged. The bias wait covers that charge. reg bypasses its filters while it is disabled and runs its level
branches at 16 times the core current, so that its reference (share r of its settled level) follows
r = 1 - exp(-(t - tdead)/tref) after en rises, with tdead = 0.49 us and tref = 0.32 us at tt. Its filtered
levels come within 0.1 mV of their settled ones 3.04, 4.15 and 2.21 us after en at tt, ss and ff (start
bench, doc/notes/reg.md). The sequencer's timer is 11 bits wide, since it counts BIAS_WAIT as well as
START_WAIT and OFF_WAIT.

A count that reads no feedback edge stops the search. The sequencer then holds osc_en low for eight cycles,
which clears the ring's stopped state, and starts again from the start-up wait. After three such retries a
fourth empty count reports cal_fail. A count that the search finds too far from 256 also reports cal_fail.
In the failed state the pump stays off and the filter preset.

The restart bit starts a new calibration from the tracking or failed state, and so does a loss of lock when
the recalibrate bit is set, or a DIVIDE write of a new ratio (see Rate change). Each begins with eight cycles
of osc_en low, then the start-up wait. Clearing the enable bit returns everything to its reset state.

preset is high in every state but tracking. The regulator's slow path therefore returns to the centre of
its range at every calibration, and every search counts on the same vr.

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

## Slow path control

track_en drives the regulator's slow path, which integrates z_p - z_n into vr while it is high and holds
while it is low. It comes from a flop and is high only in the tracking state, while lock_detect reads
locked and the hold bit (CONTROL[5]) is clear. It is low during every calibration and until the first lock
after it.

A slip must stop the slow path within a few cycles. While it slips the loop rails z, and the slow path
would integrate the railed z at its full rate for the 0.5 to 1 us that a lock window takes. The slip
indicator is an edge flag (near_high or near_low, already retimed) held for SLIP_HOLD = 4 cycles while the
slow path's end flag in the same direction is clear. The plan's other indicator, a PFD pulse wider than a
quarter of the reference period for four cycles, is not visible to the logic, since the PFD's pulses stay
in the analog block, so we use the edge flag alone. track_en falls on the edge after the fourth cycle of the
flag (six cycles after the comparator's flop in the bench), and the slip clears lock in lock_detect, which then holds its sum cleared for as long as the slip lasts. track_en therefore rises
again only when lock is declared afresh, four good windows after the slip ends, and never waits for a
window end to see the slip. A slip from the locked state also pulses lost, which sets lost_lock and, with
the recalibrate bit set, starts a calibration. Slip detection runs only while the slow path may track (in
the tracking state, hold bit clear). With the hold bit set an edge flag is the band step's trigger, as before.

track_high and track_low come from the regulator's comparators, which are not clocked, so each passes two
flops before any use. STATUS reports both retimed flags and track_en.

## Band tracking

band_track acts only while the loop reads locked. An edge flag held for 64 cycles in a row steps the band
one code toward the window centre: near_high (control near the top, ring slow) steps to code - 1, the
faster band, and near_low to code + 1. While the slow path tracks, an edge flag counts only together with
the end flag in its direction (near_high with track_high, near_low with track_low), because the slow path
absorbs the drift and only the end of its range needs a band. An edge flag alone is a slip (see above). With
the hold bit set, the edge flag alone steps the band, as it did before the slow path existed. The step
restarts lock detection, which drops track_en until the relock, so the next step waits for it. A step that
would pass code 0 or 31 sets track_fail and leaves the band. The steps since the last calibration are
counted, saturating at 255.

## Rate change

A DIVIDE write changes div_sel on the next edge, and div678 and the loop see the new ratio at once. A write
of a ratio that differs from the current one also starts a calibration through the restart path, since the
band and the slow path's state belong to the old ratio: eight cycles of osc_en low, the start-up wait with
preset high, the search at the new ratio, then the loop. STATUS shows it: cal_done and locked fall four
cycles after the write and rise again with the new calibration and lock, and track_en follows locked. We
added no sticky flag for it. The write is the user's own, and cal_done has fallen by the time a read issued
two cycles after the write returns, so polling cal_done and locked tells the end of the recalibration. A
write of the ratio already set does nothing else. A DIVIDE write during a calibration changes the ratio
under the running count and is not supported. A restart after it gives a clean calibration.

## Registers

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CONTROL | [0] enable, [1] restart (pulse), [2] recalibrate on loss of lock, [3] band tracking enable, [4] clear lost_lock (pulse), [5] hold the slow path (track_en low), for test | 0x09 | write; [1] and [4] read 0 |
| 1 | DIVIDE | [1:0] div_sel; a new ratio starts a calibration | 0x02 | read and write |
| 2 | BAND | [4:0] override code, [7] override (skips the search and the tracking) | 0x00 | read and write |
| 3 | LOCK | [3:0] lock bound, [7:4] loss bound, in cycles | 0x21 | read and write |
| 4 | STATUS | [0] locked, [1] cal_done, [2] cal_fail, [3] lost_lock, [4] track_fail, [5] track_high, [6] track_low (both retimed), [7] track_en | 0x00 | read |
| 5 | CODE | [4:0] band code, [6:5] retries of the last calibration | 0x10 | read |
| 6 | STEPS | [7:0] band steps since the last calibration | 0x00 | read |

## Constants that depend on the ring

| Constant | Value | Set in | Basis |
|---|---|---|---|
| START_WAIT | 56 cycles (224 ns) | control_logic parameter | the ring bench's start-up wait. At its end the ring is 0.124, 0.054 and 0.127 % from its settled frequency at tt, ss and ff (ring bench, runs ring7_tt, ring7_ss and ring7_ff, schematic), against a count resolution of 0.4 % |
| REACH | 10 counts (3.9 % of 256) | control_logic parameter | below the least reach of a band from its centre at ss, 4.3 % of f (band 7, osc bench, ss, run osc7_ss), so a target that passes can be reached at every corner |
| HOLD | 64 cycles | band_track parameter | plan |
| SLIP_HOLD | 4 cycles | control_logic parameter | plan |
| BIAS_WAIT | 1536 cycles (6.144 us) | sequencer parameter | the charge of reg's filters from empty at every corner and supply and temperature crossing, within 0.1 mV of settled 4.15 us after en at ss and 4.80 us at ss, -40 C, the slowest crossing (start bench, doc/notes/crossings.md), see Sequence |
| OFF_WAIT, RETRIES | 8 and 3 | sequencer parameters | enable discharge of the ring (about 20 ns at ss), plan |

The bench reads START_WAIT, BIAS_WAIT and OFF_WAIT from the RTL, so its checks follow a change.

## Bench

`python3 -m mustel.benches.logic` (bench `logic`, no corners) closes the loops of the logic around the
behavioural loop in ngspice. `make logic` builds what it needs: the Verilog-A models (`make osdi`) and the
Verilator library build/logic/control_cosim.so, made by `ngspice vlnggen` from tb/control_cosim.v and rtl/.
The bench runs `make logic` itself when the library or an OSDI file is missing or older than its sources,
and fails when they are still missing. tb/control_cosim.v gives d_cosim one 19-bit input vector (rst_n,
ref_clk, fb, near_high, near_low, track_high, track_low, bus_write, bus_addr, bus_wdata) and one 22-bit
output vector (en, osc_en, osc_start, preset, presetb, cp_en, track_en, band, div_sel, bus_rdata), most
significant bit first.

### Behavioural loop

The top level is pll_logic_behavioural in behavioural/logic_loop.sp. It uses the PFD, the pump and filter and
the oscillator model of behavioural/pll_behavioural.sp, and adds the logic, the regulator model
(behavioural/regulator.va), two edge comparators, the ring's start and stopped state and the header's
settling. The regulator is enabled by osc_en, as in pll_top, and its reference charges from the rise of the
logic's en. Its vr feeds the oscillator, and its end flags go to the logic through a bridge. The model is
fitted at tt to the ring, from the few figures that the bench types in, every one of them from the
schematic with doubled oscillator wire loads. The ring's own tables stay in the note "Ring oscillator".

| Regulator port | Direction | Function |
|---|---|---|
| en | in | osc_en. vr follows its target while high and falls to 0 V while low |
| bias_en | in | the logic's en through a dac_bridge. The reference charges from its rise |
| osc_start | in | not read by the model |
| preset, track_en | in | re-centre the slow path, and let it integrate |
| z_p, z_n | in | the filter's integrating nodes, the slow path's input |
| temp | in | temperature in C as a voltage |
| vr | out | ring supply |
| track_high, track_low | out | end flags of the slow path, as levels |

| Parameter | Default | Function |
|---|---|---|
| tdead | 0.49 us | the reference stays empty this long after bias_en rises |
| tref | 0.32 us | then its level r rises as 1 - exp(-(t - tdead)/tref), and vr's target is r times the settled one |
| run (ring_start) | 0.25 V | vr below which the ring gives no edge |

pll_logic_behavioural passes tdead, tref and run on, and the bench sets them for each case. The reference
counts its time in an internal node (elapsed) that integrates while bias_en is high and clears within 1 ns
while it is low. At the operating point the model takes the reference as settled when bias_en is high
there, as a transistor reference's .op finds its running state. The logic holds en low at time zero, so
every case starts cold, and the bench fails a run whose first point shows elapsed or vr above zero.
reg_behavioural, the loop bench's regulator, ties bias_en to its own en, which is high from the start, so
that bench runs on a settled reference as before.

| Part | Model | Values | Source |
|---|---|---|---|
| tuning | f0 + k1 vd + k2 vd^2 at band 10, flat above +0.25 V | f0 = 3.9699 GHz, k1 = 0.728 GHz/V, k2 = -0.049 GHz/V^2 | least squares through band 10 at -0.25 to +0.25 V, within 0.05 % of each point (osc bench, tt, run build/work/wire/2x_tt_osc) |
| band law | 1/f goes as 1 + q1 code + q2 code^2 | q1 = 0.03714, q2 = 1.030e-4; band 0 at 5.485 GHz, band 31 at 2.438 GHz | least squares through the centres of bands 0, 8, 10, 12, 15, 21 and 31 (same run), within 0.48 % of band 15 and 0.34 % of every other centre |
| vr at the slow path's centre | vr0 + tc1 (T - 25) + tc2 (T - 25)^2 | vr0 = 0.4956 V, tc1 = 0.2441 mV/C, tc2 = 0.16 uV/C^2 | through vr at -40, 25 and 125 C (ring bench, tt, fresh-clone run of 9e83b16) |
| slow path's range | top + top_tc (T - 25) above the centre, bottom + bottom_tc (T - 25) below | top = 16.9 mV, top_tc = 73 uV/C, bottom = 33.2 mV, bottom_tc = 99 uV/C | least-squares lines through the three temperatures (same run), within 0.4 mV of each point |
| supply law | f goes as 1 + kvr1 (vr - vr0) + kvr2 (vr - vr0)^2 | kvr1 = 3.549 /V, kvr2 = -4.477 /V^2 | through the centre, top and bottom at 25 C (same run) |
| own drift | shift = a1 (T - 25) + a2 (T - 25)^2 at a fixed vr | a1 = -0.803e-3 per C, a2 = 1.33e-6 per C^2 (+5.78 % at -40 C, -6.71 % at 125 C) | f at the centre at -40 and 125 C after the supply law has taken vr's move (same run) |
| slow path rate | rate zsat tanh((z_p - z_n)/zsat) into the slow node while track_en is high, re-centred with 10 ns while preset is high | rate = 5.6e4 /s, zsat = 0.07 V | rate from a scratch .ac of reg on the ring's load line at tt (not a committed run), to be replaced by the model bench's figure; zsat from a weak-inversion pair |
| regulator pole | first-order lag of vr | 200 MHz | below the reg bench's tt crossover of 217 MHz |
| header | no edge until tstart after osc_en, then the error settles from e0 toward eoff with tbypass while osc_start is high, and toward zero with tfilter after | tt: tstart 27.7 ns, e0 -70 %, tbypass 12.6 ns, eoff -0.126 %. ss (header case): 31.2 ns, -39 %, 18.9 ns, +0.037 %. tfilter 10 us | fitted to the start-up runs of the ring bench (band 31, ring7_tt and ring7_ss, schematic), see below; tfilter from 1 MOhm and 10 pF |
| start and stopped state | the ring runs from tstart after each rising edge of osc_en, in the stopped case from the second one only | | Mustel architecture, Blocks (ring) |
| reference charge | vr's target is r times the settled one, r = 0 until tdead after en rises, then 1 - exp(-(t - tdead)/tref) | tdead 0.49 us, tref 0.32 us (cold_slow_reference: 14.4 us, 0.32 us) | the start bench's charge law at tt from power-up (charge_vref_dead_us 0.488, charge_vref_tau_us 0.318, schematic, start bench at tt on the tree of commit 26442e6) |
| run level | no edge while vr is below run, gated after the tstart delay, so a ring whose vr is up within tstart starts as before. Above it f follows the supply law, which stops at zero where the quadratic would turn negative (below about 0.27 V) | run = 0.25 V, about half the settled vr | a ring on a lower vr would not reach the threshold of the buffers on vdd |
| follower pole | first-order lag of vd | 761 MHz | equivalent pole of the vc_p follower, the slower one (ring bench, tt, run build/work/wire2_ring/tt) |
| fb | the oscillator's divided output, dividing by the ratio that sel0 and sel1 select (select = 1), 61.3 ps after clk0 | | the divider's delay at tt (loop bench, tt, run build/work/wire/2x_tt_loop) |
| pump and filter | pump_filter_behavioural | Icp 298 uA, R 5.3 kOhm, C1 15 pF, C2 0.35 pF with the followers' gates, no other line load | the filter's netlist and the pfdcp bench at tt |
| edge comparators | z_p - z_n against +-0.2 V, 20 mV of hysteresis, sampled on the rising reference edge | | plan |
| logic | d_cosim on the Verilator library, 250 ps from clock to output | | see Problems met |

The tuning is held flat above +0.25 V because the osc bench measures no further, so the model's reach is
the measured one (4.50 % above band 10's centre), which the beyond_reach case needs. The edge threshold of
0.2 V lies 3.62 % above the centre, and the next faster band is 2.91 % above band 10.

With the regulator's coefficient the ring at the slow path's centre moves by -0.035 % at -40 C and +1.62 % at
125 C from 25 C, against +5.78 % and -6.71 % at a fixed vr. One supply law serves every temperature, so the
model misses the measured ends of the range away from 25 C: at -40 C it puts the top 0.8 % low and the bottom
2.3 % high, at 125 C the top 1.3 % high and the bottom 3.3 % low. The slow path's range at 25 C spans +5.9 %
to -12.3 % of f. Its crossover with the fast path, f kvr1 rate / (2 pi k1), is 174 kHz at these figures, and
its fastest slew at a saturated z is 3.9 mV/us (1.4 % of f a us).

The header values come from a scratch fit on the raw files of the start-up runs. tstart is the run's first
clk0 edge after the enable and eoff the mean error over the last 40 ns of the wait. e0 and tbypass are a
least-squares fit to the error of each clk0 period from 55 ns after the enable to the end of the wait, on a
scale that is logarithmic above 0.1 %, so that the tail counts. From 100 ns on the fit lies within 0.03 % of
the tt run and 0.16 % of the ss run, whose tail is slower than one exponential. At ss the first cycles run
slower than the fit (-59 % against -39 %), which matters for no count.

The oscillator's fb output stands in for the divider, so the run never resolves the 4 GHz clocks. fb
divides by the ratio on sel0 and sel1, integrating f / N, so a new ratio takes effect at once, and the bench
checks that div_sel holds the code of the case's ratio. The reference, reset and
bus come from a d_source file, with edges at exact times.

ngspice reads events at its time points only. With a maximum step of 99.79 ps, a feedback edge far from a
reference edge is read up to one step late. Every rising reference edge is a breakpoint, and a marker
60 ps ahead of it is another, so the steps are small from 60 ps before each reference edge to the end of
the pump pulse. With the regulator model in the loop a locked loop's feedback events still read at +10 or
-30 ps from the reference edge, so the phase figures of the ramps also read the divided phase (see Cases).
Each run costs about 0.6 to 0.7 s of CPU a simulated us, depending on what else the machine runs.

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

Every time in the table after the start-up is offset in the run by the bias wait (6.144 us at BIAS_WAIT =
1536), so that the cases follow BIAS_WAIT. The ramp's reference step, for example, comes at 15.144 us, and
the cold starts run to 17.644 us. The times of cold_slow_reference are not offset, because they follow its
reference.

| Case | Setup | Checks |
|---|---|---|
| cold_n12, cold_n14, cold_n16 | 250 MHz, N written at 60 ns (16 is the reset value) | calibrated band among those the search can keep from exact counts, locked within 4.5 us of cp_en and held, no band step, edges within 50 ps at the end (the loop bench's lock test over the last us) |
| header | as cold_n16 with the ss start-up | as cold_n16. The modelled error left after the wait is +0.036 %, while after a quarter of the wait it is -10.5 % and would choose another band |
| nearer_band | N = 16, target 0.3 % above band 12's centre (238.17 MHz) | the binary part ends on band 11, and band 12 must be kept |
| stopped | the ring stays stopped on the first enable | one retry (CODE register), one osc_en low run of 8 cycles, then as cold_n16 |
| cold_slow_reference | N = 16, the reference empty for 14.4 us after en and charging with 0.32 us after that, restart written at 18.02 us (0.9 us after vr is within 0.1 mV of settled), run to 29.52 us | no feedback edge until cal_fail, cal_fail set before the reference starts to charge, locked and cal_done clear and cal_fail set up to the restart, CODE read 0.2 us before the restart gives 3 retries, four enables with three osc_en low runs of 8 cycles, pump off and filter preset until the restart, then as cold_n16 |
| unreachable | N = 16, 400 MHz (6.4 GHz, beyond band 0's reach) | cal_fail set, cal_done clear, pump never on, never locked |
| beyond_reach | N = 16, 0.6 % beyond band 0's top (363.99 MHz) | never locked; cal_fail or cal_done at the end |
| relock | cold_n16 with the recalibrate bit set, then the reference steps by +12 % at 11 us | locked before the step, lost_lock set after it, then recalibrated to the expected band and locked with lost_lock kept |
| ramp | calibrated at -40 C with the slow path tracking, a +6 % reference step at 9 us held 1 us and released, lost_lock cleared at 15 us, then to 125 C from 16 to 52 us, 1 us held, back to -40 C at 89 us | locked with track_en high before the step, an edge flag and track_en low within 8 cycles of it, lost_lock set by the slip, locked again before the ramp and from then to the end, track_en high at the end, no band change after calibration (ramp_band_steps) and STEPS 0, ends locked with no lost_lock, track_fail or cal_fail |
| ramp_held | as the old ramp: calibrated at -40 C, to 125 C from 12 to 48 us, 1 us held, back to -40 C at 85 us, with the hold bit written at 60 ns | track_en never high after the write, ends locked with no failure flag, every band step one code in the direction of the drift (faster codes while warming), steps seen equal STEPS, every relock within 2 us |
| range_end | cold_n16, then the reference ramps by +10 % from 10 to 70 us in 200 steps, held to 77 us | exactly one band change, to the next faster band, with track_high and near_high both held over the 64 cycles before it, STEPS 1, track_en low within 8 cycles of the step and high again after it, relock within 2 us, ends locked with no failure flag |
| rate_change | cold_n16, then DIVIDE written to N = 14 at 9.5 us | locked with track_en high before the write, cal_done falls after it and rises again, locked and track_en low and preset high in between, the new band among those the search can keep at 3.5 GHz and kept to the end, div_sel 01 from the write, ends locked with no failure flag |

Every case also checks the common sequence: outputs known after reset, presetb the complement of preset,
the pump never on while the filter is preset, osc_en BIAS_WAIT cycles after en, osc_start high for exactly
START_WAIT cycles from each enable, the band still while osc_start is high, no band code held for fewer
than eight cycles, div_sel following each DIVIDE write, track_en high only while cp_en is high and STATUS
reads locked, and STATUS[7] following track_en.

The reference step of the ramp is beyond the window's reach (4.50 %), so the loop slips. The slip is timed
from the first edge flag, because the control needs about 25 cycles to reach a threshold after the step.
The range_end ramp climbs past the slow path's top (+5.9 %) and the edge threshold (3.6 % more) but stays
within band 9's window, so one step is enough.

A wait of half the count cannot be told from the whole in the header case. With the measured start-up the
error after half the wait is -0.51 % at ss, about one count from the whole wait's, so the case checks a
quarter of the wait.

A relock is the time from a band step to the reference edge from which every feedback edge stays within
50 ps of its reference edge, for at least 0.5 us. The lock detector reads locked again four windows after
the step (2.05 us at least), since a step restarts it.

The phase error figures come in two kinds. The `_error_ps` figures are the largest nearest-edge offset of
fb_d against the reference over a span. ngspice reads the feedback events at its time points only, and a
locked loop's offsets then read +10 or -30 ps, so these figures sit at 30 ps whenever the true error is
smaller. The `_swing_ps` figures read the oscillator's divided phase (its internal node, saved at every time
point in phase.raw, which the bench deletes after reading) at each reference edge, and give the largest move
of the fb edge from its median over the microsecond before the span. `_floor_ps` is the same measure over
that quiet microsecond itself, the floor of the method (pump ripple and interpolation).

Two Icarus tests run with the cases. tb/reset_test.sv asserts reset before the first clock edge with every
flop unknown, with every input unknown, low, high, or low with fb running, releases it between two edges
and checks every output bit for 8 cycles of reset and 4600 cycles after, which cover the bias wait, the
start-up wait and the whole search. It prints reset_unknowns, the count of unknown output bits.
tb/retry_test.sv holds fb still and checks four enables, three off runs of eight cycles, then cal_fail and
a retry count of 3, after 4600 cycles (cal_fail comes about 2830 cycles after en).

The bench prints failures (failed checks of every case and test), cases (cases that ran), reset_unknowns,
ramp_band_steps, ramp_phase_error_ps, drift_steps, relock_max_us, ramp_locked and cpu_s, then the figures of
each case. ramp_locked and ramp_band_steps come from the ramp with the slow path tracking, drift_steps from
the held ramp, and relock_max_us is the longest relock after any band step of the held ramp and range_end.
The bench exits non-zero when a case cannot run, a log lacks its end or the library cannot be built. Two
ngspice runs go at once, the longest cases first.

## Results

All from the behavioural model, fitted to the schematic with doubled oscillator wire loads:
`signoff sim signoff/mustel.toml logic --corner tt` on commit 26442e6, with
BIAS_WAIT at 1536 cycles and the library built in the run.

| Figure | Value |
|---|---|
| failures | 0 |
| cases | 14 |
| reset_unknowns | 0 |
| ramp_locked | 1 |
| ramp_band_steps | 0 |
| ramp_phase_error_ps, ramp_phase_swing_ps, ramp_phase_floor_ps | 30 (the bench's resolution), 6.26, 5.99 |
| ramp_flag_cycles, ramp_slip_cycles | 22 cycles from the +6 % step to the edge flag, 6 more to track_en low |
| ramp_step_relock_us, ramp_step_lock_us | 0.269 us from the release to settled edges, 2.219 us to locked and track_en high |
| drift_steps (ramp_held) | 0 |
| ramp_held_phase_error_ps, ramp_held_phase_swing_ps, ramp_held_phase_floor_ps | 30, 6.43, 5.92 |
| range_end_band_steps, range_end_step_pct | 1, from band 10 to 9, +2.91 % of f |
| range_end_relock_us (relock_max_us) | 0.183 |
| range_end_step_error_ps, range_end_step_swing_ps | 349.7, 340.8 |
| rate_change_band, rate_change_clear_cycles, rate_change_lock_us | 15, 4 cycles to cal_done low, 7.531 us from the write to locked |
| bands, N = 12, 14, 16 | 21, 15, 10 |
| hand-over after en, cold starts (`_handover_us`) | 11.58 us (12.30 us for nearer_band, whose reference is slower, and 12.88 us for stopped, with its retry) |
| lock after cp_en, cold starts | 2.048 us (2.175 us for nearer_band) |
| cold_slow_reference | cal_fail 11.33 us after en with 3 retries, band 10 and lock 2.048 us after cp_en once restarted |
| lock after the 12 % reference step, by recalibration (relock_recal_us) | 6.82 us |
| header_residual_pct, header_short_pct | +0.036, -10.47 |
| beyond_reach | cal_fail, never locked |
| cpu_s | 416 (ramp 85.8, ramp_held 82.6, range_end 74.0, relock 24.1, cold_slow_reference 21.6, rate_change 19.6, the other cold starts, header, nearer_band and stopped 11.4 to 15.6 each, beyond_reach 11.8, unreachable 10.1), beside another bench. An earlier run of the same inputs took 371 s and gave the same figures |

In cold_slow_reference en rises at 0.039 us, osc_en at 6.183, 7.487, 8.791 and 10.095 us, and cal_fail is read
at 11.367 us with vr still at 0 V. The reference starts to charge at 14.44 us and the ring gives its first
feedback edge at 14.78 us, in the failed state with the pump off. vr is 0.49559 V at the restart (18.02 us),
osc_en rises again 8 cycles later, the pump starts at 23.50 us and the loop reads locked at 25.55 us.

The slow path holds the loop near the window's centre over the whole ramp: the control stays within -0.038 and
+0.024 V and z_p - z_n within +-24 mV, while the slow node moves between -1.9 and +2.3 mV, a sixth of its
range. With the slow path held the regulator's coefficient alone leaves 1.65 % of drift from -40 to 125 C
(ramp_drift_pct, against 12.5 % for the ring at a fixed vr). The control then moves within -0.061 and
+0.056 V and z_p - z_n within +-0.05 V, far from the 0.2 V thresholds, so the held ramp steps no band at tt
either. The phase swing during either ramp is within 0.6 ps of the floor of the measure, so the ramp adds no
error that the bench can see. The held ramp therefore gives no band-step figure, and the band step's size and
transient come from range_end.

In range_end the climb starts at 16.44 us. track_high sets at 48.05 us, the slow node stops 1.3 mV above its
nominal top (the model's soft end against the keeper), and near_high follows at 72.36 us. The band steps at
72.67 us, after 64 cycles of both, track_en falls in the same cycle and rises again 1.87 us later with the
relock, and the slow node then stays at its top, with z_p - z_n at +0.071 V at the end. The step moves the
fb edge by 350 ps at most, and the edges settle within 50 ps in 0.183 us.

doc/plots/logic_ramp.png shows the temperature, the band, the slow node with track_en and the range's ends,
and z_p - z_n of the ramp with the slow path tracking. It was drawn from the run of commit 2d2610b
(`python3 -m mustel.benches.logic --plot /work/scratch/i14/logic_run/spec/logic/tt/ramp`), before the bias
wait moved the ramp by 6.08 us.

The flow on the same commit (`signoff sim signoff/mustel.toml flow --corner tt`)
routes with no violation, 0.837 ns of setup slack (slow corner) and 0.018 ns of hold slack (fast corner), in
1974 cells and 507.05 um2 of core. It took 4.5 minutes of wall time and 401 CPU seconds, beside a run of
this bench.

### Cold start on the reference before its repair

Before the repair reg charged its reference filters from the core current alone, and the start bench from
power-up read no edge at any of the four start-up waits of a 16-cycle bias wait at tt, ss and ff
(doc/notes/reg.md). The same law with tdead = 14.4 us and tref = 40 us puts vr at 13 % of its settled level
20 us and at 32 % 30 us after the bias enable, as a transient of bias and reg alone with osc_en high read at
tt (schematic). We ran the bench on that charge with the
sequencer as it was (BIAS_WAIT = 16, 10-bit timer), in a copy of the tree with rtl/sequencer.sv as of commit
aee9e97: `python3 -m mustel.benches.logic --charge 14.4 40`, with a `--case` for each of the 13 cases that the
bench had then.

Every case starts cold and every one ended the same way: vr at 0 V through all four attempts, no feedback
edge, three retries (CODE) and cal_fail = 1 with locked = 0 at the end.

| Cases | Reference (MHz) | osc_en rises (us) | cal_fail after en (us) | Outcome |
|---|---|---|---|---|
| cold_n12, cold_n14, cold_n16, header, stopped, relock, ramp | 250 | 0.103, 1.407, 2.711, 4.015 | 5.248 | fail |
| nearer_band | 238.2 | 0.109, 1.494, 2.879, 4.263 | 5.573 | fail |
| rate_change | 250 | as cold_n16, and twice more after the DIVIDE write at 9.56 us | 5.248 | fail |
| ramp_held, range_end | 250 | as cold_n16 | 5.248 | not analysed: the ring came up in the failed state at 45 to 47 us with the loop open, and the bench stopped on missing edges |
| beyond_reach | 364.0 | 0.077, 0.982, 1.887, 2.792 | 3.641 | pass, since cal_fail is its expected outcome |
| unreachable | 400 | 0.072, 0.887, 1.702, 2.517 | 3.280 | pass, as beyond_reach |

The bench printed failures = 59 and cases = 11. beyond_reach and unreachable pass with or without the
fault, so they cannot tell it.

At commit 2d2610b the planted fault tests/faults/band_search_neighbour.patch (the final choice keeps c - 1
for c + 1) applied and gave 30 failed checks in 11 of the 13 cases on a patched copy of the tree (the bench
run with `SIGNOFF_DIR=/work/scratch/i14/fault_run`). Every cold start that needs c + 1 calibrated two bands off
(cold_n12 to band 19 for 21, cold_n14 to 13 for 15, cold_n16 to 8 for 10, nearer_band to 10 for 12), 6.0 %
from target at band 10, beyond the window's reach, so the loop never locks. The held ramp steps against the
drift, and range_end, rate_change, relock and the tracking ramp never reach the lock that their checks start
from.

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

- The ramp's first check timed track_en's fall from the reference step and read 31 cycles. The control needs
  about 25 cycles to reach a threshold after a +6 % step, and the slip detector acts 6 cycles after the flag,
  so the check now times the fall from the first edge flag and prints both.
- range_end first found the end flag and the edge flag not held before the step, because it took 64 cycles
  of the nominal period and the reference ran 9 % fast by then. It now takes the last 64 samples.
- The divided phase is zero until the ring starts, and the first phase reading failed on edges before that.
  Those edges now read nan, and a span that holds one fails.
- With the slow path's rate from the model bench at Cs of 80 pF (1.465e4 /s at tt, model bench run of commit
  b6f8f40) in place of the scratch figure for 20 pF, range_end's climb of 10 % in 20 us outran the slow path,
  whose tanh limits its slew to about 0.28 % of f a microsecond, and the loop slipped ("a feedback edge is
  nearest to two reference edges"). The climb now takes 60 us. Run alone on the behavioural model
  (python3 -m mustel.benches.logic --case range_end, commit 212088d) it stepped the band once, by 2.91 %, with a
  relock of 0.183 us. The Results above come from a whole run at this rate.
- The bench did not show that a cold start on the transistor regulator fails. On a real power-up reg's
  reference filters (100 pF) start empty and, before reg's repair, took tens of microseconds to charge, so
  vr stayed near 0 V through the 16-cycle bias wait and all four start-up attempts, and the logic ended in
  cal_fail. The bench's regulator model had no charge time, so vr rose with osc_en, and its ring ran at any
  vr. The model's reference now charges from the rise of en (tdead, tref), the ring gives no edge below
  vr = 0.25 V, and the bench fails a run that does not start with an empty reference. On the charge before
  the repair and the 16-cycle wait every cold start ends in cal_fail (see Results). With reg repaired and
  BIAS_WAIT at 1536 cycles every case passes, and cold_slow_reference keeps a reference that charges too
  late in the bench.

## Not done

- The supply law is fitted at 25 C and used at every temperature, which puts the ends of the slow path's
  range up to 3.3 % of f off the measured ones at -40 and 125 C (see Behavioural loop). The slow path's rate
  is a scratch figure until the model bench prints its own.
- At these figures the slow path's crossover with the fast path is 174 kHz, above the plan's fc/100. The
  cases show no trouble from it, but the loop's margin with the third integrator belongs to the model bench.
- With the slow path held the ramp steps no band at tt, so drift_relock reads the band step of range_end.
  A corner with more drift after the regulator's coefficient, or a smaller window, would step.
- A DIVIDE write during a calibration is not handled. The search counts on under the new ratio.
- The ring model is fitted at tt alone. The header case takes the ss start-up, but on the tt ring.
- The reference comes from a d_source without a kit buffer, for the CPU time (see Reference driver), and
  the logic's outputs reach the models through dac_bridge ramps.
- The start-up offset (eoff) is modelled as decaying with the filter after the wait. The ring bench saw it
  hold for 14 ns with the filter in and did not find its cause.
- The comparators are behavioural. Verilator is two-state with no delays, so unknowns are covered by the
  Icarus tests alone.
- The bench runs at tt only. It has no case for the band override, the register bounds, the enable bit
  cleared while running or a slip with the end flag of the other direction set.
