// Second-order loop filter with step limiter
module loop_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               up,
    input  logic               dn,
    input  logic [7:0]         kp,
    input  logic [7:0]         ki,
    input  logic [1:0]         mode,
    input  logic [4:0]         forced_code,
    output logic [14:0]        phase,
    output logic signed [15:0] frequency
);
    // Phase in codes with 10 fractional bits; frequency in 2^-16 code per update
    localparam logic [14:0] RESET_PHASE = 15'h0200;
    localparam logic signed [12:0] ONE_CODE = 13'sd1024;
    localparam logic signed [15:0] FREQUENCY_MAX = 16'sd8192;
    localparam logic [7:0] KP_MAX = 8'd128;

    localparam logic [1:0] MODE_TRACK = 2'd0;
    localparam logic [1:0] MODE_UP = 2'd1;
    localparam logic [1:0] MODE_DOWN = 2'd2;

    logic [7:0]         kp_limited;
    logic signed [9:0]  drift;
    logic signed [12:0] step_up;
    logic signed [12:0] step_down;
    logic signed [12:0] step_hold;
    logic [4:0]         distance;
    logic [4:0]         code;
    logic [14:0]        phase_up;
    logic [14:0]        phase_down;
    logic [14:0]        phase_hold;
    logic [14:0]        phase_forced;
    logic [15:0]        ki_up;
    logic [15:0]        ki_down;
    logic signed [15:0] frequency_up;
    logic signed [15:0] frequency_down;
    logic signed [15:0] frequency_next;
    logic [14:0]        phase_next;

    // Add a step of at most one code; the fraction carries into the code
    function automatic logic [14:0] advance(input logic [14:0] from, input logic signed [12:0] step);
        logic [10:0] fraction;
        logic [4:0]  whole;
        fraction = {1'b0, from[9:0]} + {1'b0, step[9:0]};
        whole = from[14:10] + 5'($signed(step[12:10])) + {4'd0, fraction[10]};
        return {whole, fraction[9:0]};
    endfunction

    // Sixteen-bit add with the upper byte formed for both carries, to keep the integral path short
    function automatic logic [15:0] add_select(input logic [15:0] a, input logic [15:0] b);
        logic [8:0] low;
        logic [7:0] high;
        logic [7:0] high_carry;
        low = {1'b0, a[7:0]} + {1'b0, b[7:0]};
        high = a[15:8] + b[15:8];
        high_carry = a[15:8] + b[15:8] + 8'd1;
        return {low[8] ? high_carry : high, low[7:0]};
    endfunction

    // Hold a step demand to one code
    function automatic logic signed [12:0] limit(input logic signed [12:0] demand);
        if (demand > ONE_CODE) return ONE_CODE;
        else if (demand < -ONE_CODE) return -ONE_CODE;
        else return demand;
    endfunction

    assign kp_limited = (kp > KP_MAX) ? KP_MAX : kp;
    assign drift = 10'(frequency >>> 6);
    assign code = phase[14:10];

    always_comb begin
        // Every next phase is formed from registers, and the vote only picks one at the end
        phase_up = advance(phase, step_up);
        phase_down = advance(phase, step_down);
        phase_hold = advance(phase, step_hold);

        // The forced modes walk one code per update through the limiter
        distance = forced_code - code;
        case (mode)
            MODE_UP: phase_forced = advance(phase, limit(2 * ONE_CODE));
            MODE_DOWN: phase_forced = advance(phase, limit(-2 * ONE_CODE));
            default: begin
                if (distance == 5'd0) phase_forced = phase;
                else if (distance[4]) phase_forced = advance(phase, limit(-2 * ONE_CODE));
                else phase_forced = advance(phase, limit(2 * ONE_CODE));
            end
        endcase

        if (mode != MODE_TRACK) phase_next = phase_forced;
        else if (up) phase_next = phase_up;
        else if (dn) phase_next = phase_down;
        else phase_next = phase_hold;

        // Integral path: a vote moves it by ki unless it already stands at its limit that way
        frequency_up = $signed(add_select(frequency, ki_up));
        frequency_down = $signed(add_select(frequency, ki_down));
        if (mode != MODE_TRACK) frequency_next = '0;
        else if (up && frequency < FREQUENCY_MAX) frequency_next = frequency_up;
        else if (dn && frequency > -FREQUENCY_MAX) frequency_next = frequency_down;
        else frequency_next = frequency;
    end

    // The step candidates and integral steps are registered one update ahead to keep the vote paths short
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= RESET_PHASE;
            frequency <= '0;
            step_up <= '0;
            step_down <= '0;
            step_hold <= '0;
            ki_up <= '0;
            ki_down <= '0;
        end else begin
            phase <= phase_next;
            frequency <= frequency_next;
            step_up <= limit(13'(drift) + $signed({5'd0, kp_limited}));
            step_down <= limit(13'(drift) - $signed({5'd0, kp_limited}));
            step_hold <= limit(13'(drift));
            ki_up <= {8'd0, ki};
            ki_down <= -{8'd0, ki};
        end
    end
endmodule
