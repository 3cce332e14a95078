.subckt ring vc_p vc_n band0 band1 band2 band3 band4 osc_en osc_start vbp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* HEADER BIAS FILTER
* 16 kHz corner keeps the bias node's own noise off the header.
Rf vbp vbpf {1e6*res_scale}
Cf vbpf vss {10p*cap_scale}

* FILTER BYPASS
* Shorts the filter resistor while osc_start is high, so the header gate settles within the start-up wait.
Nsta_i osc_startb osc_start vss vss nmos_lvt l=20n nfin=1
Nsta_ip osc_startb osc_start vdd vdd pmos_lvt l=20n nfin=1
Nbyp_n vbp osc_start vbpf vss nmos_lvt l=20n nfin=4
Nbyp_p vbp osc_startb vbpf vdd pmos_lvt l=20n nfin=4

* ENABLE
Nen_n osc_enb osc_en vss vss nmos_lvt l=20n nfin=2
Nen_p osc_enb osc_en vdd vdd pmos_lvt l=20n nfin=2
Ngate_n vbpf osc_en hg vss nmos_lvt l=20n nfin=2 $ passes vbpf to the header gate, no DC current
Ngate_p vbpf osc_enb hg vdd pmos_lvt l=20n nfin=2
Noff hg osc_en vdd vdd pmos_lvt l=20n nfin=2 $ header off while disabled
Ndis vr osc_enb vss vss nmos_lvt l=20n nfin=4 $ empties the ring supply while disabled

* HEADER
Nhdr vr hg vdd vdd pmos_lvt l=40n nfin=1600 $ lightly starved, about 50 mV drop at tt and ss
Cr vr vss {5p*cap_scale} $ holds vr through each cycle's edges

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

* STAGES
* Inverter ph_k to ph_k+5, so ph_k+1 lags ph_k by 45 degrees. Cross-coupled pairs on ph_k, ph_k+4 at a third
* of the main inverter, strong enough to hold the pair complementary and too weak to latch it.
Nm0_n ph5 ph0 vss vss nmos_lvt l=40n nfin=120 $ l=40n for flicker noise and matching
Nm0_p ph5 ph0 vr vdd pmos_lvt l=40n nfin=160 $ pmos l=40n gives about 0.77 of the nmos current a fin
Nm1_n ph6 ph1 vss vss nmos_lvt l=40n nfin=120
Nm1_p ph6 ph1 vr vdd pmos_lvt l=40n nfin=160
Nm2_n ph7 ph2 vss vss nmos_lvt l=40n nfin=120
Nm2_p ph7 ph2 vr vdd pmos_lvt l=40n nfin=160
Nm3_n ph0 ph3 vss vss nmos_lvt l=40n nfin=120
Nm3_p ph0 ph3 vr vdd pmos_lvt l=40n nfin=160
Nm4_n ph1 ph4 vss vss nmos_lvt l=40n nfin=120
Nm4_p ph1 ph4 vr vdd pmos_lvt l=40n nfin=160
Nm5_n ph2 ph5 vss vss nmos_lvt l=40n nfin=120
Nm5_p ph2 ph5 vr vdd pmos_lvt l=40n nfin=160
Nm6_n ph3 ph6 vss vss nmos_lvt l=40n nfin=120
Nm6_p ph3 ph6 vr vdd pmos_lvt l=40n nfin=160
Nm7_n ph4 ph7 vss vss nmos_lvt l=40n nfin=120
Nm7_p ph4 ph7 vr vdd pmos_lvt l=40n nfin=160
Nx0_n ph4 ph0 vss vss nmos_lvt l=40n nfin=40 $ 1:3 against the main inverter
Nx0_p ph4 ph0 vr vdd pmos_lvt l=40n nfin=54
Nx1_n ph5 ph1 vss vss nmos_lvt l=40n nfin=40
Nx1_p ph5 ph1 vr vdd pmos_lvt l=40n nfin=54
Nx2_n ph6 ph2 vss vss nmos_lvt l=40n nfin=40
Nx2_p ph6 ph2 vr vdd pmos_lvt l=40n nfin=54
Nx3_n ph7 ph3 vss vss nmos_lvt l=40n nfin=40
Nx3_p ph7 ph3 vr vdd pmos_lvt l=40n nfin=54
Nx4_n ph0 ph4 vss vss nmos_lvt l=40n nfin=40
Nx4_p ph0 ph4 vr vdd pmos_lvt l=40n nfin=54
Nx5_n ph1 ph5 vss vss nmos_lvt l=40n nfin=40
Nx5_p ph1 ph5 vr vdd pmos_lvt l=40n nfin=54
Nx6_n ph2 ph6 vss vss nmos_lvt l=40n nfin=40
Nx6_p ph2 ph6 vr vdd pmos_lvt l=40n nfin=54
Nx7_n ph3 ph7 vss vss nmos_lvt l=40n nfin=40
Nx7_p ph3 ph7 vr vdd pmos_lvt l=40n nfin=54

