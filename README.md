# Mustel

Mustel is a 3.0 to 4.0 GHz integer-N charge-pump PLL, delivered as hard IP for ASAP7 low-threshold
FinFETs at 0.7 V. It multiplies a 250 MHz reference by N = 12, 14 or 16 and gives four quadrature
clocks to a quarter-rate serializer at 12, 14 or 16 Gb/s. The loop is fully differential, from the pump
through the filter to a four-stage pseudo-differential ring oscillator. The ring's 5-bit capacitor bank
carries a varactor slice in every branch, so the tuning capacitance stays a fixed fraction of each node's
capacitance and Kvco/f holds from band to band. Because N tracks the frequency, the loop bandwidth barely
moves with band or divide ratio.

The design is pre-layout, on the kit's predictive models. Every figure in these documents names the run
that made it and whether it comes from the model, the schematic, or the schematic with doubled oscillator
wire loads.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one leaf block a file (bias, buf, cp, div2, div678, lf, pfd, ring); circuits/top/ for the levels above |
| mustel/ | Python: kit cell conversion, ngspice runs, measurements, mismatch, sizing tables, command benches |
| signoff/ | the sign-off configuration, the locked limits (a copy) and the open items (pending) |
| tests/ | pytest; tests/cases holds own inputs, tests/fixtures outside files, tests/faults planted bugs |
| doc/ | design review, sizing tables, design notes |

## Tools

The project needs ngspice 45 with OSDI (the kit's BSIM-CMG model), Python 3.11 with the packages in
requirements.txt, GNU make, and the ASAP7 kit under `$PDK_ROOT/asap7`. Sign-off is the machine's
`signoff` command (`signoff help`), which the project uses as it is and does not wrap or test. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
the open list, signoff/pending.

## Running

```
make            # converts the kit cells that benches use (build/kit/)
make test       # the measurement, runner and sizing tests
make check      # make test, then signoff run signoff/mustel.toml and the open list
make bench BENCH=osc CORNER=ss   # one bench at one corner while working
```

The test command for continuous integration is `make check`, run by `.ci/run` on a fresh clone.
