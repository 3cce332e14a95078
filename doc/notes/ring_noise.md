# Ring noise sources

The ring's phase noise comes from the noise current of its devices on each phase node, weighted by the
node's impulse sensitivity function (ISF) at the moment it flows. Both are measured here at 4.0 GHz at tt, ss
and ff, on the schematic with doubled oscillator wire loads, by `make -j3 ring-noise`
(mustel/noise/ring_noise.py). The jitter budget (doc/notes/jitter.md) combines them with the loop's transfer
functions. Each corner's figures are in build/work/ring_noise_<corner>.txt, its samples in isf.csv and
node_noise.csv under build/work/ring_noise/<corner>/, and doc/plots/ring_isf.png draws both.

## Method

The band and control voltage that give 4.0 GHz come from the quad bench's setting runs (bands 0 and 31 at
the window centre, then the chosen band across the window). The ring and its buffers run 10 ns there from
the operating point at 50 steps a cycle, and two runs carry on from that state at 200 steps a cycle for 196
periods, one plain and one with kicks.

The kicked run puts 32 triangular current pulses of 1 fC over 2 ps on the phase nodes in turn (ph0, ph1 to
ph7, then ph0 again), one every six periods. Each lands at a place in its node's own cycle, counted from
that node's rising edge in the plain run, that moves on by 0.618 of a cycle from kick to kick, so the 32
places cover the cycle evenly. The runs recorded below placed each kick at that place after the node's first
rising edge in its slot, up to two periods into the slot. The runner now takes the first rising edge that
puts the kick inside the slot's first period, so that the jitter bench can use shorter slots; the recorded
figures were not rerun with it. A kick's phase shift is the step in the offset between the kicked and plain
edges, taken over both edges of all eight phase nodes from 1.5 periods after the kick to the next kick.
The ISF is that shift times q_max over the kick's charge, with q_max = C_node vdd, and C_node is the median
of the kick's charge over the voltage step it leaves on its node at the end of the pulse. A positive ISF
means that charge into the node brings its edges earlier.

The ring is symmetric, so every phase node should have the same ISF against its own phase. The 32 samples,
four on each node, lie on one smooth curve at each corner (doc/plots/ring_isf.png), which bears that out.
mustel/noise/isf.py holds the extraction and is tested against a sine ISF whose shifts, dc term and rms are
known in closed form, with a halved charge and edges that move the wrong way, and with garbled edges and
kicks (tests/test_isf.py).

For the device noise, the eight phase nodes are held by voltage sources at their voltages at 16 points
along one cycle of the plain run, and .noise (default solver, since KLU breaks .noise) gives the noise
current into ph0 through its holding source. The rest of the ring finds its operating point around the held
nodes, so the slices' coupled nodes sit at their DC level there, not at their running one.

## Results

From `make -j3 ring-noise` with mustel/noise/ring_noise.py as committed beside this note (schematic, doubled
oscillator wire loads):

| Figure | tt | ss | ff |
|---|---|---|---|
| band, control voltage (V) | 9, -0.112 | 2, -0.085 | 15, -0.005 |
| frequency of the plain run (GHz) | 4.007 | 4.007 | 4.010 |
| phase node capacitance C_node (fF) | 188.5 | 140.3 | 249.1 |
| q_max = C_node vdd (fC) | 131.9 | 93.3 | 183.1 |
| ISF dc term | -0.015 | -0.002 | -0.023 |
| ISF rms | 0.353 | 0.395 | 0.319 |
| ISF largest, smallest | 0.654, -0.598 | 0.746, -0.661 | 0.573, -0.548 |
| noise current into ph0 at 100 kHz, largest and rms over the cycle (pA/rtHz) | 100.5, 62.1 | 72.0, 39.0 | 219.9, 137.5 |
| at 1 MHz | 35.3, 25.8 | 26.8, 19.7 | 60.9, 41.7 |
| at 10 MHz | 28.6, 21.6 | 19.7, 17.1 | 56.5, 35.4 |
| at 100 MHz | 27.5, 20.7 | 19.2, 16.8 | 53.9, 33.7 |
| CPU of the corner (s) | 1284 | 1192 | 1364 |

The runs' files print the rms over the cycle as in_<frequency>_mean_pa; the runner now names it
in_<frequency>_rms_pa.

The ISF peaks at the node's edges and is near zero while it rests at a rail. Its dc term is under 0.025 in
magnitude (4 % of its peak or less) at every corner, so flicker noise upconverts little. The noise current
into ph0 is largest from about 0.1 to 0.3 of the cycle after its rising edge, while the node sits high,
and flicker noise dominates below about 1 MHz. The node capacitance follows the band: at ss the 4.0 GHz band (2) switches in
few branches, and at ff the band (15) switches in about half of them.

The tuning followers and the header's gate add their own noise at the control and header inputs. The ring
bench prints it (band 31 at the window centre, output noise density in nV/rtHz; the fresh-clone run of
commit 6c2a42f):

| Node | tt 100 kHz, 1 MHz, 10 MHz | ss | ff |
|---|---|---|---|
| tune_p (vc_p follower) | 8.99, 5.17, 4.74 | 12.25, 7.46, 6.87 | 7.49, 4.02, 3.74 |
| tune_n (vc_n follower) | 9.45, 6.30, 5.98 | 12.73, 8.90, 8.48 | 7.77, 4.91, 4.71 |
| header gate | 22.58, 7.87, 7.58 | 22.62, 10.21, 10.01 | 23.94, 6.30, 5.85 |

Not done here: a second kick charge to confirm that 1 fC (under 1 % of q_max) is in the linear range, and the
noise of the nodes other than ph0 (taken from ph0's by the symmetry above). The jitter bench repeats a shorter
form of these runs at every corner for the jitter budget (doc/notes/jitter.md).

## Problems met

- The first runs spaced the kicks five periods apart and read the shift from two periods after each kick.
  A kick can fall up to two periods into its slot, so one slot held a single settled edge and the
  extraction stopped on it. Six-period slots and a 1.5-period settle leave at least 2.5 periods of edges.
- A 0.2 fC kick (0.15 % of q_max) moved the edges by at most about 40 fs (a scratch run of eight kicks at
  tt), small against edges read at a 1.25 ps step, so the kick is now 1 fC.
