// Feedback edge counter, Gray coded in the fb domain and read in the reference domain.

module freq_counter #(
    parameter int WIDTH = 10
) (
    input  logic             fb,
    input  logic             fb_rst_n,
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count      // feedback edges modulo 2^WIDTH, reference domain
);

    // FEEDBACK DOMAIN
    logic [WIDTH-1:0] fb_binary, fb_gray, fb_next;

    assign fb_next = fb_binary + 1'b1;

    always_ff @(posedge fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_next;
            fb_gray   <= fb_next ^ (fb_next >> 1);
        end

    // REFERENCE DOMAIN
    // fb_gray changes one bit per feedback edge, so a sample taken during a change reads the count just
    // before or just after that edge. This is the only path between the two clocks.
    logic [WIDTH-1:0] meta, sampled, binary;

    always_comb
        for (int i = 0; i < WIDTH; i++)
            binary[i] = ^(sampled >> i);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta    <= '0;
            sampled <= '0;
            count   <= '0;
        end else begin
            meta    <= fb_gray;
            sampled <= meta;
            count   <= binary;
        end

endmodule