* BASE LOAD
* Gate capacitors, not ideal ones, so the load tracks the oxide of the inverters that drive it. The varactor
* pair is sized against all the untuned load of the node (base capacitor, devices, buffer, wires, the bank's
* off state), so Kvco/f of the top band matches the bank's. The vc_p slice conducts while the node is above
* vc_p + |Vtp|, the vc_n slice while it is below vc_n - |Vtp|; both lower f as they turn on.
Nqb0 vss ph0 vss vss nmos_lvt l=80n nfin=660 $ l=80n keeps the overlap share small
Nvpb0 ph0 vc_p ph0 vdd pmos_lvt l=80n nfin=135 $ pmos turns on about 30 mV before nmos
Nvnb0 vc_n ph0 vc_n vdd pmos_lvt l=80n nfin=135
Nqb1 vss ph1 vss vss nmos_lvt l=80n nfin=660
Nvpb1 ph1 vc_p ph1 vdd pmos_lvt l=80n nfin=135
Nvnb1 vc_n ph1 vc_n vdd pmos_lvt l=80n nfin=135
Nqb2 vss ph2 vss vss nmos_lvt l=80n nfin=660
Nvpb2 ph2 vc_p ph2 vdd pmos_lvt l=80n nfin=135
Nvnb2 vc_n ph2 vc_n vdd pmos_lvt l=80n nfin=135
Nqb3 vss ph3 vss vss nmos_lvt l=80n nfin=660
Nvpb3 ph3 vc_p ph3 vdd pmos_lvt l=80n nfin=135
Nvnb3 vc_n ph3 vc_n vdd pmos_lvt l=80n nfin=135
Nqb4 vss ph4 vss vss nmos_lvt l=80n nfin=660
Nvpb4 ph4 vc_p ph4 vdd pmos_lvt l=80n nfin=135
Nvnb4 vc_n ph4 vc_n vdd pmos_lvt l=80n nfin=135
Nqb5 vss ph5 vss vss nmos_lvt l=80n nfin=660
Nvpb5 ph5 vc_p ph5 vdd pmos_lvt l=80n nfin=135
Nvnb5 vc_n ph5 vc_n vdd pmos_lvt l=80n nfin=135
Nqb6 vss ph6 vss vss nmos_lvt l=80n nfin=660
Nvpb6 ph6 vc_p ph6 vdd pmos_lvt l=80n nfin=135
Nvnb6 vc_n ph6 vc_n vdd pmos_lvt l=80n nfin=135
Nqb7 vss ph7 vss vss nmos_lvt l=80n nfin=660
Nvpb7 ph7 vc_p ph7 vdd pmos_lvt l=80n nfin=135
Nvnb7 vc_n ph7 vc_n vdd pmos_lvt l=80n nfin=135

