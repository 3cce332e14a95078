// Reset test: every output of the control logic is known during and after reset, whatever the inputs.

`timescale 1ns / 1ps

module reset_test;

    localparam int HELD     = 8;            // reference cycles of reset
    localparam int RELEASED = 4600;         // reference cycles after release

    logic       ref_clk = 1'b0;
    logic       fb_clk  = 1'b0;
    logic       rst_n, fb_level, fb_running, near_high, near_low, track_high, track_low, bus_write;
    logic [2:0] bus_addr;
    logic [7:0] bus_wdata;
    logic [7:0] bus_rdata;
    logic       en, osc_en, osc_start, preset, presetb, cp_en, track_en;
    logic [4:0] band;
    logic [1:0] div_sel;
    logic       fb;

    control_logic dut (.*);

    always #2.0 ref_clk = !ref_clk;
    always #1.9 fb_clk = !fb_clk;
    assign fb = fb_running ? fb_clk : fb_level;

    // CHECK
    logic [21:0] outputs;
    int          unknowns = 0;
    int          checks   = 0;

    assign outputs = {en, osc_en, osc_start, preset, presetb, cp_en, track_en, band, div_sel, bus_rdata};

    task automatic check_outputs;
        checks++;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknowns++;
    endtask

    task automatic drive_inputs(input int setting);
        logic level;
        level      = setting == 0 ? 1'bx : setting == 2;
        fb_level   = level;
        fb_running = setting == 3;
        near_high  = level;
        near_low   = level;
        track_high = level;
        track_low  = level;
        bus_write  = level;
        bus_addr   = {3{level}};
        bus_wdata  = {8{level}};
    endtask

    // SEQUENCE
    // +setting=0 drives every input unknown, 1 low, 2 high, 3 low with fb running. Every flop starts
    // unknown, reset is asserted before the first clock edge and released between two edges.
    int setting;

    initial begin
        if (!$value$plusargs("setting=%d", setting))
            $fatal(1, "no +setting given");
        rst_n = 1'bx;
        drive_inputs(setting);
        #1.0 rst_n = 1'b0;

        repeat (HELD) begin
            @(negedge ref_clk);
            check_outputs();
        end

        #1.0 rst_n = 1'b1;
        repeat (RELEASED) begin
            @(negedge ref_clk);
            check_outputs();
        end

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_checks = %0d", checks);
        if (unknowns != 0)
            $fatal(1, "unknown outputs after reset");
        $finish;
    end

endmodule
