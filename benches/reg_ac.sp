reg loop gain, broken at the error amplifier's input
* case.sp holds the corner, the bias, reg with its loop opened at the gate of its fb input (ports fb and
* fbx), the ring's measured load and the slow path's inputs. Lbreak closes the loop at DC and Cinj carries
* the test signal, so the loop gain is -v(fb)/v(fbx).
.include case.sp
Lbreak fb fbx 1e3
Cinj fbx inject 1
Vinject inject 0 dc 0 ac 1
.options klu rshunt=1e12
.control
op
print v(vr) v(fb) v(xreg.vs)
ac dec 20 1e3 1e10
wrdata loop_gain.txt real(-v(fb)/v(fbx)) imag(-v(fb)/v(fbx))
echo mustel: run complete
.endc
.end
