reg slow path, from z_p - z_n to vr
* case.sp holds the corner, the bias and reg on the ring's load line with track_en high, and z_p and z_n at
* the control's DC level, with AC sources of +-0.5 V. Lhold keeps Cs at the slow path's centre at DC, as the
* preset leaves it, where the transconductor's DC current at that control would rail it; above 10 Hz Lhold
* is open against Rkeep.
.include case.sp
Lhold xreg.vs xreg.vmid 1e9
.options klu rshunt=1e12
.control
op
print v(vr) v(xreg.vs) v(xreg.vmid) i(lhold)
ac dec 10 10 1e9
wrdata slow_ac.txt real(v(vr)) imag(v(vr))
echo mustel: run complete
.endc
.end
