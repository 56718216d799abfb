// Filter and register test

`timescale 1ns / 1ps

module mahtix_ctrl_test;

    `include "mahtix_ctrl_signals.svh"

    logic div_clk = 1'b0;
    logic rst_n = 1'b0;

    mahtix_ctrl dut (.*);

    always #2 ref_clk = ~ref_clk;

    `include "mahtix_test_check.svh"

    // Reference filter in integral units
    int model_integral;
    int model_code;
    int model_decision;
    int gain_p;
    int gain_i;
    bit model_running = 1'b0;

    task automatic clamp(inout int value, input int high);
        if (value < 0) value = 0;
        if (value > high) value = high;
    endtask

    // Advance the reference by one edge
    task automatic model_edge();
        model_code = (model_integral >>> 4) + model_decision * gain_p;
        clamp(model_code, 1023);
        model_integral = model_integral + model_decision * gain_i;
        clamp(model_integral, 1023 * 16);
        model_decision = early ? -1 : 1;
    endtask

    // Every task starts and ends on a falling edge
    task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
        reg_sel = 1'b1;
        reg_write = 1'b1;
        reg_addr = addr;
        reg_wdata = data;
        @(posedge ref_clk);
        if (model_running && addr == 4'd2) begin
            model_integral = int'(data) * 16;
            model_decision = early ? -1 : 1;
        end else if (model_running) begin
            model_edge();
        end
        @(negedge ref_clk);
        reg_sel = 1'b0;
        reg_write = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] addr, output int data);
        reg_sel = 1'b1;
        reg_addr = addr;
        #1 data = int'(reg_rdata);
        reg_sel = 1'b0;
        @(negedge ref_clk);
    endtask

    task automatic expect_reg(string name, input logic [3:0] addr, input int want);
        int data;
        read_reg(addr, data);
        check(name, data, want);
    endtask

    task automatic set_gear(input int gear);
        write_reg(4'd0, 16'(6'b110000 | (gear << 1) | 1));
        case (gear)
            0: begin gain_p = 32; gain_i = 32; end
            1: begin gain_p = 16; gain_i = 8; end
            2: begin gain_p = 8; gain_i = 2; end
            default: begin gain_p = 4; gain_i = 1; end
        endcase
    endtask

    // Clock one decision through the filter and the reference
    task automatic step(input logic early_value);
        early = early_value;
        @(posedge ref_clk);
        model_edge();
        #0.1 check("code against the reference filter", int'(fine), model_code);
        @(negedge ref_clk);
    endtask

    task automatic check_split(string name);
        int unary = 0;
        for (int k = 0; k < 15; k++) unary += int'(fine_unary[k]);
        check({name, " unary count"}, unary, int'(fine[9:6]));
        check({name, " thermometer"}, int'(fine_unary), (1 << fine[9:6]) - 1);
        check({name, " binary"}, int'(fine_binary), int'(fine[5:0]));
    endtask

    initial begin
        int data;
        int refused[9] = '{12, 20, 24, 0, 31, 'h0032, 'h8012, 'hffed, 'h0431};

        // Release reset
        $display("reset values");
        repeat (2) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);
        expect_reg("CTRL", 4'd0, 'h16);
        expect_reg("BAND", 4'd1, 16);
        expect_reg("FINE", 4'd2, 512);
        expect_reg("TRIM", 4'd3, 8);
        expect_reg("NDIV", 4'd4, 16);
        expect_reg("STATUS", 4'd8, 0);
        expect_reg("code in use", 4'd9, 512);
        expect_reg("ACTIVE", 4'd10, 'hd10);
        check("band output", int'(band), 16);
        check("dco_en output", int'(dco_en), 1);
        read_reg(4'd5, data);
        check("unmapped address", data, 0);
        check("rdata without reg_sel", int'(reg_rdata), 0);

        // Take the loop from the sequencer
        $display("manual mode");
        write_reg(4'd0, 16'h0036);
        expect_reg("CTRL", 4'd0, 'h36);
        expect_reg("STATUS", 4'd8, 9 << 2);

        // Write and read back every register
        $display("register read-back");
        write_reg(4'd1, 16'd11);
        write_reg(4'd3, 16'd5);
        write_reg(4'd4, 16'd19);
        write_reg(4'd0, 16'h0020 | 16'h0008 | 16'h0010 | 16'h0004);
        write_reg(4'd2, 16'd709);
        expect_reg("BAND", 4'd1, 11);
        expect_reg("TRIM", 4'd3, 5);
        expect_reg("NDIV", 4'd4, 19);
        expect_reg("CTRL", 4'd0, 'h3c);
        expect_reg("FINE", 4'd2, 709);
        expect_reg("code in use", 4'd9, 709);
        check("band output", int'(band), 11);
        check("trim output", int'(trim), 5);
        check("ndiv output", int'(ndiv), 19);
        check("fallback output", int'(fallback), 1);
        check_split("fine 709");

        // Keep NDIV on a write outside N = 13 to 19 or with bits 15 to 5 set
        $display("NDIV range");
        foreach (refused[k]) begin
            write_reg(4'd4, 16'(refused[k]));
            expect_reg($sformatf("NDIV after a write of 0x%04h", refused[k]), 4'd4, 19);
        end
        write_reg(4'd4, 16'd13);
        expect_reg("NDIV after a write of 13", 4'd4, 13);
        check("ndiv output after a write of 13", int'(ndiv), 13);

        // Hold while run is low
        $display("hold with run low");
        early = 1'b1;
        repeat (8) @(negedge ref_clk);
        check("held code", int'(fine), 709);

        // Tracking gear from 600, late decisions
        $display("tracking gear");
        write_reg(4'd2, 16'd600);
        early = 1'b0;
        model_integral = 600 * 16;
        model_decision = 1;
        set_gear(3);
        model_running = 1'b1;
        step(1'b0);
        check("first step is +KP", int'(fine), 604);
        repeat (16) step(1'b0);
        check("after 17 late decisions", int'(fine), 605);
        step(1'b1);
        check("early decision two cycles on", int'(fine), 605);
        step(1'b1);
        check("early decision reaches the code", int'(fine), 597);
        repeat (20) step(1'b1);
        check_split("tracking");

        // Acquisition gears and clamps
        $display("acquisition gears and clamps");
        set_gear(0);
        repeat (600) step(1'b0);
        check("clamped high", int'(fine), 1023);
        check("integral clamped high", int'(dut.integral), 1023 * 16);
        step(1'b1);
        step(1'b1);
        check("first step down from the rail", int'(fine), 1023 - 32);
        repeat (600) step(1'b1);
        check("clamped low", int'(fine), 0);
        check_split("low rail");
        set_gear(1);
        repeat (40) step(1'b0);
        set_gear(2);
        repeat (40) step(1'b1);
        for (int n = 0; n < 200; n++) step(1'(n % 3 == 0));
        check_split("gear 2");

        // Load the integral while running
        $display("fine write while running");
        write_reg(4'd2, 16'd300);
        step(1'b0);
        step(1'b0);
        check("code from the loaded integral", int'(fine), 300 + 8);

        // Reset asserts without a clock edge
        $display("asynchronous reset");
        #0.5 rst_n = 1'b0;
        #0.1 check("band in reset", int'(band), 16);
        check("code in reset", int'(fine), 512);
        @(negedge ref_clk);
        rst_n = 1'b1;
        @(posedge ref_clk);
        #0.1 check("reset held for the synchroniser", int'(dut.reset_n), 0);
        @(posedge ref_clk);
        #0.1 check("reset released after two edges", int'(dut.reset_n), 1);

        if (errors == 0) $display("PASS");
        else $display("FAIL with %0d errors", errors);
        if (errors != 0) $fatal(1);
        $finish;
    end

endmodule
