// Test of the co-simulation wrapper's fallback line in both libraries

`timescale 1ns / 1ps

module mahtix_cosim_test;

    // Bit 30 of the output vector is the fallback line: above the band (5), the unary (15) and
    // binary (6) fine lines and the trim (4)
    localparam int FALLBACK_BIT = 30;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        reg_sel = 1'b0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic [26:0] in;
    logic [54:0] plain_out;
    logic [54:0] held_out;

    assign in = {reg_wdata, reg_addr, reg_write, reg_sel, rst_n, 1'b0, 1'b0, 1'b0, ref_clk};

    mahtix_cosim #(.FALLBACK_START(1'b0)) plain (.in(in), .out(plain_out));
    mahtix_cosim #(.FALLBACK_START(1'b1)) held (.in(in), .out(held_out));

    always #2 ref_clk = ~ref_clk;

    `include "mahtix_test_check.svh"

    // CTRL: manual, oscillator enabled, the fallback bit, gear 3, loop open
    task automatic write_ctrl(input logic fallback);
        reg_sel = 1'b1;
        reg_write = 1'b1;
        reg_addr = 4'd0;
        reg_wdata = 16'(6'b110110 | (fallback << 3));
        @(posedge ref_clk);
        @(negedge ref_clk);
        reg_sel = 1'b0;
        reg_write = 1'b0;
    endtask

    initial begin
        #1;
        check("plain library in reset", plain_out[FALLBACK_BIT], 1'b0);
        check("holding library in reset", held_out[FALLBACK_BIT], 1'b1);
        #1 rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);
        check("plain library after reset", plain_out[FALLBACK_BIT], 1'b0);
        check("holding library after reset", held_out[FALLBACK_BIT], 1'b1);
        write_ctrl(1'b1);
        check("plain library after the fallback write", plain_out[FALLBACK_BIT], 1'b1);
        check("holding library after the fallback write", held_out[FALLBACK_BIT], 1'b1);
        // Once the logic's own fallback has risen, the line follows the logic alone
        write_ctrl(1'b0);
        check("plain library after the reduced-swing write", plain_out[FALLBACK_BIT], 1'b0);
        check("holding library after the reduced-swing write", held_out[FALLBACK_BIT], 1'b0);
        $display("cosim wrapper: %0d errors", errors);
        if (errors != 0) $fatal(1, "the cosim wrapper test failed");
        $finish;
    end

endmodule
