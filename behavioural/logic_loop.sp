* DIGITAL MODELS
* pll_behavioural.sp must be read before this file, for its bridges, flops and analog models.
.model logic_and d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model logic_or d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)

* EDGE COMPARATORS
* Two comparators on z_p - z_n, sampled on the reference's rising edge. A flag sets beyond the threshold
* and clears only inside it by the hysteresis. Each input is moved so that the bridges compare at vdd/2.
.subckt edge_behavioural z_p z_n en clk near_high near_low vss threshold=0.2 hysteresis=0.02
Bset_high set_high_in vss V=V(z_p,z_n)-{threshold}+0.5*{vdd}
Bhold_high hold_high_in vss V=V(z_p,z_n)-{threshold-hysteresis}+0.5*{vdd}
Bset_low set_low_in vss V=V(z_n,z_p)-{threshold}+0.5*{vdd}
Bhold_low hold_low_in vss V=V(z_n,z_p)-{threshold-hysteresis}+0.5*{vdd}
Asense [set_high_in hold_high_in set_low_in hold_low_in] [set_high hold_high set_low hold_low] mustel_sense

Akeep_high [near_high hold_high] keep_high logic_and
Anext_high [set_high keep_high] any_high logic_or
Aen_high [en any_high] next_high logic_and
Aflop_high next_high clk null null near_high near_high_b mustel_flop

Akeep_low [near_low hold_low] keep_low logic_and
Anext_low [set_low keep_low] any_low logic_or
Aen_low [en any_low] next_low logic_and
Aflop_low next_low clk null null near_low near_low_b mustel_flop
.ends edge_behavioural

* RING START
* The ring gives its first edge tstart after osc_en rises. With stopped=1 it holds its stopped state after the
* first enable and runs from the second, as the cross-coupled pairs of the transistor ring can. Below vr = run
* the ring gives no edge: its swing would not reach the threshold of the buffers on vdd. The supply gate comes
* after the start delay, so a ring whose vr is up within tstart starts as before.
.subckt ring_start osc_en vr ring_en vss stopped=0 tstart=28n run=0.25
.model ring_delay d_buffer(rise_delay={tstart} fall_delay=1e-12 input_load=1e-15)
Vfree free_level vss {(1-stopped)*vdd}
Bsupply supply_level vss V=V(vr,vss)-{run}+0.5*{vdd}
Asense [osc_en free_level supply_level] [enabled free powered] mustel_sense
Aone one mustel_one
Aarm one enabled null null armed armed_b mustel_flop
Arun armed enabled null null second second_b mustel_flop
Aallow [second free] allowed logic_or
Agate [enabled allowed] ring_en_d logic_and
Adelay ring_en_d ring_en_late ring_delay
Asupply [ring_en_late powered] ring_en_powered logic_and
Adrive [ring_en_powered] [ring_en] mustel_drive
.ends ring_start

* HEADER SETTLING
* err is the ring's fractional frequency error from the header's start-up. It sits at e0 until the ring runs,
* settles toward eoff with tbypass while osc_start bypasses the filter, and toward zero with tfilter after.
.subckt header_settling ring_en osc_start err vss e0=-0.6 eoff=0 tbypass=15n tfilter=10u
Cerr err vss 1p
Rfilter err vss {tfilter/1p}
Bbypass err vss I={1p/tbypass}*(V(err)-{eoff})*0.5*(1+tanh((V(osc_start,vss)-0.5*{vdd})/0.02))
Bhold err vss I=10m*(V(err)-{e0})*0.5*(1-tanh((V(ring_en,vss)-0.5*{vdd})/0.02))
.ends header_settling

