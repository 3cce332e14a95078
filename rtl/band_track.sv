// Band steps toward the window centre while an edge flag is held.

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
    output logic [4:0] code,
    output logic       step,                // one cycle at each band step
    output logic [7:0] steps,               // since the last load, saturating
    output logic       fail                 // a step was needed past code 0 or 31
);

    logic [5:0] held;                       // cycles in a row with the same flag
    logic       rising;                     // the held flag is near_high

    logic flagged;
    assign flagged = enable && (near_high != near_low);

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
            end else if (held != '0 && rising != near_high) begin
                held   <= 6'd1;
                rising <= near_high;
            end else if (held == 6'(HOLD - 1)) begin
                held <= '0;
                // A bit of 1 lowers the frequency, so a slow ring steps down a code.
                if (near_high ? code == 5'd0 : code == 5'd31) begin
                    fail <= 1'b1;
                end else begin
                    code  <= near_high ? code - 1'b1 : code + 1'b1;
                    step  <= 1'b1;
                    steps <= steps == 8'hff ? steps : steps + 1'b1;
                end
            end else begin
                held   <= held + 1'b1;
                rising <= near_high;
            end
        end

endmodule
