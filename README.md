# Mustel

Mustel is a 3.0 to 4.0 GHz integer-N charge-pump PLL, delivered as hard IP for ASAP7 low-threshold
FinFETs at 0.7 V. It multiplies a 250 MHz reference by N = 12, 14 or 16 and gives four quadrature
clocks to a quarter-rate serializer at 12, 14 or 16 Gb/s. The loop is differential from the pump
through the filter to a four-stage pseudo-differential ring oscillator. The ring's 5-bit capacitor bank
carries a varactor slice in every branch, so the tuning capacitance stays a fixed fraction of each node's
capacitance and Kvco/f holds from band to band. Because N tracks the frequency, the loop bandwidth barely
moves with band or divide ratio.

```
            up, dn              vc_p, vc_n
ref_in --> PFD -------> pump --------+--------> ring --------> buf x 8 --> clk0, clk90,
            ^            ^           |           ^   |                      clk180, clk270
            |            | ibias   filter        |   | ph1
            |            |                   vbp |   v
            |           bias --------------------+  div2 (TSPC, /2)
            |                                         |
            +------------------ div678 (/6, /7, /8) <-+
           fb
```

The bias block (constant-gm, strong inversion) feeds the pump tails, the ring header (vbp, filtered in
the ring) and the filter's common mode (vcm). The filter's preset gates hold both lines at vcm during band
search. The design is pre-layout, on the kit's predictive models.

## Results

Every figure is from the schematic with 1x oscillator wire loads, unless a row says otherwise, and names
the run that made it. Limits are the specification's; "open" rows are on the open list
(signoff/pending) and are printed by every sign-off run.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency, bottom band (GHz) | 2.339 | 1.836 | 2.749 | <= 3.0 | osc bench (1) |
| Highest frequency, top band (GHz) | 5.791 | 4.527 | 6.893 | >= 4.0 | osc bench (1) |
| Least band overlap (%) | 49.65 | 55.6 | 43.8 | >= 25 | osc bench (1) |
| Kvco/f spread over bands | 1.040 | 1.041 | 1.053 | <= 1.10 (stretch) | osc bench (1) |
| Quadrature error, worst of 16 seeds (deg) | 1.67 | 1.84 | 1.66 | <= 3.0 at ss | quad bench (1) |
| PFD and pump static error, worst of 16 seeds (ps) | 8.11 | 7.03 | 9.90 | <= 50 | pfdcp bench (2) |
| Divider count errors, N = 12, 14, 16 | 0 | 0 | 0 | 0 | divider bench (2) |
| Closed loop at N = 16 locked | 1 | 1 (4) | 1 (5) | 1 | loop bench (3) |
| Settling time (ns) | 230.3 | 354.7 (4) | 214.2 (5) | stretch | loop bench (3) |
| Reference spur on clk0 (dBc) | -49.8 | -47.3 (4) | -48.8 (5) | <= -32 | loop bench (3) |
| Power at 4.0 GHz (mW) | 3.80 | 2.44 (4) | 5.76 (5) | <= 20 at tt | loop bench (3) |
| CPU time of the 500 ns transistor run (min) | 53 | 53 (4) | 71 (5) | | loop bench (3) |

1. `signoff sim signoff/mustel.toml osc --corner tt` (tt column of the osc rows) and `quad --corner
   ss`, and the same benches run directly at the other corners (doc/notes/ring.md).
2. `signoff sim signoff/mustel.toml pfdcp` and `divider`, at each corner (doc/notes/pump.md,
   doc/notes/divider.md).
3. `signoff sim signoff/mustel.toml loop --corner tt`: the whole PLL on transistors at N = 16, started
   from the preset band and control voltage with a 0.5 ns phase step, 500 ns at a 3 ps maximum step.
   The 9 CPU minutes of preset runs come on top (doc/notes/loop.md, doc/plots/lock_tt.png).
4. The same bench run directly at ss, outside sign-off, as `make loop-corners` runs it. Sign-off runs
   the transistor loop at tt only until the corner method is built.
5. As (4) at ff, but with a 2 ps maximum step, because at 3 ps the closed run stopped on a too-small
   step at 24.7 ns (doc/notes/loop.md).

The behavioural loop (Verilog-A oscillator and pump, XSPICE PFD and divider) locks at tt from the same
preset, and so does each swap of its PFD, divider, or pump and filter for transistors
(doc/notes/behavioural.md, model and schematic runs of `python3 -m mustel.benches.behavioural`).

Not built yet, and open: the loop model (bandwidth, phase margin, jitter), the behavioural loop's
comparison with the transistors, the control logic and its flow, the corner method for the closed loop,
and three of the four planted faults. doc/design_review.rst holds the project's review of the plan.

## Running

```
make          # kit cells, Verilog-A models, sizing tables, then the typical closed loop and its figures
make test     # the Python tests, then signoff run signoff/mustel.toml and the open list
```

`make test` is the test command, and `.ci/run` runs it on a fresh clone. `make bench BENCH=osc
CORNER=ss` runs one bench at one corner.

## Tools

The project needs ngspice 45 with OSDI (the kit's BSIM-CMG model), OpenVAF, Python 3.11 with the packages
in requirements.txt, GNU make, and the ASAP7 kit under `$PDK_ROOT/asap7`. Sign-off is the machine's
`signoff` command (`signoff help`), which the project uses as it is and does not wrap or test. The last
line of its output is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure is on the open list, signoff/pending.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one leaf block a file (bias, buf, cp, div2, div678, lf, pfd, ring); circuits/top/ for the levels above |
| behavioural/ | Verilog-A oscillator and pump-filter, XSPICE PFD and divider |
| mustel/ | Python: kit cell conversion, ngspice runs, measurements, mismatch, sizing tables, command benches |
| signoff/ | the sign-off configuration, the locked limits (a copy) and the open items (pending) |
| tests/ | pytest; tests/cases holds own inputs, tests/fixtures outside files, tests/faults planted bugs |
| doc/ | design review, sizing tables, design notes |
