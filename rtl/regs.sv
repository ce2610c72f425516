// Control and status registers
module regs (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [5:0]         reg_addr,
    input  logic [15:0]        reg_wdata,
    input  logic               reg_write,
    output logic [15:0]        reg_rdata,
    output logic [1:0]         loop_mode,
    output logic [4:0]         forced_code,
    output logic [7:0]         kp_acquire,
    output logic [7:0]         ki_acquire,
    output logic [7:0]         kp_track,
    output logic [7:0]         ki_track,
    output logic [15:0]        acquire_cycles,
    output logic [1:0]         pattern,
    output logic               restart,
    output logic               clear_errors,
    input  logic [2:0]         state,
    input  logic [1:0]         status,
    input  logic               locked,
    input  logic               fault,
    input  logic               checker_sync,
    input  logic [14:0]        phase,
    input  logic signed [15:0] frequency,
    input  logic [15:0]        errors,
    input  logic               up,
    input  logic               dn,
    input  logic [3:0]         early,
    input  logic [3:0]         late
);
    localparam logic [5:0] ADDR_LOOP = 6'h00;
    localparam logic [5:0] ADDR_KP_ACQUIRE = 6'h01;
    localparam logic [5:0] ADDR_KI_ACQUIRE = 6'h02;
    localparam logic [5:0] ADDR_KP_TRACK = 6'h03;
    localparam logic [5:0] ADDR_KI_TRACK = 6'h04;
    localparam logic [5:0] ADDR_ACQUIRE_CYCLES = 6'h05;
    localparam logic [5:0] ADDR_CHECKER = 6'h06;
    localparam logic [5:0] ADDR_COMMAND = 6'h07;
    localparam logic [5:0] ADDR_STATUS = 6'h10;
    localparam logic [5:0] ADDR_CODE = 6'h11;
    localparam logic [5:0] ADDR_PHASE = 6'h12;
    localparam logic [5:0] ADDR_FREQUENCY = 6'h13;
    localparam logic [5:0] ADDR_ERRORS = 6'h14;
    localparam logic [5:0] ADDR_VOTE = 6'h15;
    localparam logic [5:0] ADDR_ID = 6'h3f;

    // Reset values equal the sequencer settings of the C++ loop copy
    localparam logic [7:0]  KP_ACQUIRE_RESET = 8'd128;
    localparam logic [7:0]  KI_ACQUIRE_RESET = 8'd128;
    localparam logic [7:0]  KP_TRACK_RESET = 8'd32;
    localparam logic [7:0]  KI_TRACK_RESET = 8'd16;
    localparam logic [15:0] ACQUIRE_CYCLES_RESET = 16'd160;
    localparam logic [1:0]  PATTERN_RESET = 2'd1;
    localparam logic [15:0] ID = 16'h4a52;

    logic [15:0] read_value;

    // Writes take effect at the rising edge of clk250 that samples reg_write
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loop_mode <= '0;
            forced_code <= '0;
            kp_acquire <= KP_ACQUIRE_RESET;
            ki_acquire <= KI_ACQUIRE_RESET;
            kp_track <= KP_TRACK_RESET;
            ki_track <= KI_TRACK_RESET;
            acquire_cycles <= ACQUIRE_CYCLES_RESET;
            pattern <= PATTERN_RESET;
            restart <= 1'b0;
            clear_errors <= 1'b0;
        end else begin
            restart <= reg_write && reg_addr == ADDR_COMMAND && reg_wdata[0];
            clear_errors <= reg_write && reg_addr == ADDR_COMMAND && reg_wdata[1];
            if (reg_write) begin
                case (reg_addr)
                    ADDR_LOOP: begin
                        loop_mode <= reg_wdata[1:0];
                        forced_code <= reg_wdata[12:8];
                    end
                    ADDR_KP_ACQUIRE: kp_acquire <= reg_wdata[7:0];
                    ADDR_KI_ACQUIRE: ki_acquire <= reg_wdata[7:0];
                    ADDR_KP_TRACK: kp_track <= reg_wdata[7:0];
                    ADDR_KI_TRACK: ki_track <= reg_wdata[7:0];
                    ADDR_ACQUIRE_CYCLES: acquire_cycles <= reg_wdata;
                    ADDR_CHECKER: pattern <= reg_wdata[1:0];
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (reg_addr)
            ADDR_LOOP: read_value = {3'd0, forced_code, 6'd0, loop_mode};
            ADDR_KP_ACQUIRE: read_value = {8'd0, kp_acquire};
            ADDR_KI_ACQUIRE: read_value = {8'd0, ki_acquire};
            ADDR_KP_TRACK: read_value = {8'd0, kp_track};
            ADDR_KI_TRACK: read_value = {8'd0, ki_track};
            ADDR_ACQUIRE_CYCLES: read_value = acquire_cycles;
            ADDR_CHECKER: read_value = {14'd0, pattern};
            ADDR_STATUS: read_value = {5'd0, checker_sync, fault, locked, 2'd0, status, 1'b0, state};
            ADDR_CODE: read_value = {11'd0, phase[14:10]};
            ADDR_PHASE: read_value = {1'b0, phase};
            ADDR_FREQUENCY: read_value = frequency;
            ADDR_ERRORS: read_value = errors;
            ADDR_VOTE: read_value = {4'd0, late, early, 2'd0, dn, up};
            ADDR_ID: read_value = ID;
            default: read_value = '0;
        endcase
    end

    // Read data follows the address by one clk250 cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reg_rdata <= '0;
        else reg_rdata <= read_value;
    end
endmodule
