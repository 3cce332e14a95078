// Start-up sequencer: bias, oscillator start, band search with retries, then the closed loop.

module sequencer #(
    parameter int BIAS_WAIT  = 1536,        // cycles before osc_en, the reference filters' charge at the slowest corner
    parameter int START_WAIT = 56,          // cycles of osc_start, the header settling at the slowest corner
    parameter int OFF_WAIT   = 8,           // cycles of osc_en low before a retry
    parameter int RETRIES    = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,             // taken while tracking or failed
    input  logic       recalibrate,         // a loss of lock restarts calibration
    input  logic       lost,
    input  logic       override,            // skip the search and use the register's band
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       search_no_edges,
    output logic       en,
    output logic       osc_en,
    output logic       osc_start,
    output logic       preset,
    output logic       cp_en,
    output logic       search_start,        // one cycle
    output logic       tracking,
    output logic       load,                // one cycle at the hand-over to the loop
    output logic       cal_done,
    output logic       cal_fail,
    output logic [1:0] retries
);

    typedef enum logic [2:0] {IDLE, BIAS, START, SEARCH, OFF, TRACK, FAIL} state_t;

    state_t      state;
    logic [10:0] timer;                    // counts BIAS_WAIT, START_WAIT and OFF_WAIT

    // OUTPUTS
    always_comb begin
        en        = state != IDLE;
        osc_en    = state == START || state == SEARCH || state == TRACK || state == FAIL;
        osc_start = state == START;
        preset    = state != TRACK;
        cp_en     = state == TRACK;
        tracking  = state == TRACK;
    end

    // STATES
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            search_start <= 1'b0;
            load         <= 1'b0;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
            retries      <= '0;
        end else begin
            search_start <= 1'b0;
            load         <= 1'b0;
            timer        <= timer + 1'b1;

            if (!enable) begin
                state    <= IDLE;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
                retries  <= '0;
            end else begin
                case (state)
                    IDLE: begin
                        state <= BIAS;
                        timer <= '0;
                    end

                    BIAS:
                        if (timer == 11'(BIAS_WAIT - 1)) begin
                            state <= START;
                            timer <= '0;
                        end

                    START:
                        if (timer == 11'(START_WAIT - 1)) begin
                            if (override) begin
                                state    <= TRACK;
                                load     <= 1'b1;
                                cal_done <= 1'b1;
                            end else begin
                                state        <= SEARCH;
                                search_start <= 1'b1;
                            end
                        end

                    SEARCH:
                        if (search_done) begin
                            if (search_no_edges && retries != 2'(RETRIES)) begin
                                state   <= OFF;
                                timer   <= '0;
                                retries <= retries + 1'b1;
                            end else if (search_no_edges || search_fail) begin
                                state    <= FAIL;
                                cal_fail <= 1'b1;
                            end else begin
                                state    <= TRACK;
                                load     <= 1'b1;
                                cal_done <= 1'b1;
                            end
                        end

                    OFF:
                        if (timer == 11'(OFF_WAIT - 1)) begin
                            state <= START;
                            timer <= '0;
                        end

                    TRACK, FAIL:
                        if (restart || (state == TRACK && lost && recalibrate)) begin
                            state    <= OFF;
                            timer    <= '0;
                            cal_done <= 1'b0;
                            cal_fail <= 1'b0;
                            retries  <= '0;
                        end

                    default:
                        state <= IDLE;
                endcase
            end
        end

endmodule
