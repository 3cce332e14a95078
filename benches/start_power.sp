ring start-up from power-up, every capacitor empty
* case.sp holds the corner, the ring and buffers with bias and reg, the supply ramp, the control sources and
* the run's length and step (.csparam). No operating point is solved, so every node starts at 0 V.
.include case.sp
.options method=trap klu rshunt=1e9
.control
tran 1p $&tstop 0 $&tstep uic
set filetype=binary
write start_power.raw
echo mustel: run complete
.endc
.end
