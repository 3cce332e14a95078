* END COMPARATOR
* out is high while inp is above inn.
.subckt reg_compare inp inn out nb vdd vss
Ntail tail nb vss vss nmos_lvt l=200n nfin=1 $ an eighth of the core current
Nin_p dp inp tail vss nmos_lvt l=200n nfin=4
Nin_n on inn tail vss nmos_lvt l=200n nfin=4
Nload_d dp dp vdd vdd pmos_lvt l=200n nfin=2
Nload_m on dp vdd vdd pmos_lvt l=200n nfin=2
Ninv1_n onb on vss vss nmos_lvt l=20n nfin=2
Ninv1_p onb on vdd vdd pmos_lvt l=20n nfin=2 $ a weak, skewed first inverter left the -40 C operating point unsolved
Ninv2_n out onb vss vss nmos_lvt l=20n nfin=1
Ninv2_p out onb vdd vdd pmos_lvt l=20n nfin=1
Cw_tail tail vss {0.15f*cap_scale}
Cw_dp dp vss {0.15f*cap_scale}
Cw_on on vss {0.15f*cap_scale}
Cw_onb onb vss {0.15f*cap_scale}
.ends reg_compare

.subckt reg vbp en osc_start preset track_en z_p z_n vr track_high track_low vdd vss

* CONTROL COMPLEMENTS
Nen_n enb en vss vss nmos_lvt l=20n nfin=1
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1
Ntrk_n trackb track_en vss vss nmos_lvt l=20n nfin=1
Ntrk_p trackb track_en vdd vdd pmos_lvt l=20n nfin=1
Npre_n presetb preset vss vss nmos_lvt l=20n nfin=1
Npre_p presetb preset vdd vdd pmos_lvt l=20n nfin=1

* FILTER BYPASS
* fast is high while osc_start is high or reg is disabled, so the filters charge through their bypasses
* during the sequencer's bias wait, before the ring is enabled.
Nfa_p1 fa1 osc_start vdd vdd pmos_lvt l=20n nfin=1
Nfa_p2 fastb enb fa1 vdd pmos_lvt l=20n nfin=1
Nfa_n1 fastb osc_start vss vss nmos_lvt l=20n nfin=1
Nfa_n2 fastb enb vss vss nmos_lvt l=20n nfin=1
Nfi_n fast fastb vss vss nmos_lvt l=20n nfin=1
Nfi_p fast fastb vdd vdd pmos_lvt l=20n nfin=1

* REFERENCE CORE
* Weak-inversion beta multiplier. Nc2 runs at an eighth of Nc1's density, so Rc1 carries about
* n kT/q ln(8) and the core current is proportional to absolute temperature.
Nc1 xc xc vss vss nmos_lvt l=200n nfin=8
Nc2 n2 xc sc vss nmos_lvt l=200n nfin=64
Ncc pc vcas n2 vss nmos_lvt l=40n nfin=32 $ cascode, holds the drain of Nc2 against the supply
Rc1 sc vss {35k*res_scale}
Nc3 xc pc vdd vdd pmos_lvt l=800n nfin=16 $ long, so the supply moves the core current little
Nc4 pc pc vdd vdd pmos_lvt l=800n nfin=16

* START-UP
* kick stays high while xc is at zero and pulls pc into xc. Once the core runs, Nsd holds kick low. No
* filter hangs on the core's own nodes: an empty filter capacitor on xc or on the cascode's gate held the
* core near 4 % of its current for tens of microseconds after power-up.
Nsu kick vbp vdd vdd pmos_lvt l=800n nfin=1
Nsd kick xc vss vss nmos_lvt l=20n nfin=4
Ns pc kick xc vss nmos_lvt l=20n nfin=1

* REFERENCE
* A diode of 32 fins at 16 core currents, the density of two fins at one. That density lies near the
* zero-temperature point, so its gate voltage moves about 0.07 mV/C (0.22 mV/C at one fin). A PMOS
* source's current moves about 3 % a 100 mV of supply, and the diode turns that into about 1 mV. At 16
* core currents the branch charges the 100 pF filter and settles it to 0.1 mV within the bias wait.
Nc5 vraw pc vdd vdd pmos_lvt l=800n nfin=256
Nd vraw vraw vss vss nmos_lvt l=200n nfin=32

* CASCODE BIAS
Nc7 vcas pc vdd vdd pmos_lvt l=800n nfin=16
Ncd vcas vcas vss vss nmos_lvt l=200n nfin=2 $ the reference diode's density, so vcas sits at vraw

