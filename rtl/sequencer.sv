// Bring-up sequencer
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        forced,
    input  logic        restart,
    input  logic        up,
    input  logic        dn,
    input  logic [3:0]  early,
    input  logic [3:0]  late,
    input  logic [15:0] acquire_cycles,
    input  logic        checker_enable,
    input  logic        checker_sync,
    output logic [2:0]  state,
    output logic [1:0]  status,
    output logic        acquire,
    output logic        hold,
    output logic        locked,
    output logic        fault
);
    localparam logic [2:0] STATE_BIAS = 3'd0;
    localparam logic [2:0] STATE_ACQUIRE = 3'd1;
    localparam logic [2:0] STATE_TRACK = 3'd2;
    localparam logic [2:0] STATE_SYNC = 3'd3;
    localparam logic [2:0] STATE_RUN = 3'd4;
    localparam logic [2:0] STATE_FORCED = 3'd5;
    localparam logic [2:0] STATE_FAIL = 3'd6;

    localparam logic [1:0] STATUS_NONE = 2'd0;
    localparam logic [1:0] STATUS_NO_INPUT = 2'd1;
    localparam logic [1:0] STATUS_NO_LOCK = 2'd2;
    localparam logic [1:0] STATUS_NO_SYNC = 2'd3;

    // Waits and time-outs in clk250 cycles
    localparam logic [15:0] BIAS_CYCLES = 16'd256;
    localparam logic [7:0]  BIAS_ACTIVE = 8'd64;
    localparam logic [15:0] BIAS_TIMEOUT = 16'd4096;
    localparam logic [7:0]  LOCK_WINDOW_END = 8'd255;
    localparam logic [8:0]  LOCK_VOTES = 9'd128;
    localparam logic signed [9:0] LOCK_NET = 10'sd64;
    localparam logic [3:0]  TRACK_WINDOWS_LAST = 4'd15;
    localparam logic [15:0] SYNC_TIMEOUT = 16'd1024;

    logic [15:0]       timer;
    logic [7:0]        active;
    logic [7:0]        window_count;
    logic [3:0]        windows;
    logic [8:0]        votes;
    logic signed [9:0] net;
    logic [8:0]        votes_now;
    logic signed [9:0] net_now;
    logic              settled;

    // Lock detector over one window of updates, this update included
    always_comb begin
        votes_now = votes + {8'd0, up || dn};
        net_now = net + (up ? 10'sd1 : (dn ? -10'sd1 : 10'sd0));
        settled = (votes_now >= LOCK_VOTES) && (net_now <= LOCK_NET) && (net_now >= -LOCK_NET);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= STATE_BIAS;
            status <= STATUS_NONE;
            timer <= '0;
            active <= '0;
            window_count <= '0;
            windows <= '0;
            votes <= '0;
            net <= '0;
        end else if (forced) begin
            state <= STATE_FORCED;
            timer <= '0;
        end else if (restart || state == STATE_FORCED) begin
            state <= STATE_ACQUIRE;
            status <= STATUS_NONE;
            timer <= '0;
        end else begin
            if (timer != 16'hffff) timer <= timer + 16'd1;
            case (state)
                // Wait for the front end to settle and the data to move
                STATE_BIAS: begin
                    if ((early != 4'd0 || late != 4'd0) && active != 8'hff) active <= active + 8'd1;
                    if (timer >= BIAS_CYCLES - 16'd1 && active >= BIAS_ACTIVE) begin
                        state <= STATE_ACQUIRE;
                        timer <= '0;
                    end else if (timer >= BIAS_TIMEOUT - 16'd1) begin
                        state <= STATE_FAIL;
                        status <= STATUS_NO_INPUT;
                    end
                end

                // High gains for a fixed number of updates
                STATE_ACQUIRE: begin
                    if (timer + 16'd1 >= acquire_cycles) begin
                        state <= STATE_TRACK;
                        timer <= '0;
                        window_count <= '0;
                        windows <= '0;
                        votes <= '0;
                        net <= '0;
                    end
                end

                // Low gains until the votes balance over a whole window
                STATE_TRACK: begin
                    window_count <= window_count + 8'd1;
                    votes <= votes_now;
                    net <= net_now;
                    if (window_count == LOCK_WINDOW_END) begin
                        votes <= '0;
                        net <= '0;
                        windows <= windows + 4'd1;
                        if (settled) begin
                            state <= checker_enable ? STATE_SYNC : STATE_RUN;
                            timer <= '0;
                        end else if (windows == TRACK_WINDOWS_LAST) begin
                            state <= STATE_FAIL;
                            status <= STATUS_NO_LOCK;
                        end
                    end
                end

                STATE_SYNC: begin
                    if (!checker_enable || checker_sync) begin
                        state <= STATE_RUN;
                    end else if (timer >= SYNC_TIMEOUT - 16'd1) begin
                        state <= STATE_FAIL;
                        status <= STATUS_NO_SYNC;
                    end
                end

                STATE_RUN: begin
                    if (checker_enable && !checker_sync) begin
                        state <= STATE_SYNC;
                        timer <= '0;
                    end
                end

                default: ;
            endcase
        end
    end

    assign acquire = (state == STATE_ACQUIRE);
    assign hold = (state == STATE_BIAS) || (state == STATE_FAIL);
    assign locked = (state == STATE_RUN);
    assign fault = (state == STATE_FAIL);
endmodule
