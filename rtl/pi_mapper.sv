// Code to interpolator bus
module pi_mapper (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] code_next,
    output logic [3:0] dg,
    output logic [3:0] dm,
    output logic [3:0] eg,
    output logic [3:0] em
);
    // Code 0: selector position 0, slots 0 to 3 at P0, P1, P2 and P7
    localparam logic [3:0] RESET_MUX = 4'b1000;

    logic [3:0] gray;
    logic [3:0] mux;

    // Gray code of the position, and the mux bit of each slot for window code/4
    always_comb begin
        logic [2:0] held;
        gray = code_next[3:0] ^ {1'b0, code_next[3:1]};
        mux = '0;
        for (int offset = 0; offset < 4; offset++) begin
            held = code_next[4:2] + 3'(offset + 7);
            mux[held[1:0]] = held[2];
        end
    end

    // Both buses carry the same code, each bit straight from a flip-flop
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dg <= '0;
            dm <= RESET_MUX;
            eg <= '0;
            em <= RESET_MUX;
        end else begin
            dg <= gray;
            dm <= mux;
            eg <= gray;
            em <= mux;
        end
    end
endmodule
