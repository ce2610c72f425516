// Logic testbench top, front end through DPI
module tb_logic (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic        closed,
    input  logic [3:0]  den_in,
    input  logic [3:0]  don_in,
    input  logic [3:0]  een_in,
    input  logic [3:0]  eon_in,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [3:0]  dg,
    output logic [3:0]  dm,
    output logic [3:0]  eg,
    output logic [3:0]  em,
    output logic [15:0] reg_rdata,
    output logic [15:0] word,
    output logic        word_clk,
    output logic        locked,
    output logic        fault,
    output logic        up,
    output logic        dn,
    output logic [3:0]  early,
    output logic [3:0]  late,
    output logic [14:0] phase,
    output logic [2:0]  state,
    output logic        checker_sync,
    output int          bus_mismatches,
    output int          frontend_status
);
    import "DPI-C" function int fe_cycle(input int dg, input int dm, input int eg, input int em,
                                         output int den, output int don, output int een, output int eon);

    logic [3:0] den;
    logic [3:0] don;
    logic [3:0] een;
    logic [3:0] eon;

    initial begin
        bus_mismatches = 0;
        frontend_status = 0;
        den = '0;
        don = '0;
        een = '0;
        eon = '0;
    end

    // Words change on the falling edge: from the front end for the bus driven now, or from the ports
    always @(negedge clk250) begin
        int words[4];
        if (closed) begin
            frontend_status <= fe_cycle(int'(dg), int'(dm), int'(eg), int'(em),
                                        words[0], words[1], words[2], words[3]);
            den <= words[0][3:0];
            don <= words[1][3:0];
            een <= words[2][3:0];
            eon <= words[3][3:0];
        end else begin
            den <= den_in;
            don <= don_in;
            een <= een_in;
            eon <= eon_in;
        end
    end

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

    // Both interpolators always get the same code
    always @(posedge clk250) begin
        assert (eg == dg && em == dm) else bus_mismatches <= bus_mismatches + 1;
    end

    // Probes for the bench
    assign up = dut.u_core.up;
    assign dn = dut.u_core.dn;
    assign early = dut.u_core.early;
    assign late = dut.u_core.late;
    assign phase = dut.u_core.phase;
    assign state = dut.u_sequencer.state;
    assign checker_sync = dut.u_checker.sync;
endmodule
