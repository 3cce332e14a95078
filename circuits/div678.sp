.subckt div678 in sel0 sel1 out vdd vss
* CLOCK
Nc1p ckb in vdd vdd pmos_lvt l=20n nfin=2 $ input gate kept small, div2 drives it
Nc1n ckb in vss vss nmos_lvt l=20n nfin=2
Nc2p ck ckb vdd vdd pmos_lvt l=20n nfin=3 $ twelve clocked gates on each phase
Nc2n ck ckb vss vss nmos_lvt l=20n nfin=3

* RATIO DECODE
Nr1p sel0b sel0 vdd vdd pmos_lvt l=20n nfin=1
Nr1n sel0b sel0 vss vss nmos_lvt l=20n nfin=1
Nr2p r7 sel1 vdd vdd pmos_lvt l=20n nfin=1 $ div7 = not sel1 and sel0
Nr2q div7 sel0b r7 vdd pmos_lvt l=20n nfin=1
Nr2n div7 sel1 vss vss nmos_lvt l=20n nfin=1
Nr2m div7 sel0b vss vss nmos_lvt l=20n nfin=1
Nr3p r6 sel1 vdd vdd pmos_lvt l=20n nfin=1 $ div6 = not sel1 and not sel0
Nr3q div6 sel0 r6 vdd pmos_lvt l=20n nfin=1
Nr3n div6 sel1 vss vss nmos_lvt l=20n nfin=1
Nr3m div6 sel0 vss vss nmos_lvt l=20n nfin=1

* FLOP 0
Nt0n d0 ckb m0 vss nmos_lvt l=20n nfin=2 $ master open while in is low
Nt0p d0 ck m0 vdd pmos_lvt l=20n nfin=2
Ni0p mb0 m0 vdd vdd pmos_lvt l=20n nfin=2
Ni0n mb0 m0 vss vss nmos_lvt l=20n nfin=2
Nk0p1 km0p mb0 vdd vdd pmos_lvt l=20n nfin=1 $ clocked keeper, never fights the gate
Nk0p2 m0 ckb km0p vdd pmos_lvt l=20n nfin=1
Nk0n2 m0 ck km0n vss nmos_lvt l=20n nfin=1
Nk0n1 km0n mb0 vss vss nmos_lvt l=20n nfin=1
Ns0n mb0 ck qb0 vss nmos_lvt l=20n nfin=2 $ slave open while in is high
Ns0p mb0 ckb qb0 vdd pmos_lvt l=20n nfin=2
Nq0p q0 qb0 vdd vdd pmos_lvt l=20n nfin=2
Nq0n q0 qb0 vss vss nmos_lvt l=20n nfin=2
Nh0p1 ks0p q0 vdd vdd pmos_lvt l=20n nfin=1
Nh0p2 qb0 ck ks0p vdd pmos_lvt l=20n nfin=1
Nh0n2 qb0 ckb ks0n vss nmos_lvt l=20n nfin=1
Nh0n1 ks0n q0 vss vss nmos_lvt l=20n nfin=1

* FLOP 1
Nt1n d1 ckb m1 vss nmos_lvt l=20n nfin=2
Nt1p d1 ck m1 vdd pmos_lvt l=20n nfin=2
Ni1p mb1 m1 vdd vdd pmos_lvt l=20n nfin=2
Ni1n mb1 m1 vss vss nmos_lvt l=20n nfin=2
Nk1p1 km1p mb1 vdd vdd pmos_lvt l=20n nfin=1
Nk1p2 m1 ckb km1p vdd pmos_lvt l=20n nfin=1
Nk1n2 m1 ck km1n vss nmos_lvt l=20n nfin=1
Nk1n1 km1n mb1 vss vss nmos_lvt l=20n nfin=1
Ns1n mb1 ck qb1 vss nmos_lvt l=20n nfin=2
Ns1p mb1 ckb qb1 vdd pmos_lvt l=20n nfin=2
Nq1p q1 qb1 vdd vdd pmos_lvt l=20n nfin=2
Nq1n q1 qb1 vss vss nmos_lvt l=20n nfin=2
Nh1p1 ks1p q1 vdd vdd pmos_lvt l=20n nfin=1
Nh1p2 qb1 ck ks1p vdd pmos_lvt l=20n nfin=1
Nh1n2 qb1 ckb ks1n vss nmos_lvt l=20n nfin=1
Nh1n1 ks1n q1 vss vss nmos_lvt l=20n nfin=1

