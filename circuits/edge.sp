* COMPARATOR
* Clocked comparator: q is set when inp - inn > refp - refn at a rising clk, and cleared when inp - inn
* falls below that less the hysteresis. en low clears q.
.subckt edge_compare inp inn refp refn clk en flag vdd vss nin=24 nlatch=12 nhys=4

* INPUT PAIRS
* Side a carries inp and the low reference, side b inn and the high one, so the sides balance where
* inp - inn = refp - refn, and both sides see the same gate voltages there whatever the devices' law.
Ntail s clk vss vss nmos_lvt l=20n nfin=8
Nin_a da inp s vss nmos_lvt l=40n nfin={nin} $ 2 mV sigma each
Nrf_a da refn s vss nmos_lvt l=40n nfin={nin}
Nin_b db inn s vss nmos_lvt l=40n nfin={nin}
Nrf_b db refp s vss nmos_lvt l=40n nfin={nin}

* HYSTERESIS
* While q is set, side a carries a reference device of nhys/nin more, so inp must fall by about that
* share of the input devices' overdrive before the decision turns.
Nhys da refp hs vss nmos_lvt l=40n nfin={nhys}
Nhys_sw hs q s vss nmos_lvt l=20n nfin=8
Nhys_b db refp hs_b vss nmos_lvt l=40n nfin={nhys} $ never on; loads db as Nhys loads da
Nhys_bsw hs_b vss s vss nmos_lvt l=20n nfin=8

* LATCH
Nla oa ob da vss nmos_lvt l=20n nfin={nlatch}
Nlb ob oa db vss nmos_lvt l=20n nfin={nlatch}
Npa oa ob vdd vdd pmos_lvt l=20n nfin={nlatch}
Npb ob oa vdd vdd pmos_lvt l=20n nfin={nlatch}

* PRECHARGE
Npc_oa oa clk vdd vdd pmos_lvt l=20n nfin=2
Npc_ob ob clk vdd vdd pmos_lvt l=20n nfin=2
Npc_da da clk vdd vdd pmos_lvt l=20n nfin=2
Npc_db db clk vdd vdd pmos_lvt l=20n nfin=2

* HOLD
* Gates keep the latch off oa and ob: a set-reset latch on them would feed its own switching back into
* the one that tries to flip it, a few mV of offset toward the state held. sa and ra are low in precharge.
Nsa_p sa oa vdd vdd pmos_lvt l=20n nfin=2
Nsa_n sa oa vss vss nmos_lvt l=20n nfin=3 $ loads oa as the gate below loads ob
Nra_pa ra ob vdd vdd pmos_lvt l=20n nfin=2 $ ra = not (ob and en)
Nra_pb ra en vdd vdd pmos_lvt l=20n nfin=2
Nra_na ra ob ra_x vss nmos_lvt l=20n nfin=3
Nra_nb ra_x en vss vss nmos_lvt l=20n nfin=3
Nsq_pa sq_x ra vdd vdd pmos_lvt l=20n nfin=3 $ q = not (ra or qb)
Nsq_pb q qb sq_x vdd pmos_lvt l=20n nfin=3
Nsq_na q ra vss vss nmos_lvt l=20n nfin=2
Nsq_nb q qb vss vss nmos_lvt l=20n nfin=2
Nsb_pa sb_x sa vdd vdd pmos_lvt l=20n nfin=3 $ qb = not (sa or q)
Nsb_pb qb q sb_x vdd pmos_lvt l=20n nfin=3
Nsb_na qb sa vss vss nmos_lvt l=20n nfin=2
Nsb_nb qb q vss vss nmos_lvt l=20n nfin=2

* OUTPUT
Nout_p flag qb vdd vdd pmos_lvt l=20n nfin=3 $ 1 fF of wire and a logic input
Nout_n flag qb vss vss nmos_lvt l=20n nfin=2

* WIRES
Cw_s s vss {0.15f*cap_scale}
Cw_hs hs vss {0.15f*cap_scale}
Cw_hs_b hs_b vss {0.15f*cap_scale}
Cw_da da vss {0.15f*cap_scale}
Cw_db db vss {0.15f*cap_scale}
Cw_oa oa vss {0.15f*cap_scale}
Cw_ob ob vss {0.15f*cap_scale}
Cw_sa sa vss {0.15f*cap_scale}
Cw_ra ra vss {0.15f*cap_scale}
Cw_ra_x ra_x vss {0.15f*cap_scale}
Cw_q q vss {0.15f*cap_scale}
Cw_qb qb vss {0.15f*cap_scale}
Cw_sq_x sq_x vss {0.15f*cap_scale}
Cw_sb_x sb_x vss {0.15f*cap_scale}
.ends edge_compare

.subckt edge z_p z_n en clk near_high near_low vdd vss

* ENABLE
Nen_n enb en vss vss nmos_lvt l=20n nfin=1
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1

* CLOCK GATE
* The comparators sit in precharge while en is low, so they draw no current.
Ncg_pa clkn clk vdd vdd pmos_lvt l=20n nfin=2
Ncg_pb clkn en vdd vdd pmos_lvt l=20n nfin=2
Ncg_na clkn clk cg_x vss nmos_lvt l=20n nfin=3
Ncg_nb cg_x en vss vss nmos_lvt l=20n nfin=3
Ncg_ip clkg clkn vdd vdd pmos_lvt l=20n nfin=6 $ two tails and eight precharge gates
Ncg_in clkg clkn vss vss nmos_lvt l=20n nfin=4

* THRESHOLD LADDER
* Taps at 9/14 and 5/14 of vdd, so the trip lies at 2/7 of vdd (0.2 V at 0.70 V). The switches open the
* ladder while en is low.
Nlad_p lad_t enb vdd vdd pmos_lvt l=20n nfin=16 $ 2 mV drop, 0.3 % of the trip
Rlad_t lad_t hi {50k*res_scale} $ 5 uA through 140 kOhm, 3.5 uW
Rlad_m hi lo {40k*res_scale}
Rlad_b lo lad_b {50k*res_scale}
Nlad_n lad_b en vss vss nmos_lvt l=20n nfin=12 $ on-resistance matched to Nlad_p
Chi hi vss {2p*cap_scale} $ each decision takes about 4 fC from the tap, a 2 mV dip
Clo lo vss {2p*cap_scale}

* COMPARATORS
* near_high when z_p - z_n > hi - lo, near_low when z_n - z_p > hi - lo.
xhigh z_p z_n hi lo clkg en near_high vdd vss edge_compare
xlow z_n z_p hi lo clkg en near_low vdd vss edge_compare

* WIRES
Cw_enb enb vss {0.15f*cap_scale}
Cw_clkn clkn vss {0.15f*cap_scale}
Cw_cg_x cg_x vss {0.15f*cap_scale}
Cw_clkg clkg vss {0.15f*cap_scale}
Cw_lad_t lad_t vss {0.15f*cap_scale}
Cw_lad_b lad_b vss {0.15f*cap_scale}
.ends edge
