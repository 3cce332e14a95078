# Jitter budget

The random jitter of the PLL is an estimate from simulated sensitivities and device noise, since ngspice has
no periodic noise analysis and its devices are silent in transient. The model bench measures every source at
its own corner on the schematic with doubled oscillator wire loads, carries each through the phase-domain
model's loop transfer (mustel/noise/budget.py) and integrates the output phase noise from 100 kHz to 100 MHz
at 4.0 GHz. It prints `jitter_ps` (the jitter row, at ss), `fom_db` (every corner) and the share of each
source.

## Sources

| Source | Measured by | Reaches the output through |
|---|---|---|
| ring devices | ISF from 20 kicks of 1 fC in one 200-steps-a-cycle window, device noise into a phase node by .noise at 16 bias points along the cycle | 1 / (1 + G) |
| pump and filter | .noise of bias, pump and filter with both lines held at the lock level, as the differential current into the lines, with the tails dumped and with both tails steered into the lines | (2 pi N / Icp) G / (1 + G) |
| header bias | .noise at the header gate, times df/dvbp from two ring runs with vbp moved by 5 mV either way | 1 / (1 + G) |
| tuning followers | .noise of each follower output referred to its own control line, times Kvco | 1 / (1 + G) |
| reference | the input profile, -140 dBc/Hz at 100 kHz falling to a floor of -160 dBc/Hz above 1 MHz, times N^2 | G / (1 + G) |

G is the model's open loop (pump, filter with the line loads, Kvco, follower pole and the loop delay) at each
N = 16 lock point, and the figure is that of the noisiest point: both bands that the search can leave for
4.0 GHz and every control level within the band's reach.

The ring's phase noise follows Hajimiri and Lee's impulse sensitivity model. For the white part of the noise
current, each of the eight phase nodes contributes the mean over the cycle of Gamma^2 times the density at
each bias point, divided by q_max^2 and (2 pi f)^2. The flicker part (the density above its value at
200 MHz) acts through the dc term of Gamma times the noise amplitude along the cycle, as one source
modulated by the cycle. The ISF is read as in doc/notes/ring_noise.md, with kicks every three periods
instead of six and each shift read from one period after its kick. At ss that moved the ISF's rms from 0.3762
to 0.3757 and the ring's jitter from 0.5234 to 0.5230 ps against kicks every five periods read from 1.5
periods on (both direct runs of the model bench at ss).

The pump's tails reach the lines only during the PFD's reset pulse at lock, so their extra noise is weighted
by the pulse's share of the reference period (77.9 ps of 4 ns at ss, from the model bench's PFD run). The
static phase error, which would lengthen one tail's share by up to 10 ps, is left out.

The power in the figure of merit is the sum of three of the model bench's own runs: ring, phase buffers and
bias in the plain ISF window, bias, PFD and pump in the PFD run, and one phase buffer, div2 and div678 in
the divider run. The bias block and one phase buffer are counted twice, so the sum is slightly high. At ss
it reads 3.15 mW against the loop bench's 3.01 mW for the whole PLL.

## Results

From `SIGNOFF_CORNER=<corner> python3 -m mustel.benches.model` run directly on this tree (model, with every
parameter from block simulations of the schematic with doubled oscillator wire loads):

| Figure | tt | ss | ff |
|---|---|---|---|
| jitter, total (ps) | 0.895 | 0.972 | 0.616 |
| ring devices (ps) | 0.384 | 0.523 | 0.391 |
| pump and filter (ps) | 0.782 | 0.789 | 0.379 |
| reference (ps) | 0.050 | 0.049 | 0.049 |
| header bias (ps) | 0.176 | 0.167 | 0.272 |
| tuning followers (ps) | 0.095 | 0.133 | 0.083 |
| power of the blocks (mW) | 4.718 | 3.148 | 6.866 |
| figure of merit (dB) | -234.22 | -235.27 | -235.84 |
| band, control voltage (V) | 10, +0.046 | 2, -0.078 | 15, -0.003 |
| ISF rms, dc | 0.344, -0.017 | 0.376, -0.001 | 0.309, -0.023 |
| q_max (fC) | 128.5 | 88.9 | 179.9 |
| df/dvbp (GHz/V) | -1.309 | -0.912 | -2.434 |
| CPU of the bench (s) | 663 | 597 | 750 |

The fresh-clone run of the test command on commit d4cf354 printed the same figures to the last digit, with
763, 759 and 844 CPU seconds under its heavier load, and doc/plots/phase_noise_ss.png is drawn from its ss
run. The jitter row (4 ps at ss) and its stretch (3 ps) are met with a wide margin, as is the figure of merit
(-230 dB, stretch) at every corner. The tt and ff runs shared the machine with each other.

The pump and filter lead at ss. Below about 3 MHz their output noise is the pump's flicker (the differential
current into the held lines falls from 47 pA/rtHz at 100 kHz to 5 pA/rtHz at 10 MHz with the tails dumped),
and the ring's devices lead from about 5 MHz up (doc/plots/phase_noise_ss.png). The header sits in triode
behind its filter, so its gain is under 1 GHz/V and its noise adds little.

Against the plan's budget at ss (budget, aim), every source is inside its budget, and all but the pump and
filter inside their aims: ring devices 0.52 ps (2.5, 0.7), pump and filter 0.79 ps (1.5, 0.4), header bias
0.17 ps (1.5, 0.3), reference 0.05 ps (1.0, 0.3), followers 0.13 ps (1.0, 0.3), total 0.97 ps (3.6, 1.0).
The pump's excess over its aim comes from the pump's own devices with their tails dumped, whose noise rises
toward low frequency and which the loop passes below its bandwidth. The filter resistors' share of the held
lines' current is under 2 pA/rtHz at 1 MHz (hand estimate from 4kTR through R and C1), against 26 pA/rtHz
in all. Which of the pump's devices dominates was not isolated.

## Cost

The noise runs cost the model bench 310 to 400 CPU seconds a corner: 663, 597 and 750 s at tt, ss and ff in the
runs above, against 304, 287 and 349 s without them in the fresh-clone run of commit 37e30fd (doc/notes/ci.md).
The two ISF windows take most of it. They run beside the
line runs. The planted pump fault reruns the model bench at every corner, so the test command pays this twice.
