# Feedback divider

The feedback divider takes phase 1 of the ring (the phase buffer output tap1 in circuits/top/osc_core.sp), halves it in a TSPC stage (div2) and divides the result by 6, 7 or 8 in a static CMOS counter (div678). The total ratio N is 12, 14 or 16. Every figure below comes from the schematic (circuits/div2.sp, circuits/div678.sp) in ngspice with the ASAP7 BSIM-CMG models.

## div2

div2 is the nine-transistor TSPC flop with its last stage fed back to its data input, followed by two inverters.

| Port | Direction | Use |
|---|---|---|
| in | input | ring phase, through the phase buffer |
| out | output | div678 clock input and 1 fF wire |
| outb | output | complement of out, one inverter later, 1 fF wire |
| vdd, vss | supply | |

Stage 1 is open while `in` is low, stage 2 precharges while `in` is low and evaluates while it is high, and stage 3 follows stage 2 while `in` is high. The only state is on the three dynamic nodes, and a toggle loop has no illegal state, so div2 starts from any power-up state. We started it from all eight combinations of the three stage outputs, with the stack nodes set as well (`uic` with `.ic`, 40 input cycles, scratch build/work/divider/div2_toggle.py) at ss 1.8 GHz and ff 7 GHz. Every start divided by 2 from the second output period on.

Four clocked gates of 2 fins load the input. The charge drawn from a kit INVx2 on a rising input edge, over vdd, gives the input capacitance (scratch transient at 2 GHz, build/work/divider/gate_cap.py):

| Input capacitance (fF) | tt | ss | ff |
|---|---|---|---|
| div2 | 0.46 | 0.40 | 0.50 |
| div678 | 0.29 | 0.31 | 0.31 |
| kit INVx1, for comparison | 0.75 | 0.69 | 0.77 |

The replicas on phases 3, 5 and 7 are whole div2 cells, so every phase buffer sees the same 0.4 to 0.5 fF.

### Range

The band search visits every band, so div2 must toggle from about 1.8 GHz (lowest band at ss) to 7 GHz (highest band at ff). The divider bench has a range mode that runs div2 at one input frequency from the kit-cell stand-in (see below), with 1 ps steps and the loads of the ratio run, and counts input edges in each of the last 8 output periods:

    SIGNOFF_CORNER=ss python3 -m mustel.benches.divider 1.8
    SIGNOFF_CORNER=ff python3 -m mustel.benches.divider 7

| Corner | Input (GHz) | div2_errors | div2_periods | div2_power_uw |
|---|---|---|---|---|
| ss | 1.8 | 0 | 8 | 2.0 |
| ff | 7.0 | 0 | 8 | 8.8 |
| tt | 4.0 | 0 | 8 | 4.7 |
| ss | 1.0 | 0 | 8 | 1.1 |
| ss | 7.5 | 0 | 8 | 8.4 |
| ff | 12.0 | 0 | 8 | 15.1 |

div2 has wide margin at both ends. At 1.0 GHz and ss the dynamic nodes hold for 0.5 ns at 125 C, and the count is still right. div2 draws 4.7 uW at 4 GHz and tt (out loaded by one div678, outb by two) against a budget of 0.5 mW.

## div678

div678 is a synchronous 3-bit up-counter of three static master-slave flops (transmission gates with clocked keepers), clocked by `in` through two inverters.

| Port | Direction | Use |
|---|---|---|
| in | input | div2 out |
| sel0, sel1 | input | divide ratio, static |
| out | output | PFD fb input (flop clock, about 1 fF gate) and 1 fF wire |
| vdd, vss | supply | |

The count runs up to 7 and then reloads 8 - M, where M is the ratio. `out` follows the top bit, so its rising edge comes on the count from 3 to 4 at every ratio, one flop delay after the rising edge of `in`.

| sel1 | sel0 | M | N | Reload | Count sequence | out high |
|---|---|---|---|---|---|---|
| 0 | 0 | 6 | 12 | 2 | 2 to 7 | 4 of 6 |
| 0 | 1 | 7 | 14 | 1 | 1 to 7 | 4 of 7 |
| 1 | 0 | 8 | 16 | 0 | 0 to 7 | 4 of 8 |
| 1 | 1 | 8 | 16 | 0 | 0 to 7 | 4 of 8 |

The next state is d2 = q2 xor (q0 and q1), d1 = (q1 xor q0) or (7 and M = 6), d0 = not q0 or (7 and M = 7). Each is two gate levels deep. Every state reaches 7 within eight clocks, so the counter needs no reset. We loaded each of the eight states into master and slave (`uic` with `.ic`, scratch build/work/divider/startup.py, all three ratios at tt, N = 12 and 16 at ss and ff). When the counter started above 4, the first output period was short by 2 to 6 input edges, and every later period had exactly N input edges. The first output rising edge came within 8 input edges.

