.subckt pll_top ref_in en osc_en osc_start cp_en preset presetb band0 band1 band2 band3 band4 sel0 sel1
+ clk0 clk90 clk180 clk270 fb vc_p vc_n near_high near_low track_en track_high track_low vdd vss

* BIAS, RING SUPPLY AND OSCILLATOR
xbias en ibias vbp vcm vdd vss bias
xreg vbp osc_en osc_start preset track_en z_p z_n vr track_high track_low vdd vss reg
xosc vc_p vc_n band0 band1 band2 band3 band4 osc_en osc_start vbp vr clk0 clk90 clk180 clk270 div2_out div2_outb
+ vdd vss osc_core

* FEEDBACK
xdiv div2_out sel0 sel1 fb vdd vss div678

* PFD, PUMP AND FILTER
xpfd ref_in fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb vc_p vc_n vcm ibias cp_en vdd vss cp
xlf vc_p vc_n z_p z_n vcm preset presetb vss lf

* EDGE COMPARATORS
xedge z_p z_n en ref_in near_high near_low vdd vss edge

* WIRES BETWEEN BLOCKS
Cw_ibias ibias vss {1f*cap_scale}
Cw_vbp vbp vss {1f*cap_scale}
Cw_vcm vcm vss {1f*cap_scale}
Cw_vr vr vss {1f*cap_scale}
Cw_track_en track_en vss {1f*cap_scale}
Cw_track_high track_high vss {1f*cap_scale}
Cw_track_low track_low vss {1f*cap_scale}
Cw_div2_out div2_out vss {1f*cap_scale}
Cw_div2_outb div2_outb vss {1f*cap_scale}
Cw_fb fb vss {1f*cap_scale}
Cw_ref ref_in vss {1f*cap_scale}
Cw_up up vss {1f*cap_scale}
Cw_upb upb vss {1f*cap_scale}
Cw_dn dn vss {1f*cap_scale}
Cw_dnb dnb vss {1f*cap_scale}
Cw_vc_p vc_p vss {1f*cap_scale}
Cw_vc_n vc_n vss {1f*cap_scale}
Cw_en en vss {1f*cap_scale}
Cw_osc_en osc_en vss {1f*cap_scale}
Cw_osc_start osc_start vss {1f*cap_scale}
Cw_z_p z_p vss {1f*cap_scale}
Cw_z_n z_n vss {1f*cap_scale}
Cw_near_high near_high vss {1f*cap_scale}
Cw_near_low near_low vss {1f*cap_scale}
Cw_cp_en cp_en vss {1f*cap_scale}
Cw_preset preset vss {1f*cap_scale}
Cw_presetb presetb vss {1f*cap_scale}
Cw_band0 band0 vss {1f*cap_scale}
Cw_band1 band1 vss {1f*cap_scale}
Cw_band2 band2 vss {1f*cap_scale}
Cw_band3 band3 vss {1f*cap_scale}
Cw_band4 band4 vss {1f*cap_scale}
Cw_sel0 sel0 vss {1f*cap_scale}
Cw_sel1 sel1 vss {1f*cap_scale}
.ends pll_top
