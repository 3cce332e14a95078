.subckt buf in out vdd vss
Na_n mid in vss vss nmos_lvt l=20n nfin=4 $ 0.6 fF on the ring node, 5 mV threshold spread
Na_p mid in vdd vdd pmos_lvt l=20n nfin=5
Nb_n out mid vss vss nmos_lvt l=20n nfin=6 $ about 10 ps edges into 4 fF of serializer and 1 fF of wire
Nb_p out mid vdd vdd pmos_lvt l=20n nfin=8
Cw_mid mid vss {0.15f*cap_scale*osc_wire}
.ends buf
