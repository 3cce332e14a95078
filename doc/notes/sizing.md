# Sizing runs

`make sizing` runs mustel/sizing/gmid.py and mustel/sizing/fo4.py at tt, ss and ff and writes the tables
to build/sizing/ and doc/sizing.md, which is generated. It is the first simulation of the README's `make`,
and .ci/run now runs it before `make test`, so a failure there fails CI. On this machine it takes about
32 s of one core.

## FO4 operating point at ff

On a fresh clone, `make` stopped in the FO4 run at ff, while `make test` passed because no test runs the
sizing decks. The log (`HOME` empty, tree at b163a54) shows the failure at the first time point:

- Newton from every node at 0 V, dynamic gmin stepping, true gmin stepping and source stepping all fail,
  and the transient operating point ends with "Timestep too small" and NaN on every node.
- At tt and ss the same deck converged only through dynamic gmin stepping.
- Each of the three inverter chains alone converged at ff, also through gmin stepping.

The cause is the operating point's starting guess, not the time step (0.2 ps) or the input. Every node
starts at 0 V, which for a chain of 87 stages is far from the solution, and at ff (-40 C, 0.735 V) the kit
model evaluates to NaN on the way and none of the stepping schemes recovers.

The fix is a `.nodeset` of every stage at the level it holds with the input low (vdd on the shaping
stage and the C and E ranks, 0 V on the B and D ranks). The operating point then converges without gmin
stepping at every corner. The FO4 figures of the two bare inverters came out as in doc/sizing.md at every
corner, and the delays at tt and ss are the same with and without the nodeset.

ngspice can stop a run early and still reach the deck's end marker, so fo4.py and gmid.py now also check
that each transient reached its stop time and each sweep its last point (`check_end`). The gm/ID and
device decks needed no change. Their logs show no stepping at any corner.

## Regenerated tables

The kit INVx1 rows of doc/sizing.md moved by 0.1 ps at every corner (tt 14.8 to 14.7 ps, ss 20.2 to
20.1 ps, ff 11.2 to 11.1 ps on average). That is not the nodeset, since tt and ss read the same without
it. The table had been written before mustel/kit.py began to short the kit cells' extracted resistors
(capacitance only), and `make sizing` on this tree regenerated it. No other figure of doc/sizing.md changed.
