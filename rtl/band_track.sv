// Band steps toward the window centre while an edge flag is held, at the slow path's range ends.

module band_track #(
    parameter int HOLD = 64                 // reference cycles of one flag before a step
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,                // takes load_code and clears steps and fail
    input  logic [4:0] load_code,
    input  logic       enable,
    input  logic       near_high,           // control near the top of the window, ring slow
    input  logic       near_low,
    input  logic       slow_tracking,       // an edge flag counts only with the end flag in its direction
    input  logic       end_high,            // slow path at the top of its range
    input  logic       end_low,
    output logic [4:0] code,
    output logic       step,                // one cycle at each band step
    output logic [7:0] steps,               // since the last load, saturating
    output logic       fail                 // a step was needed past code 0 or 31
);

    logic [5:0] held;                       // cycles in a row with the same flag
    logic       rising;                     // the held flag is near_high

    // While the slow path tracks, it absorbs the drift, so only an edge flag at the end of its range in the
    // same direction asks for a band step.
    logic high, low, flagged;
    assign high    = near_high && (!slow_tracking || end_high);
    assign low     = near_low && (!slow_tracking || end_low);
    assign flagged = enable && (high != low);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code   <= 5'b10000;
            held   <= '0;
            rising <= 1'b0;
            step   <= 1'b0;
            steps  <= '0;
            fail   <= 1'b0;
        end else begin
            step <= 1'b0;

            if (load) begin
                code  <= load_code;
                held  <= '0;
                steps <= '0;
                fail  <= 1'b0;
            end else if (!flagged) begin
                held <= '0;
            end else if (held != '0 && rising != high) begin
                held   <= 6'd1;
                rising <= high;
            end else if (held == 6'(HOLD - 1)) begin
                held <= '0;
                // A bit of 1 lowers the frequency, so a slow ring steps down a code.
                if (high ? code == 5'd0 : code == 5'd31) begin
                    fail <= 1'b1;
                end else begin
                    code  <= high ? code - 1'b1 : code + 1'b1;
                    step  <= 1'b1;
                    steps <= steps == 8'hff ? steps : steps + 1'b1;
                end
            end else begin
                held   <= held + 1'b1;
                rising <= high;
            end
        end

endmodule
