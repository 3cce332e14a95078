ring start-up sequence, one segment continued from the state that the last one left
* case.sp holds the corner, the circuit, the segment's control sources, the last segment's state (.ic), any
* .options interp, and the run's length, step and output spacing (.csparam).
.include case.sp
.options method=trap klu rshunt=1e12
.control
tran $&tprint $&tstop 0 $&tstep
set filetype=binary
write start_stage.raw
echo mustel: run complete
.endc
.end
