# Cost of the test command

`make test` runs the Python tests and then `signoff run signoff/mustel.toml`, which runs every bench at each
corner where a row needs it, then the planted faults (four since commit d4cf354), each rerunning its row's
bench at that row's corners. signoff runs eight benches at once and starts them in the order of the rows
that need them (the locked rows first, then the project's own rows). The faults start once every bench has
finished. In the run of d4cf354 their runs started together as far as the slots allowed.

## Measured

Each figure is the CPU seconds that the bench printed (`cpu_s`, the bench's Python and every ngspice run),
from `.ci/run` on a fresh clone with an empty HOME on this 8-core machine (2026-12-21): commit 8c2a6b7
before the cuts below, commit 37e30fd after them.

| Bench | tt | ss | ff | tt | ss | ff |
|---|---|---|---|---|---|---|
| | 8c2a6b7 | | | 37e30fd | | |
| osc | 730 | 709 | 839 | 726 | 709 | 831 |
| ring | 371 | 424 | 376 | 359 | 414 | 369 |
| start | 765 | 612 | 1120 | 768 | 622 | 1225 |
| quad | | 471 | | | 462 | |
| pfdcp | 237 | 198 | 255 | 235 | 199 | 253 |
| divider | 352 | 359 | 379 | 158 | 154 | 165 |
| model | 296 | 300 | 352 | 304 | 287 | 349 |
| edge | 59 | 56 | 60 | 60 | 59 | 64 |
| loop | 1545 | 1498 | 2036 | 1406 | 1359 | 1724 |
| logic | 291 | | | 289 | | |
| fault band_search_neighbour (logic) | 290 | | | 291 | | |
| fault div7_select_polarity (divider) | 348 | 351 | 333 | 159 | 155 | 163 |
| fault pump_reference_fins (model) | 303 | 273 | 306 | 325 | 307 | 348 |

| | 8c2a6b7 | 37e30fd |
|---|---|---|
| wall time of .ci/run | 3261 s (54.4 minutes) | 2487 s (41.5 minutes) |
| exit, verdict | 0, SIGNOFF OPEN | 0, SIGNOFF OPEN |
| spec check (benches) | 2562 s | 2103 s |
| faults check | 685 s | 369 s |
| CPU of the benches and faults | 282 min | 255 min |

## Attempts

CI aims at 30 minutes of wall time on 8 cores and about 150 CPU minutes, so that a machine with 2 cores
finishes within its 120 minutes. Three attempts were made.

1. The loop bench's settling run at a 50 ps step bounded to 3 ps at each feedback edge, a shorter whole-PLL
   phase run, and ten-cycle runs continued from that run's state (doc/notes/loop.md, Run cost). The start-up
   and restart runs became a bench of their own beside the ring bench. The test command went from 78 minutes
   at an earlier stop to 54.4 minutes (commit 8c2a6b7, 282 CPU minutes), and 53.8 minutes on commit 5367209.
2. The divider bench drives div2 from its kit-cell stand-in at the top band's frequency instead of from the
   ring, which gives the same counts and delays within 0.4 ps (doc/notes/divider.md). Runs that need nothing
   from each other now go at once: the two halves of each osc level, the ring bench's window, drift and noise
   runs, the start bench's start-up, settled and restart runs, the model bench's level runs beside its block
   runs, and four logic cases with the longest first. The start bench's rows come first among the own rows,
   so it starts before the ring and edge benches.
3. The loop's ten-cycle runs take 4 ps (3 ps at ff) with a 2 ps step guard around each reference edge,
   which moved only the ten-cycle figures (doc/notes/loop.md).

Attempts 2 and 3 went into one fresh-clone run (commit 37e30fd): 41.5 minutes and 255 CPU minutes. The
divider's stand-in saved 19.5 CPU minutes (bench and fault) and the guarded step 9.8 (loop bench), and the
other benches cost 2 minutes more under the heavier load of the runs at once. The faults took 6.2 minutes
instead of 11.4.

The switch to doubled oscillator wire loads (commit 6c2a42f) left the benches' content as it was. Its
fresh-clone run took 2260 s (37.7 minutes, exit 0, SIGNOFF OPEN, spec 1964 s, faults 280 s) and 236 CPU
minutes. Three ring-noise runs at nice 19 (`make -j3 ring-noise`) shared the machine during it, so its
benches met a slightly different load from the run of 37e30fd, and the difference between the two runs is
within the spread that the load gives. The next commit (4393149) added the ring-noise runner, notes and open
list and changed no bench. Its fresh-clone run, alone on the machine, took 2150 s (35.8 minutes, exit 0,
SIGNOFF OPEN, spec 1872 s, faults 264 s) and 223 CPU minutes, with every figure as in the run before.

## With the whole specification built

Commit d4cf354 adds the jitter budget to the model bench (doc/notes/jitter.md), the flow bench
(doc/notes/flow.md) and its planted fault. Its fresh-clone run with an empty HOME (2026-12-22): exit 0,
3128 s (52.1 minutes), SIGNOFF OPEN, spec 35 of 37 (2249 s), faults 4 of 4 (867 s), 299 CPU minutes.

| Bench | tt | ss | ff |
|---|---|---|---|
| osc | 608 | 595 | 704 |
| ring | 329 | 385 | 337 |
| start | 698 | 590 | 1069 |
| quad | | 505 | |
| pfdcp | 191 | 155 | 212 |
| divider | 121 | 140 | 150 |
| model | 763 | 759 | 844 |
| edge | 57 | 56 | 59 |
| loop | 1231 | 1253 | 1602 |
| logic | 277 | | |
| flow | 921 | | |
| fault band_search_neighbour (logic) | 248 | | |
| fault div7_select_polarity (divider) | 132 | 129 | 110 |
| fault pump_reference_fins (model) | 668 | 652 | 661 |
| fault flow_gray_bound_ns (flow) | 732 | | |

The next fresh-clone run, of commit 13dfb33 (notes and the datasheet's modes on top of d4cf354), took
3027 s (50.5 minutes), exit 0, SIGNOFF OPEN, spec 35 of 37 (2125 s), faults 4 of 4 (888 s), 287 CPU
minutes, with every figure as in the run of d4cf354.

Against the run of 37e30fd the model bench costs 7.5 to 8.3 CPU minutes more a corner, and its planted
fault about as much again, and the flow and its fault add 27.5 CPU minutes. The wall time grew by 16
minutes against the run of 4393149. The start bench at ff began 19.7 minutes into the sign-off, after the
runs of the locked rows' benches, which now include the flow, and took 17.7 minutes. In this run the
faults' runs started together as far as the slots allowed (the command files' times): the flow's fault
took 8.8 minutes, and the model bench's fault run at ff started 7.4 minutes in, when a slot came free, and
ended the faults at 14.4 minutes.

What could come off next, none of it tried yet: the flow's threads (two now, beside the other benches); a shorter ISF window in the jitter bench, which would need the kick
count or the read window cut below what the ring's noise note found sound; and the start bench's place in
the schedule, which the order of the rows sets.

## The jitter bench split

Commit e0c21b4 moves the jitter budget's noise runs out of the model bench into a bench of its own (jitter),
so the model bench keeps its block runs and the loop model, and the planted pump fault reruns the model bench
alone. It also builds the sizing tables in .ci/run before the test command. Two fresh-clone runs of .ci/run
with an empty HOME were made one after the other on this 8-core machine on 2026-12-22, with no other
simulation running: e0c21b4 from 17:10 and eb46bf4 from 17:50.

| Bench | tt | ss | ff | tt | ss | ff |
|---|---|---|---|---|---|---|
| | eb46bf4 | | | e0c21b4 | | |
| osc | 453 | 453 | 528 | 412 | 410 | 479 |
| ring | 233 | 291 | 216 | 221 | 262 | 224 |
| start | 531 | 400 | 765 | 454 | 365 | 702 |
| quad |  | 363 |  |  | 330 |  |
| pfdcp | 160 | 129 | 172 | 140 | 121 | 151 |
| divider | 97 | 100 | 103 | 92 | 88 | 94 |
| model | 570 | 564 | 653 | 179 | 179 | 205 |
| jitter |  |  |  | 448 | 426 | 472 |
| edge | 42 | 36 | 34 | 38 | 36 | 37 |
| loop | 978 | 999 | 1228 | 842 | 841 | 1074 |
| logic | 199 |  |  | 189 |  |  |
| flow | 730 |  |  | 652 |  |  |
| fault band_search_neighbour (logic) | 210 |  |  | 199 |  |  |
| fault div7_select_polarity (divider) | 100 | 96 | 94 | 92 | 89 | 83 |
| fault flow_gray_bound_ns (flow) | 642 |  |  | 568 |  |  |
| fault pump_reference_fins (model) | 523 | 516 | 559 | 185 | 183 | 172 |
total CPU minutes 229.4 195.5

| | eb46bf4 | e0c21b4 |
|---|---|---|
| wall time of .ci/run | 2371 s (39.5 minutes) | 2019 s (33.7 minutes) |
| exit, verdict | 0, SIGNOFF OPEN | 0, SIGNOFF OPEN |
| spec check (benches) | 1664 s | 1589 s |
| faults check | 696 s | 399 s |
| CPU of the benches and faults | 229.4 min | 195.5 min |

The model and jitter benches together cost 0.4 to 1.0 CPU minutes a corner more than the model bench alone
did, and the pump fault, which now reruns no noise run, costs 5.6 to 6.5 CPU minutes a corner less. The other benches took 3 to 16 % less CPU in the
second run of e0c21b4 than in the run of eb46bf4 that followed it, with the same content, which is the
spread between runs on this machine. Both runs are faster than the runs of d4cf354 and 13dfb33 above, which
were made on another day. The 30-minute aim is still missed by 3.7 minutes, and the run restricted to two
cores (`taskset -c 0,1 bash .ci/run`) was not made.

## The ring on reg

Commit 9e83b16 adds block reg and its bench, runs the ring from reg in every bench, and judges the drift
rows with the slow path at both ends of its range. Two fresh-clone runs of .ci/run with an empty HOME were
made one after the other on this 8-core machine on 2026-12-23, with no other simulation running: 9e83b16
from 06:21 and eb46bf4 from 06:59. Each figure is the CPU seconds that the bench printed (cpu_s).

| Bench | tt | ss | ff | tt | ss | ff |
|---|---|---|---|---|---|---|
| | 9e83b16 | | | eb46bf4 | | |
| divider | 80 | 69 | 72 | 98 | 85 | 82 |
| edge | 34 | 33 | 34 | 29 | 30 | 37 |
| flow | 394 |  |  | 428 |  |  |
| jitter | 444 | 434 | 440 |  |  |  |
| logic | 153 |  |  | 153 |  |  |
| loop | 704 | 677 | 844 | 705 | 698 | 902 |
| model | 200 | 182 | 200 | 433 | 416 | 457 |
| osc | 437 | 437 | 473 | 400 | 405 | 467 |
| pfdcp | 123 | 102 | 132 | 153 | 122 | 159 |
| quad |  | 459 |  |  | 316 |  |
| reg | 1279 | 1244 | 1646 |  |  |  |
| ring | 555 | 664 | 555 | 197 | 212 | 189 |
| start | 469 | 464 | 773 | 359 | 306 | 576 |
| fault band_search_neighbour (logic) | 158 |  |  | 134 |  |  |
| fault div7_select_polarity (divider) | 75 | 74 | 77 | 64 | 62 | 60 |
| fault flow_gray_bound_ns (flow) | 476 |  |  | 404 |  |  |
| fault pump_reference_fins (model) | 196 | 182 | 218 | 360 | 348 | 401 |

| | 9e83b16 | eb46bf4 |
|---|---|---|
| wall time of .ci/run | 2304 s (38.4 minutes) | 1788 s (29.8 minutes) |
| exit, verdict | 0, SIGNOFF OPEN | 0, SIGNOFF OPEN |
| Python tests | 777 passed | 716 passed |
| spec check (benches) | 39 of 41 items, 1942 s | 35 of 37 items, 1294 s |
| faults check | 4 of 4, 336 s | 4 of 4, 484 s |
| CPU of the benches and faults | 271.1 min | 170.8 min |
| user CPU of the whole .ci/run (`time`) | 269.8 min | 169.4 min |

The test command costs 100 CPU minutes and 8.6 minutes of wall time more than eb46bf4's, so finding 24's
aim, reg without growing the CPU, is not met. Where it goes, over the three corners:

| Item | CPU minutes more | What it runs |
|---|---|---|
| reg bench (new) | 69.5 | four cases a corner, each a running ring on reg, a forced vr, two supplies, a 10 MHz ripple over one period, the loop gain and vr's noise, and two band steps |
| ring bench | 19.6 | every drift case at the slow path's bottom, centre and top, on reg |
| start bench | 7.8 | the start-up and restart runs with reg, whose enable adds its own settling |
| model and jitter benches against the model bench | 9.9 | the jitter budget's noise runs, now on reg, with the regulator's load line |
| pump fault | -8.6 | reruns the model bench, which no longer holds the noise runs |
| quad, osc | 3.6 | the ring on reg |
| the other benches and faults | -1.6 | unchanged; the spread between runs |

The faults check took 336 s against 484 s, since the pump fault reruns the short model bench. The 30-minute
aim is missed by 8.4 minutes on 8 cores, and the run restricted to two cores was not made; both stay with
ci_time in signoff/pending. A fresh-clone run of 9e83b16 made earlier the same morning, from 05:03 with up
to seven scratch ngspice runs beside it, gave the same figures and 245.9 CPU minutes of benches and faults
in 2215 s, which shows how far this machine's CPU figures move from one hour to the next.

## The cold start

Commit 26442e6 starts the start bench from power-up with every capacitor empty and brings the sequencer's
bias wait to 1536 cycles; 66bc53e holds the final reg. Two fresh-clone runs of .ci/run with an empty HOME
were made on this 8-core machine on 2026-12-24 with no other simulation running: c6d6362 from 05:44 and
66bc53e from 07:21. Each figure is the CPU seconds that the bench printed (cpu_s).

| Bench | tt | ss | ff | tt | ss | ff |
|---|---|---|---|---|---|---|
| | 66bc53e | | | c6d6362 | | |
| divider | 72 | 66 | 71 | 84 | 74 | 91 |
| edge | 27 | 27 | 28 | 34 | 29 | 33 |
| flow | 471 |  |  | 484 |  |  |
| jitter | 497 | 561 | 541 | 519 | 515 | 542 |
| logic | 411 |  |  | 422 |  |  |
| loop | 969 | 941 | 1200 | 966 | 991 | 1194 |
| model | 232 | 232 | 247 | 261 | 284 | 274 |
| osc | 447 | 448 | 479 | 496 | 503 | 550 |
| pfdcp | 116 | 91 | 122 | 126 | 101 | 130 |
| quad |  | 541 |  |  | 528 |  |
| reg | 1291 | 1113 | 1523 | 1326 | 1206 | 1585 |
| ring | 586 | 639 | 538 | 637 | 717 | 609 |
| start | 861 | 878 | 1045 | 926 | 930 | 1109 |
| fault band_search_neighbour (logic) | 374 |  |  | 420 |  |  |
| fault div7_select_polarity (divider) | 73 | 68 | 67 | 86 | 80 | 77 |
| fault flow_gray_bound_ns (flow) | 415 |  |  | 461 |  |  |
| fault pump_reference_fins (model) | 218 | 209 | 208 | 250 | 251 | 240 |

| | 66bc53e | c6d6362 |
|---|---|---|
| wall time of .ci/run | 2621 s (43.7 minutes) | 2844 s (47.4 minutes) |
| exit, verdict | 0, SIGNOFF OPEN | 0, SIGNOFF OPEN |
| Python tests | 880 passed | 880 passed |
| spec check (benches) | 40 of 42 items, 2286 s | 40 of 42 items, 2458 s |
| faults check | 4 of 4, 303 s | 4 of 4, 345 s |
| CPU of the benches and faults | 315.7 min | 335.7 min |

The start bench now runs the bias wait (6.1 us at a 200 ps step) before the 224 ns start-up wait, and its
CPU rose from 469, 464 and 773 s in the run of 9e83b16 (a day earlier, so not a measure of the change) to
861, 878 and 1045 s. The logic bench runs every case 6.1 us longer, 411 s against 241 s in the run of 2d2610b
(doc/notes/logic.md), and its fault with it. The start bench ends the spec check: in the run of c6d6362 it ran from 16 minutes in for 23 to
25 minutes with the machine full. The 30-minute aim stays missed, with ci_time in signoff/pending, and
the run restricted to two cores was not made.

## Where the time goes

In the run of 37e30fd the benches alone cost 226 CPU minutes (200 in that of 4393149), which is 28 (25)
minutes on 8 cores even with none idle, before the 4.5 to 6 minutes of faults that follow them. The aim
therefore needs the CPU itself to come down: by a sixth or more for 30 minutes on 8 cores, and by a third
for about 150 CPU minutes. On 2 cores, 223 to 255 CPU minutes would take about 112 to 128 minutes (estimate,
not run), near or past the 120-minute stop.

The largest items, in CPU minutes over the three corners:

| Item | CPU minutes | What bounds it |
|---|---|---|
| loop, two ten-cycle runs of the whole PLL a corner | 44 | ten reference cycles at 4 ps (3 ps at ff), the step the kit's models allow (doc/notes/loop.md) |
| start bench, mostly its 224 ns start-up run | 44 | the sequencer's 56-cycle wait at 50 steps a ring cycle, at most 4.5 ps at ff, where a longer step leaves NaN in the kit model (doc/notes/ring.md) |
| osc, 32 bands at 5 control levels | 38 | 3.55 ring periods a band and level, of which 1.5 settle a band step and 2.05 give two edges of every train |
| ring, drift and window runs | 19 | six window runs a corner |
| faults | 29 | the model bench and the divider bench at three corners each, and the logic bench |

The wall time is set by the start bench at ff: it starts after the seventeen runs of the locked rows' benches
(at 756 s in the run of 37e30fd) and then takes 1347 s with the machine full.

Not tried, because each would weaken a row: fewer control levels in the osc or model bench (the linearity
and bandwidth rows read Kvco from a cubic fit), fewer mismatch seeds, or fewer cycles in the loop's
transistor runs. A shorter start-up wait needs the header's filter to settle faster, which is a change to
the ring and its bias, not to the bench.

## Problems met

- In the first fresh-clone run (commit ff4305e) the osc bench at ff had not finished after its 20 minutes of
  wall time, with the other benches loading the machine, so signoff failed its rows there (3686 s in all,
  exit 2). Fix: the osc bench is allowed 30 minutes, as the ring and start benches are. The same run showed
  the ring bench at ff near its own 30 minutes, which moved the start-up and restart runs into the start bench.
- Runs of one bench that start together share their folder's ngspice start-up file. It is now written aside
  and moved into place, so a run that starts meanwhile never reads it half written.
