// Retry test: a ring that never starts gets three more enables, each after eight cycles off, then cal_fail.

`timescale 1ns / 1ps

module retry_test;

    localparam int CYCLES   = 4600;         // reference cycles after reset, past the fourth empty count
    localparam int RETRIES  = 3;
    localparam int OFF_WAIT = 8;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       fb = 1'b0;
    logic       near_high = 1'b0;
    logic       near_low = 1'b0;
    logic       track_high = 1'b0;
    logic       track_low = 1'b0;
    logic       bus_write = 1'b0;
    logic [2:0] bus_addr = 3'd4;            // STATUS
    logic [7:0] bus_wdata = 8'd0;
    logic [7:0] bus_rdata;
    logic       en, osc_en, osc_start, preset, presetb, cp_en, track_en;
    logic [4:0] band;
    logic [1:0] div_sel;

    control_logic dut (.*);

    always #2.0 ref_clk = !ref_clk;

    // COUNT
    int failures = 0;
    int enables  = 0;
    int off_runs = 0;
    int low      = 0;

    always @(posedge osc_en)
        enables++;

    always @(negedge ref_clk)
        if (rst_n && enables > 0) begin
            if (!osc_en) begin
                low++;
            end else if (low > 0) begin
                off_runs++;
                if (low != OFF_WAIT)
                    failures++;
                low = 0;
            end
        end

    // SEQUENCE
    // Reset falls from unknown, so that the flops of the fb domain, which get no clock, see its edge.
    initial begin
        #1.0 rst_n = 1'b0;
        #4.0 rst_n = 1'b1;
        repeat (CYCLES) @(negedge ref_clk);

        if (enables != RETRIES + 1 || off_runs != RETRIES)
            failures++;
        if (bus_rdata[2] !== 1'b1 || bus_rdata[1] !== 1'b0 || cp_en !== 1'b0)
            failures++;

        bus_addr = 3'd5;                    // CODE
        repeat (2) @(negedge ref_clk);
        if (bus_rdata[6:5] !== 2'(RETRIES))
            failures++;

        $display("retry_enables = %0d", enables);
        $display("retry_failures = %0d", failures);
        $finish;
    end

endmodule