* FLOP 2
Nt2n d2 ckb m2 vss nmos_lvt l=20n nfin=2
Nt2p d2 ck m2 vdd pmos_lvt l=20n nfin=2
Ni2p mb2 m2 vdd vdd pmos_lvt l=20n nfin=2
Ni2n mb2 m2 vss vss nmos_lvt l=20n nfin=2
Nk2p1 km2p mb2 vdd vdd pmos_lvt l=20n nfin=1
Nk2p2 m2 ckb km2p vdd pmos_lvt l=20n nfin=1
Nk2n2 m2 ck km2n vss nmos_lvt l=20n nfin=1
Nk2n1 km2n mb2 vss vss nmos_lvt l=20n nfin=1
Ns2n mb2 ck qb2 vss nmos_lvt l=20n nfin=2
Ns2p mb2 ckb qb2 vdd pmos_lvt l=20n nfin=2
Nq2p q2 qb2 vdd vdd pmos_lvt l=20n nfin=2
Nq2n q2 qb2 vss vss nmos_lvt l=20n nfin=2
Nh2p1 ks2p q2 vdd vdd pmos_lvt l=20n nfin=1
Nh2p2 qb2 ck ks2p vdd pmos_lvt l=20n nfin=1
Nh2n2 qb2 ckb ks2n vss nmos_lvt l=20n nfin=1
Nh2n1 ks2n q2 vss vss nmos_lvt l=20n nfin=1

* NEXT STATE
* The count runs up to 7 and reloads 8 - N: 2 for N = 6, 1 for N = 7, 0 for N = 8.
* Every state reaches 7 within eight input cycles, so no reset is needed.
* bit 0, d0 = not q0 or (q1 and q2 and div7)
Nx0p1 x0 q1 vdd vdd pmos_lvt l=20n nfin=1
Nx0p2 x0 q2 vdd vdd pmos_lvt l=20n nfin=1
Nx0p3 x0 div7 vdd vdd pmos_lvt l=20n nfin=1
Nx0n1 x0 q1 x0a vss nmos_lvt l=20n nfin=2 $ three-high stack
Nx0n2 x0a q2 x0b vss nmos_lvt l=20n nfin=2
Nx0n3 x0b div7 vss vss nmos_lvt l=20n nfin=2
Nd0p1 d0 q0 vdd vdd pmos_lvt l=20n nfin=1
Nd0p2 d0 x0 vdd vdd pmos_lvt l=20n nfin=1
Nd0n1 d0 q0 d0a vss nmos_lvt l=20n nfin=1
Nd0n2 d0a x0 vss vss nmos_lvt l=20n nfin=1

* bit 1, d1 = not (q0 q1 t1 or qb0 qb1), t1 = not (q2 and div6)
Nu1p1 t1 q2 vdd vdd pmos_lvt l=20n nfin=1
Nu1p2 t1 div6 vdd vdd pmos_lvt l=20n nfin=1
Nu1n1 t1 q2 t1a vss nmos_lvt l=20n nfin=1
Nu1n2 t1a div6 vss vss nmos_lvt l=20n nfin=1
Nd1p1 d1p q0 vdd vdd pmos_lvt l=20n nfin=2
Nd1p2 d1p q1 vdd vdd pmos_lvt l=20n nfin=2
Nd1p3 d1p t1 vdd vdd pmos_lvt l=20n nfin=2
Nd1p4 d1 qb0 d1p vdd pmos_lvt l=20n nfin=2
Nd1p5 d1 qb1 d1p vdd pmos_lvt l=20n nfin=2
Nd1n1 d1 q0 d1a vss nmos_lvt l=20n nfin=2
Nd1n2 d1a q1 d1b vss nmos_lvt l=20n nfin=2
Nd1n3 d1b t1 vss vss nmos_lvt l=20n nfin=2
Nd1n4 d1 qb0 d1c vss nmos_lvt l=20n nfin=1
Nd1n5 d1c qb1 vss vss nmos_lvt l=20n nfin=1

