// Error count and check of the logic's tests

int errors = 0;

task automatic check(string what, int got, int want);
    if (got !== want) begin
        $display("  FAIL %s: got %0d, want %0d", what, got, want);
        errors++;
    end
endtask