* REFERENCE FILTER
* 16 kHz corner. Rf is low so that the amplifier input's gate leakage moves vref by little (1 MOhm put
* 0.04 % on the start-up error at tt).
Rf vraw vref {100k*res_scale}
Cf vref vss {100p*cap_scale}
Nbyp_n vraw fast vref vss nmos_lvt l=20n nfin=8
Nbyp_p vraw fastb vref vdd pmos_lvt l=20n nfin=8

* SLOW PATH LEVELS
* The slow node rests at vmid, and vhi and vlo mark the ends of the range, where the steering pair below has
* moved most of its current.
Nc6 vhi pc vdd vdd pmos_lvt l=800n nfin=256 $ 16 core currents, so vmid charges the centre filter and Cs within the bias wait
Rs1 vhi vmid {2.5k*res_scale}
Rs2 vmid vlo {2.5k*res_scale}
Nsd2 vlo vlo vss vss nmos_lvt l=40n nfin=16

* SLOW PATH INTEGRATOR
* z_n on the mirror's diode side, so vs falls while z_p is above z_n, and vr rises.
Nsi_t st xc vss vss nmos_lvt l=200n nfin=1
Nsi_on si track_en st vss nmos_lvt l=20n nfin=1 $ the transconductor idles while held
Nsi_n sd z_n si vss nmos_lvt l=200n nfin=4
Nsi_p so z_p si vss nmos_lvt l=200n nfin=4
Nsi_d sd sd vdd vdd pmos_lvt l=200n nfin=2
Nsi_m so sd vdd vdd pmos_lvt l=200n nfin=2
Ntg_n so track_en vs vss nmos_lvt l=20n nfin=1
Ntg_p so trackb vs vdd pmos_lvt l=20n nfin=1
Cs vs vss {80p*cap_scale} $ crossover with the fast path at fc/100 or below over every lock point and corner
Rkeep vs vmid {10e6*res_scale} $ DC path while held; 0.8 ms, far below the crossover

* PRESET
* vs is tied to the pair's other gate, so the pair stays balanced while vmid is still settling. The tie is
* a T switch: while preset is low its middle node sits at vmid, so the leakage from a railed vs flows into
* vmid and not through Rmf, where 16 fins of it pulled vmidf 7 mV low at ss.
Npr_n vs preset mpr vss nmos_lvt l=20n nfin=32
Npr_p vs presetb mpr vdd pmos_lvt l=20n nfin=32
Nprf_n mpr preset vmidf vss nmos_lvt l=20n nfin=32
Nprf_p mpr presetb vmidf vdd pmos_lvt l=20n nfin=32
Nprk_n mpr presetb vmid vss nmos_lvt l=20n nfin=2
Nprk_p mpr preset vmid vdd pmos_lvt l=20n nfin=2

* SLOW PATH CENTRE FILTER
* The pair compares vs, which Cs filters, with vmid, whose diode and source noise reached vr through the
* pair and Rfa: 69 % of vr's noise power from 1 to 10 MHz at ss came from Nsd2 alone. The filter keeps it
* off above 16 kHz.
Rmf vmid vmidf {1e6*res_scale}
Cmf vmidf vss {10p*cap_scale}
Nmby_n vmid fast vmidf vss nmos_lvt l=20n nfin=16 $ carries Cs too while preset is high
Nmby_p vmid fastb vmidf vdd pmos_lvt l=20n nfin=16

* SINK BIAS FILTER
* The pair's tail on fb carries 7.5 times the core current, so the core's noise would reach vr through Rfa. The
* filter keeps it off above 16 kHz. Its diode copies Nc1's density at 16 core currents, to charge Csg
* within the bias wait.
Nc8 xs pc vdd vdd pmos_lvt l=800n nfin=256
Nxs xs xs vss vss nmos_lvt l=200n nfin=128
Rsg xs xcf {100k*res_scale}
Csg xcf vss {100p*cap_scale}
Nsby_n xs fast xcf vss nmos_lvt l=20n nfin=8
Nsby_p xs fastb xcf vdd pmos_lvt l=20n nfin=8

