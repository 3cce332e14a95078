.subckt osc_core vc_p vc_n band0 band1 band2 band3 band4 osc_en osc_start vbp vr clk0 clk90 clk180 clk270 div2_out div2_outb
+ vdd vss

* RING
xring vc_p vc_n band0 band1 band2 band3 band4 osc_en osc_start vbp vr ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring

* PHASE BUFFERS
* One on every phase, so every ring node carries the same load.
xbuf0 ph0 clk0 vdd vss buf
xbuf1 ph1 tap1 vdd vss buf
xbuf2 ph2 clk90 vdd vss buf
xbuf3 ph3 tap3 vdd vss buf
xbuf4 ph4 clk180 vdd vss buf
xbuf5 ph5 tap5 vdd vss buf
xbuf6 ph6 clk270 vdd vss buf
xbuf7 ph7 tap7 vdd vss buf

* DIVIDER AND ITS REPLICAS
* The replicas give ph3, ph5 and ph7 the divider's input load. Their outputs go nowhere but carry the
* divider's output wire, because an output with no load switches in under a picosecond and stops ngspice
* on a too-small step.
xdiv tap1 div2_out div2_outb vdd vss div2
xload3 tap3 load3 load3b vdd vss div2
xload5 tap5 load5 load5b vdd vss div2
xload7 tap7 load7 load7b vdd vss div2

* WIRES BETWEEN BLOCKS
Cw_ph0 ph0 vss {1f*cap_scale*osc_wire}
Cw_ph1 ph1 vss {1f*cap_scale*osc_wire}
Cw_ph2 ph2 vss {1f*cap_scale*osc_wire}
Cw_ph3 ph3 vss {1f*cap_scale*osc_wire}
Cw_ph4 ph4 vss {1f*cap_scale*osc_wire}
Cw_ph5 ph5 vss {1f*cap_scale*osc_wire}
Cw_ph6 ph6 vss {1f*cap_scale*osc_wire}
Cw_ph7 ph7 vss {1f*cap_scale*osc_wire}
Cw_tap1 tap1 vss {1f*cap_scale*osc_wire}
Cw_tap3 tap3 vss {1f*cap_scale*osc_wire}
Cw_tap5 tap5 vss {1f*cap_scale*osc_wire}
Cw_tap7 tap7 vss {1f*cap_scale*osc_wire}
Cw_load3 load3 vss {1f*cap_scale*osc_wire}
Cw_load3b load3b vss {1f*cap_scale*osc_wire}
Cw_load5 load5 vss {1f*cap_scale*osc_wire}
Cw_load5b load5b vss {1f*cap_scale*osc_wire}
Cw_load7 load7 vss {1f*cap_scale*osc_wire}
Cw_load7b load7b vss {1f*cap_scale*osc_wire}
.ends osc_core
