* DIGITAL MODELS
* Levels follow the global parameter vdd. Every delay is set, because XSPICE gates and bridges default to
* 1 ns. The reset pulse is the AND delay plus the flop's reset delay, 55 ps like the transistor PFD at tt.
* The divider's delay from the clock's mid-rail crossing to that of fb is the input bridge, the counter
* and half the output ramp, 62 ps like the transistor divider behind a phase buffer at tt.
.model mustel_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model mustel_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15
+ t_rise=20e-12 t_fall=20e-12)
.model mustel_one d_pullup(load=1e-15)
.model mustel_flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 rise_delay=1e-12
+ fall_delay=1e-12 data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15)
.model mustel_reset d_and(rise_delay=44e-12 fall_delay=10e-12 input_load=1e-15)
* With the count starting at 9, fb starts low and first rises on the eighth clock edge, as the transistor
* counter does from zero. An fb edge ahead of the first reference edge, or fb high at the operating point,
* would leave the PFD pairing every fb edge with the next reference edge, and the benches' phase step would
* start as a step of most of a period.
.model mustel_count d_fdiv(div_factor=16 high_cycles=8 i_count=9 rise_delay=50e-12 fall_delay=50e-12
+ freq_in_load=1e-15)

* ANALOG MODELS
* oscillator.va, pump_filter.va and regulator.va must be loaded (pre_osdi) before this file is read.
.model mustel_oscillator oscillator
.model mustel_pump pump
.model mustel_regulator regulator

* PFD, DIGITAL
.subckt pfd_logic ref fb up upb dn dnb
Aone one mustel_one
Aref one ref null reset up upb mustel_flop
Afb one fb null reset dn dnb mustel_flop
Areset [up dn] reset mustel_reset
.ends pfd_logic

* DIVIDER, DIGITAL
.subckt divider_logic in out
Acount in out mustel_count
.ends divider_logic

* PFD, ANALOG PORTS
.subckt pfd_behavioural ref fb up upb dn dnb vdd vss
Asense [ref fb] [ref_d fb_d] mustel_sense
Xlogic ref_d fb_d up_d upb_d dn_d dnb_d pfd_logic
Adrive [up_d upb_d dn_d dnb_d] [up upb dn dnb] mustel_drive
.ends pfd_behavioural

* DIVIDER, ANALOG PORTS
.subckt divider_behavioural in out vdd vss
Asense [in] [in_d] mustel_sense
Xlogic in_d out_d divider_logic
Adrive [out_d] [out] mustel_drive
.ends divider_behavioural

* OSCILLATOR
* Defaults are the loop bench's fit at tt: band 10, the follower pole and the divider delay. With vr0 = 0 the
* frequency does not read vr, and with rload = 0 the model draws nothing from it. fb divides by ndiv, so sel0
* and sel1 are tied off.
.subckt osc_behavioural vc_p vc_n band0 band1 band2 band3 band4 en shift vr clk0 clk90 clk180 clk270 fb vss
+ f0=4.01919e9 k1=0.7425e9 k2=-0.2127e9 code0=10 q1=0.02835 q2=7.0e-5 pole=826e6 ndiv=16 delay=58.5p
+ cin=0.237p edge_step=0 vr0=0 kvr1=0 kvr2=0 iload=0 rload=0
Nosc vc_p vc_n band0 band1 band2 band3 band4 en shift vr vss vss clk0 clk90 clk180 clk270 fb vss mustel_oscillator f0={f0}
+ k1={k1} k2={k2} code0={code0} q1={q1} q2={q2} pole={pole} ndiv={ndiv} delay={delay} vdd={vdd} gain=4 cin={cin}
+ edge_step={edge_step} vr0={vr0} kvr1={kvr1} kvr2={kvr2} iload={iload} rload={rload}
.ends osc_behavioural

* RING SUPPLY REGULATOR
* temp is the temperature in C as a voltage. vr0 is vr at t0 with the slow path at its centre, and rate is
* d(vr)/dt per volt of z_p - z_n at z_p = z_n. Defaults are the loop bench's fit at tt. The model's bias
* enable is tied to en, so a loop that starts with en high starts on a settled reference.
.subckt reg_behavioural en osc_start preset track_en z_p z_n temp vr track_high track_low vss
+ vr0=0.4956 t0=25 rate=5.9e4 zsat=0.054 tkeep=120u pole=6.8e6
Nreg en en osc_start preset track_en z_p z_n temp vr track_high track_low vss mustel_regulator vdd={vdd} vr0={vr0}
+ t0={t0} rate={rate} zsat={zsat} tkeep={tkeep} pole={pole}
.ends reg_behavioural

* PUMP AND FILTER
* Each line has its own network to vss, as in the transistor filter. The oscillator adds its line load.
.subckt pump_filter_behavioural up dn cp_en preset vc_p vc_n z_p z_n vss icp=298u r=5.3k c1=15p c2=0.12p
+ knee=0.102
Npump up dn cp_en preset vc_p vc_n vss mustel_pump icp={icp} vdd={vdd} swing=0.02 knee={knee} gcm=0.1m
+ thold=300n rpreset=1k
Rz_p vc_p z_p {r}
C1_p z_p vss {c1}
C2_p vc_p vss {c2}
Rz_n vc_n z_n {r}
C1_n z_n vss {c1}
C2_n vc_n vss {c2}
.ends pump_filter_behavioural

* PLL
* The ports are those of pll_top without the slow path's. en, osc_start, presetb, sel0, sel1, near_high and
* near_low are not used, and the divider counts 16: the model has one divide ratio. The band code moves the
* frequency by the fitted band law around band 10. The oscillator's vr is tied to vss and not read, so the
* model runs at its fit whatever the regulator would do.
.subckt pll_behavioural ref_in en osc_en osc_start cp_en preset presetb band0 band1 band2 band3 band4 sel0 sel1
+ clk0 clk90 clk180 clk270 fb vc_p vc_n near_high near_low vdd vss
+ f0=4.01919e9 k1=0.7425e9 k2=-0.2127e9 pole=826e6 cline=0.237p icp=297.7u r=5.3k c1=15p c2=0.12p knee=0.1014
Xosc vc_p vc_n band0 band1 band2 band3 band4 osc_en vss vss clk0 clk90 clk180 clk270 osc_fb vss osc_behavioural
+ f0={f0} k1={k1} k2={k2} pole={pole} cin={cline}
* The PFD takes fb back through a bridge, so both of its inputs see the same bridge delay and the edge
* offsets read on ref_in and fb are the ones it acts on.
Asense [clk0 ref_in fb] [clk_d ref_d fb_sensed] mustel_sense
Xdiv clk_d fb_d divider_logic
Xpfd ref_d fb_sensed up_d upb_d dn_d dnb_d pfd_logic
Adrive [up_d dn_d fb_d] [up dn fb] mustel_drive
Xpump up dn cp_en preset vc_p vc_n z_p z_n vss pump_filter_behavioural icp={icp} r={r} c1={c1} c2={c2}
+ knee={knee}
.ends pll_behavioural
