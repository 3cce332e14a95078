ring on a forced supply, for its load line and df/dvr
.include case.sp
.options method=trap klu rshunt=1e9
.control
tran 1p $&tstop 0 $&tstep
set filetype=binary
write reg_force.raw v(vr) i(vforce) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
echo mustel: run complete
.endc
.end
