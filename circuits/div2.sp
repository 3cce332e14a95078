.subckt div2 in out outb vdd vss
* STAGE 1, OPEN WHILE IN IS LOW
Nmp1 a1 q vdd vdd pmos_lvt l=20n nfin=2 $ data stack top
Nmp2 a in a1 vdd pmos_lvt l=20n nfin=2 $ clocked, one of four input gates (about 0.45 fF in all)
Nmn1 a q vss vss nmos_lvt l=20n nfin=1 $ only pulls a low, never races the stack

* STAGE 2, PRECHARGED WHILE IN IS LOW
Nmp3 b in vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Nmn2 b a b1 vss nmos_lvt l=20n nfin=2
Nmn3 b1 in vss vss nmos_lvt l=20n nfin=2 $ clocked foot

* STAGE 3, EVALUATES WHILE IN IS HIGH
Nmp4 q b vdd vdd pmos_lvt l=20n nfin=2
Nmn4 q in q1 vss nmos_lvt l=20n nfin=2 $ clocked device next to the output
Nmn5 q1 b vss vss nmos_lvt l=20n nfin=2

* OUTPUTS
Nmp6 out q vdd vdd pmos_lvt l=20n nfin=2 $ div678 clock input and 1 fF wire
Nmn6 out q vss vss nmos_lvt l=20n nfin=2
Nmp7 outb out vdd vdd pmos_lvt l=20n nfin=1 $ 1 fF wire only
Nmn7 outb out vss vss nmos_lvt l=20n nfin=1

* WIRE LOADS
Cw_a a vss {0.15f*cap_scale}
Cw_a1 a1 vss {0.15f*cap_scale}
Cw_b b vss {0.15f*cap_scale}
Cw_b1 b1 vss {0.15f*cap_scale}
Cw_q q vss {0.15f*cap_scale}
Cw_q1 q1 vss {0.15f*cap_scale}
.ends div2
