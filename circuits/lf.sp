.subckt lf vc_p vc_n z_p z_n vcm preset presetb vss

* FILTER
* One network to vss on each line. The pump sinks Icp from one line at a time, so the differential loop
* sees one line's impedance: R = 5.3k, C1 = 15p, C2 = 0.35p plus the followers' gates and the pump.
Rz_p vc_p z_p {5.3k*res_scale} $ Icp R Kvco / (2 pi N) near 10 MHz
C1_p z_p vss {15p*cap_scale} $ zero at fc/5
C2_p vc_p vss {0.12p*cap_scale} $ with the followers' gates (0.23 pF at tt), 0.35 pF a line
Rz_n vc_n z_n {5.3k*res_scale}
C1_n z_n vss {15p*cap_scale}
C2_n vc_n vss {0.12p*cap_scale}

* PRESET
* The block has no vdd, so the PMOS bulk sits on presetb, which is at vdd whenever the gates are off.
Npre_pn vc_p preset vcm vss nmos_lvt l=20n nfin=4
Npre_pp vc_p presetb vcm presetb pmos_lvt l=20n nfin=4
Npre_nn vc_n preset vcm vss nmos_lvt l=20n nfin=4
Npre_np vc_n presetb vcm presetb pmos_lvt l=20n nfin=4
.ends lf
