// MAHTIX control logic

module mahtix_ctrl (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        cmp,
    input  logic        reg_sel,
    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        lock,
    output logic        cal_fail,
    output logic [4:0]  band,
    output logic [9:0]  fine,
    output logic [14:0] fine_unary,
    output logic [5:0]  fine_binary,
    output logic [3:0]  trim,
    output logic        fallback,
    output logic [4:0]  ndiv,
    output logic        dco_en
);

    localparam logic [3:0] ADDR_CTRL   = 4'd0;
    localparam logic [3:0] ADDR_BAND   = 4'd1;
    localparam logic [3:0] ADDR_FINE   = 4'd2;
    localparam logic [3:0] ADDR_TRIM   = 4'd3;
    localparam logic [3:0] ADDR_NDIV   = 4'd4;
    localparam logic [3:0] ADDR_STATUS = 4'd8;
    localparam logic [3:0] ADDR_CODE   = 4'd9;

    // Integral carries 4 fractional bits
    localparam int FRACTION = 4;
    localparam logic [13:0] INTEGRAL_MAX = 14'(1023 << FRACTION);

    // Synchronise reset release
    logic [1:0] reset_sync;
    logic       reset_n;
    logic       reset;

    // Use an active-high copy of rst_n as the asynchronous reset. Its first evaluation is a rising
    // edge, so a simulation that starts with rst_n low resets every register at once.
    assign reset = ~rst_n;

    always_ff @(posedge ref_clk or posedge reset) begin
        if (reset) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Register block
    typedef struct packed {
        logic       run;
        logic [1:0] gear;
        logic       fallback;
        logic       dco_en;
        logic [4:0] band;
        logic [9:0] fine;
        logic [3:0] trim;
        logic [4:0] ndiv;
    } registers_t;

    localparam registers_t REGISTERS_RESET = '{run: 1'b0, gear: 2'd3, fallback: 1'b0, dco_en: 1'b1,
                                               band: 5'd16, fine: 10'd512, trim: 4'd8, ndiv: 5'd16};

    registers_t  registers;
    logic        write_strobe;

    assign write_strobe = reg_sel & reg_write;

    // Registers reset at once on rst_n and stay reset until the synchronised release
    always_ff @(posedge ref_clk or posedge reset) begin
        if (reset) begin
            registers <= REGISTERS_RESET;
        end else if (!reset_n) begin
            registers <= REGISTERS_RESET;
        end else if (write_strobe) begin
            case (reg_addr)
                ADDR_CTRL: begin
                    registers.run      <= reg_wdata[0];
                    registers.gear     <= reg_wdata[2:1];
                    registers.fallback <= reg_wdata[3];
                    registers.dco_en   <= reg_wdata[4];
                end
                ADDR_BAND: registers.band <= reg_wdata[4:0];
                ADDR_FINE: registers.fine <= reg_wdata[9:0];
                ADDR_TRIM: registers.trim <= reg_wdata[3:0];
                ADDR_NDIV: registers.ndiv <= reg_wdata[4:0];
                default: ;
            endcase
        end
    end

    // Read back
    always_comb begin
        reg_rdata = 16'd0;
        if (reg_sel) begin
            case (reg_addr)
                ADDR_CTRL:   reg_rdata = {11'd0, registers.dco_en, registers.fallback, registers.gear, registers.run};
                ADDR_BAND:   reg_rdata = {11'd0, registers.band};
                ADDR_FINE:   reg_rdata = {6'd0, registers.fine};
                ADDR_TRIM:   reg_rdata = {12'd0, registers.trim};
                ADDR_NDIV:   reg_rdata = {11'd0, registers.ndiv};
                ADDR_STATUS: reg_rdata = {14'd0, cal_fail, lock};
                ADDR_CODE:   reg_rdata = {6'd0, fine};
                default:     reg_rdata = 16'd0;
            endcase
        end
    end

    // Gains in integral units
    logic [5:0] gain_p;
    logic [5:0] gain_i;

    always_comb begin
        case (registers.gear)
            2'd0:    begin gain_p = 6'd32; gain_i = 6'd32; end
            2'd1:    begin gain_p = 6'd16; gain_i = 6'd8;  end
            2'd2:    begin gain_p = 6'd8;  gain_i = 6'd2;  end
            default: begin gain_p = 6'd4;  gain_i = 6'd1;  end
        endcase
    end

    // Register the decision
    logic early_q;

    always_ff @(posedge ref_clk or posedge reset) begin
        if (reset)         early_q <= 1'b0;
        else if (!reset_n) early_q <= 1'b0;
        else               early_q <= early;
    end

    // Step both paths, down when early
    logic [13:0] integral;
    logic [9:0]  integral_code;
    logic signed [15:0] integral_step;
    logic signed [12:0] code_step;
    logic [13:0] integral_next;
    logic [9:0]  code_next;

    assign integral_code = integral[13:FRACTION];

    always_comb begin
        if (early_q) begin
            integral_step = $signed({1'b0, integral}) - $signed({10'd0, gain_i});
            code_step     = $signed({3'b0, integral_code}) - $signed({7'd0, gain_p});
        end else begin
            integral_step = $signed({1'b0, integral}) + $signed({10'd0, gain_i});
            code_step     = $signed({3'b0, integral_code}) + $signed({7'd0, gain_p});
        end

        if (integral_step < 0)                                integral_next = 14'd0;
        else if (integral_step > $signed({2'b0, INTEGRAL_MAX})) integral_next = INTEGRAL_MAX;
        else                                                  integral_next = integral_step[13:0];

        if (code_step < 0)            code_next = 10'd0;
        else if (code_step > 13'sd1023) code_next = 10'd1023;
        else                          code_next = code_step[9:0];
    end

    // Run or hold the filter
    logic fine_write;

    assign fine_write = write_strobe && (reg_addr == ADDR_FINE);

    always_ff @(posedge ref_clk or posedge reset) begin
        if (reset) begin
            integral <= 14'(512 << FRACTION);
            fine     <= 10'd512;
        end else if (!reset_n) begin
            integral <= 14'(512 << FRACTION);
            fine     <= 10'd512;
        end else if (fine_write) begin
            integral <= {reg_wdata[9:0], 4'd0};
            fine     <= registers.run ? fine : reg_wdata[9:0];
        end else if (registers.run) begin
            integral <= integral_next;
            fine     <= code_next;
        end else begin
            integral <= {registers.fine, 4'd0};
            fine     <= registers.fine;
        end
    end

    // Split the code for the DAC
    always_comb begin
        for (int k = 0; k < 15; k++) fine_unary[k] = (k < int'(fine[9:6]));
    end

    assign fine_binary = fine[5:0];

    // Drive the remaining outputs
    assign band     = registers.band;
    assign trim     = registers.trim;
    assign fallback = registers.fallback;
    assign ndiv     = registers.ndiv;
    assign dco_en   = registers.dco_en;
    assign lock     = 1'b0;
    assign cal_fail = 1'b0;

endmodule
