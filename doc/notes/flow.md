# Logic flow

The control logic (rtl/, top control_logic) goes through the stock ASAP7 flow of OpenROAD-flow-scripts in
$FLOW_HOME, from synthesis to the routed and extracted layout, with no change to the flow's scripts. Our
part is the design configuration (flow/config.mk), the constraints (flow/constraint.sdc), the pin
placement (flow/pins.tcl), a short Tcl hook that writes the final figures (flow/final_figures.tcl) and the
script that runs it all and reads the reports (flow/run.py).

```
python3 flow/run.py [--plot doc/plots/logic_layout.png]
```

The script runs the flow's make with WORK_HOME in its run folder ($SIGNOFF_DIR when set, otherwise
build/work/flow/run/), which it empties first because the flow's make skips every stage whose result
exists. NUM_CORES is 2, since sign-off runs other benches beside it. It prints:

| Figure | Meaning | Read from |
|---|---|---|
| route_violations | detailed-route DRC count plus antenna nets | the router's last count in 5_2_route.log, which must equal the entries of 5_route_drc.rpt, plus check_antennas on the final layout |
| setup_slack_ns, hold_slack_ns | worst over the slow and fast corners | OpenSTA's worst slack at each corner on the final layout with its extracted parasitics, written by the hook to mustel_figures.rpt |
| setup_slack_slow_ns and the like | the same at each corner | as above |
| cells | final cells without tap and fill cells | 6_report.json |
| core_area_um2 | core area | 6_report.json |
| cpu_s | user and system time of the flow | the script's children |

A stage that fails, a missing report, a count that the report and the log give differently, a report cut
short (the hook ends its report with a line `end`), a corner missing, or a slack of 1e30 (no constrained
path) stops the script with exit 1 and a message on stderr. `--plot` draws the routed layout with
OpenROAD's save_image, headless, at 600 pixels, and stores it with a palette of 64 colours (about 100 kB).
`--reuse` reads the figures and draws the plot from the last run without running the flow, and then prints
no cpu_s. The report parsers are tested in tests/test_flow.py on typed-in excerpts in tests/cases/flow/.
The tests never run the flow.

## Settings

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, and Yosys has read_slang built in |
| CORNER | WC | the platform defaults to the fast corner, so synthesis would map at ff |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, the platform's WC and BC NLDM lists | every repair and the final timing see both corners |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | routes cleanly, and 30 % or a density of 0.45 saved no time |
| IO_CONSTRAINTS | flow/pins.tcl | analog ports and fb on the right edge, bus on the left, ref_clk and rst_n at the bottom |
| GPL_TIMING_DRIVEN | 0 | see the problems below |
| HOLD_SLACK_MARGIN | 20 ps | routing takes back a few ps of what the repair leaves (18 ps at the end) |
| POST_FINAL_REPORT_TCL | flow/final_figures.tcl | per-corner worst slack and the antenna count of the final layout |

The cells are the platform's RVT library at its SS (0.63 V, 100 C) and FF (0.77 V, 25 C) corners, which is
the stock flow's choice. The flow times the two corners in one session with the SDC's 5 % derates.

## Constraints

The SDC is in ps and fF, as the kit's Liberty is. ref_clk is the 250 MHz reference. fb gets a clock of
its own at the same rate, with no relation declared to ref_clk. Both have 50 ps of setup and 20 ps of hold
uncertainty, and every cell and net delay is derated by 5 %, early (0.95) and late (1.05). Clocks are
propagated from the clock tree on, as the stock flow does, and no net is set ideal.

| Ports | Driver | Load (fF) | Budget against ref_clk at the port (ps) |
|---|---|---|---|
| ref_clk, fb | BUFx4 | | clocks |
| near_high, near_low | BUFx2 | | input, max 1000, min 0 (comparators latched on the reference) |
| bus_write, bus_addr, bus_wdata | BUFx2 | | input, max 1500, min 0 |
| bus_rdata | | 4 | output, max 1500, min 0 |
| en, osc_en, osc_start, preset, presetb, cp_en, div_sel | | 3 | output, max 1000, min 0 (settled a quarter period after the edge) |
| band[0] to band[4] | | 13, 24, 46, 90, 178 | output, as the other controls |
| rst_n | BUFx2 | | asynchronous, see below |

The loads take about 0.125 fF a gate fin, from the kit INVx1 (six fins, 0.75 fF at tt, as measured in
the feedback divider note), and 1 fF of wire. Each band bit drives the NMOS switches of its weight in the
eight bank nodes of the ring, 8 x 11 x 2^k fins, so band[4] alone carries 178 fF. The budgets count from
the reference at the block's port, which is where the edge comparators and the bus host take it too.
The clock tree's latency (about 110 to 137 ps at slow) therefore counts against the inputs' hold. The
clock-tree stage adds 195 hold buffers for 72 endpoints, and global routing 2 more.

Two exceptions keep a bound in place of a clock relation:

- The Gray count into its first sampling flop (freq_counter) is the only path from fb to ref_clk. Its
  bits must land well inside one feedback period so that a sample reads one count or the next. The
  fastest fb comes in the band search, at the top band at ff with N = 12 (6.76 GHz / 12, 1.78 ns). We set
  `set_max_delay 1000 -ignore_clock_latency` on it and drop its hold check.
