// Last 2:1 stage to the 16-bit word
module deser2 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  den,
    input  logic [3:0]  don,
    output logic [15:0] word,
    output logic        word_clk
);
    logic [7:0] first;
    logic [7:0] bits;

    // Interleave in time order, earliest bit in bit 0
    always_comb begin
        for (int i = 0; i < 4; i++) begin
            bits[2 * i] = den[i];
            bits[2 * i + 1] = don[i];
        end
    end

    // The word changes as word_clk falls, so it is stable at its rise
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= '0;
            word <= '0;
            word_clk <= 1'b0;
        end else begin
            word_clk <= !word_clk;
            if (word_clk) word <= {bits, first};
            else first <= bits;
        end
    end
endmodule
