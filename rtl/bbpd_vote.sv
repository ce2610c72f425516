// Alexander phase detector and majority vote
module bbpd_vote (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] den,
    input  logic [3:0] don,
    input  logic [3:0] een,
    input  logic [3:0] eon,
    output logic       up,
    output logic       dn,
    output logic [3:0] early,
    output logic [3:0] late
);
    logic       previous_don3;
    logic [3:0] early_sum;
    logic [3:0] late_sum;

    // Time order in a word: eon[i], den[i], een[i], don[i]; eon[0] follows don[3] of the last word
    always_comb begin
        logic last;
        early_sum = '0;
        late_sum = '0;
        last = previous_don3;
        for (int i = 0; i < 4; i++) begin
            if (last != den[i]) begin
                if (eon[i] == last) early_sum = early_sum + 4'd1;
                else late_sum = late_sum + 4'd1;
            end
            if (den[i] != don[i]) begin
                if (een[i] == den[i]) early_sum = early_sum + 4'd1;
                else late_sum = late_sum + 4'd1;
            end
            last = don[i];
        end
    end

    // Early clock moves later (UP), late clock earlier (DN)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous_don3 <= 1'b0;
            up <= 1'b0;
            dn <= 1'b0;
            early <= '0;
            late <= '0;
        end else begin
            previous_don3 <= don[3];
            up <= early_sum > late_sum;
            dn <= late_sum > early_sum;
            early <= early_sum;
            late <= late_sum;
        end
    end
endmodule