* GAIN, TEMPERATURE COEFFICIENT AND SLOW PATH OUTPUT
* vr = vref (1 + Rfa/Rfb) + Is Rfa. The gain of 1.32 lifts the nearly flat reference to the ring's level,
* and the pair's share Is of the core current, proportional to absolute temperature, adds the rest of the
* coefficient: about 0.23 mV/C at every corner, which the ring's own drift on a held vr asks for (+3 % at
* -40 C and -10 % at 125 C, tt, at 14 GHz/V). The pair steers its tail out of fb as vs falls below vmid.
* The sink is NMOS, so the supply does not reach it.
Rfb fb vss {15.435k*res_scale} $ vr at 0.491 V at tt, 25 C; a fixed sink on fb in its place gave 0.56 mV/C
Nso_t so_t xcf vss vss nmos_lvt l=200n nfin=60
Nso_a fb vmidf so_t vss nmos_lvt l=200n nfin=16
Nso_b vdd vs so_t vss nmos_lvt l=200n nfin=16

* END FLAGS
xhigh vlo vs track_high xc vdd vss reg_compare
xlow vs vhi track_low xc vdd vss reg_compare

* ERROR AMPLIFIER
Nb_ref nb vbp vdd vdd pmos_lvt l=40n nfin=2 $ 20 uA from the bias block
Nb_d nb nb vss vss nmos_lvt l=40n nfin=6
Nb_off nb enb vss vss nmos_lvt l=20n nfin=2 $ amplifier off while disabled
Na_t ta nb vss vss nmos_lvt l=40n nfin=60 $ 200 uA, wide for a low saturation voltage
Na_f pd fb ta vss nmos_lvt l=160n nfin=200
Na_r pg vref ta vss nmos_lvt l=160n nfin=200
Na_d pd pd vdd vdd pmos_lvt l=400n nfin=120
Na_m pg pd vdd vdd pmos_lvt l=400n nfin=120
Cg pg vdd {2p*cap_scale} $ dominant pole at the gate, which follows vdd, so the supply does not move Vsg

* PASS DEVICE
Np vr pg vdd vdd pmos_lvt l=80n nfin=14400
Np_off pg en vdd vdd pmos_lvt l=20n nfin=8 $ pass device off while disabled

* FEEDBACK
* Cfa carries vr to fb above 7 MHz, which filters the noise of Rfa and of the sinks on fb. At the enable
* Cfa starts empty and charges to the drop through Rfa.
Rfa vr fb {5k*res_scale} $ with Cfa and Rfb 17 ns, so the drop is charged within the start-up wait
Cfa vr fb {4.5p*cap_scale}

* OUTPUT CAPACITOR
Nco vss vr vss vss nmos_lvt l=200n nfin=2000

* WIRES
Cw_enb enb vss {0.15f*cap_scale}
Cw_trackb trackb vss {0.15f*cap_scale}
Cw_presetb presetb vss {0.15f*cap_scale}
Cw_xc xc vss {0.15f*cap_scale}
Cw_xs xs vss {0.15f*cap_scale}
Cw_vcas vcas vss {0.15f*cap_scale}
Cw_fast fast vss {0.15f*cap_scale}
Cw_fastb fastb vss {0.15f*cap_scale}
Cw_fa1 fa1 vss {0.15f*cap_scale}
Cw_mpr mpr vss {0.15f*cap_scale}
Cw_pc pc vss {0.15f*cap_scale}
Cw_sc sc vss {0.15f*cap_scale}
Cw_vraw vraw vss {0.15f*cap_scale}
Cw_xcf xcf vss {0.15f*cap_scale}
Cw_kick kick vss {0.15f*cap_scale}
Cw_vhi vhi vss {0.15f*cap_scale}
Cw_vmid vmid vss {0.15f*cap_scale}
Cw_vlo vlo vss {0.15f*cap_scale}
Cw_vmidf vmidf vss {0.15f*cap_scale}
Cw_st st vss {0.15f*cap_scale}
Cw_si si vss {0.15f*cap_scale}
Cw_sd sd vss {0.15f*cap_scale}
Cw_so so vss {0.15f*cap_scale}
Cw_vs vs vss {0.15f*cap_scale}
Cw_so_t so_t vss {0.15f*cap_scale}
Cw_vref vref vss {0.15f*cap_scale}
Cw_nb nb vss {0.15f*cap_scale}
Cw_ta ta vss {0.15f*cap_scale}
Cw_pd pd vss {0.15f*cap_scale}
Cw_pg pg vss {0.15f*cap_scale}
Cw_fb fb vss {0.15f*cap_scale}
.ends reg