* BANK
* Branch j weighs 2^j: gate, capacitor and varactor pair all scale together, so each branch adds tuning in
* proportion to its load. The gate time constant is about 4 ps, against a stage delay of 20 to 70 ps.
Ns0_0_n ph0 band0 br0_0 vss nmos_lvt l=20n nfin=11 $ transmission gate, the branch node floats behind it when off
Ns0_0_p ph0 band0b br0_0 vdd pmos_lvt l=20n nfin=11
Nq0_0 vss br0_0 vss vss nmos_lvt l=80n nfin=41
Nvp0_0 br0_0 vc_p br0_0 vdd pmos_lvt l=80n nfin=6
Nvn0_0 vc_n br0_0 vc_n vdd pmos_lvt l=80n nfin=6
Ns0_1_n ph0 band1 br0_1 vss nmos_lvt l=20n nfin=22
Ns0_1_p ph0 band1b br0_1 vdd pmos_lvt l=20n nfin=22
Nq0_1 vss br0_1 vss vss nmos_lvt l=80n nfin=82
Nvp0_1 br0_1 vc_p br0_1 vdd pmos_lvt l=80n nfin=12
Nvn0_1 vc_n br0_1 vc_n vdd pmos_lvt l=80n nfin=12
Ns0_2_n ph0 band2 br0_2 vss nmos_lvt l=20n nfin=44
Ns0_2_p ph0 band2b br0_2 vdd pmos_lvt l=20n nfin=44
Nq0_2 vss br0_2 vss vss nmos_lvt l=80n nfin=164
Nvp0_2 br0_2 vc_p br0_2 vdd pmos_lvt l=80n nfin=24
Nvn0_2 vc_n br0_2 vc_n vdd pmos_lvt l=80n nfin=24
Ns0_3_n ph0 band3 br0_3 vss nmos_lvt l=20n nfin=88
Ns0_3_p ph0 band3b br0_3 vdd pmos_lvt l=20n nfin=88
Nq0_3 vss br0_3 vss vss nmos_lvt l=80n nfin=328
Nvp0_3 br0_3 vc_p br0_3 vdd pmos_lvt l=80n nfin=48
Nvn0_3 vc_n br0_3 vc_n vdd pmos_lvt l=80n nfin=48
Ns0_4_n ph0 band4 br0_4 vss nmos_lvt l=20n nfin=176
Ns0_4_p ph0 band4b br0_4 vdd pmos_lvt l=20n nfin=176
Nq0_4 vss br0_4 vss vss nmos_lvt l=80n nfin=656
Nvp0_4 br0_4 vc_p br0_4 vdd pmos_lvt l=80n nfin=96
Nvn0_4 vc_n br0_4 vc_n vdd pmos_lvt l=80n nfin=96
Ns1_0_n ph1 band0 br1_0 vss nmos_lvt l=20n nfin=11
Ns1_0_p ph1 band0b br1_0 vdd pmos_lvt l=20n nfin=11
Nq1_0 vss br1_0 vss vss nmos_lvt l=80n nfin=41
Nvp1_0 br1_0 vc_p br1_0 vdd pmos_lvt l=80n nfin=6
Nvn1_0 vc_n br1_0 vc_n vdd pmos_lvt l=80n nfin=6
Ns1_1_n ph1 band1 br1_1 vss nmos_lvt l=20n nfin=22
Ns1_1_p ph1 band1b br1_1 vdd pmos_lvt l=20n nfin=22
Nq1_1 vss br1_1 vss vss nmos_lvt l=80n nfin=82
Nvp1_1 br1_1 vc_p br1_1 vdd pmos_lvt l=80n nfin=12
Nvn1_1 vc_n br1_1 vc_n vdd pmos_lvt l=80n nfin=12
Ns1_2_n ph1 band2 br1_2 vss nmos_lvt l=20n nfin=44
Ns1_2_p ph1 band2b br1_2 vdd pmos_lvt l=20n nfin=44
Nq1_2 vss br1_2 vss vss nmos_lvt l=80n nfin=164
Nvp1_2 br1_2 vc_p br1_2 vdd pmos_lvt l=80n nfin=24
Nvn1_2 vc_n br1_2 vc_n vdd pmos_lvt l=80n nfin=24
Ns1_3_n ph1 band3 br1_3 vss nmos_lvt l=20n nfin=88
Ns1_3_p ph1 band3b br1_3 vdd pmos_lvt l=20n nfin=88
Nq1_3 vss br1_3 vss vss nmos_lvt l=80n nfin=328
Nvp1_3 br1_3 vc_p br1_3 vdd pmos_lvt l=80n nfin=48
Nvn1_3 vc_n br1_3 vc_n vdd pmos_lvt l=80n nfin=48
Ns1_4_n ph1 band4 br1_4 vss nmos_lvt l=20n nfin=176
Ns1_4_p ph1 band4b br1_4 vdd pmos_lvt l=20n nfin=176
Nq1_4 vss br1_4 vss vss nmos_lvt l=80n nfin=656
Nvp1_4 br1_4 vc_p br1_4 vdd pmos_lvt l=80n nfin=96
Nvn1_4 vc_n br1_4 vc_n vdd pmos_lvt l=80n nfin=96
Ns2_0_n ph2 band0 br2_0 vss nmos_lvt l=20n nfin=11
Ns2_0_p ph2 band0b br2_0 vdd pmos_lvt l=20n nfin=11
Nq2_0 vss br2_0 vss vss nmos_lvt l=80n nfin=41
Nvp2_0 br2_0 vc_p br2_0 vdd pmos_lvt l=80n nfin=6
Nvn2_0 vc_n br2_0 vc_n vdd pmos_lvt l=80n nfin=6
Ns2_1_n ph2 band1 br2_1 vss nmos_lvt l=20n nfin=22
Ns2_1_p ph2 band1b br2_1 vdd pmos_lvt l=20n nfin=22
Nq2_1 vss br2_1 vss vss nmos_lvt l=80n nfin=82
Nvp2_1 br2_1 vc_p br2_1 vdd pmos_lvt l=80n nfin=12
Nvn2_1 vc_n br2_1 vc_n vdd pmos_lvt l=80n nfin=12
Ns2_2_n ph2 band2 br2_2 vss nmos_lvt l=20n nfin=44
Ns2_2_p ph2 band2b br2_2 vdd pmos_lvt l=20n nfin=44
Nq2_2 vss br2_2 vss vss nmos_lvt l=80n nfin=164
Nvp2_2 br2_2 vc_p br2_2 vdd pmos_lvt l=80n nfin=24
Nvn2_2 vc_n br2_2 vc_n vdd pmos_lvt l=80n nfin=24
Ns2_3_n ph2 band3 br2_3 vss nmos_lvt l=20n nfin=88
Ns2_3_p ph2 band3b br2_3 vdd pmos_lvt l=20n nfin=88
Nq2_3 vss br2_3 vss vss nmos_lvt l=80n nfin=328
Nvp2_3 br2_3 vc_p br2_3 vdd pmos_lvt l=80n nfin=48
Nvn2_3 vc_n br2_3 vc_n vdd pmos_lvt l=80n nfin=48
Ns2_4_n ph2 band4 br2_4 vss nmos_lvt l=20n nfin=176
Ns2_4_p ph2 band4b br2_4 vdd pmos_lvt l=20n nfin=176
Nq2_4 vss br2_4 vss vss nmos_lvt l=80n nfin=656
Nvp2_4 br2_4 vc_p br2_4 vdd pmos_lvt l=80n nfin=96
Nvn2_4 vc_n br2_4 vc_n vdd pmos_lvt l=80n nfin=96
Ns3_0_n ph3 band0 br3_0 vss nmos_lvt l=20n nfin=11
Ns3_0_p ph3 band0b br3_0 vdd pmos_lvt l=20n nfin=11
Nq3_0 vss br3_0 vss vss nmos_lvt l=80n nfin=41
Nvp3_0 br3_0 vc_p br3_0 vdd pmos_lvt l=80n nfin=6
Nvn3_0 vc_n br3_0 vc_n vdd pmos_lvt l=80n nfin=6
Ns3_1_n ph3 band1 br3_1 vss nmos_lvt l=20n nfin=22
Ns3_1_p ph3 band1b br3_1 vdd pmos_lvt l=20n nfin=22
Nq3_1 vss br3_1 vss vss nmos_lvt l=80n nfin=82
Nvp3_1 br3_1 vc_p br3_1 vdd pmos_lvt l=80n nfin=12
Nvn3_1 vc_n br3_1 vc_n vdd pmos_lvt l=80n nfin=12
Ns3_2_n ph3 band2 br3_2 vss nmos_lvt l=20n nfin=44
Ns3_2_p ph3 band2b br3_2 vdd pmos_lvt l=20n nfin=44
Nq3_2 vss br3_2 vss vss nmos_lvt l=80n nfin=164
Nvp3_2 br3_2 vc_p br3_2 vdd pmos_lvt l=80n nfin=24
Nvn3_2 vc_n br3_2 vc_n vdd pmos_lvt l=80n nfin=24
Ns3_3_n ph3 band3 br3_3 vss nmos_lvt l=20n nfin=88
Ns3_3_p ph3 band3b br3_3 vdd pmos_lvt l=20n nfin=88
Nq3_3 vss br3_3 vss vss nmos_lvt l=80n nfin=328
Nvp3_3 br3_3 vc_p br3_3 vdd pmos_lvt l=80n nfin=48
Nvn3_3 vc_n br3_3 vc_n vdd pmos_lvt l=80n nfin=48
Ns3_4_n ph3 band4 br3_4 vss nmos_lvt l=20n nfin=176
Ns3_4_p ph3 band4b br3_4 vdd pmos_lvt l=20n nfin=176
Nq3_4 vss br3_4 vss vss nmos_lvt l=80n nfin=656
Nvp3_4 br3_4 vc_p br3_4 vdd pmos_lvt l=80n nfin=96
Nvn3_4 vc_n br3_4 vc_n vdd pmos_lvt l=80n nfin=96
Ns4_0_n ph4 band0 br4_0 vss nmos_lvt l=20n nfin=11
Ns4_0_p ph4 band0b br4_0 vdd pmos_lvt l=20n nfin=11
Nq4_0 vss br4_0 vss vss nmos_lvt l=80n nfin=41
Nvp4_0 br4_0 vc_p br4_0 vdd pmos_lvt l=80n nfin=6
Nvn4_0 vc_n br4_0 vc_n vdd pmos_lvt l=80n nfin=6
Ns4_1_n ph4 band1 br4_1 vss nmos_lvt l=20n nfin=22
Ns4_1_p ph4 band1b br4_1 vdd pmos_lvt l=20n nfin=22
Nq4_1 vss br4_1 vss vss nmos_lvt l=80n nfin=82
Nvp4_1 br4_1 vc_p br4_1 vdd pmos_lvt l=80n nfin=12
Nvn4_1 vc_n br4_1 vc_n vdd pmos_lvt l=80n nfin=12
Ns4_2_n ph4 band2 br4_2 vss nmos_lvt l=20n nfin=44
Ns4_2_p ph4 band2b br4_2 vdd pmos_lvt l=20n nfin=44
Nq4_2 vss br4_2 vss vss nmos_lvt l=80n nfin=164
Nvp4_2 br4_2 vc_p br4_2 vdd pmos_lvt l=80n nfin=24
Nvn4_2 vc_n br4_2 vc_n vdd pmos_lvt l=80n nfin=24
Ns4_3_n ph4 band3 br4_3 vss nmos_lvt l=20n nfin=88
Ns4_3_p ph4 band3b br4_3 vdd pmos_lvt l=20n nfin=88
Nq4_3 vss br4_3 vss vss nmos_lvt l=80n nfin=328
Nvp4_3 br4_3 vc_p br4_3 vdd pmos_lvt l=80n nfin=48
Nvn4_3 vc_n br4_3 vc_n vdd pmos_lvt l=80n nfin=48
Ns4_4_n ph4 band4 br4_4 vss nmos_lvt l=20n nfin=176
Ns4_4_p ph4 band4b br4_4 vdd pmos_lvt l=20n nfin=176
Nq4_4 vss br4_4 vss vss nmos_lvt l=80n nfin=656
Nvp4_4 br4_4 vc_p br4_4 vdd pmos_lvt l=80n nfin=96
Nvn4_4 vc_n br4_4 vc_n vdd pmos_lvt l=80n nfin=96
Ns5_0_n ph5 band0 br5_0 vss nmos_lvt l=20n nfin=11
Ns5_0_p ph5 band0b br5_0 vdd pmos_lvt l=20n nfin=11
Nq5_0 vss br5_0 vss vss nmos_lvt l=80n nfin=41
Nvp5_0 br5_0 vc_p br5_0 vdd pmos_lvt l=80n nfin=6
Nvn5_0 vc_n br5_0 vc_n vdd pmos_lvt l=80n nfin=6
Ns5_1_n ph5 band1 br5_1 vss nmos_lvt l=20n nfin=22
Ns5_1_p ph5 band1b br5_1 vdd pmos_lvt l=20n nfin=22
Nq5_1 vss br5_1 vss vss nmos_lvt l=80n nfin=82
Nvp5_1 br5_1 vc_p br5_1 vdd pmos_lvt l=80n nfin=12
Nvn5_1 vc_n br5_1 vc_n vdd pmos_lvt l=80n nfin=12
Ns5_2_n ph5 band2 br5_2 vss nmos_lvt l=20n nfin=44
Ns5_2_p ph5 band2b br5_2 vdd pmos_lvt l=20n nfin=44
Nq5_2 vss br5_2 vss vss nmos_lvt l=80n nfin=164
Nvp5_2 br5_2 vc_p br5_2 vdd pmos_lvt l=80n nfin=24
Nvn5_2 vc_n br5_2 vc_n vdd pmos_lvt l=80n nfin=24
Ns5_3_n ph5 band3 br5_3 vss nmos_lvt l=20n nfin=88
Ns5_3_p ph5 band3b br5_3 vdd pmos_lvt l=20n nfin=88
Nq5_3 vss br5_3 vss vss nmos_lvt l=80n nfin=328
Nvp5_3 br5_3 vc_p br5_3 vdd pmos_lvt l=80n nfin=48
Nvn5_3 vc_n br5_3 vc_n vdd pmos_lvt l=80n nfin=48
Ns5_4_n ph5 band4 br5_4 vss nmos_lvt l=20n nfin=176
Ns5_4_p ph5 band4b br5_4 vdd pmos_lvt l=20n nfin=176
Nq5_4 vss br5_4 vss vss nmos_lvt l=80n nfin=656
Nvp5_4 br5_4 vc_p br5_4 vdd pmos_lvt l=80n nfin=96
Nvn5_4 vc_n br5_4 vc_n vdd pmos_lvt l=80n nfin=96
Ns6_0_n ph6 band0 br6_0 vss nmos_lvt l=20n nfin=11
Ns6_0_p ph6 band0b br6_0 vdd pmos_lvt l=20n nfin=11
Nq6_0 vss br6_0 vss vss nmos_lvt l=80n nfin=41
Nvp6_0 br6_0 vc_p br6_0 vdd pmos_lvt l=80n nfin=6
Nvn6_0 vc_n br6_0 vc_n vdd pmos_lvt l=80n nfin=6
Ns6_1_n ph6 band1 br6_1 vss nmos_lvt l=20n nfin=22
Ns6_1_p ph6 band1b br6_1 vdd pmos_lvt l=20n nfin=22
Nq6_1 vss br6_1 vss vss nmos_lvt l=80n nfin=82
Nvp6_1 br6_1 vc_p br6_1 vdd pmos_lvt l=80n nfin=12
Nvn6_1 vc_n br6_1 vc_n vdd pmos_lvt l=80n nfin=12
Ns6_2_n ph6 band2 br6_2 vss nmos_lvt l=20n nfin=44
Ns6_2_p ph6 band2b br6_2 vdd pmos_lvt l=20n nfin=44
Nq6_2 vss br6_2 vss vss nmos_lvt l=80n nfin=164
Nvp6_2 br6_2 vc_p br6_2 vdd pmos_lvt l=80n nfin=24
Nvn6_2 vc_n br6_2 vc_n vdd pmos_lvt l=80n nfin=24
Ns6_3_n ph6 band3 br6_3 vss nmos_lvt l=20n nfin=88
Ns6_3_p ph6 band3b br6_3 vdd pmos_lvt l=20n nfin=88
Nq6_3 vss br6_3 vss vss nmos_lvt l=80n nfin=328
Nvp6_3 br6_3 vc_p br6_3 vdd pmos_lvt l=80n nfin=48
Nvn6_3 vc_n br6_3 vc_n vdd pmos_lvt l=80n nfin=48
Ns6_4_n ph6 band4 br6_4 vss nmos_lvt l=20n nfin=176
Ns6_4_p ph6 band4b br6_4 vdd pmos_lvt l=20n nfin=176
Nq6_4 vss br6_4 vss vss nmos_lvt l=80n nfin=656
Nvp6_4 br6_4 vc_p br6_4 vdd pmos_lvt l=80n nfin=96
Nvn6_4 vc_n br6_4 vc_n vdd pmos_lvt l=80n nfin=96
Ns7_0_n ph7 band0 br7_0 vss nmos_lvt l=20n nfin=11
Ns7_0_p ph7 band0b br7_0 vdd pmos_lvt l=20n nfin=11
Nq7_0 vss br7_0 vss vss nmos_lvt l=80n nfin=41
Nvp7_0 br7_0 vc_p br7_0 vdd pmos_lvt l=80n nfin=6
Nvn7_0 vc_n br7_0 vc_n vdd pmos_lvt l=80n nfin=6
Ns7_1_n ph7 band1 br7_1 vss nmos_lvt l=20n nfin=22
Ns7_1_p ph7 band1b br7_1 vdd pmos_lvt l=20n nfin=22
Nq7_1 vss br7_1 vss vss nmos_lvt l=80n nfin=82
Nvp7_1 br7_1 vc_p br7_1 vdd pmos_lvt l=80n nfin=12
Nvn7_1 vc_n br7_1 vc_n vdd pmos_lvt l=80n nfin=12
Ns7_2_n ph7 band2 br7_2 vss nmos_lvt l=20n nfin=44
Ns7_2_p ph7 band2b br7_2 vdd pmos_lvt l=20n nfin=44
Nq7_2 vss br7_2 vss vss nmos_lvt l=80n nfin=164
Nvp7_2 br7_2 vc_p br7_2 vdd pmos_lvt l=80n nfin=24
Nvn7_2 vc_n br7_2 vc_n vdd pmos_lvt l=80n nfin=24
Ns7_3_n ph7 band3 br7_3 vss nmos_lvt l=20n nfin=88
Ns7_3_p ph7 band3b br7_3 vdd pmos_lvt l=20n nfin=88
Nq7_3 vss br7_3 vss vss nmos_lvt l=80n nfin=328
Nvp7_3 br7_3 vc_p br7_3 vdd pmos_lvt l=80n nfin=48
Nvn7_3 vc_n br7_3 vc_n vdd pmos_lvt l=80n nfin=48
Ns7_4_n ph7 band4 br7_4 vss nmos_lvt l=20n nfin=176
Ns7_4_p ph7 band4b br7_4 vdd pmos_lvt l=20n nfin=176
Nq7_4 vss br7_4 vss vss nmos_lvt l=80n nfin=656
Nvp7_4 br7_4 vc_p br7_4 vdd pmos_lvt l=80n nfin=96
Nvn7_4 vc_n br7_4 vc_n vdd pmos_lvt l=80n nfin=96

