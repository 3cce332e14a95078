.subckt lf vc_p vc_n z_p z_n vcm preset presetb vss

* FILTER
* One network to vss on each line. The pump sinks Icp from one line at a time, so the differential
* loop sees exactly these values: R = 5.3k, C1 = 15p, C2 = 0.1p plus the ring's load on the line.
Rz_p vc_p z_p {5.3k*res_scale}
C1_p z_p vss {15p*cap_scale}
C2_p vc_p vss {0.1p*cap_scale}
Rz_n vc_n z_n {5.3k*res_scale}
C1_n z_n vss {15p*cap_scale}
C2_n vc_n vss {0.1p*cap_scale}

* PRESET
* The block has no vdd, so the PMOS bulk sits on presetb, which is at vdd whenever the gates are off.
Npre_pn vc_p preset vcm vss nmos_lvt l=20n nfin=4
Npre_pp vc_p presetb vcm presetb pmos_lvt l=20n nfin=4
Npre_nn vc_n preset vcm vss nmos_lvt l=20n nfin=4
Npre_np vc_n presetb vcm presetb pmos_lvt l=20n nfin=4
.ends lf
