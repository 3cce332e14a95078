// Control logic of the PLL: start-up, band calibration and tracking, lock detection and registers.

module control_logic #(
    parameter int START_WAIT = 56,          // header settling at the slowest corner, reference cycles
    parameter int REACH      = 10,          // band reach at the slowest corner, counts of 256
    parameter int SLIP_HOLD  = 4            // reference cycles of an edge flag alone that make a slip
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       near_high,
    input  logic       near_low,
    input  logic       track_high,
    input  logic       track_low,
    input  logic       bus_write,
    input  logic [2:0] bus_addr,
    input  logic [7:0] bus_wdata,
    output logic [7:0] bus_rdata,
    output logic       en,
    output logic       osc_en,
    output logic       osc_start,
    output logic       preset,
    output logic       presetb,
    output logic       cp_en,
    output logic       track_en,
    output logic [4:0] band,
    output logic [1:0] div_sel
);

    localparam int COUNT_WIDTH = 10;

    // RESETS
    logic rst_n_ref, rst_n_fb;

    reset_sync ref_reset (.clk(ref_clk), .rst_n, .rst_n_sync(rst_n_ref));
    reset_sync fb_reset  (.clk(fb), .rst_n, .rst_n_sync(rst_n_fb));

    // FEEDBACK COUNT
    logic [COUNT_WIDTH-1:0] fb_count;

    freq_counter #(.WIDTH(COUNT_WIDTH)) counter (
        .fb, .fb_rst_n(rst_n_fb), .clk(ref_clk), .rst_n(rst_n_ref), .count(fb_count)
    );

    // EDGE FLAGS
    // The comparators are clocked by the reference, so one flop retimes their flags.
    logic near_high_q, near_low_q;

    always_ff @(posedge ref_clk or negedge rst_n_ref)
        if (!rst_n_ref) begin
            near_high_q <= 1'b0;
            near_low_q  <= 1'b0;
        end else begin
            near_high_q <= near_high;
            near_low_q  <= near_low;
        end

    // END FLAGS
    // The slow path's comparators are not clocked, so each flag passes two flops.
    logic [1:0] track_high_sync, track_low_sync;
    logic       track_high_q, track_low_q;

    always_ff @(posedge ref_clk or negedge rst_n_ref)
        if (!rst_n_ref) begin
            track_high_sync <= '0;
            track_low_sync  <= '0;
        end else begin
            track_high_sync <= {track_high_sync[0], track_high};
            track_low_sync  <= {track_low_sync[0], track_low};
        end

    assign track_high_q = track_high_sync[1];
    assign track_low_q  = track_low_sync[1];

    // REGISTERS
    logic       enable, restart, recalibrate, track_enable, slow_hold, divide_change, override;
    logic [1:0] div_sel_reg;
    logic [4:0] override_code;
    logic [3:0] lock_bound, loss_bound;
    logic       locked, lost, cal_done, cal_fail, track_fail;
    logic [1:0] retries;
    logic [7:0] steps;
    logic [4:0] band_code;

    registers control (
        .clk(ref_clk), .rst_n(rst_n_ref), .write(bus_write), .addr(bus_addr), .wdata(bus_wdata),
        .rdata(bus_rdata), .enable, .restart, .recalibrate, .track_enable, .slow_hold, .div_sel(div_sel_reg),
        .divide_change, .override, .override_code, .lock_bound, .loss_bound, .locked, .cal_done, .cal_fail, .lost,
        .track_fail, .track_high(track_high_q), .track_low(track_low_q), .track_en, .band(band_code), .retries,
        .steps
    );

    // SEQUENCE
    logic seq_en, seq_osc_en, seq_osc_start, seq_preset, seq_cp_en;
    logic search_start, tracking, load;
    logic search_done, search_fail, search_no_edges;

    // A new divide ratio needs a new band, so it starts a calibration like the restart bit.
    sequencer #(.START_WAIT(START_WAIT)) sequence_control (
        .clk(ref_clk), .rst_n(rst_n_ref), .enable, .restart(restart || divide_change), .recalibrate, .lost, .override, .search_done,
        .search_fail, .search_no_edges, .en(seq_en), .osc_en(seq_osc_en), .osc_start(seq_osc_start),
        .preset(seq_preset), .cp_en(seq_cp_en), .search_start, .tracking, .load, .cal_done,
        .cal_fail, .retries
    );

    // BAND SEARCH
    logic [4:0] search_code;

    band_search #(.COUNT_WIDTH(COUNT_WIDTH), .REACH(REACH)) search (
        .clk(ref_clk), .rst_n(rst_n_ref), .start(search_start), .fb_count, .code(search_code),
        .done(search_done), .fail(search_fail), .no_edges(search_no_edges)
    );

    // SLIP
    // With the slow path running, an edge flag held without the end flag in its direction means the loop
    // has left the window, and a railed z would drive the slow path at its full rate. slip clears lock at
    // once, so track_en falls SLIP_HOLD cycles after the flag instead of at the next window end.
    logic [2:0] alone;                      // cycles in a row with an edge flag alone, saturating
    logic       slip;

    always_ff @(posedge ref_clk or negedge rst_n_ref)
        if (!rst_n_ref)
            alone <= '0;
        else if (!(tracking && !slow_hold)
                 || !((near_high_q && !track_high_q) || (near_low_q && !track_low_q)))
            alone <= '0;
        else if (alone != 3'(SLIP_HOLD))
            alone <= alone + 1'b1;

    assign slip = alone == 3'(SLIP_HOLD);

    // TRACKING
    logic [4:0] track_code;
    logic       step;

    band_track track (
        .clk(ref_clk), .rst_n(rst_n_ref), .load, .load_code(override ? override_code : search_code),
        .enable(tracking && locked && track_enable && !override), .near_high(near_high_q),
        .near_low(near_low_q), .slow_tracking(!slow_hold), .end_high(track_high_q), .end_low(track_low_q),
        .code(track_code), .step, .steps, .fail(track_fail)
    );

    lock_detect #(.COUNT_WIDTH(COUNT_WIDTH)) lock (
        .clk(ref_clk), .rst_n(rst_n_ref), .enable(tracking), .restart(step), .slip, .fb_count, .lock_bound,
        .loss_bound, .locked, .lost
    );

    // The tracker takes the search's result one cycle after the hand-over, so the search's code is shown
    // until then.
    always_comb
        if (override)
            band_code = override_code;
        else if (tracking && !load)
            band_code = track_code;
        else
            band_code = search_code;

    // OUTPUTS
    // Every analog control comes straight from a flop, so none of them glitches.
    always_ff @(posedge ref_clk or negedge rst_n_ref)
        if (!rst_n_ref) begin
            en        <= 1'b0;
            osc_en    <= 1'b0;
            osc_start <= 1'b0;
            preset    <= 1'b1;
            presetb   <= 1'b0;
            cp_en     <= 1'b0;
            track_en  <= 1'b0;
            band      <= 5'b10000;
            div_sel   <= 2'b10;
        end else begin
            en        <= seq_en;
            osc_en    <= seq_osc_en;
            osc_start <= seq_osc_start;
            preset    <= seq_preset;
            presetb   <= !seq_preset;
            cp_en     <= seq_cp_en;
            track_en  <= tracking && locked && !slow_hold && !slip && !step;
            band      <= band_code;
            div_sel   <= div_sel_reg;
        end

endmodule
