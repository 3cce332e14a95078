* INVERTER
* One stage inverter on the starved supply vr. l=40n for flicker noise and matching.
.subckt ring_inverter in out vr vdd vss n=180 p=240
Nn out in vss vss nmos_lvt l=40n nfin={n}
Np out in vr vdd pmos_lvt l=40n nfin={p} $ pmos l=40n gives about 0.77 of the nmos current a fin
.ends ring_inverter

* VARACTOR SLICE
* Each varactor is coupled to the node through Cc, ten times its inverted capacitance, so the coupled
* terminal follows about 0.9 of the node swing around the DC level that R sets from gbias. The other
* terminal sits on a follower output, so the varactor turns on near mid-swing and the share of the cycle
* that it conducts moves with the control. R (Cc + Cv) is 0.4 ns in every slice, so a band step settles
* within a few periods, and R stays five times the coupling reactance at 2 GHz.
.subckt ring_slice node tune_p tune_n gbias_p gbias_n vdd vss nv=3
Cc_p node g_p {nv*2f*cap_scale}
R_p g_p gbias_p {180k/nv*res_scale}
Nv_p tune_p g_p tune_p vss nmos_lvt l=80n nfin={nv} $ on while g_p is above tune_p + Vtn, more as vc_p falls
Cc_n node g_n {nv*2f*cap_scale}
R_n g_n gbias_n {180k/nv*res_scale}
Nv_n g_n tune_n g_n vss nmos_lvt l=80n nfin={nv} $ on while g_n is below tune_n - Vtn, more as vc_n rises
Cw_g_p g_p vss {0.15f*cap_scale*osc_wire}
Cw_g_n g_n vss {0.15f*cap_scale*osc_wire}
.ends ring_slice

* BANK BRANCH
* Weight w scales the gate, the capacitor and the slice together, so every branch adds tuning in
* proportion to its load and its gate time constant (about 4 ps) is the same in every branch.
.subckt ring_branch node band bandb tune_p tune_n gbias_p gbias_n vdd vss w=1
Ns_n node band br vss nmos_lvt l=20n nfin={11*w}
Ns_p node bandb br vdd pmos_lvt l=20n nfin={11*w}
Rkeep node br {100k*res_scale} $ holds an off branch at the node's mean, so switching it in does not kick gbias
Nq vss br vss vss nmos_lvt l=80n nfin={36*w} $ gate capacitor, tracks the inverters' oxide
xslice br tune_p tune_n gbias_p gbias_n vdd vss ring_slice nv={2*w}
Cw_br br vss {0.15f*cap_scale*osc_wire}
.ends ring_branch

.subckt ring vc_p vc_n band0 band1 band2 band3 band4 osc_en osc_start vbp vr ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* FOLLOWER BIAS FILTER
* 16 kHz corner keeps the bias node's noise off the followers, whose currents set the lines' level shift.
Rf vbp vbpf {1e6*res_scale}
Cf vbpf vss {10p*cap_scale}

* FILTER BYPASS
* Shorts the filter resistor while osc_start is high, so the followers settle within the start-up wait.
Nsta_i osc_startb osc_start vss vss nmos_lvt l=20n nfin=1
Nsta_ip osc_startb osc_start vdd vdd pmos_lvt l=20n nfin=1
Nbyp_n vbp osc_start vbpf vss nmos_lvt l=20n nfin=16 $ about 1 kOhm, 12 ns with the filter capacitor at ss
Nbyp_p vbp osc_startb vbpf vdd pmos_lvt l=20n nfin=16

* ENABLE
Nen_n osc_enb osc_en vss vss nmos_lvt l=20n nfin=2
Nen_p osc_enb osc_en vdd vdd pmos_lvt l=20n nfin=2
Ndis vr osc_enb vss vss nmos_lvt l=20n nfin=16 $ empties the ring supply while disabled; 4 fins left 68 mV against the pass device leakage at ss