## Divider bench

mustel/benches/divider.py runs div2 and three copies of div678 (N = 12, 14 and 16) in one transient. The N = 16 copy is clocked from div2 `out` and the other two from `outb`, so `out` carries exactly its load in the loop (one div678 and 1 fF). The copies on `outb` count the same input edges, half a div2 period later. Each div678 output drives a kit INVx1 (0.75 fF, standing in for the PFD's flop clock) and 1 fF of wire. sel0 and sel1 come from kit BUFx2 cells fed through 1 kOhm.

A pulse source through two kit INVx2 cells (edges of 20 % of the period) drives div2 from `uic`, at the top band's highest frequency at each corner rounded up: 5.9 GHz (tt), 4.7 GHz (ss) and 7.0 GHz (ff), against the osc bench's fmax of 5.784, 4.613 and 6.804 GHz. The steps are 1/50 of the input period. After a start-up allowance of two N = 16 periods, the bench counts input rising edges between successive output rising edges over at least 8 output periods of each copy. A period missing from the 8 counts as wrong.

| Figure | Meaning |
|---|---|
| input_ghz | div2 input frequency over the counted window |
| errors | output periods whose count differs from N, summed over the three ratios |
| ratios | ratios run and measured |
| delay_ps | div678 `in` rising edge to `out` rising edge, N = 16 copy, mean |
| total_delay_ps | div2 `in` rising edge to div678 `out` rising edge, N = 16 copy, mean |
| div2_power_uw | div2 supply power |
| div678_power_uw | supply power of the busiest div678 copy |
| cpu_s | CPU time of the bench and its ngspice run |

| Corner | input_ghz | errors | ratios | delay_ps | total_delay_ps | div2_power_uw | div678_power_uw | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 5.900 | 0 | 3 | 33.21 | 49.79 | 6.9 | 8.6 | 146.5 |
| ss | 4.700 | 0 | 3 | 47.14 | 71.48 | 5.3 | 6.5 | 150.6 |
| ff | 7.000 | 0 | 3 | 24.38 | 36.17 | 8.8 | 11.6 | 150.4 |

The ss row is `signoff sim signoff/mustel.toml divider --corner ss`, the tt and ff rows the bench run directly in build/work/ci_div/ (SIGNOFF_CORNER=tt and ff), all on the schematic, with about ten other ngspice runs on the machine.

Until the loop was signed off at every corner, the bench ran the oscillator core in its top band at the top edge of the control window and counted edges at the div2 input (xosc.tap1). That gave the same counts and delays within 0.4 ps (the fresh-clone run of commit 8c2a6b7: total_delay_ps 49.58, 71.14 and 36.04 at 5.778, 4.603 and 6.779 GHz), at 350 to 377 CPU seconds a corner against about 150 here, almost all of it in the ring. The divider fault reruns this bench at every corner, so the stand-in saves about 20 CPU minutes of the test command. The stand-in ratio runs at higher inputs (ff at 10 GHz, ss at 6.5 GHz, scratch build/work/divider/margin.py) also gave errors = 0, so div678 has more than 40 % margin on its speed.

The counting function `edge_counts(input_edges, output_edges)` in mustel/measure.py is a pure function of numpy arrays. It returns the number of input edges in each output period, with an input edge at exactly an output edge counted in the period that this output edge ends.

## Problems met

- The first bench had sel0 and sel1 buffered straight from ideal DC sources. A kit BUFx2 whose input is an ideal 0 V (or 1 mV) source needed about 20 Newton iterations a time step, and one ratio had not finished 2 ns of simulated time after 5 minutes. Feeding the buffers through 1 kOhm (or from tie cells) brings the transient back to about 3 iterations a step.
- Range runs of div2 at 1.8 GHz stopped with "timestep too small" at an internal node of the driving kit INVx2, at ss with 11 ps steps and at ff with 5 ps steps, whatever the tolerances (reltol, trtol, itl4, gmin, rshunt, gear). The extracted kit cells hold resistors of 1e-5 ohm. In a scratch copy of the kit netlist with every resistor below 1 ohm raised to 1 ohm, the same ff run passed with 5 ps steps. The range runs now use 1 ps steps, and the ratio runs at 50 steps per cycle (2.9 to 4.3 ps) pass at all three corners.
- With the oscillator core, the operating point failed at tt (timestep too small at the initial point) until the latch nodes of each div678 copy were nodeset to count 0. KLU and rshunt = 1 GOhm are set as in the osc bench.
- With osc_en high from the start, as in the osc bench, the operating point of the whole deck at ss settled with ph0 and ph4 both at 0.06 V and vr at 0.60 V, and the ring did not start in 3 ns. The bench therefore raises osc_en after the operating point, which is also how the logic enables the ring.
- No sizing of div2 or div678 had to be changed. The first cut met every row and check above.
