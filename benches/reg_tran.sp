reg driving the running ring
* case.sp holds the corner, the ring and buffers on reg, the case's band, control, supply and slow-path
* inputs, the load and supply meters (vload, vreg_supply) and the run's length and step (.csparam).
.include case.sp
.options method=trap klu rshunt=1e9
.control
tran 1p $&tstop 0 $&tstep
set filetype=binary
write reg_tran.raw v(vr) i(vload) i(vreg_supply) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
echo mustel: run complete
.endc
.end