* WIRES
Cw_vbpf vbpf vss {0.15f*cap_scale*osc_wire}
Cw_osc_enb osc_enb vss {0.15f*cap_scale*osc_wire}
Cw_osc_startb osc_startb vss {0.15f*cap_scale*osc_wire}
Cw_hg hg vss {0.15f*cap_scale*osc_wire}
Cw_vr vr vss {0.15f*cap_scale*osc_wire}
Cw_hold hold vss {0.15f*cap_scale*osc_wire}
Cw_band0b band0b vss {0.15f*cap_scale*osc_wire}
Cw_band1b band1b vss {0.15f*cap_scale*osc_wire}
Cw_band2b band2b vss {0.15f*cap_scale*osc_wire}
Cw_band3b band3b vss {0.15f*cap_scale*osc_wire}
Cw_band4b band4b vss {0.15f*cap_scale*osc_wire}
Cw_br0_0 br0_0 vss {0.15f*cap_scale*osc_wire}
Cw_br0_1 br0_1 vss {0.15f*cap_scale*osc_wire}
Cw_br0_2 br0_2 vss {0.15f*cap_scale*osc_wire}
Cw_br0_3 br0_3 vss {0.15f*cap_scale*osc_wire}
Cw_br0_4 br0_4 vss {0.15f*cap_scale*osc_wire}
Cw_br1_0 br1_0 vss {0.15f*cap_scale*osc_wire}
Cw_br1_1 br1_1 vss {0.15f*cap_scale*osc_wire}
Cw_br1_2 br1_2 vss {0.15f*cap_scale*osc_wire}
Cw_br1_3 br1_3 vss {0.15f*cap_scale*osc_wire}
Cw_br1_4 br1_4 vss {0.15f*cap_scale*osc_wire}
Cw_br2_0 br2_0 vss {0.15f*cap_scale*osc_wire}
Cw_br2_1 br2_1 vss {0.15f*cap_scale*osc_wire}
Cw_br2_2 br2_2 vss {0.15f*cap_scale*osc_wire}
Cw_br2_3 br2_3 vss {0.15f*cap_scale*osc_wire}
Cw_br2_4 br2_4 vss {0.15f*cap_scale*osc_wire}
Cw_br3_0 br3_0 vss {0.15f*cap_scale*osc_wire}
Cw_br3_1 br3_1 vss {0.15f*cap_scale*osc_wire}
Cw_br3_2 br3_2 vss {0.15f*cap_scale*osc_wire}
Cw_br3_3 br3_3 vss {0.15f*cap_scale*osc_wire}
Cw_br3_4 br3_4 vss {0.15f*cap_scale*osc_wire}
Cw_br4_0 br4_0 vss {0.15f*cap_scale*osc_wire}
Cw_br4_1 br4_1 vss {0.15f*cap_scale*osc_wire}
Cw_br4_2 br4_2 vss {0.15f*cap_scale*osc_wire}
Cw_br4_3 br4_3 vss {0.15f*cap_scale*osc_wire}
Cw_br4_4 br4_4 vss {0.15f*cap_scale*osc_wire}
Cw_br5_0 br5_0 vss {0.15f*cap_scale*osc_wire}
Cw_br5_1 br5_1 vss {0.15f*cap_scale*osc_wire}
Cw_br5_2 br5_2 vss {0.15f*cap_scale*osc_wire}
Cw_br5_3 br5_3 vss {0.15f*cap_scale*osc_wire}
Cw_br5_4 br5_4 vss {0.15f*cap_scale*osc_wire}
Cw_br6_0 br6_0 vss {0.15f*cap_scale*osc_wire}
Cw_br6_1 br6_1 vss {0.15f*cap_scale*osc_wire}
Cw_br6_2 br6_2 vss {0.15f*cap_scale*osc_wire}
Cw_br6_3 br6_3 vss {0.15f*cap_scale*osc_wire}
Cw_br6_4 br6_4 vss {0.15f*cap_scale*osc_wire}
Cw_br7_0 br7_0 vss {0.15f*cap_scale*osc_wire}
Cw_br7_1 br7_1 vss {0.15f*cap_scale*osc_wire}
Cw_br7_2 br7_2 vss {0.15f*cap_scale*osc_wire}
Cw_br7_3 br7_3 vss {0.15f*cap_scale*osc_wire}
Cw_br7_4 br7_4 vss {0.15f*cap_scale*osc_wire}
.ends ring
