reg output noise with the ring's measured load
.include case.sp
.options rshunt=1e12
.control
op
noise v(vr) vdd dec 10 1e5 1e9
setplot noise1
wrdata vr_noise.txt onoise_spectrum
echo mustel: run complete
.endc
.end
