// Control logic with one input and one output vector, for d_cosim, which lists each vector from its top bit.

module control_cosim (
    input  wire [18:0] in,      // rst_n, ref_clk, fb, near_high, near_low, track_high, track_low, bus_write,
                                // bus_addr, bus_wdata
    output wire [21:0] out      // en, osc_en, osc_start, preset, presetb, cp_en, track_en, band, div_sel, bus_rdata
);

    control_logic logic_core (
        .rst_n(in[18]),
        .ref_clk(in[17]),
        .fb(in[16]),
        .near_high(in[15]),
        .near_low(in[14]),
        .track_high(in[13]),
        .track_low(in[12]),
        .bus_write(in[11]),
        .bus_addr(in[10:8]),
        .bus_wdata(in[7:0]),
        .en(out[21]),
        .osc_en(out[20]),
        .osc_start(out[19]),
        .preset(out[18]),
        .presetb(out[17]),
        .cp_en(out[16]),
        .track_en(out[15]),
        .band(out[14:10]),
        .div_sel(out[9:8]),
        .bus_rdata(out[7:0])
    );

endmodule
