// Lock detector on the feedback phase accumulated over 128-cycle windows.

module lock_detect #(
    parameter int COUNT_WIDTH    = 10,
    parameter int RELOCK_WINDOWS = 8        // windows after a restart before lock counts as lost
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   enable,
    input  logic                   restart,      // band step
    input  logic                   slip,         // held while the loop slips; a loss of lock when locked
    input  logic [COUNT_WIDTH-1:0] fb_count,
    input  logic [3:0]             lock_bound,   // cycles
    input  logic [3:0]             loss_bound,   // cycles
    output logic                   locked,
    output logic                   lost          // one cycle at each loss of lock
);

    localparam int WINDOW = 128;
    localparam int GOOD_WINDOWS = 4;

    logic [6:0]             timer;
    logic [COUNT_WIDTH-1:0] window_start;
    logic [1:0]             good;               // windows in a row within lock_bound, less one
    logic signed [11:0]     phase;              // feedback cycles less reference cycles
    logic                   relocking;          // restarted and not locked since
    logic [3:0]             waited;             // windows since the restart

    // PHASE AT THE WINDOW END
    logic [COUNT_WIDTH-1:0] window;
    logic signed [11:0]     next_phase;
    logic [11:0]            magnitude;
    logic                   locking;            // this window completes the lock count

    assign window     = fb_count - window_start;
    assign next_phase = phase + $signed(12'(window)) - 12'sd128;
    assign magnitude  = next_phase < 0 ? 12'(-next_phase) : 12'(next_phase);
    assign locking    = !locked && magnitude <= 12'(lock_bound) && good == 2'(GOOD_WINDOWS - 1);

    // WINDOWS
    // A loop that slips cycles slowly keeps every window within one edge of 128, but its phase grows
    // without bound, so lock is judged on the running sum and never on a single window. A band step
    // restarts the sum, and can come while the loop already slips, so a restart that does not lock again
    // within RELOCK_WINDOWS also counts as a loss of lock. A slip holds the sum cleared until it ends, so the
    // relock count starts once the loop can pull in again.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            timer        <= '0;
            window_start <= '0;
            good         <= '0;
            phase        <= '0;
            locked       <= 1'b0;
            lost         <= 1'b0;
            relocking    <= 1'b0;
            waited       <= '0;
        end else begin
            lost <= enable && slip && locked;

            if (!enable || restart || slip) begin
                timer        <= '0;
                window_start <= fb_count;
                good         <= '0;
                phase        <= '0;
                locked       <= 1'b0;
                relocking    <= enable;
                waited       <= '0;
            end else begin
                timer <= timer + 1'b1;
                if (timer == 7'(WINDOW - 1)) begin
                    window_start <= fb_count;
                    if (relocking && !locked && !locking) begin
                        waited <= waited + 1'b1;
                        if (waited == 4'(RELOCK_WINDOWS - 1)) begin
                            relocking <= 1'b0;
                            lost      <= 1'b1;
                        end
                    end

                    if (locked) begin
                        if (magnitude > 12'(loss_bound)) begin
                            locked <= 1'b0;
                            lost   <= 1'b1;
                            good   <= '0;
                            phase  <= '0;
                        end else begin
                            phase <= next_phase;
                        end
                    end else if (magnitude > 12'(lock_bound)) begin
                        good  <= '0;
                        phase <= '0;
                    end else begin
                        phase <= next_phase;
                        if (locking) begin
                            locked    <= 1'b1;
                            relocking <= 1'b0;
                        end else begin
                            good <= good + 1'b1;
                        end
                    end
                end
            end
        end

endmodule
