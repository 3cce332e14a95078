// Binary band search on feedback counts, ending with the nearer of the last two codes.

module band_search #(
    parameter int COUNT_WIDTH = 10,
    parameter int REACH       = 10,     // counts off 256 that the chosen band may still pull in
    parameter int SETTLE      = 4       // cycles from a band change to the start of its count
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic [COUNT_WIDTH-1:0] fb_count,
    output logic [4:0]             code,
    output logic                   done,      // one cycle
    output logic                   fail,      // with done, the chosen count is beyond REACH
    output logic                   no_edges   // with done, a count read no feedback edge
);

    localparam int TARGET = 256;            // feedback edges in a count of 256 reference cycles

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, CHOOSING} state_t;

    state_t                 state;
    logic [7:0]             timer;
    logic [2:0]             step;           // 0 to 4 try bits 4 to 0, 5 counts code 0 once more
    logic [4:0]             kept;           // code c, the last band found above target
    logic [COUNT_WIDTH-1:0] window_start;
    logic [COUNT_WIDTH-1:0] kept_count;     // count of code c
    logic [COUNT_WIDTH-1:0] rejected_count; // count of the last rejected trial, which is code c + 1
    logic                   rejected;       // some trial was rejected, so c + 1 was counted

    // DISTANCE FROM TARGET
    logic [COUNT_WIDTH-1:0] window;
    logic [COUNT_WIDTH-1:0] kept_distance, rejected_distance;

    function automatic logic [COUNT_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] count);
        distance = count > COUNT_WIDTH'(TARGET) ? count - COUNT_WIDTH'(TARGET) : COUNT_WIDTH'(TARGET) - count;
    endfunction

    assign window            = fb_count - window_start;
    assign kept_distance     = distance(kept_count);
    assign rejected_distance = distance(rejected_count);

    // SEARCH
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state          <= IDLE;
            timer          <= '0;
            step           <= '0;
            kept           <= '0;
            code           <= 5'b10000;
            window_start   <= '0;
            kept_count     <= '0;
            rejected_count <= '0;
            rejected       <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
            no_edges       <= 1'b0;
        end else begin
            done     <= 1'b0;
            fail     <= 1'b0;
            no_edges <= 1'b0;

            case (state)
                IDLE:
                    if (start) begin
                        state    <= SETTLING;
                        timer    <= '0;
                        step     <= '0;
                        kept     <= '0;
                        rejected <= 1'b0;
                        code     <= 5'b10000;
                    end

                SETTLING: begin
                    timer <= timer + 1'b1;
                    if (timer == 8'(SETTLE - 1)) begin
                        state        <= COUNTING;
                        timer        <= '0;
                        window_start <= fb_count;
                    end
                end

                COUNTING: begin
                    timer <= timer + 1'b1;
                    if (timer == 8'(TARGET - 1)) begin
                        timer <= '0;
                        if (window == '0) begin
                            state    <= IDLE;
                            done     <= 1'b1;
                            no_edges <= 1'b1;
                        end else if (step == 3'd5) begin
                            state      <= CHOOSING;
                            kept_count <= window;
                        end else begin
                            // A band bit of 1 lowers the frequency, so the bit stays while the band
                            // still runs above target.
                            if (window > COUNT_WIDTH'(TARGET)) begin
                                kept       <= code;
                                kept_count <= window;
                            end else begin
                                rejected       <= 1'b1;
                                rejected_count <= window;
                            end

                            if (step == 3'd4) begin
                                if (window > COUNT_WIDTH'(TARGET) || kept != '0) begin
                                    state <= CHOOSING;
                                end else begin
                                    state <= SETTLING;
                                    step  <= 3'd5;
                                    code  <= '0;
                                end
                            end else begin
                                state <= SETTLING;
                                step  <= step + 1'b1;
                                code  <= (window > COUNT_WIDTH'(TARGET) ? code : kept) | (5'b01000 >> step);
                            end
                        end
                    end
                end

                CHOOSING: begin
                    state <= IDLE;
                    done  <= 1'b1;
                    if (rejected && rejected_distance < kept_distance) begin
                        code <= kept + 1'b1;
                        fail <= rejected_distance > COUNT_WIDTH'(REACH);
                    end else begin
                        code <= kept;
                        fail <= kept_distance > COUNT_WIDTH'(REACH);
                    end
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
