// Test of the co-simulation wrapper's preset start in both libraries

`timescale 1ns / 1ps

module mahtix_cosim_test;

    // Output vector, least significant first: band (5, inverted), unary (15), binary (6), trim (4,
    // inverted), fallback (1)
    localparam int UNARY_LSB = 5;
    localparam int BINARY_LSB = 20;
    localparam int TRIM_LSB = 26;
    localparam int FALLBACK_BIT = 30;

    localparam logic [4:0] PRESET_BAND = 5'd21;
    localparam logic [9:0] PRESET_FINE = 10'd700;
    localparam logic [3:0] PRESET_TRIM = 4'd5;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        reg_sel = 1'b0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_addr = PRESET_TRIM;
    logic [15:0] reg_wdata = {1'b1, PRESET_BAND, PRESET_FINE};
    logic [26:0] in;
    logic [54:0] plain_out;
    logic [54:0] held_out;

    assign in = {reg_wdata, reg_addr, reg_write, reg_sel, rst_n, 1'b0, 1'b0, 1'b0, ref_clk};

    mahtix_cosim #(.PRESET_START(1'b0)) plain (.in(in), .out(plain_out));
    mahtix_cosim #(.PRESET_START(1'b1)) held (.in(in), .out(held_out));

    always #2 ref_clk = ~ref_clk;

    `include "mahtix_test_check.svh"

    function automatic logic [9:0] fine_of(input logic [54:0] out);
        return 10'(($countones(out[UNARY_LSB +: 15]) << 6) | out[BINARY_LSB +: 6]);
    endfunction

    // Compare the circuit-side codes of one library
    task automatic check_codes(input string label, input logic [54:0] out, input logic [4:0] band,
                               input logic [9:0] fine, input logic [3:0] trim, input logic fallback);
        logic [4:0] band_lines = ~out[4:0];
        logic [3:0] trim_lines = ~out[TRIM_LSB +: 4];
        check({label, " band"}, 32'(band_lines), 32'(band));
        check({label, " fine"}, 32'(fine_of(out)), 32'(fine));
        check({label, " trim"}, 32'(trim_lines), 32'(trim));
        check({label, " fallback"}, 32'(out[FALLBACK_BIT]), 32'(fallback));
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        reg_sel = 1'b1;
        reg_write = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(posedge ref_clk);
        @(negedge ref_clk);
        reg_sel = 1'b0;
        reg_write = 1'b0;
    endtask

    // Assert reset by an edge, which Verilator's start at rst_n = 0 would not give
    initial begin
        #0.1 rst_n = 1'b0;
        #0.9;
        check_codes("plain library in reset", plain_out, 5'd16, 10'd512, 4'd8, 1'b0);
        check_codes("preset library in reset", held_out, PRESET_BAND, PRESET_FINE, PRESET_TRIM, 1'b1);
        #1 rst_n = 1'b1;
        #0.3 reg_addr = 4'd0;
        reg_wdata = 16'd0;
        repeat (3) @(negedge ref_clk);
        check_codes("plain library after reset", plain_out, 5'd16, 10'd512, 4'd8, 1'b0);
        check_codes("preset library after reset", held_out, PRESET_BAND, PRESET_FINE, PRESET_TRIM, 1'b1);

        // CTRL: manual, oscillator enabled, fallback, gear 3, loop open; then the preset codes
        write(4'd0, 16'h003e);
        write(4'd2, 16'(PRESET_FINE));
        write(4'd1, 16'(PRESET_BAND));
        write(4'd3, 16'(PRESET_TRIM));
        repeat (2) @(negedge ref_clk);
        check_codes("plain library after the preset writes", plain_out, PRESET_BAND, PRESET_FINE, PRESET_TRIM, 1'b1);
        check_codes("preset library after the preset writes", held_out, PRESET_BAND, PRESET_FINE, PRESET_TRIM, 1'b1);

        // Once released, every line follows the logic alone
        write(4'd0, 16'h0036);
        write(4'd2, 16'd300);
        write(4'd1, 16'd3);
        write(4'd3, 16'd12);
        repeat (2) @(negedge ref_clk);
        check_codes("plain library after later writes", plain_out, 5'd3, 10'd300, 4'd12, 1'b0);
        check_codes("preset library after later writes", held_out, 5'd3, 10'd300, 4'd12, 1'b0);
        $display("cosim wrapper: %0d errors", errors);
        if (errors != 0) $fatal(1, "the cosim wrapper test failed");
        $finish;
    end

endmodule
