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
    localparam logic [3:0] SYNC_WORDS = 4'd8;
    localparam logic [3:0] BURST_ERRORS = 4'd4;

    logic        enabled;
    logic        prbs31;
    logic [5:0]  zero_limit;
    logic [1:0]  pattern_q;
    logic [30:0] history;
    logic [30:0] history_next;
    logic [5:0]  zeros;
    logic [5:0]  zeros_next;
    logic [3:0]  good_words;
    logic [3:0]  good_words_next;
    logic        sync_next;
    logic [7:0]  miss;
    logic [3:0]  mismatches;
    logic        zero_run;
    logic [3:0]  counted;
    logic [16:0] errors_sum;

    assign enabled = (pattern == PATTERN_PRBS7) || (pattern == PATTERN_PRBS31);
    assign prbs31 = (pattern == PATTERN_PRBS31);
    assign zero_limit = prbs31 ? 6'd31 : 6'd7;

    // Predict each bit from the received bits while hunting, from the own sequence in sync.
    // The eight predictions are written out so that no prediction waits on another's mux.
    always_comb begin
        logic [7:0] hunt7;
        logic [7:0] sync7;
        logic [7:0] both31;
        logic [7:0] predicted;
        logic [7:0] fed;
        for (int j = 0; j < 6; j++) begin
            hunt7[j] = history[5 - j] ^ history[6 - j];
            sync7[j] = hunt7[j];
        end
        hunt7[6] = bits[0] ^ history[0];
        hunt7[7] = bits[1] ^ bits[0];
        sync7[6] = sync7[0] ^ history[0];
        sync7[7] = sync7[1] ^ sync7[0];
        for (int j = 0; j < 8; j++) both31[j] = history[27 - j] ^ history[30 - j];
        if (prbs31) predicted = both31;
        else if (sync) predicted = sync7;
        else predicted = hunt7;
        miss = bits ^ predicted;
        fed = sync ? predicted : bits;
        for (int j = 0; j < 8; j++) history_next[7 - j] = fed[j];
        history_next[30:8] = history[22:0];
    end

    // Zero runs: leading zeros join the run carried from earlier words, and seven zeros fit in one word
    always_comb begin
        logic [3:0] leading;
        logic [3:0] trailing;
        logic [6:0] carried;
        leading = 4'd8;
        for (int j = 7; j >= 0; j--) if (bits[j]) leading = 4'(j);
        trailing = 4'd8;
        for (int j = 0; j < 8; j++) if (bits[j]) trailing = 4'(7 - j);
        carried = {1'b0, zeros} + {3'd0, leading};
        zero_run = (carried >= {1'b0, zero_limit}) || (!prbs31 && (bits[6:0] == 7'd0 || bits[7:1] == 7'd0));
        if (bits != 8'd0) zeros_next = {2'd0, trailing};
        else if (carried > 7'd63) zeros_next = 6'd63;
        else zeros_next = carried[5:0];
    end

    // Count wrong bits as a balanced tree
    always_comb begin
        logic [1:0] pairs[4];
        for (int j = 0; j < 4; j++) pairs[j] = {1'b0, miss[2 * j]} + {1'b0, miss[2 * j + 1]};
        mismatches = ({2'd0, pairs[0]} + {2'd0, pairs[1]}) + ({2'd0, pairs[2]} + {2'd0, pairs[3]});
    end

    // Sync after eight clean words in a row; loss on a zero run or half a word wrong
    always_comb begin
        good_words_next = '0;
        if (!sync && miss == 8'd0 && !zero_run && good_words != SYNC_WORDS) good_words_next = good_words + 4'd1;
        if (!enabled || pattern != pattern_q) sync_next = 1'b0;
        else if (sync) sync_next = !zero_run && mismatches < BURST_ERRORS;
        else sync_next = good_words_next == SYNC_WORDS;
        errors_sum = {1'b0, errors} + {13'd0, counted};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pattern_q <= '0;
            history <= '0;
            zeros <= '0;
            good_words <= '0;
            sync <= 1'b0;
            counted <= '0;
            errors <= '0;
        end else begin
            pattern_q <= pattern;
            history <= history_next;
            zeros <= zeros_next;
            good_words <= sync_next ? 4'd0 : good_words_next;
            sync <= sync_next;

            // Add the wrong bits of a word one cycle later to keep the counter off the check path
            counted <= (sync && enabled) ? mismatches : 4'd0;
            if (clear) errors <= '0;
            else if (errors_sum[16]) errors <= '1;
            else errors <= errors_sum[15:0];
        end
    end
endmodule
