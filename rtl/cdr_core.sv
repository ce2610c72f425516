// Word register, vote, loop filter and mapper
module cdr_core (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [3:0]         den,
    input  logic [3:0]         don,
    input  logic [3:0]         een,
    input  logic [3:0]         eon,
    input  logic [7:0]         kp,
    input  logic [7:0]         ki,
    input  logic [1:0]         mode,
    input  logic [4:0]         forced_code,
    output logic [3:0]         den_q,
    output logic [3:0]         don_q,
    output logic               up,
    output logic               dn,
    output logic [3:0]         early,
    output logic [3:0]         late,
    output logic [14:0]        phase,
    output logic signed [15:0] frequency,
    output logic [3:0]         dg,
    output logic [3:0]         dm,
    output logic [3:0]         eg,
    output logic [3:0]         em
);
    logic [3:0]  een_q;
    logic [3:0]  eon_q;
    logic [4:0]  code_next;

    // Take the words on the rising edge; they change on the falling edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            den_q <= '0;
            don_q <= '0;
            een_q <= '0;
            eon_q <= '0;
        end else begin
            den_q <= den;
            don_q <= don;
            een_q <= een;
            eon_q <= eon;
        end
    end

    bbpd_vote u_vote (
        .clk   (clk),
        .rst_n (rst_n),
        .den   (den_q),
        .don   (don_q),
        .een   (een_q),
        .eon   (eon_q),
        .up    (up),
        .dn    (dn),
        .early (early),
        .late  (late)
    );

    loop_filter u_filter (
        .clk         (clk),
        .rst_n       (rst_n),
        .up          (up),
        .dn          (dn),
        .kp          (kp),
        .ki          (ki),
        .mode        (mode),
        .forced_code (forced_code),
        .phase       (phase),
        .code_next   (code_next),
        .frequency   (frequency)
    );

    pi_mapper u_mapper (
        .clk       (clk),
        .rst_n     (rst_n),
        .code_next (code_next),
        .dg        (dg),
        .dm        (dm),
        .eg        (eg),
        .em        (em)
    );
endmodule
