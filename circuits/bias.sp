.subckt bias en ibias vbp vcm vdd vss

* ENABLE
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1 $ static
Nen_n enb en vss vss nmos_lvt l=20n nfin=1

* CONSTANT-GM CORE
* Strong inversion (Vgs near 0.46 V at l=640n) halves the rise of I R with temperature that a
* weak-inversion core would give. Length and width keep the seeds' spread of Icp near 5 % sigma.
Nm1 vbn vbn vss vss nmos_lvt l=640n nfin=32 $ 1.2 uA per fin
Nm2 vbpc vbn ns vss nmos_lvt l=640n nfin=128 $ 4:1, Rs sets gm of Nm1 near 1/Rs
Rs ns vss {2.6k*res_scale}
Nm3 vbn vbpc vdd vdd pmos_lvt l=160n nfin=24 $ mirror error dominates the spread, so wide
Nm4 vbpc vbpc vdd vdd pmos_lvt l=160n nfin=24 $ low Vsg leaves 0.13 V for Nm2 at ss

* START-UP
* kick stays high while vbn is at zero and pulls vbpc into vbn. Once vbn settles, Ns has its gate
* below its source.
Nsu1 su1 enb vdd vdd pmos_lvt l=80n nfin=1 $ weak pull-up, a few uA
Nsu2 kick enb su1 vdd pmos_lvt l=80n nfin=1
Nsd kick vbn vss vss nmos_lvt l=20n nfin=2 $ wins over the pull-up at any working vbn
Nsoff kick enb vss vss nmos_lvt l=20n nfin=1
Ns vbpc kick vbn vss nmos_lvt l=20n nfin=2

* SHUT-DOWN
Noff_p vbpc en vdd vdd pmos_lvt l=20n nfin=2 $ switches, sized to win over the core
Noff_n vbn enb vss vss nmos_lvt l=20n nfin=2

* PUMP REFERENCE
Nm5 ibias vbpc vdd vdd pmos_lvt l=160n nfin=24 $ 1 x core current

* HEADER REFERENCE
* Low-density NMOS mirror, so Nm8 still saturates with vbp at 0.155 V at ss. The branch runs 100 uA, five
* times what the ring's mirrors need, because it charges the ring's 10 pF filter capacitor through the
* start-up bypass and 20 uA took about 250 ns to slew it.
Nm6 vbnl vbpc vdd vdd pmos_lvt l=160n nfin=6 $ 10 uA
Nm7 vbnl vbnl vss vss nmos_lvt l=40n nfin=8 $ 1.2 uA per fin
Nm8 vbp vbnl vss vss nmos_lvt l=40n nfin=80 $ 100 uA
Nm9 vbp vbp vdd vdd pmos_lvt l=40n nfin=10 $ 10 uA per fin, mirrored by the ring header
Noff_b vbp en vdd vdd pmos_lvt l=20n nfin=1

* COMMON-MODE REFERENCE
Ndiv_p dtop enb vdd vdd pmos_lvt l=20n nfin=11 $ on-resistance matched to Ndiv_n, vcm within 2 mV of vdd/2
Rtop dtop vcm {10k*res_scale}
Rbot vcm dbot {10k*res_scale}
Ndiv_n dbot en vss vss nmos_lvt l=20n nfin=8
Noff_c vcm enb vss vss nmos_lvt l=20n nfin=1
Cvcm vcm vss {2p*cap_scale}

* WIRES
Cw_enb enb vss {0.15f*cap_scale}
Cw_vbn vbn vss {0.15f*cap_scale}
Cw_vbpc vbpc vss {0.15f*cap_scale}
Cw_ns ns vss {0.15f*cap_scale}
Cw_su1 su1 vss {0.15f*cap_scale}
Cw_kick kick vss {0.15f*cap_scale}
Cw_vbnl vbnl vss {0.15f*cap_scale}
Cw_dtop dtop vss {0.15f*cap_scale}
Cw_dbot dbot vss {0.15f*cap_scale}
.ends bias
