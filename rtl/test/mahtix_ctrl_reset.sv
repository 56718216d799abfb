// Reset test for Icarus

`timescale 1ns / 1ps

module mahtix_ctrl_reset;

    `include "mahtix_ctrl_signals.svh"

    logic div_clk = 1'b0;
    logic rst_n = 1'b1;

    mahtix_ctrl dut (.*);

    always #2 ref_clk = ~ref_clk;
    always #1.95 div_clk = ~div_clk;

    int unknowns = 0;

    // Count the bits of one output that are X or Z
    task automatic count(input string name, input logic [15:0] value, input int width);
        int found = 0;
        for (int k = 0; k < width; k++) begin
            if (value[k] === 1'bx || value[k] === 1'bz) found++;
        end
        if (found != 0) $display("  %s: %0d unknown bits (%b)", name, found, value);
        unknowns += found;
    endtask

    task automatic count_outputs(input string when);
        $display("outputs %s", when);
        count("lock", 16'(lock), 1);
        count("cal_fail", 16'(cal_fail), 1);
        count("band", 16'(band), 5);
        count("fine", 16'(fine), 10);
        count("fine_unary", 16'(fine_unary), 15);
        count("fine_binary", 16'(fine_binary), 6);
        count("trim", 16'(trim), 4);
        count("fallback", 16'(fallback), 1);
        count("ndiv", 16'(ndiv), 5);
        count("dco_en", 16'(dco_en), 1);
        count("reg_rdata", reg_rdata, 16);
    endtask

    initial begin
        // Assert reset from the power-up state, and check before any clock edge
        #0.5 rst_n = 1'b0;
        #0.5 count_outputs("in reset, before a clock edge");

        // Release reset between edges and let the synchroniser finish
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(negedge ref_clk);
        count_outputs("after reset");

        // Read every address
        $display("read-back of every address after reset");
        reg_sel = 1'b1;
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #0.5 count($sformatf("reg_rdata at %0d", address), reg_rdata, 16);
        end
        reg_sel = 1'b0;

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
