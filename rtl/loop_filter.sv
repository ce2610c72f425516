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
    output logic [4:0]         code_next,
    output logic signed [15:0] frequency
);
    // Phase in codes with 10 fractional bits; frequency in 2^-16 code per update
    localparam logic [14:0] RESET_PHASE = 15'h0200;
    localparam logic signed [17:0] ONE_CODE = 18'sd1024;
    localparam logic signed [17:0] FREQUENCY_MAX = 18'sd8192;
    localparam logic [7:0] KP_MAX = 8'd128;

    localparam logic [1:0] MODE_TRACK = 2'd0;
    localparam logic [1:0] MODE_UP = 2'd1;
    localparam logic [1:0] MODE_DOWN = 2'd2;

    logic [7:0]         kp_limited;
    logic [4:0]         distance;
    logic signed [17:0] proportional;
    logic signed [17:0] integral;
    logic signed [17:0] frequency_sum;
    logic signed [17:0] demand;
    logic signed [14:0] step;
    logic signed [15:0] frequency_next;
    logic [14:0]        phase_next;

    always_comb begin
        kp_limited = (kp > KP_MAX) ? KP_MAX : kp;
        proportional = up ? $signed({10'd0, kp_limited}) : (dn ? -$signed({10'd0, kp_limited}) : 18'sd0);
        integral = up ? $signed({10'd0, ki}) : (dn ? -$signed({10'd0, ki}) : 18'sd0);
        frequency_sum = 18'(frequency) + integral;
        distance = forced_code - phase[14:10];

        // Track, or walk one code per update in the forced modes
        case (mode)
            MODE_TRACK: begin
                demand = proportional + 18'(frequency >>> 6);
                if (frequency_sum > FREQUENCY_MAX) frequency_next = 16'(FREQUENCY_MAX);
                else if (frequency_sum < -FREQUENCY_MAX) frequency_next = 16'(-FREQUENCY_MAX);
                else frequency_next = 16'(frequency_sum);
            end
            MODE_UP: begin
                demand = 2 * ONE_CODE;
                frequency_next = '0;
            end
            MODE_DOWN: begin
                demand = -2 * ONE_CODE;
                frequency_next = '0;
            end
            default: begin
                if (distance == 5'd0) demand = 18'sd0;
                else if (distance[4]) demand = -2 * ONE_CODE;
                else demand = 2 * ONE_CODE;
                frequency_next = '0;
            end
        endcase

        // Limit every update to one code
        if (demand > ONE_CODE) step = 15'sd1024;
        else if (demand < -ONE_CODE) step = -15'sd1024;
        else step = 15'(demand);

        phase_next = phase + step;
        code_next = phase_next[14:10];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= RESET_PHASE;
            frequency <= '0;
        end else begin
            phase <= phase_next;
            frequency <= frequency_next;
        end
    end
endmodule
