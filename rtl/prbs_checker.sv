// Self-synchronising PRBS7 and PRBS31 checker
module prbs_checker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  bits,
    input  logic [1:0]  pattern,
    input  logic        clear,
    output logic        sync,
    output logic [15:0] errors
);
    localparam logic [1:0] PATTERN_PRBS7 = 2'd1;
    localparam logic [1:0] PATTERN_PRBS31 = 2'd2;
    localparam logic [6:0] SYNC_MATCHES = 7'd64;
    localparam logic [3:0] BURST_ERRORS = 4'd4;

    logic        enabled;
    logic [5:0]  zero_limit;
    logic [1:0]  pattern_q;
    logic [30:0] history;
    logic [30:0] history_next;
    logic [5:0]  zeros;
    logic [5:0]  zeros_next;
    logic [6:0]  good_run;
    logic [6:0]  good_run_next;
    logic        sync_next;
    logic [3:0]  mismatches;
    logic [16:0] errors_sum;

    // A run of 7 or 31 zeros is in neither sequence
    assign enabled = (pattern == PATTERN_PRBS7) || (pattern == PATTERN_PRBS31);
    assign zero_limit = (pattern == PATTERN_PRBS31) ? 6'd31 : 6'd7;

    // Hunt on the received bits, then run free and count each wrong bit
    always_comb begin
        logic        predicted;
        logic        fed;
        logic [30:0] shift;
        shift = history;
        zeros_next = zeros;
        good_run_next = good_run;
        sync_next = sync && (pattern == pattern_q);
        mismatches = '0;
        for (int j = 0; j < 8; j++) begin
            if (pattern == PATTERN_PRBS31) predicted = shift[27] ^ shift[30];
            else predicted = shift[5] ^ shift[6];
            zeros_next = bits[j] ? 6'd0 : ((zeros_next == 6'd63) ? zeros_next : zeros_next + 6'd1);
            if (sync_next) begin
                fed = predicted;
                if (bits[j] != predicted) mismatches = mismatches + 4'd1;
                if (zeros_next >= zero_limit) begin
                    sync_next = 1'b0;
                    good_run_next = '0;
                end
            end else begin
                fed = bits[j];
                if (bits[j] != predicted || zeros_next >= zero_limit) good_run_next = '0;
                else if (good_run_next != SYNC_MATCHES) good_run_next = good_run_next + 7'd1;
                if (good_run_next == SYNC_MATCHES) sync_next = 1'b1;
            end
            shift = {shift[29:0], fed};
        end
        history_next = shift;

        // Half a word wrong means the wrong pattern or a slip
        if (mismatches >= BURST_ERRORS) begin
            sync_next = 1'b0;
            good_run_next = '0;
        end
        if (!enabled) begin
            sync_next = 1'b0;
            good_run_next = '0;
            mismatches = '0;
        end
        errors_sum = {1'b0, errors} + {13'd0, mismatches};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pattern_q <= '0;
            history <= '0;
            zeros <= '0;
            good_run <= '0;
            sync <= 1'b0;
            errors <= '0;
        end else begin
            pattern_q <= pattern;
            history <= history_next;
            zeros <= zeros_next;
            good_run <= good_run_next;
            sync <= sync_next;
            if (clear) errors <= '0;
            else if (errors_sum[16]) errors <= '1;
            else errors <= errors_sum[15:0];
        end
    end
endmodule
