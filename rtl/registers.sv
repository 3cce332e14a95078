// Control and status registers on a synchronous write and read bus.

module registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       write,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,

    // CONTROL
    output logic       enable,
    output logic       restart,             // one cycle
    output logic       recalibrate,
    output logic       track_enable,
    output logic       slow_hold,           // holds the slow path, for test
    output logic [1:0] div_sel,
    output logic       divide_change,       // one cycle, a DIVIDE write of a new ratio
    output logic       override,
    output logic [4:0] override_code,
    output logic [3:0] lock_bound,
    output logic [3:0] loss_bound,

    // STATUS
    input  logic       locked,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic       lost,                // one cycle, sets lost_lock
    input  logic       track_fail,
    input  logic       track_high,
    input  logic       track_low,
    input  logic       track_en,
    input  logic [4:0] band,
    input  logic [1:0] retries,
    input  logic [7:0] steps
);

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] DIVIDE  = 3'd1;
    localparam logic [2:0] BAND    = 3'd2;
    localparam logic [2:0] LOCK    = 3'd3;
    localparam logic [2:0] STATUS  = 3'd4;
    localparam logic [2:0] CODE    = 3'd5;
    localparam logic [2:0] STEPS   = 3'd6;

    logic lost_lock;                        // sticky until written off

    // WRITES
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable        <= 1'b1;
            restart       <= 1'b0;
            recalibrate   <= 1'b0;
            track_enable  <= 1'b1;
            slow_hold     <= 1'b0;
            div_sel       <= 2'b10;
            divide_change <= 1'b0;
            override      <= 1'b0;
            override_code <= 5'd0;
            lock_bound    <= 4'd1;
            loss_bound    <= 4'd2;
            lost_lock     <= 1'b0;
        end else begin
            restart       <= write && addr == CONTROL && wdata[1];
            divide_change <= write && addr == DIVIDE && wdata[1:0] != div_sel;

            if (lost)
                lost_lock <= 1'b1;
            else if (write && addr == CONTROL && wdata[4])
                lost_lock <= 1'b0;

            if (write)
                case (addr)
                    CONTROL: begin
                        enable       <= wdata[0];
                        recalibrate  <= wdata[2];
                        track_enable <= wdata[3];
                        slow_hold    <= wdata[5];
                    end
                    DIVIDE:
                        div_sel <= wdata[1:0];
                    BAND: begin
                        override_code <= wdata[4:0];
                        override      <= wdata[7];
                    end
                    LOCK: begin
                        lock_bound <= wdata[3:0];
                        loss_bound <= wdata[7:4];
                    end
                    default: ;
                endcase
        end

    // READS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            rdata <= '0;
        else
            case (addr)
                CONTROL: rdata <= {2'b0, slow_hold, 1'b0, track_enable, recalibrate, 1'b0, enable};
                DIVIDE:  rdata <= {6'b0, div_sel};
                BAND:    rdata <= {override, 2'b0, override_code};
                LOCK:    rdata <= {loss_bound, lock_bound};
                STATUS:  rdata <= {track_en, track_low, track_high, track_fail, lost_lock, cal_fail, cal_done, locked};
                CODE:    rdata <= {1'b0, retries, band};
                STEPS:   rdata <= steps;
                default: rdata <= '0;
            endcase

endmodule
