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

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Register block
    logic        run;
    logic [1:0]  gear;
    logic        fallback_reg;
    logic        dco_en_reg;
    logic [4:0]  band_reg;
    logic [9:0]  fine_reg;
    logic [3:0]  trim_reg;
    logic [4:0]  ndiv_reg;
    logic        write_strobe;

    assign write_strobe = reg_sel & reg_write;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            run          <= 1'b0;
            gear         <= 2'd3;
            fallback_reg <= 1'b0;
            dco_en_reg   <= 1'b1;
            band_reg     <= 5'd16;
            fine_reg     <= 10'd512;
            trim_reg     <= 4'd8;
            ndiv_reg     <= 5'd16;
        end else if (write_strobe) begin
            case (reg_addr)
                ADDR_CTRL: begin
                    run          <= reg_wdata[0];
                    gear         <= reg_wdata[2:1];
                    fallback_reg <= reg_wdata[3];
                    dco_en_reg   <= reg_wdata[4];
                end
                ADDR_BAND: band_reg <= reg_wdata[4:0];
                ADDR_FINE: fine_reg <= reg_wdata[9:0];
                ADDR_TRIM: trim_reg <= reg_wdata[3:0];
                ADDR_NDIV: ndiv_reg <= reg_wdata[4:0];
                default: ;
            endcase
        end
    end

    // Read back
    always_comb begin
        reg_rdata = 16'd0;
        if (reg_sel) begin
            case (reg_addr)
                ADDR_CTRL:   reg_rdata = {11'd0, dco_en_reg, fallback_reg, gear, run};
                ADDR_BAND:   reg_rdata = {11'd0, band_reg};
                ADDR_FINE:   reg_rdata = {6'd0, fine_reg};
                ADDR_TRIM:   reg_rdata = {12'd0, trim_reg};
                ADDR_NDIV:   reg_rdata = {11'd0, ndiv_reg};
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
        case (gear)
            2'd0:    begin gain_p = 6'd32; gain_i = 6'd32; end
            2'd1:    begin gain_p = 6'd16; gain_i = 6'd8;  end
            2'd2:    begin gain_p = 6'd8;  gain_i = 6'd2;  end
            default: begin gain_p = 6'd4;  gain_i = 6'd1;  end
        endcase
    end

    // Register the decision
    logic early_q;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) early_q <= 1'b0;
        else          early_q <= early;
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

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            integral <= 14'(512 << FRACTION);
            fine     <= 10'd512;
        end else if (fine_write) begin
            integral <= {reg_wdata[9:0], 4'd0};
            fine     <= run ? fine : reg_wdata[9:0];
        end else if (run) begin
            integral <= integral_next;
            fine     <= code_next;
        end else begin
            integral <= {fine_reg, 4'd0};
            fine     <= fine_reg;
        end
    end

    // Split the code for the DAC
    always_comb begin
        for (int k = 0; k < 15; k++) fine_unary[k] = (k < int'(fine[9:6]));
    end

    assign fine_binary = fine[5:0];

    // Drive the remaining outputs
    assign band     = band_reg;
    assign trim     = trim_reg;
    assign fallback = fallback_reg;
    assign ndiv     = ndiv_reg;
    assign dco_en   = dco_en_reg;
    assign lock     = 1'b0;
    assign cal_fail = 1'b0;

endmodule
