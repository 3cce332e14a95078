.subckt cp up upb dn dnb cp_p cp_n vcm ibias cp_en vdd vss

* ENABLE
Nen_p cp_enb cp_en vdd vdd pmos_lvt l=20n nfin=1
Nen_n cp_enb cp_en vss vss nmos_lvt l=20n nfin=1

* REFERENCE
Nref ibias ibias vss vss nmos_lvt l=480n nfin=78 $ tail density, 300 uA from 39 uA
Npass_n vbt cp_en ibias vss nmos_lvt l=20n nfin=2 $ with 1.5 pF of tail gates, also filters ibias
Npass_p vbt cp_enb ibias vdd pmos_lvt l=20n nfin=2
Nbt_off vbt cp_enb vss vss nmos_lvt l=20n nfin=1

* TAILS
* 0.5 uA per fin at l=480n: 0.7 % sigma per tail at tt, and 85 % of Icp is left at 0.15 V at ss.
Ntail_u tail_u vbt vss vss nmos_lvt l=480n nfin=600
Ntail_d tail_d vbt vss vss nmos_lvt l=480n nfin=600

* STEERING
* UP sinks from cp_n and DN from cp_p, so UP raises vc_p - vc_n.
Nsw_uo cp_n up tail_u vss nmos_lvt l=20n nfin=64 $ 30 mV drop at 0.15 V output
Nsw_ud dump_u upb tail_u vss nmos_lvt l=20n nfin=64 $ matches Nsw_uo
Nsw_do cp_p dn tail_d vss nmos_lvt l=20n nfin=64
Nsw_dd dump_d dnb tail_d vss nmos_lvt l=20n nfin=64

* PMOS BIAS
* The followers stay on while the pump is disabled, so the PFD's pulses move no charge between the
* dumps and the lines through the idle tail nodes.
Nba vbpa ibias vss vss nmos_lvt l=480n nfin=8 $ 4 uA
Nbp vbpa vbpa vdd vdd pmos_lvt l=40n nfin=2

* DUMP FOLLOWER, UP
* The PMOS input pair tracks the line down to 0.15 V. Above about 0.5 V it runs out of range, but by
* then both switches are saturated and the tail node no longer follows the line.
Nfu_t fu_s vbpa vdd vdd pmos_lvt l=40n nfin=2 $ 4 uA
Nfu_1 fu_a dump_u fu_s vdd pmos_lvt l=40n nfin=4 $ weak inversion, widest input range
Nfu_2 fu_o cp_n fu_s vdd pmos_lvt l=40n nfin=4
Nfu_3 fu_a fu_a vss vss nmos_lvt l=40n nfin=2
Nfu_4 fu_o fu_a vss vss nmos_lvt l=40n nfin=2
Nfu_out dump_u fu_o vdd vdd pmos_lvt l=20n nfin=32 $ sources Icp into the dump
Cfu_c fu_o dump_u {40f*cap_scale} $ Miller, gain-bandwidth near 150 MHz
Cfu_d dump_u vss {1p*cap_scale} $ holds the dump within 25 mV while the tail is away

* DUMP FOLLOWER, DOWN
Nfd_t fd_s vbpa vdd vdd pmos_lvt l=40n nfin=2
Nfd_1 fd_a dump_d fd_s vdd pmos_lvt l=40n nfin=4
Nfd_2 fd_o cp_p fd_s vdd pmos_lvt l=40n nfin=4
Nfd_3 fd_a fd_a vss vss nmos_lvt l=40n nfin=2
Nfd_4 fd_o fd_a vss vss nmos_lvt l=40n nfin=2
Nfd_out dump_d fd_o vdd vdd pmos_lvt l=20n nfin=32
Cfd_c fd_o dump_d {40f*cap_scale}
Cfd_d dump_d vss {1p*cap_scale}

* COMMON-MODE FEEDBACK
* The sense resistors pass a differential current of only vdiff / 2 MOhm.
Ravg_p cp_p mid_p {1Meg*res_scale}
Ravg_n cp_n mid_n {1Meg*res_scale}
Nmid_n mid_p cp_en mid_n vss nmos_lvt l=20n nfin=1 $ opens the sense path when disabled
Nmid_p mid_p cp_enb mid_n vdd pmos_lvt l=20n nfin=1
Ncm_t cm_s vbpa vdd vdd pmos_lvt l=40n nfin=2
Ncm_1 cm_a mid_p cm_s vdd pmos_lvt l=40n nfin=4
Ncm_2 vgp vcm cm_s vdd pmos_lvt l=40n nfin=4
Ncm_3 cm_a cm_a vss vss nmos_lvt l=40n nfin=2
Ncm_4 vgp cm_a vss vss nmos_lvt l=40n nfin=2
Ncm_off vgp cp_en vdd vdd pmos_lvt l=20n nfin=1
Ccm vgp vdd {0.2p*cap_scale} $ slow turn-on, so the lines undershoot rather than overshoot at enable

* SOURCES
* They carry only the pulse charge, about 5 uA. Their mismatch flows all cycle and sets most of the
* static error, so they are wide: 0.15 uA per fin, 7 % sigma between the two at ff.
Nsrc_p cp_p vgp vdd vdd pmos_lvt l=160n nfin=32
Nsrc_n cp_n vgp vdd vdd pmos_lvt l=160n nfin=32

* WIRES
Cw_cp_enb cp_enb vss {0.15f*cap_scale}
Cw_vbt vbt vss {0.15f*cap_scale}
Cw_tail_u tail_u vss {0.15f*cap_scale}
Cw_tail_d tail_d vss {0.15f*cap_scale}
Cw_dump_u dump_u vss {0.15f*cap_scale}
Cw_dump_d dump_d vss {0.15f*cap_scale}
Cw_vbpa vbpa vss {0.15f*cap_scale}
Cw_fu_s fu_s vss {0.15f*cap_scale}
Cw_fu_a fu_a vss {0.15f*cap_scale}
Cw_fu_o fu_o vss {0.15f*cap_scale}
Cw_fd_s fd_s vss {0.15f*cap_scale}
Cw_fd_a fd_a vss {0.15f*cap_scale}
Cw_fd_o fd_o vss {0.15f*cap_scale}
Cw_mid_p mid_p vss {0.15f*cap_scale}
Cw_mid_n mid_n vss {0.15f*cap_scale}
Cw_cm_s cm_s vss {0.15f*cap_scale}
Cw_cm_a cm_a vss {0.15f*cap_scale}
Cw_vgp vgp vss {0.15f*cap_scale}
.ends cp
