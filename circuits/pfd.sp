.subckt pfd ref fb up upb dn dnb vdd vss

* REFERENCE FLOP
* A 7474 with D and preset removed. Gates have 2-fin PMOS and 3-fin NMOS stacks, and the clock and
* the reset drive the device nearest the output. Both flops load ref and fb alike.
Nrg1_pa r1 r4 vdd vdd pmos_lvt l=20n nfin=2
Nrg1_pb r1 r2 vdd vdd pmos_lvt l=20n nfin=2
Nrg1_na r1 r4 rg1_x vss nmos_lvt l=20n nfin=3
Nrg1_nb rg1_x r2 vss vss nmos_lvt l=20n nfin=3
Nrg2_pa r2 ref vdd vdd pmos_lvt l=20n nfin=2
Nrg2_pb r2 rstb vdd vdd pmos_lvt l=20n nfin=2
Nrg2_pc r2 r1 vdd vdd pmos_lvt l=20n nfin=2
Nrg2_na r2 ref rg2_x vss nmos_lvt l=20n nfin=3
Nrg2_nb rg2_x rstb rg2_y vss nmos_lvt l=20n nfin=3
Nrg2_nc rg2_y r1 vss vss nmos_lvt l=20n nfin=3
Nrg3_pa r3 ref vdd vdd pmos_lvt l=20n nfin=2
Nrg3_pb r3 r2 vdd vdd pmos_lvt l=20n nfin=2
Nrg3_pc r3 r4 vdd vdd pmos_lvt l=20n nfin=2
Nrg3_na r3 ref rg3_x vss nmos_lvt l=20n nfin=3
Nrg3_nb rg3_x r2 rg3_y vss nmos_lvt l=20n nfin=3
Nrg3_nc rg3_y r4 vss vss nmos_lvt l=20n nfin=3
Nrg4_pa r4 r3 vdd vdd pmos_lvt l=20n nfin=2
Nrg4_pb r4 rstb vdd vdd pmos_lvt l=20n nfin=2
Nrg4_na r4 r3 rg4_x vss nmos_lvt l=20n nfin=3
Nrg4_nb rg4_x rstb vss vss nmos_lvt l=20n nfin=3
Nrgq_pa qr r2 vdd vdd pmos_lvt l=20n nfin=2
Nrgq_pb qr rqb vdd vdd pmos_lvt l=20n nfin=2
Nrgq_na qr r2 rgq_x vss nmos_lvt l=20n nfin=3
Nrgq_nb rgq_x rqb vss vss nmos_lvt l=20n nfin=3
Nrgqb_pa rqb rstb vdd vdd pmos_lvt l=20n nfin=2
Nrgqb_pb rqb qr vdd vdd pmos_lvt l=20n nfin=2
Nrgqb_pc rqb r3 vdd vdd pmos_lvt l=20n nfin=2
Nrgqb_na rqb rstb rgqb_x vss nmos_lvt l=20n nfin=3
Nrgqb_nb rgqb_x qr rgqb_y vss nmos_lvt l=20n nfin=3
Nrgqb_nc rgqb_y r3 vss vss nmos_lvt l=20n nfin=3

* FEEDBACK FLOP
Nfg1_pa f1 f4 vdd vdd pmos_lvt l=20n nfin=2
Nfg1_pb f1 f2 vdd vdd pmos_lvt l=20n nfin=2
Nfg1_na f1 f4 fg1_x vss nmos_lvt l=20n nfin=3
Nfg1_nb fg1_x f2 vss vss nmos_lvt l=20n nfin=3
Nfg2_pa f2 fb vdd vdd pmos_lvt l=20n nfin=2
Nfg2_pb f2 rstb vdd vdd pmos_lvt l=20n nfin=2
Nfg2_pc f2 f1 vdd vdd pmos_lvt l=20n nfin=2
Nfg2_na f2 fb fg2_x vss nmos_lvt l=20n nfin=3
Nfg2_nb fg2_x rstb fg2_y vss nmos_lvt l=20n nfin=3
Nfg2_nc fg2_y f1 vss vss nmos_lvt l=20n nfin=3
Nfg3_pa f3 fb vdd vdd pmos_lvt l=20n nfin=2
Nfg3_pb f3 f2 vdd vdd pmos_lvt l=20n nfin=2
Nfg3_pc f3 f4 vdd vdd pmos_lvt l=20n nfin=2
Nfg3_na f3 fb fg3_x vss nmos_lvt l=20n nfin=3
Nfg3_nb fg3_x f2 fg3_y vss nmos_lvt l=20n nfin=3
Nfg3_nc fg3_y f4 vss vss nmos_lvt l=20n nfin=3
Nfg4_pa f4 f3 vdd vdd pmos_lvt l=20n nfin=2
Nfg4_pb f4 rstb vdd vdd pmos_lvt l=20n nfin=2
Nfg4_na f4 f3 fg4_x vss nmos_lvt l=20n nfin=3
Nfg4_nb fg4_x rstb vss vss nmos_lvt l=20n nfin=3
Nfgq_pa qf f2 vdd vdd pmos_lvt l=20n nfin=2
Nfgq_pb qf fqb vdd vdd pmos_lvt l=20n nfin=2
Nfgq_na qf f2 fgq_x vss nmos_lvt l=20n nfin=3
Nfgq_nb fgq_x fqb vss vss nmos_lvt l=20n nfin=3
Nfgqb_pa fqb rstb vdd vdd pmos_lvt l=20n nfin=2
Nfgqb_pb fqb qf vdd vdd pmos_lvt l=20n nfin=2
Nfgqb_pc fqb f3 vdd vdd pmos_lvt l=20n nfin=2
Nfgqb_na fqb rstb fgqb_x vss nmos_lvt l=20n nfin=3
Nfgqb_nb fgqb_x qf fgqb_y vss nmos_lvt l=20n nfin=3
Nfgqb_nc fgqb_y f3 vss vss nmos_lvt l=20n nfin=3