* LOOP WITH THE LOGIC
* Digital ports: ref (the reference), rst_n and the bus in, rdata out. temp is the temperature in C as a
* voltage. shift is the ring's own drift at a fixed vr, a1 (T - 25) + a2 (T - 25)^2, plus the header's
* error. vr comes from the regulator model, with its temperature coefficient and the slow path.
.subckt pll_logic_behavioural ref rst_n write a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 r7 r6 r5 r4 r3 r2 r1 r0 temp
+ en osc_en osc_start preset presetb cp_en track_en band0 band1 band2 band3 band4 sel0 sel1 vc_p vc_n z_p z_n
+ vr track_high track_low near_high near_low fb vss
+ f0=4.0246e9 k1=0.6685e9 k2=-0.795e9 code0=10 q1=0 q2=0 pole=0 vtop=1e3 ndiv=16 delay=62p
+ icp=298u r=5.3k c1=15p c2=0.35p cline=0 a1=0 a2=0 e0=-0.6 eoff=0 tbypass=15n tfilter=10u stopped=0
+ tstart=28n
+ threshold=0.2 hysteresis=0.02
+ vr0=0.4956 kvr1=0 kvr2=0 tc1=0 tc2=0 top=17m bottom=34m top_tc=0 bottom_tc=0 rate=1.5e4 zsat=0.054
+ reg_pole=6.8e6 tkeep=0.48m tdead=0.49u tref=0.32u run=0.25

* LOGIC
* The bench defines mustel_logic, a d_cosim model on the Verilator library of tb/control_cosim.v.
Alogic [rst_n ref fb_d near_high near_low track_high_d track_low_d write a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0]
+ [en osc_en_d osc_start_d preset_d presetb_d cp_en_d track_en_d b4 b3 b2 b1 b0 s1 s0 r7 r6 r5 r4 r3 r2 r1 r0]
+ mustel_logic
Adrive [osc_en_d osc_start_d preset_d presetb_d cp_en_d track_en_d b4 b3 b2 b1 b0 s1 s0]
+ [osc_en osc_start preset presetb cp_en track_en band4 band3 band2 band1 band0 sel1 sel0] mustel_drive

* REGULATOR
* Enabled by osc_en, as in pll_top. Its reference starts empty and charges from the rise of the bias enable
* en, held for tdead and then rising with tref. Its end flags are level outputs, sensed into the logic's
* synchronisers.
Adrive_bias [en] [bias_en] mustel_drive
Nreg osc_en bias_en osc_start preset track_en z_p z_n temp vr track_high track_low vss mustel_regulator vdd={vdd}
+ vr0={vr0} t0=25 tc1={tc1} tc2={tc2} top={top} bottom={bottom} top_tc={top_tc} bottom_tc={bottom_tc}
+ rate={rate} zsat={zsat} pole={reg_pole} tkeep={tkeep} tdead={tdead} tref={tref}
Asense_track [track_high track_low] [track_high_d track_low_d] mustel_sense

* OSCILLATOR
* fb is the oscillator's own divided output, so the run needs no time step on the 4 GHz clocks. It divides
* by the ratio that sel0 and sel1 select, and ndiv is the ratio when the ring starts. The bench checks sel0
* and sel1 against the case's ratio.
Xstart osc_en vr ring_en vss ring_start stopped={stopped} tstart={tstart} run={run}
Xheader ring_en osc_start err vss header_settling e0={e0} eoff={eoff} tbypass={tbypass} tfilter={tfilter}
Bshift shift vss V={a1}*(V(temp,vss)-25)+{a2}*(V(temp,vss)-25)*(V(temp,vss)-25)+V(err,vss)
Nosc vc_p vc_n band0 band1 band2 band3 band4 ring_en shift vr sel0 sel1 clk0 clk90 clk180 clk270 fb vss
+ mustel_oscillator f0={f0} k1={k1} k2={k2} code0={code0} q1={q1} q2={q2} pole={pole} vtop={vtop} ndiv={ndiv}
+ select=1 vr0={vr0} kvr1={kvr1} kvr2={kvr2} delay={delay} vdd={vdd} gain=4 cin={cline}
Asense [fb] [fb_d] mustel_sense

* PFD, PUMP AND FILTER
Xpfd ref fb_d up_d upb_d dn_d dnb_d pfd_logic
Adrive_pfd [up_d dn_d] [up dn] mustel_drive
Xpump up dn cp_en preset vc_p vc_n z_p z_n vss pump_filter_behavioural icp={icp} r={r} c1={c1} c2={c2}

* EDGE FLAGS
Xedge z_p z_n en ref near_high near_low vss edge_behavioural threshold={threshold} hysteresis={hysteresis}
.ends pll_logic_behavioural
