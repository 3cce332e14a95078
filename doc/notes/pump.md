# PFD, charge pump, loop filter and bias

## Bias outputs

Operating point of circuits/bias.sp with `en` high and ibias sunk by the pump's reference diode (nmos_lvt
l=480n nfin=78), schematic, `op` at each corner. The header current is that of a pmos_lvt l=40n nfin=1 with
its gate on vbp, for three drain voltages. The diode on vbp carries the first.

| Output | tt | ss | ff |
|---|---|---|---|
| vbp (V) | 0.212 | 0.155 | 0.284 |
| header current per fin, drain at vbp (uA) | 9.7 | 8.4 | 9.4 |
| header current per fin, drain at vdd/2 (uA) | 9.1 | 7.5 | 9.2 |
| header current per fin, drain at 0 V (uA) | 10.3 | 8.9 | 10.0 |
| vcm (V) | 0.350 | 0.331 | 0.368 |
| vdd / 2 (V) | 0.350 | 0.3325 | 0.3675 |
| ibias (uA) | 39.3 | 34.7 | 37.4 |
| bias power (uW) | 132 | 106 | 144 |

vcm comes from a 10 kOhm + 10 kOhm divider with 2 pF to ground, so its source resistance is 5 kOhm. With `en`
low every output is released: vbp and the internal PMOS gate go to vdd, vcm and the NMOS gates to vss, and the
block draws less than 0.2 uA. Every figure in this note is from the schematic.

## Design

### Bias

A constant-gm core (Nm1 32 fins, Nm2 128 fins, both l=640n, Rs = 2.6 kOhm scaled by res_scale) runs Nm1 at
about 1.2 uA per fin with Vgs near 0.46 V, in strong inversion. A PMOS mirror (l=160n, 24 fins) copies the
core current once into ibias. A low-density NMOS mirror feeds the vbp diode (2 fins, about 10 uA per fin), so
that mirror still saturates with vbp at 0.155 V at ss. The start-up detector holds `kick` high while vbn is at
zero, and `kick` pulls the PMOS gate into vbn. Once vbn settles, the start-up device is reverse biased.

Supply-ramp runs (0 to vdd in 10 ns and in 1 us, en tied to vdd, schematic) left the zero-current state at tt,
ss and ff and settled on the same operating point as `op`.

### PFD

Two static edge-triggered flops with D tied high (the six-NAND structure of a 7474 with the D and preset gates
removed) and a NAND reset through two inverters. The clock enters the device nearest the output of each stack,
and both inputs load identical gates. up and upb come from Q and Qb through two inverters each. Because Qb
follows Q by one gate on set and leads it by one gate on reset, the steering pair always makes before it
breaks. The reset delay is the first inverter of the chain at l=86n.

### Pump

| Part | Devices | Reason |
|---|---|---|
| tails | 2 x 600 fins, l=480n, 0.5 uA a fin | 0.7 % sigma per tail at tt, and most of Icp left at 0.15 V |
| reference | 78 fins, l=480n, from ibias | tail density, 1:7.7 |
| steering | 4 x 64 fins, l=20n | 30 mV drop at 0.15 V |
| dump followers | PMOS-input two-stage, 32-fin output, 40 fF Miller, 1 pF on the dump | hold the dump on its line from 0.15 V up |
| sources | 2 x 32 fins, l=160n, about 5 uA | carry the pulse charge only |
| CMFB | 2 x 1 MOhm sense, PMOS-input OTA, 0.2 pF on vgp | holds (cp_p + cp_n)/2 at vcm |

The up tail sinks from cp_n and the down tail from cp_p, so UP raises vc_p - vc_n. While a tail is not steered
to its line it sinks from its dump node, which a follower holds at the line voltage, so the tail node does not
move when it switches. Above about 0.5 V the followers run out of input range, but the switches are saturated
there and the tail node no longer depends on the line.

The sources only restore the charge that both pulses take in lock, Icp times the reset pulse per period, about
5 uA. Their mismatch therefore flows all cycle at 5 uA instead of at Icp. The common-mode loop can pull the
lines down only at this rate (0.9 mV a period), so the 0.2 pF on vgp makes the sources turn on slowly after
cp_en rises, and the lines undershoot instead of overshoot.

When cp_en is low the tail gates are pulled to vss, vgp to vdd and the sense path opens. The followers stay
on, so that the PFD's pulses move no charge between the dumps and the lines through the idle tail nodes.

### Filter

Each line has its own network to vss, and lf.sp holds these values:

| Element | Per line | Effective single-ended (differential loop) |
|---|---|---|
| R | 5.3 kOhm x res_scale | R = 5.3 kOhm |
| C1 | 15 pF x cap_scale | C1 = 15 pF |
| C2 | 0.12 pF x cap_scale | C2 = 0.12 pF + the ring's tuning input (0.24 pF at tt) + 2 fF of pump and wire |

