.subckt buf in out vdd vss
Na_n mid in vss vss nmos_lvt l=20n nfin=12 $ 1.8 fF on the ring node, 3 mV threshold spread for the quadrature row
Na_p mid in vdd vdd pmos_lvt l=20n nfin=16
Nb_n out mid vss vss nmos_lvt l=20n nfin=6 $ about 10 ps edges into 4 fF of serializer and 1 fF of wire
Nb_p out mid vdd vdd pmos_lvt l=20n nfin=8
Cw_mid mid vss {0.15f*cap_scale*osc_wire}
.ends buf