* CLEAR
* Every node is pulled to vss while disabled. The supply alone leaves the stopped state's odd nodes near
* 0.15 V after 32 ns, and the pattern latches again at enable.
Nclr0 ph0 osc_enb vss vss nmos_lvt l=20n nfin=2
Nclr1 ph1 osc_enb vss vss nmos_lvt l=20n nfin=2
Nclr2 ph2 osc_enb vss vss nmos_lvt l=20n nfin=2
Nclr3 ph3 osc_enb vss vss nmos_lvt l=20n nfin=2
Nclr4 ph4 osc_enb vss vss nmos_lvt l=20n nfin=2
Nclr5 ph5 osc_enb vss vss nmos_lvt l=20n nfin=2
Nclr6 ph6 osc_enb vss vss nmos_lvt l=20n nfin=2
Nclr7 ph7 osc_enb vss vss nmos_lvt l=20n nfin=2

* START
* ph0 is held low until vr passes about 0.3 V, so an enabled ring leaves its symmetric state at once.
Ndet_n hold vr vss vss nmos_lvt l=40n nfin=2
Ndet_p hold vr vdd vdd pmos_lvt l=40n nfin=1
Nhold ph0 hold vss vss nmos_lvt l=20n nfin=8 $ about 0.1 % of the ph0 load, below 0.1 degree

* BAND COMPLEMENTS
Nbi0_n band0b band0 vss vss nmos_lvt l=20n nfin=4
Nbi0_p band0b band0 vdd vdd pmos_lvt l=20n nfin=4
Nbi1_n band1b band1 vss vss nmos_lvt l=20n nfin=4
Nbi1_p band1b band1 vdd vdd pmos_lvt l=20n nfin=4
Nbi2_n band2b band2 vss vss nmos_lvt l=20n nfin=4
Nbi2_p band2b band2 vdd vdd pmos_lvt l=20n nfin=4
Nbi3_n band3b band3 vss vss nmos_lvt l=20n nfin=4
Nbi3_p band3b band3 vdd vdd pmos_lvt l=20n nfin=4
Nbi4_n band4b band4 vss vss nmos_lvt l=20n nfin=4
Nbi4_p band4b band4 vdd vdd pmos_lvt l=20n nfin=4

* FOLLOWER BIAS
* 20 uA from the filtered header reference into low-density diodes, so each follower's current source
* saturates within about 3 kT/q. The constant-gm current rises at hot, where the followers need it.
Nfb_ref fb_n vbpf vdd vdd pmos_lvt l=40n nfin=2 $ 10 uA a fin, as the bias block's header diode
Nfb_dn fb_n fb_n vss vss nmos_lvt l=40n nfin=400 $ 0.05 uA a fin, weak inversion
Nfb_mn fb_p fb_n vss vss nmos_lvt l=40n nfin=400
Nfb_dp fb_p fb_p vdd vdd pmos_lvt l=40n nfin=400

* TUNING FOLLOWERS
* The control lines see only the followers' gates. Both followers run in weak inversion with a gate-source
* voltage of at most 0.13 V (ff), because the lines span 0.19 to 0.49 V at ff with the pump's 50 mV
* common-mode dip, and each current source must stay saturated at both window edges. The width sets that
* voltage and keeps flicker noise down.
Nfollow_p vdd vc_p tune_p vss nmos_lvt l=20n nfin=20000
Nsink_p tune_p fb_n vss vss nmos_lvt l=40n nfin=700 $ 35 uA, equivalent pole above 0.5 GHz at ss with the full bank
Nfollow_n vss vc_n tune_n vdd pmos_lvt l=20n nfin=20000 $ same gate load as vc_p, so the dip stays common
Nsource_n tune_n fb_p vdd vdd pmos_lvt l=40n nfin=700
Chold_p tune_p vss {50f*cap_scale} $ holds the line against the slices' charge at 8 times the ring frequency
Chold_n tune_n vss {50f*cap_scale}