* bit 2, d2 = q2 xor (q0 and q1) = not (q2 c2 or qb2 n2)
Nn2p1 n2 q0 vdd vdd pmos_lvt l=20n nfin=1
Nn2p2 n2 q1 vdd vdd pmos_lvt l=20n nfin=1
Nn2n1 n2 q0 n2a vss nmos_lvt l=20n nfin=1
Nn2n2 n2a q1 vss vss nmos_lvt l=20n nfin=1
Nw2p1 c2a qb0 vdd vdd pmos_lvt l=20n nfin=1
Nw2p2 c2 qb1 c2a vdd pmos_lvt l=20n nfin=1
Nw2n1 c2 qb0 vss vss nmos_lvt l=20n nfin=1
Nw2n2 c2 qb1 vss vss nmos_lvt l=20n nfin=1
Nd2p1 d2p q2 vdd vdd pmos_lvt l=20n nfin=2
Nd2p2 d2p c2 vdd vdd pmos_lvt l=20n nfin=2
Nd2p3 d2 qb2 d2p vdd pmos_lvt l=20n nfin=2
Nd2p4 d2 n2 d2p vdd pmos_lvt l=20n nfin=2
Nd2n1 d2 q2 d2a vss nmos_lvt l=20n nfin=1
Nd2n2 d2a c2 vss vss nmos_lvt l=20n nfin=1
Nd2n3 d2 qb2 d2b vss nmos_lvt l=20n nfin=1
Nd2n4 d2b n2 vss vss nmos_lvt l=20n nfin=1

* OUTPUT
* out follows q2 and rises on the count from 3 to 4 at every ratio.
Nop out qb2 vdd vdd pmos_lvt l=20n nfin=2 $ PFD clock input and 1 fF wire
Non out qb2 vss vss nmos_lvt l=20n nfin=2

* WIRE LOADS
Cw_ckb ckb vss {0.15f*cap_scale}
Cw_ck ck vss {0.15f*cap_scale}
Cw_sel0b sel0b vss {0.15f*cap_scale}
Cw_r7 r7 vss {0.15f*cap_scale}
Cw_div7 div7 vss {0.15f*cap_scale}
Cw_r6 r6 vss {0.15f*cap_scale}
Cw_div6 div6 vss {0.15f*cap_scale}
Cw_d0 d0 vss {0.15f*cap_scale}
Cw_m0 m0 vss {0.15f*cap_scale}
Cw_mb0 mb0 vss {0.15f*cap_scale}
Cw_km0p km0p vss {0.15f*cap_scale}
Cw_km0n km0n vss {0.15f*cap_scale}
Cw_qb0 qb0 vss {0.15f*cap_scale}
Cw_q0 q0 vss {0.15f*cap_scale}
Cw_ks0p ks0p vss {0.15f*cap_scale}
Cw_ks0n ks0n vss {0.15f*cap_scale}
Cw_d1 d1 vss {0.15f*cap_scale}
Cw_m1 m1 vss {0.15f*cap_scale}
Cw_mb1 mb1 vss {0.15f*cap_scale}
Cw_km1p km1p vss {0.15f*cap_scale}
Cw_km1n km1n vss {0.15f*cap_scale}
Cw_qb1 qb1 vss {0.15f*cap_scale}
Cw_q1 q1 vss {0.15f*cap_scale}
Cw_ks1p ks1p vss {0.15f*cap_scale}
Cw_ks1n ks1n vss {0.15f*cap_scale}
Cw_d2 d2 vss {0.15f*cap_scale}
Cw_m2 m2 vss {0.15f*cap_scale}
Cw_mb2 mb2 vss {0.15f*cap_scale}
Cw_km2p km2p vss {0.15f*cap_scale}
Cw_km2n km2n vss {0.15f*cap_scale}
Cw_qb2 qb2 vss {0.15f*cap_scale}
Cw_q2 q2 vss {0.15f*cap_scale}
Cw_ks2p ks2p vss {0.15f*cap_scale}
Cw_ks2n ks2n vss {0.15f*cap_scale}
Cw_x0 x0 vss {0.15f*cap_scale}
Cw_x0a x0a vss {0.15f*cap_scale}
Cw_x0b x0b vss {0.15f*cap_scale}
Cw_d0a d0a vss {0.15f*cap_scale}
Cw_t1 t1 vss {0.15f*cap_scale}
Cw_t1a t1a vss {0.15f*cap_scale}
Cw_d1p d1p vss {0.15f*cap_scale}
Cw_d1a d1a vss {0.15f*cap_scale}
Cw_d1b d1b vss {0.15f*cap_scale}
Cw_d1c d1c vss {0.15f*cap_scale}
Cw_n2 n2 vss {0.15f*cap_scale}
Cw_n2a n2a vss {0.15f*cap_scale}
Cw_c2a c2a vss {0.15f*cap_scale}
Cw_c2 c2 vss {0.15f*cap_scale}
Cw_d2p d2p vss {0.15f*cap_scale}
Cw_d2a d2a vss {0.15f*cap_scale}
Cw_d2b d2b vss {0.15f*cap_scale}
.ends div678