The pump sinks Icp from one line at a time, so vc_p - vc_n changes by Icp Z(s), where Z is the impedance of
one line. The model therefore takes R, C1 and C2 of one line unchanged, with Icp as the pump current and Kvco
per differential volt. Transmission gates (4 fins each) tie both lines to vcm while preset is high. lf.sp has
no vdd, so their PMOS bulk sits on presetb, which is at vdd whenever the gates are off. The capacitor nodes
z_p and z_n are ports, for the edge comparators.

The ring's tuning input is now the gates of its two level-shift followers. They load each line with about
0.24 pF below 100 MHz (0.237 pF at tt from the loop bench's .ac of the ring at its operating point), about
what the varactors put on the lines in the first loop. C2 is sized so that the total stays near the first
loop's 0.35 pF a line. Both tails sink from their lines during every reset pulse, 16.5 fC a line at tt, and
a much smaller total would take the common mode out of the pump's and the followers' range (design review,
finding 22). The settling runs show 35 to 45 mV of common-mode ripple at lock with this total (note "Closed
loop").

## Results

`signoff sim signoff/mustel.toml pfdcp --corner <corner>`, schematic, 16 seeds. CPU time varied from run to
run with the machine's load, up to 209 s (ff).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| static_error_ps (worst seed) | 8.11 | 7.03 | 9.90 | <= 50 |
| nominal static offset (ps) | -0.30 | -0.38 | -0.25 | |
| icp_ua (nominal, lines at vcm) | 298.1 | 261.2 | 286.7 | |
| icp_mismatch_pct (sigma of (Iup - Idn) / Icp) | 0.98 | 0.78 | 1.30 | |
| reset_pulse_ps (mean over seeds) | 55.4 | 77.7 | 41.3 | 40 to 80 |
| reset pulse over the seeds (ps) | 54.6 to 56.5 | 76.5 to 79.4 | 40.8 to 42.0 | |
| cpu_s, signoff sim | 163 | 99 | 145 | about 300 |

Pump characteristics from DC sweeps of bias and pump with the lines on voltage sources (scratch decks in
build/work/pump):

| Figure | tt | ss | ff |
|---|---|---|---|
| Icp R relative to tt | 1.00 | 1.01 | 0.82 |
| tail output resistance at vdd/2 | 17.0 kOhm | 18.7 kOhm | 15.9 kOhm |
| lowest line voltage with Icp within 10 % of its value at vdd/2 | 0.150 V | 0.175 V | 0.130 V |
| Icp at 0.15 V / at vdd/2 | 0.90 | 0.85 | 0.93 |
| Icp at 0.60 V / at vdd/2 | 1.02 | 1.02 | 1.02 |
| pump power | 426 uW | 355 uW | 431 uW |

The followers track the line to within 5 mV from 0.15 to 0.55 V at ss (18 mV at 0.1 V), so the tail node is
the same whether a tail dumps or drives its line. The PFD outputs have 28 ps rising and 20 ps falling edges
(10 to 90 %) at ss, well inside the 78 ps reset pulse. A nominal sweep of the offset from -30 to +30 ps at ss
gave a charge that is linear through zero (residual under 0.14 fC, gain 267 to 286 uA within 5 ps of zero
against 253 uA over the sweep), so there is no dead zone.

Preset from +-0.125 V on each line reaches 1 % in 0.51 us at tt, 0.72 us at ss and 0.35 us at ff. With cp_en
low and the PFD still pulsing, the lines moved by less than 0.3 mV in 40 ns (tt). After cp_en rises the line
common mode dips by about 6 mV and settles within 100 ns.

### Static error by source

Bench runs at ff with the seeds' offsets kept on one group of devices only (scratch script
build/work/pump/breakdown.py). Each figure includes the nominal offset of -0.3 ps.

| Group | Worst seed | Sigma | Plan's budget |
|---|---|---|---|
| sources | 6.13 ps | 2.83 ps | 15 ps (with the CMFB) |
| tails, reference and their mirrors | 1.55 ps | 0.52 ps | 10 ps |
| dump followers | 1.19 ps | 0.52 ps | 10 ps (with injection) |
| PFD | 1.10 ps | 0.49 ps | 5 ps |
| steering switches | 0.45 ps | 0.08 ps | 10 ps (with injection) |
| CMFB amplifier and sense gate | 0.38 ps | 0.02 ps | 15 ps (with the sources) |
| bias | 0.35 ps | 0.01 ps | |

### Control voltage

The bench measures with vc_p - vc_n at zero. Away from zero the offset grows, nominal and without mismatch:
+5.2 ps at +0.1 V and +13.8 and -14.3 ps at +-0.25 V at tt, +16.9 and -17.6 ps at +-0.25 V at ss (scratch
script build/work/pump/edge.py). The sources' output conductance, the sense resistors and the tails'
dependence on the line voltage all pass a current that grows with vc_p - vc_n. At the window edge with the
worst seed this gives about 25 ps at ss, still inside 50 ps.

### Ring load

The ring costs more CPU than the whole bench, so the bench loads each line with an ideal 0.24 pF, the ring's
tuning input below 100 MHz (the followers' gates, 0.236 to 0.237 pF at tt from the loop bench's .ac of the
ring at its operating point). With the first loop's ring (varactors on the lines, 0.1 to 0.3 pF by band) the
bench used 0.2 pF, and a nominal run per corner with osc_core on the lines moved the offset by under 1 ps
(-0.30 to -1.05 ps at tt, -0.38 to -1.06 ps at ss, -0.25 to -1.14 ps at ff, scratch script
build/work/pump/ringload.py). That check has not been repeated with the followers.

## Bench

pfdcp runs a nominal warm-up of 24 periods, which brings the common-mode loop to steady state, and then one
run a seed of seven periods started from that state (line voltage and vgp held for the operating point, and
the nominal node voltages as its initial guess). The feedback edge is 20 ps early for the first five periods
and 20 ps late for the middle two. The charge of the differential pump current (0 V sources between the pump
outputs and the lines) over each period centred on a reference edge is averaged per offset, and
measure.zero_charge_offset gives the offset of zero charge. The last four periods are A, B, B, A, so a linear
drift of the charge cancels. The tail currents come from one operating point of every seed's bias and pump,
built twice, with the tails dumping in one copy and steered into lines held at the warm-up's line voltage in
the other.

The waveform function is `static_offset(time, current, reference_edges, feedback_edges, period)` in
mustel/measure.py, with `cycle_charges(time, current, centres, period)` and `pulse_widths(time, value,
level)` beside it. All take numpy arrays, raise MeasurementError and have known-answer tests.

## Design history

- Bias in strong inversion is not flat with temperature here. The first core (Nm1 l=80n, 4 fins, 5 uA a fin)
  gave I R 31 % higher at 125 C than at 25 C (tt models, fixed R, biastemp.py), close to the 34 % that a
  weak-inversion bias gives, because mobility falls with temperature. Deeper inversion halves it: the core now
  gives +14 % at 125 C (tt models), and Icp R over the corners is 1.00, 1.01 and 0.82. The fall at ff comes
  from -40 C.
- Bias mismatch. With a 6-fin PMOS mirror and Nm1 at 4 fins, ibias spread 9.6 % sigma over the 16 seeds (tt,
  spread.py). Nm4, the diode of the PMOS mirror, contributed 5 % alone. Longer and wider core and mirror
  devices brought Icp's spread to 5.2 %. The bias mismatch moves Icp but not the static error.
- Tail matching and swing. Tails of 300 fins at l=320n gave 1.35 % sigma between up and down (tt) and 75 % of
  Icp at 0.15 V at ss. 600 fins at l=480n give 0.98 % and 85 %. Every length gave the same output resistance
  (about 10 kOhm at 300 uA), so length buys matching and nothing else here.
- Steering switches of 32 fins dropped 47 mV at 0.15 V at ss and left 72 % of Icp (300-fin tails). 64 fins
  drop 27 mV and leave 78 %, and 85 % with the 600-fin tails.
- Reset pulse. The first reset chain (two inverters at l=20n and l=40n) gave 45 ps at tt and 34 ps at ff. With
  l=90n the pulse reached 80.8 ps on one seed at ss. l=86n gives 41 to 79 ps over corners and seeds. The
  margin is 1 ps at each end, because the pulse varies by 1.9:1 from ff to ss.
- Common mode. Without the 0.2 pF on vgp, enabling the pump made vgp fall at once, the sources overshot, and
  the lines sat about 40 mV above vcm and came down by only 0.5 mV a period (tt, bench precursor).
- Disabled pump. With the followers switched off, cp_en low still let each pulse share charge between a
  floating dump and its line, 0.5 uA on each line (tt, enable.py). The followers now stay on, and less than
  0.15 uA remains.
- Sources of 8 fins gave 8.6 ps worst seed on their own at ff, most of the 12.6 ps total. 32 fins give 6.1 ps,
  and the total is 9.9 ps.
- Pump power is 426 uW at tt against the plan's 0.4 mW, unmet. The two tails alone draw 2 Icp from vdd, 417 uW
  at 298 uA, so the budget cannot hold with Icp at 300 uA.
- The swing at ss reaches down to 0.175 V for Icp within 10 %, against the plan's 0.15 V, unmet. At 0.15 V the
  tail has 0.12 V across it and carries 85 % of Icp. The control window of +-0.25 V needs 0.21 V at ss, where
  Icp is at 95 %.

## Simulation notes

- The kit cells stall the step control at ngspice's default abstol of 1 pA. abstol=1e-11 runs a BUFx2 alone 80
  times faster.
- The default chgtol of 10 fC is far above the charge of a 0.2 fF node, so steps ran through the PFD's
  switching until Newton failed (timestep too small whenever the maximum step exceeded 2 ps). chgtol=1e-17
  fixes it, and 1e-16 does not.
- The PFD's operating point settles on its metastable latch state unless the flops are held reset with .ic.
  .nodeset is not enough.
- At ff (-40 C), kit buffers on static inputs and some seeds missed the operating point. Tie cells on the
  static inputs, rshunt=1e10 and the nominal node voltages as .nodeset make every seed converge.