* SLICE GATE BIAS
* Replica followers set the DC level of the coupled varactor terminals from two taps of vdd, so gbias tracks
* its follower's output over the corners. The replicas run below their followers' current density (a tenth
* for vc_n, 0.4 for vc_p), which lowers their gate-source voltage by n kT/q ln(ratio) and so raises the step
* between gbias and the follower output at hot, as the slices need at ss. The taps are stiff, because the
* replicas' gates are large.
Rtap_p1 vdd tap_p {1.3k*res_scale}
Rtap_p2 tap_p vss {8.7k*res_scale} $ 0.87 vdd
Nrep_p vdd tap_p gbias_p vss nmos_lvt l=20n nfin=80000
Nrsink_p gbias_p fb_n vss vss nmos_lvt l=40n nfin=1120 $ 56 uA, pulls gbias_p down after the enable kicks it up
Cgb_p gbias_p vss {0.2p*cap_scale}
Rtap_n1 vdd tap_n {8.2k*res_scale}
Rtap_n2 tap_n vss {1.8k*res_scale} $ 0.18 vdd
Nrep_n vss tap_n gbias_n vdd pmos_lvt l=20n nfin=80000
Nrsource_n gbias_n fb_p vdd vdd pmos_lvt l=40n nfin=280 $ 14 uA; the replica itself sinks the enable's kick
Cgb_n gbias_n vss {0.2p*cap_scale}

* STAGES
* Inverter ph_k to ph_k+5, so ph_k+1 lags ph_k by 45 degrees. Cross-coupled pairs on ph_k, ph_k+4 at a third
* of the main inverter, strong enough to hold the pair complementary and too weak to latch it.
xmain0 ph0 ph5 vr vdd vss ring_inverter n=180 p=240
xmain1 ph1 ph6 vr vdd vss ring_inverter n=180 p=240
xmain2 ph2 ph7 vr vdd vss ring_inverter n=180 p=240
xmain3 ph3 ph0 vr vdd vss ring_inverter n=180 p=240
xmain4 ph4 ph1 vr vdd vss ring_inverter n=180 p=240
xmain5 ph5 ph2 vr vdd vss ring_inverter n=180 p=240
xmain6 ph6 ph3 vr vdd vss ring_inverter n=180 p=240
xmain7 ph7 ph4 vr vdd vss ring_inverter n=180 p=240
xcross0 ph0 ph4 vr vdd vss ring_inverter n=60 p=81
xcross1 ph1 ph5 vr vdd vss ring_inverter n=60 p=81
xcross2 ph2 ph6 vr vdd vss ring_inverter n=60 p=81
xcross3 ph3 ph7 vr vdd vss ring_inverter n=60 p=81
xcross4 ph4 ph0 vr vdd vss ring_inverter n=60 p=81
xcross5 ph5 ph1 vr vdd vss ring_inverter n=60 p=81
xcross6 ph6 ph2 vr vdd vss ring_inverter n=60 p=81
xcross7 ph7 ph3 vr vdd vss ring_inverter n=60 p=81