- rst_n reaches only the clear pins of the two reset synchronisers, whose release is synchronised by two
  flops. It has a 1000 ps bound of the same kind and no removal check.

The fb domain holds only the 10-bit counter and its reset synchroniser. At 4 ns it keeps 3.31 ns of setup
slack at slow, so it also meets the fastest fb of the search.

## Results

The clean run is `python3 flow/run.py --plot doc/plots/logic_layout.png` on the files of this note,
with no other flow run beside it (run folder build/work/flow/run, which also drew the plot). The fault run is
`python3 flow/run.py` in a copy with tests/faults/flow_gray_bound_ns.patch applied (`rsync -a --exclude
build /work/main/ build/work/flow/faultcopy/`, then `patch -p1`). It ran beside an earlier clean run of
the same inputs, whose figures equal those of the clean column, and which took 9.6 minutes and 891 CPU
seconds.

| Figure | Clean run | Fault run | Limit |
|---|---|---|---|
| route_violations | 0 | 0 | max 0 |
| setup_slack_ns (worst) | 0.838 | -0.143 | min 0 |
| setup slack at slow, fast (ns) | 0.838, 0.928 | -0.143, -0.063 | |
| hold_slack_ns (worst) | 0.018 | 0.018 | min 0 |
| hold slack at slow, fast (ns) | 0.064, 0.018 | 0.064, 0.018 | |
| cells | 1866 | 1867 | |
| core_area_um2 | 479.5 | 479.5 | |
| wall time (min) | 7.9 | 9.5 (beside a clean run) | |
| cpu_s | 720 | 892 (beside a clean run) | |

The worst setup path of the clean run is the bounded Gray crossing (838 ps left of its 1000 ps). The
worst reference-domain path, from a bus input, keeps 1.88 ns and the fb domain 3.31 ns. The worst hold
paths are register to register at fast, with the hold margin nearly used up by routing (18 ps). Over
the runs made for this note (these settings, the variants under Cost and the earlier band loads), that
figure lay between 15 and 19 ps. Two runs of the same inputs gave the same figures.

The fault types the Gray crossing's bound in ns (`set_max_delay 1.0`). The flow still completes with no
routing violation. The repairs at floorplan, clock tree and global routing each give up on the ten
crossing endpoints (RSZ-0062) without running away, and setup_slack_ns reads -0.143 ns against the limit
of 0. Beside the same clean run it took as long as that run (9.5 against 9.6 minutes).

## Cost

The clean run alone took 7.9 minutes of wall time and 720 CPU seconds, and detailed routing took 436
of them (pin access, then four passes from 366 violations down to 0), global routing with its repairs 91.
Two flow runs at once took 9.5 to 9.6 minutes and about 890 CPU seconds each. The CPU time is above the
aim of about 10 minutes. Cell padding in detailed placement, a utilization of 30 % and a placement
density of 0.45 each left it within the spread of repeated runs (720 to 890 s), so the stock settings
stay.

## Not run

- The flow's `make lvs` fails as installed, so it is not run.
- The flow's KLayout DRC (`make drc`) is not run. route_violations is the router's own DRC and the
  antenna check.
- Sign-off does not time this layout. Its rows are the script's figures.

## Problems met

- Timing-driven global placement stopped with `[CRITICAL RSZ-2008] buffering pin output249/Y: wire step
  options empty`. output249 was the port buffer of band[4], the largest load (143 fF at the time). Cause:
  the rebuffering inside timing-driven placement fails on that net, while repair_design on the same
  placement buffers it cleanly. Fix: GPL_TIMING_DRIVEN = 0. The later repairs size and buffer the port,
  and the design has ample setup slack.
- The flow's make reuses any result it finds in WORK_HOME, so a second run in the same folder would read
  old reports. Fix: the script empties logs, objects, reports and results before it starts.
- The router writes an empty DRC report when it ends clean, which a cut-short file would look like too.
  Fix: the count is the router's last `Number of violations` in its log, and the report must list exactly
  that many entries.
- report_worst_slack has no corner option in this OpenROAD, and the flow's final report gives only the
  worst over both corners. Fix: the hook calls `sta::worst_slack -max|-min -corner` for each corner and
  writes the time unit beside the values (1 ps for ASAP7), so the script converts to ns itself.
- OpenSTA warns (STA-1111) that the fast library's XOR, XNOR and half-adder cells have arcs that the slow
  one lacks. The fast library adds an unconditional non-unate arc beside the conditional arcs that both
  corners share, and only that extra arc is dropped. The fast corner is timed on the shared arcs.
- The flow's own routing image is 1100 pixels and 900 kB. Fix: the script draws its own at 600 pixels
  and stores it with a palette.
- The closing recipe of a POST_CTS_TCL hook (re-source the SDC with the tree built, then repair) serves
  port budgets that count from the mean clock arrival. Our budgets count from the port, and the stock
  clock-tree stage already propagates the clocks before its repair, so the stock repair is kept. With
  the earlier band loads, runs with and without the hook gave the same figures.
