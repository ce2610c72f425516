// Receiver slice logic
module rx_logic (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic [3:0]  den,
    input  logic [3:0]  don,
    input  logic [3:0]  een,
    input  logic [3:0]  eon,
    output logic [3:0]  dg,
    output logic [3:0]  dm,
    output logic [3:0]  eg,
    output logic [3:0]  em,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic [15:0] word,
    output logic        word_clk,
    output logic        locked,
    output logic        fault
);
    logic               rst_sync_n;
    logic [3:0]         den_q;
    logic [3:0]         don_q;
    logic               up;
    logic               dn;
    logic [3:0]         early;
    logic [3:0]         late;
    logic [14:0]        phase;
    logic signed [15:0] frequency;
    logic [1:0]         loop_mode;
    logic [4:0]         forced_code;
    logic [7:0]         kp_acquire;
    logic [7:0]         ki_acquire;
    logic [7:0]         kp_track;
    logic [7:0]         ki_track;
    logic [7:0]         kp;
    logic [7:0]         ki;
    logic [15:0]        acquire_cycles;
    logic [1:0]         pattern;
    logic               restart;
    logic               clear_errors;
    logic [2:0]         state;
    logic [1:0]         status;
    logic               acquire;
    logic               hold;
    logic               checker_enable;
    logic               checker_sync;
    logic [15:0]        errors;
    logic [7:0]         data_bits;

    reset_sync u_reset (
        .clk        (clk250),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // Gains the sequencer applies
    assign kp = hold ? 8'd0 : (acquire ? kp_acquire : kp_track);
    assign ki = hold ? 8'd0 : (acquire ? ki_acquire : ki_track);

    cdr_core u_core (
        .clk         (clk250),
        .rst_n       (rst_sync_n),
        .den         (den),
        .don         (don),
        .een         (een),
        .eon         (eon),
        .kp          (kp),
        .ki          (ki),
        .mode        (loop_mode),
        .forced_code (forced_code),
        .den_q       (den_q),
        .don_q       (don_q),
        .up          (up),
        .dn          (dn),
        .early       (early),
        .late        (late),
        .phase       (phase),
        .frequency   (frequency),
        .dg          (dg),
        .dm          (dm),
        .eg          (eg),
        .em          (em)
    );

    deser2 u_deser (
        .clk      (clk250),
        .rst_n    (rst_sync_n),
        .den      (den_q),
        .don      (don_q),
        .word     (word),
        .word_clk (word_clk)
    );

    // Data bits in time order for the checker
    always_comb begin
        for (int i = 0; i < 4; i++) begin
            data_bits[2 * i] = den_q[i];
            data_bits[2 * i + 1] = don_q[i];
        end
    end

    assign checker_enable = (pattern == 2'd1) || (pattern == 2'd2);

    prbs_checker u_checker (
        .clk     (clk250),
        .rst_n   (rst_sync_n),
        .bits    (data_bits),
        .pattern (pattern),
        .clear   (clear_errors),
        .sync    (checker_sync),
        .errors  (errors)
    );

    sequencer u_sequencer (
        .clk            (clk250),
        .rst_n          (rst_sync_n),
        .forced         (loop_mode != 2'd0),
        .restart        (restart),
        .up             (up),
        .dn             (dn),
        .early          (early),
        .late           (late),
        .acquire_cycles (acquire_cycles),
        .checker_enable (checker_enable),
        .checker_sync   (checker_sync),
        .state          (state),
        .status         (status),
        .acquire        (acquire),
        .hold           (hold),
        .locked         (locked),
        .fault          (fault)
    );

    regs u_regs (
        .clk            (clk250),
        .rst_n          (rst_sync_n),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_write      (reg_write),
        .reg_rdata      (reg_rdata),
        .loop_mode      (loop_mode),
        .forced_code    (forced_code),
        .kp_acquire     (kp_acquire),
        .ki_acquire     (ki_acquire),
        .kp_track       (kp_track),
        .ki_track       (ki_track),
        .acquire_cycles (acquire_cycles),
        .pattern        (pattern),
        .restart        (restart),
        .clear_errors   (clear_errors),
        .state          (state),
        .status         (status),
        .locked         (locked),
        .fault          (fault),
        .checker_sync   (checker_sync),
        .phase          (phase),
        .frequency      (frequency),
        .errors         (errors),
        .up             (up),
        .dn             (dn),
        .early          (early),
        .late           (late)
    );
endmodule
