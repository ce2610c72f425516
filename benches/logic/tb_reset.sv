// Reset test of rx_logic in Icarus
`timescale 1ns / 1ps
module tb_reset;
    logic        clk250 = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  den = '0;
    logic [3:0]  don = '0;
    logic [3:0]  een = '0;
    logic [3:0]  eon = '0;
    logic [5:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_write = 1'b0;
    logic [3:0]  dg;
    logic [3:0]  dm;
    logic [3:0]  eg;
    logic [3:0]  em;
    logic [15:0] reg_rdata;
    logic [15:0] word;
    logic        word_clk;
    logic        locked;
    logic        fault;
    logic [50:0] outputs;
    logic [50:0] unknown;
    int          count;

    rx_logic dut (
        .clk250    (clk250),
        .rst_n     (rst_n),
        .den       (den),
        .don       (don),
        .een       (een),
        .eon       (eon),
        .dg        (dg),
        .dm        (dm),
        .eg        (eg),
        .em        (em),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_write (reg_write),
        .reg_rdata (reg_rdata),
        .word      (word),
        .word_clk  (word_clk),
        .locked    (locked),
        .fault     (fault)
    );

    assign outputs = {dg, dm, eg, em, reg_rdata, word, word_clk, locked, fault};

    always #2 clk250 = !clk250;

    // Hold reset for eight cycles, release at a falling edge, then watch sixteen cycles
    initial begin
        unknown = '0;
        repeat (8) @(posedge clk250);
        @(negedge clk250);
        rst_n = 1'b1;
        repeat (16) begin
            @(posedge clk250);
            #1;
            for (int i = 0; i < $bits(outputs); i++) begin
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
            end
        end
        count = 0;
        for (int i = 0; i < $bits(outputs); i++) count += unknown[i];
        $display("reset: dg %b dm %b eg %b em %b locked %b fault %b", dg, dm, eg, em, locked, fault);
        $display("reset_unknowns = %0d", count);
        $finish;
    end
endmodule
