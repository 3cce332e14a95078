# Cost of the test command

`make test` runs the Python tests and then `signoff run signoff/mustel.toml`, which runs every bench at each
corner where a row needs it, then the three planted faults, each rerunning its row's bench at that row's
corners. In the runs here signoff ran the benches in parallel, started them in the order of the rows that
need them (the locked rows first, then the project's own rows), and ran the faults after every bench.

## Measured

Each figure below is the CPU seconds that the bench printed (`cpu_s`, the bench's Python and every ngspice
run), from one run of `.ci/run` on a fresh clone of commit 8c2a6b7 with an empty HOME on this 8-core
machine (2026-12-21). An earlier run's last fault runs shared the machine for its first few minutes, and
the benches load each other, so each costs 1.2 to 1.5 times what it costs alone (doc/notes/ring.md and
doc/notes/loop.md compare the two).

| Bench | tt | ss | ff |
|---|---|---|---|
| osc | 730 | 709 | 839 |
| ring | 371 | 424 | 376 |
| start | 765 | 612 | 1120 |
| quad | | 471 | |
| pfdcp | 237 | 198 | 255 |
| divider | 352 | 359 | 379 |
| model | 296 | 300 | 352 |
| edge | 59 | 56 | 60 |
| loop | 1545 | 1498 | 2036 |
| logic | 291 | | |
| fault band_search_neighbour (logic) | 290 | | |
| fault div7_select_polarity (divider) | 348 | 351 | 333 |
| fault pump_reference_fins (model) | 303 | 273 | 306 |

| | |
|---|---|
| wall time of .ci/run | 3261 s (54.4 minutes), exit 0, SIGNOFF OPEN |
| spec check (benches) | 2562 s |
| faults check | 685 s |
| CPU of the benches and faults, sum of the above | 282 min |

## Against the aim

CI aims at 30 minutes of wall time on 8 cores and about 150 CPU minutes, so that a machine with 2 cores
finishes within 120 minutes. The present test command misses both, by about a factor of two. The loop bench
alone costs 25 to 34 CPU minutes a corner, of which the two ten-cycle transistor runs take two thirds, and
the ring, start, osc and divider benches each start the transistor ring again at every corner. What was cut
so far and what did not work is in doc/notes/loop.md (Run cost) and doc/notes/ring.md (Bench cost). The
largest items still open:

- The two ten-cycle runs at a 3 ps step (2 ps at ff), which the kit's models need near each reference edge.
  Longer steps with a step bound around each reference edge ran through, but moved the feedback edges by
  5.8 ps (ff, 3 ps) to 13.8 ps (tt, 5 ps) over ten cycles against the present runs (doc/notes/loop.md).
- The start-up run covers the whole 56-cycle wait at 50 steps a ring cycle. A shorter wait, if the header
  settles within it at every corner, shortens it in proportion.
- The faults rerun the divider bench and the model bench at three corners each, about 32 CPU minutes.

## Problems met

- In the first fresh-clone run (commit ff4305e) the osc bench at ff had not finished after its 20 minutes of
  wall time, with the other benches loading the machine, so signoff failed its rows there (3686 s in all,
  exit 2). Fix: the osc bench is allowed 30 minutes, as the ring and start benches are. The same run showed
  the ring bench at ff near its own 30 minutes, which moved the start-up and restart runs into the start bench.