* BASE LOAD
* Gate capacitors, not ideal ones, so the load tracks the oxide of the inverters that drive it. The base
* slice is sized against all the untuned load of the node (base capacitor, devices, buffer, wires, the
* bank's off state), so Kvco/f of the top band matches the bank's.
Nbase0 vss ph0 vss vss nmos_lvt l=80n nfin=760 $ l=80n keeps the overlap share small
Nbase1 vss ph1 vss vss nmos_lvt l=80n nfin=760
Nbase2 vss ph2 vss vss nmos_lvt l=80n nfin=760
Nbase3 vss ph3 vss vss nmos_lvt l=80n nfin=760
Nbase4 vss ph4 vss vss nmos_lvt l=80n nfin=760
Nbase5 vss ph5 vss vss nmos_lvt l=80n nfin=760
Nbase6 vss ph6 vss vss nmos_lvt l=80n nfin=760
Nbase7 vss ph7 vss vss nmos_lvt l=80n nfin=760
xbase0 ph0 tune_p tune_n gbias_p gbias_n vdd vss ring_slice nv=78 $ 82 gave Kvco/f 10 % higher in the top band than in band 31 at ff
xbase1 ph1 tune_p tune_n gbias_p gbias_n vdd vss ring_slice nv=78
xbase2 ph2 tune_p tune_n gbias_p gbias_n vdd vss ring_slice nv=78
xbase3 ph3 tune_p tune_n gbias_p gbias_n vdd vss ring_slice nv=78
xbase4 ph4 tune_p tune_n gbias_p gbias_n vdd vss ring_slice nv=78
xbase5 ph5 tune_p tune_n gbias_p gbias_n vdd vss ring_slice nv=78
xbase6 ph6 tune_p tune_n gbias_p gbias_n vdd vss ring_slice nv=78
xbase7 ph7 tune_p tune_n gbias_p gbias_n vdd vss ring_slice nv=78

* BANK
* A band bit of 1 switches its branch in and lowers the frequency.
xbank0_0 ph0 band0 band0b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=1
xbank0_1 ph0 band1 band1b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=2
xbank0_2 ph0 band2 band2b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=4
xbank0_3 ph0 band3 band3b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=8
xbank0_4 ph0 band4 band4b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=16
xbank1_0 ph1 band0 band0b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=1
xbank1_1 ph1 band1 band1b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=2
xbank1_2 ph1 band2 band2b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=4
xbank1_3 ph1 band3 band3b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=8
xbank1_4 ph1 band4 band4b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=16
xbank2_0 ph2 band0 band0b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=1
xbank2_1 ph2 band1 band1b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=2
xbank2_2 ph2 band2 band2b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=4
xbank2_3 ph2 band3 band3b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=8
xbank2_4 ph2 band4 band4b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=16
xbank3_0 ph3 band0 band0b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=1
xbank3_1 ph3 band1 band1b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=2
xbank3_2 ph3 band2 band2b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=4
xbank3_3 ph3 band3 band3b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=8
xbank3_4 ph3 band4 band4b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=16
xbank4_0 ph4 band0 band0b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=1
xbank4_1 ph4 band1 band1b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=2
xbank4_2 ph4 band2 band2b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=4
xbank4_3 ph4 band3 band3b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=8
xbank4_4 ph4 band4 band4b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=16
xbank5_0 ph5 band0 band0b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=1
xbank5_1 ph5 band1 band1b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=2
xbank5_2 ph5 band2 band2b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=4
xbank5_3 ph5 band3 band3b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=8
xbank5_4 ph5 band4 band4b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=16
xbank6_0 ph6 band0 band0b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=1
xbank6_1 ph6 band1 band1b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=2
xbank6_2 ph6 band2 band2b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=4
xbank6_3 ph6 band3 band3b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=8
xbank6_4 ph6 band4 band4b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=16
xbank7_0 ph7 band0 band0b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=1
xbank7_1 ph7 band1 band1b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=2
xbank7_2 ph7 band2 band2b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=4
xbank7_3 ph7 band3 band3b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=8
xbank7_4 ph7 band4 band4b tune_p tune_n gbias_p gbias_n vdd vss ring_branch w=16

* WIRES
Cw_vbpf vbpf vss {0.15f*cap_scale*osc_wire}
Cw_osc_enb osc_enb vss {0.15f*cap_scale*osc_wire}
Cw_osc_startb osc_startb vss {0.15f*cap_scale*osc_wire}
Cw_vr vr vss {0.15f*cap_scale*osc_wire}
Cw_hold hold vss {0.15f*cap_scale*osc_wire}
Cw_band0b band0b vss {0.15f*cap_scale*osc_wire}
Cw_band1b band1b vss {0.15f*cap_scale*osc_wire}
Cw_band2b band2b vss {0.15f*cap_scale*osc_wire}
Cw_band3b band3b vss {0.15f*cap_scale*osc_wire}
Cw_band4b band4b vss {0.15f*cap_scale*osc_wire}
Cw_fb_n fb_n vss {0.15f*cap_scale*osc_wire}
Cw_fb_p fb_p vss {0.15f*cap_scale*osc_wire}
Cw_tune_p tune_p vss {0.15f*cap_scale*osc_wire}
Cw_tune_n tune_n vss {0.15f*cap_scale*osc_wire}
Cw_tap_p tap_p vss {0.15f*cap_scale*osc_wire}
Cw_tap_n tap_n vss {0.15f*cap_scale*osc_wire}
Cw_gbias_p gbias_p vss {0.15f*cap_scale*osc_wire}
Cw_gbias_n gbias_n vss {0.15f*cap_scale*osc_wire}
.ends ring