* RESET
Ngrst_pa rst0 qr vdd vdd pmos_lvt l=20n nfin=2
Ngrst_pb rst0 qf vdd vdd pmos_lvt l=20n nfin=2
Ngrst_na rst0 qr grst_x vss nmos_lvt l=20n nfin=3
Ngrst_nb grst_x qf vss vss nmos_lvt l=20n nfin=3
Nidl1_p rst1 rst0 vdd vdd pmos_lvt l=86n nfin=1 $ sets the reset pulse: 41 ps at ff, 78 ps at ss
Nidl1_n rst1 rst0 vss vss nmos_lvt l=86n nfin=1 $ same
Nidl2_p rstb rst1 vdd vdd pmos_lvt l=20n nfin=2
Nidl2_n rstb rst1 vss vss nmos_lvt l=20n nfin=2

* DRIVERS
* upb follows Qb, which switches one gate after Q on set and one gate before it on reset, so each
* steering pair makes before it breaks.
Niup1_p up0 qr vdd vdd pmos_lvt l=20n nfin=2
Niup1_n up0 qr vss vss nmos_lvt l=20n nfin=2
Niup2_p up up0 vdd vdd pmos_lvt l=20n nfin=4 $ 64 fins of switch gate, 28 ps edges at ss
Niup2_n up up0 vss vss nmos_lvt l=20n nfin=4
Niupb1_p upb0 rqb vdd vdd pmos_lvt l=20n nfin=2
Niupb1_n upb0 rqb vss vss nmos_lvt l=20n nfin=2
Niupb2_p upb upb0 vdd vdd pmos_lvt l=20n nfin=4 $ 64 fins of switch gate, 28 ps edges at ss
Niupb2_n upb upb0 vss vss nmos_lvt l=20n nfin=4
Nidn1_p dn0 qf vdd vdd pmos_lvt l=20n nfin=2
Nidn1_n dn0 qf vss vss nmos_lvt l=20n nfin=2
Nidn2_p dn dn0 vdd vdd pmos_lvt l=20n nfin=4 $ 64 fins of switch gate, 28 ps edges at ss
Nidn2_n dn dn0 vss vss nmos_lvt l=20n nfin=4
Nidnb1_p dnb0 fqb vdd vdd pmos_lvt l=20n nfin=2
Nidnb1_n dnb0 fqb vss vss nmos_lvt l=20n nfin=2
Nidnb2_p dnb dnb0 vdd vdd pmos_lvt l=20n nfin=4 $ 64 fins of switch gate, 28 ps edges at ss
Nidnb2_n dnb dnb0 vss vss nmos_lvt l=20n nfin=4

* WIRES
Cw_rg1_x rg1_x vss {0.15f*cap_scale}
Cw_rg2_x rg2_x vss {0.15f*cap_scale}
Cw_rg2_y rg2_y vss {0.15f*cap_scale}
Cw_rg3_x rg3_x vss {0.15f*cap_scale}
Cw_rg3_y rg3_y vss {0.15f*cap_scale}
Cw_rg4_x rg4_x vss {0.15f*cap_scale}
Cw_rgq_x rgq_x vss {0.15f*cap_scale}
Cw_rgqb_x rgqb_x vss {0.15f*cap_scale}
Cw_rgqb_y rgqb_y vss {0.15f*cap_scale}
Cw_r1 r1 vss {0.15f*cap_scale}
Cw_r2 r2 vss {0.15f*cap_scale}
Cw_r3 r3 vss {0.15f*cap_scale}
Cw_r4 r4 vss {0.15f*cap_scale}
Cw_qr qr vss {0.15f*cap_scale}
Cw_rqb rqb vss {0.15f*cap_scale}
Cw_fg1_x fg1_x vss {0.15f*cap_scale}
Cw_fg2_x fg2_x vss {0.15f*cap_scale}
Cw_fg2_y fg2_y vss {0.15f*cap_scale}
Cw_fg3_x fg3_x vss {0.15f*cap_scale}
Cw_fg3_y fg3_y vss {0.15f*cap_scale}
Cw_fg4_x fg4_x vss {0.15f*cap_scale}
Cw_fgq_x fgq_x vss {0.15f*cap_scale}
Cw_fgqb_x fgqb_x vss {0.15f*cap_scale}
Cw_fgqb_y fgqb_y vss {0.15f*cap_scale}
Cw_f1 f1 vss {0.15f*cap_scale}
Cw_f2 f2 vss {0.15f*cap_scale}
Cw_f3 f3 vss {0.15f*cap_scale}
Cw_f4 f4 vss {0.15f*cap_scale}
Cw_qf qf vss {0.15f*cap_scale}
Cw_fqb fqb vss {0.15f*cap_scale}
Cw_grst_x grst_x vss {0.15f*cap_scale}
Cw_rst0 rst0 vss {0.15f*cap_scale}
Cw_rst1 rst1 vss {0.15f*cap_scale}
Cw_rstb rstb vss {0.15f*cap_scale}
Cw_up0 up0 vss {0.15f*cap_scale}
Cw_upb0 upb0 vss {0.15f*cap_scale}
Cw_dn0 dn0 vss {0.15f*cap_scale}
Cw_dnb0 dnb0 vss {0.15f*cap_scale}
.ends pfd
