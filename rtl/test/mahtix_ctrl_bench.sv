// Closed-loop logic bench

`timescale 1ps / 1fs

module mahtix_ctrl_bench;

    localparam real REF_PERIOD = 4000.0;
    localparam real REF_HZ = 250.0e6;
    localparam real CODE_DELAY = 20.0;
    localparam real SAMPLE_DELAY = 10.0;

    // Oscillator: 4.0 GHz at band 16 and fine 512, 3 % a band, 0.28 MHz a fine LSB at 4 GHz
    localparam real CENTRE_HZ = 4.0e9;
    localparam real BAND_STEP = 0.03;
    localparam real FINE_LSB_HZ = 0.28e6;

    // Sequencer states as STATUS reports them
    localparam int BIAS = 0;
    localparam int TRIM = 1;
    localparam int SEARCH = 2;
    localparam int ACQUIRE = 3;
    localparam int GEAR1 = 4;
    localparam int GEAR2 = 5;
    localparam int TRACK = 6;
    localparam int LOCKED = 7;
    localparam int CAL_FAIL = 8;
    localparam int MANUAL = 9;

    // Random walk of the oscillator's phase a reference cycle, rms
    localparam real RANDOM_WALK_PS = 1.1;

    // Cycles from reset to lock allowed by the 8 us budget
    localparam int LOCK_BUDGET = 2000;

    // Cycles from the start of acquisition to lock: 2.0 us of acquisition, three gear stages of 32
    // cycles and 64 cycles of qualification
    localparam int ACQUIRE_BUDGET = 660;

    // Residual that the fine code can take up, in band steps: 512 LSB of 0.28 MHz against 3 %
    localparam real FINE_REACH = 1.19;

    localparam int QUALIFY_CYCLES = 64;

    // Cycles of equal decisions within which the decision sum must drop lock
    localparam int LATE_LOSS_LIMIT = 128;

    // Edges of a whole band search: three steps of 8 + 64 cycles and two of 8 + 128
    localparam int SEARCH_CYCLES = 488;

    localparam int BIAS_CYCLES = 128;
    localparam int ACQUIRE_LIMIT = 1536;

    // Reset value of CTRL: gear 3, dco_en, sequencer in charge
    localparam logic [15:0] CTRL_RESET = 16'h0016;

    // Waits of the second logic, which tells the two bias waits apart
    localparam int SECOND_BIAS_CYCLES = 96;
    localparam int SECOND_MODE_WAIT = 200;

    `include "mahtix_ctrl_signals.svh"

    logic div_clk;
    logic rst_n = 1'b0;

    mahtix_ctrl dut (.*);

    // Second logic with unequal waits and a comparator that never reads 1, so that both trims fail
    logic [3:0] second_trim;
    logic       second_fallback;
    logic       second_cal_fail;

    mahtix_ctrl #(.BIAS_CYCLES(SECOND_BIAS_CYCLES), .MODE_WAIT_CYCLES(SECOND_MODE_WAIT)) second (
        .ref_clk, .rst_n, .div_clk(1'b0), .early(1'b0), .cmp(1'b0), .reg_sel(1'b0), .reg_write(1'b0),
        .reg_addr(4'd0), .reg_wdata(16'd0), .reg_rdata(), .lock(), .cal_fail(second_cal_fail), .band(),
        .fine(), .fine_unary(), .fine_binary(), .trim(second_trim), .fallback(second_fallback), .ndiv(),
        .dco_en()
    );

    // Reference, rising at REF_PERIOD / 2 + k REF_PERIOD
    initial forever #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // Oscillator settings that the cases change
    real offset = 1.0;
    real jitter_ps = 0.0;
    real start_phase = 0.0;
    real kick_ps = 0.0;
    logic div_model = 1'b0;
    logic div_forced = 1'b0;
    logic div_force_level = 1'b0;
    int unsigned noise_state = 32'd12345;

    assign div_clk = div_forced ? div_force_level : div_model;

    function automatic real band_hz(input int band_code, input int fine_code, input real scale);
        return CENTRE_HZ * scale * $pow(1.0 + BAND_STEP, 16.0 - band_code)
               * (1.0 + FINE_LSB_HZ / CENTRE_HZ * (fine_code - 512));
    endfunction

    // Stop the oscillator while dco_en is low
    function automatic real dco_hz();
        return dco_en ? band_hz(int'(band), int'(fine), offset) : 0.0;
    endfunction

    // Draw a unit normal with a fixed-seed xorshift and Box-Muller
    function automatic real uniform();
        noise_state ^= noise_state << 13;
        noise_state ^= noise_state >> 17;
        noise_state ^= noise_state << 5;
        return (real'(noise_state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        real first = uniform();
        real second = uniform();
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    // Divider: phase counts oscillator cycles since the last rising edge of the divider
    real phase = 0.0;
    real phase_time = 0.0;
    real hz = CENTRE_HZ;
    real last_rise = 0.0;
    int  divide = 16;
    bit  restart_model = 1'b0;

    initial begin
        forever begin
            real now;
            real update;
            real target;
            real to_edge;
            if (restart_model) begin
                restart_model = 1'b0;
                phase = start_phase;
                divide = int'(ndiv);
                div_model = 1'b0;
            end
            now = $realtime;
            phase += hz * (now - phase_time) * 1.0e-12;
            phase_time = now;
            update = REF_PERIOD * ($floor((now - REF_PERIOD / 2 - CODE_DELAY) / REF_PERIOD) + 1.0)
                     + REF_PERIOD / 2 + CODE_DELAY;
            target = (phase < divide / 2.0) ? divide / 2.0 : real'(divide);
            to_edge = (hz > 0.0) ? (target - phase) / hz * 1.0e12 : REF_PERIOD;
            if (to_edge < 0.0) to_edge = 0.0;
            if (hz > 0.0 && now + to_edge < update) begin
                #(to_edge);
                phase_time = $realtime;
                if (target == real'(divide)) begin
                    phase = 0.0;
                    div_model = 1'b1;
                    last_rise = $realtime;
                    divide = int'(ndiv);
                end else begin
                    phase = target;
                    div_model = 1'b0;
                end
            end else begin
                #(update - now);
                phase += hz * ($realtime - phase_time) * 1.0e-12;
                phase_time = $realtime;
                hz = dco_hz();
                phase -= kick_ps * 1.0e-12 * hz;
                kick_ps = 0.0;
                if (jitter_ps > 0.0) phase += gaussian() * jitter_ps * 1.0e-12 * hz;
            end
        end
    end

    // Bang-bang detector: the reference samples the divider
    always @(posedge ref_clk) begin
        logic sample;
        sample = div_clk;
        #(SAMPLE_DELAY);
        early = sample;
    end

    // Replica: 10 mV a trim code (20 mV in fallback) around the target at code 8, less an offset,
    // and never above the most that its load can carry
    real replica_offset_mv = 0.0;
    real reduced_limit_mv = 1000.0;
    real fallback_limit_mv = 1000.0;

    // Swing over the target at every code of a pinned replica, negative while the replica follows
    // its code
    real pinned_mv = -1.0;
    real pinned_fallback_mv = -1.0;

    function automatic logic replica_reached();
        real target_mv;
        real swing_mv;
        real limit_mv;
        real pinned_over_mv;
        target_mv = fallback ? 400.0 : 200.0;
        swing_mv = target_mv + (real'(trim) - 8.0) * (fallback ? 20.0 : 10.0) - replica_offset_mv;
        pinned_over_mv = fallback ? pinned_fallback_mv : pinned_mv;
        if (pinned_over_mv >= 0.0) swing_mv = target_mv + pinned_over_mv;
        limit_mv = fallback ? fallback_limit_mv : reduced_limit_mv;
        if (swing_mv > limit_mv) swing_mv = limit_mv;
        return swing_mv >= target_mv;
    endfunction

    always @(posedge ref_clk) begin
        logic answer;
        answer = replica_reached();
        #(SAMPLE_DELAY);
        cmp = answer;
    end

    // Phase error of the divider at each reference edge, negative when the divider is early
    real phase_error_ps = 0.0;

    always @(posedge ref_clk) begin
        automatic real now = $realtime;
        automatic real ahead = (hz > 0.0) ? (divide - (phase + hz * (now - phase_time) * 1.0e-12)) / hz * 1.0e12
                                          : 0.0;
        phase_error_ps = (now - last_rise < ahead) ? last_rise - now : ahead;
    end

    // Divider driven by the bench in place of the model: one rising edge a reference cycle, 10 ps
    // before the reference edge (early) or after it (late), in alternating runs of pattern_run
    // decisions, late first. A new run length takes effect at the next change of side, and 0 hands
    // the divider back to the model.
    int pattern_run = 0;

    initial forever begin
        real start;
        int  left;
        bit  side_early;
        wait (pattern_run > 0);
        @(posedge ref_clk);
        start = $realtime;
        div_force_level = 1'b1;
        div_forced = 1'b1;
        left = pattern_run;
        side_early = 1'b0;
        for (int k = 0; pattern_run > 0; k++) begin
            #(start + k * REF_PERIOD + REF_PERIOD / 2 - $realtime) div_force_level = 1'b0;
            #(REF_PERIOD / 2 + (side_early ? -10.0 : 10.0)) div_force_level = 1'b1;
            left--;
            if (left <= 0) begin
                side_early = !side_early;
                left = pattern_run;
            end
        end
        div_forced = 1'b0;
    end

    // Count events over a case
    int cycles = 0;
    int slips = 0;
    int lock_losses = 0;
    int band_changes = 0;
    int band_up = 0;
    int band_down = 0;
    int searches = 0;
    int track_cycles = 0;
    int qualify_cycles = -1;
    logic lock_last = 1'b0;
    logic [4:0] band_last = 5'd16;
    int state_last = BIAS;
    bit trace = 1'b0;

    initial trace = $test$plusargs("trace");

    always @(posedge ref_clk) begin
        #1;
        cycles++;
        if (dut.slip != 0) slips++;
        if (lock_last && !lock) lock_losses++;
        // Count band steps outside band search, whose last edge sets the band it found
        if (int'(dut.state) != SEARCH && state_last != SEARCH) begin
            if (band != band_last) band_changes++;
            if (band > band_last) band_up++;
            if (band < band_last) band_down++;
        end
        if (int'(dut.state) == SEARCH && state_last != SEARCH) searches++;
        if (lock && !lock_last) qualify_cycles = track_cycles;
        track_cycles = (int'(dut.state) == TRACK) ? track_cycles + 1 : 0;
        if (trace) $display("%0t state %0d band %0d fine %0d edges %0d slip %0d early %0b phase %.1f lock %0b rise %.1f hz %.4e p %.3f",
                            $realtime, int'(dut.state), band, fine, dut.div_edges, dut.slip, early,
                            phase_error_ps, lock, last_rise, hz, phase);
        lock_last = lock;
        band_last = band;
        state_last = int'(dut.state);
    end

    task automatic clear_counts();
        slips = 0;
        lock_losses = 0;
        band_changes = 0;
        band_up = 0;
        band_down = 0;
        searches = 0;
        qualify_cycles = -1;
    endtask

    // Case bookkeeping
    int failures = 0;
    int misses = 0;
    string case_name;

    task automatic begin_case(input string name);
        case_name = name;
        misses = 0;
        $display("case %s", name);
    endtask

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            misses++;
            $display("  miss: %s", what);
        end
    endtask

    task automatic end_case();
        if (misses == 0) begin
            $display("case %s: pass", case_name);
        end else begin
            failures++;
            $display("case %s: FAIL", case_name);
        end
    endtask

    // Register port, driven between rising edges
    task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
        @(negedge ref_clk);
        reg_sel = 1'b1;
        reg_write = 1'b1;
        reg_addr = addr;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_sel = 1'b0;
        reg_write = 1'b0;
    endtask

    // Write at the next edge, and report the state just before it and the state and lock just after
    // it. written_at keeps the count of that edge.
    int written_at = 0;

    task automatic write_watch(input logic [3:0] addr, input logic [15:0] data, output int state_before,
                               output int state_after, output bit lock_after);
        @(negedge ref_clk);
        state_before = int'(dut.state);
        reg_sel = 1'b1;
        reg_write = 1'b1;
        reg_addr = addr;
        reg_wdata = data;
        @(posedge ref_clk);
        #2;
        state_after = int'(dut.state);
        lock_after = lock;
        written_at = cycles;
        @(negedge ref_clk);
        reg_sel = 1'b0;
        reg_write = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] addr, output int data);
        @(negedge ref_clk);
        reg_sel = 1'b1;
        reg_addr = addr;
        #1 data = int'(reg_rdata);
        reg_sel = 1'b0;
    endtask

    // Reset the logic and the models, and release reset between edges
    task automatic reset_all(input int n = 16, input real scale = 1.0, input real phase_start = 5.3);
        @(negedge ref_clk);
        rst_n = 1'b0;
        offset = scale;
        jitter_ps = 0.0;
        start_phase = phase_start;
        replica_offset_mv = 0.0;
        reduced_limit_mv = 1000.0;
        fallback_limit_mv = 1000.0;
        pinned_mv = -1.0;
        pinned_fallback_mv = -1.0;
        pattern_run = 0;
        div_forced = 1'b0;
        restart_model = 1'b1;
        repeat (2) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (2) @(negedge ref_clk);
        if (n != 16) write_reg(4'd4, 16'(n));
        clear_counts();
    endtask

    task automatic wait_state(input int wanted, input int limit, output bit reached);
        reached = 1'b0;
        for (int k = 0; k < limit && !reached; k++) begin
            @(posedge ref_clk);
            #2 reached = (int'(dut.state) == wanted);
        end
    endtask

    task automatic wait_lock(input int limit, output int waited);
        waited = -1;
        for (int k = 0; k < limit; k++) begin
            @(posedge ref_clk);
            #2 if (lock) begin
                waited = k + 1;
                break;
            end
        end
    endtask

    function automatic real residual_bands(input int n);
        return $ln(band_hz(int'(band), 512, offset) / (n * REF_HZ)) / $ln(1.0 + BAND_STEP);
    endfunction

    function automatic real abs(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic real frequency_error(input int n);
        return dco_hz() / (n * REF_HZ) - 1.0;
    endfunction

    // Reset in each state
    task automatic reset_in(input string name, input int wanted, input real limit_mv, input real fallback_mv);
        bit reached;
        begin_case({"reset in ", name});
        reset_all();
        reduced_limit_mv = limit_mv;
        fallback_limit_mv = fallback_mv;
        if (wanted == MANUAL) write_reg(4'd0, 16'h0036);

        // Reach the bias wait after fallback through a trim that fails at 200 mV
        if (wanted == BIAS && limit_mv < 1000.0) begin
            wait_state(TRIM, 400, reached);
            for (int k = 0; k < 400 && reached && !fallback; k++) begin
                @(posedge ref_clk);
                #2;
            end
            reached = fallback && int'(dut.state) == BIAS;
            check(reached, "bias wait after fallback never reached");
        end else begin
            wait_state(wanted, 4000, reached);
            check(reached, $sformatf("state %0d never reached", wanted));
        end
        repeat (3) @(posedge ref_clk);
        reduced_limit_mv = 1000.0;
        fallback_limit_mv = 1000.0;
        #1000 rst_n = 1'b0;
        #1;
        check(int'(dut.state) == BIAS, $sformatf("state %0d in reset", int'(dut.state)));
        check(band == 5'd16 && fine == 10'd512 && trim == 4'd8, "codes not at their reset values");
        check(!fallback && !lock && !cal_fail && dco_en && ndiv == 5'd16, "flags not at their reset values");
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (100) @(posedge ref_clk);
        #1 check(int'(dut.state) == BIAS && trim == 4'd8, "bias wait cut short after reset");
        wait_state(SEARCH, 400, reached);
        check(reached, "sequence did not restart");
        end_case();
    endtask

    // Lock from reset and check the search, the band and the final frequency
    task automatic lock_from_reset(input string name, input int n, input real scale, output int waited);
        bit reached;
        int released;
        real residual;
        begin_case(name);
        reset_all(n, scale);
        released = cycles;
        wait_state(ACQUIRE, 1200, reached);
        check(reached, "band search did not finish");
        residual = residual_bands(n);
        $display("  band %0d, residual %.3f band step at fine 512", band, residual);
        check(residual <= 0.65 && residual >= -0.65, "band search left more than 0.65 band step");
        clear_counts();
        wait_lock(LOCK_BUDGET, waited);
        check(waited > 0, "no lock");
        $display("  lock %0d cycles after reset, after %0d cycles of qualification", cycles - released, qualify_cycles);
        check(cycles - released <= LOCK_BUDGET, "lock from reset over 8 us");
        check(qualify_cycles == QUALIFY_CYCLES, "lock not qualified over 64 cycles");
        repeat (64) @(posedge ref_clk);
        $display("  fine %0d, error %.2e, phase %.2f ps, lock %0b", fine, frequency_error(n), phase_error_ps, lock);
        check(lock && frequency_error(n) < 1.0e-3 && frequency_error(n) > -1.0e-3, "not locked at the target");
        check(band_changes == 0, $sformatf("%0d band steps", band_changes));
    endtask

    // Start acquisition at a chosen residual, positive when the oscillator is fast. Within the fine
    // range the loop must lock inside the acquisition budget with no band step, and beyond it after
    // one band step the right way (up when fast, since a higher band is slower).
    task automatic residual_case(input real residual);
        bit reached;
        int waited;
        real nominal;
        bit beyond;
        begin_case($sformatf("residual %.2f band step", residual));
        reset_all();
        wait_state(ACQUIRE, 1200, reached);
        check(reached, "band search did not finish");
        nominal = band_hz(int'(band), 512, 1.0);
        offset = 16.0 * REF_HZ * $pow(1.0 + BAND_STEP, residual) / nominal;
        beyond = abs(residual) > FINE_REACH;
        clear_counts();
        wait_lock(LOCK_BUDGET, waited);
        $display("  band %0d, lock after %0d cycles of acquisition, fine %0d, %0d band steps up, %0d down",
                 band, waited, fine, band_up, band_down);
        check(waited > 0, "no lock");
        check(searches == 0, $sformatf("%0d searches", searches));
        if (!beyond) begin
            check(band_changes == 0, $sformatf("%0d band steps", band_changes));
            check(waited <= ACQUIRE_BUDGET, "lock after more than 660 cycles of acquisition");
        end else if (residual > 0.0) begin
            check(band_up == 1 && band_down == 0, "the band did not step once up");
        end else begin
            check(band_down == 1 && band_up == 0, "the band did not step once down");
        end
        end_case();
    endtask

    // Divider skewed around the reference edge
    task automatic skew_case();
        real start;
        int early_count;
        begin_case("divider 10 ps early then 10 ps late");
        reset_all();
        write_reg(4'd0, 16'h0036);
        @(posedge ref_clk);
        div_forced = 1'b1;
        start = $realtime;
        for (int k = 0; k < 4; k++) begin
            #(start + k * REF_PERIOD + REF_PERIOD / 2 - 10.0 - $realtime) div_force_level = 1'b0;
            #(REF_PERIOD / 2) div_force_level = 1'b1;
        end
        clear_counts();
        early_count = 0;
        for (int k = 4; k < 1004; k++) begin
            real skew = (k < 504) ? -10.0 : 10.0;
            #(start + k * REF_PERIOD + REF_PERIOD / 2 + skew - $realtime) div_force_level = 1'b0;
            #(REF_PERIOD / 2) div_force_level = 1'b1;
            early_count += int'(early);
        end
        $display("  %0d early decisions of 1000, %0d slips", early_count, slips);
        check(slips == 0, "slips counted");
        check(early_count >= 498 && early_count <= 502, "decisions do not follow the skew");
        div_forced = 1'b0;
        end_case();
    endtask

    // Gear shift into tracking at several phases of the limit cycle
    task automatic gear_shift_case();
        bit reached;
        int waited;
        real peak;
        real target;
        real shift_error;
        real worst = 0.0;
        begin_case("gear shift at the worst limit-cycle phase");
        for (int run = 0; run < 8; run++) begin
            reset_all(16, 1.004 + 0.0015 * run, 2.0 * run);
            wait_state(GEAR2, 2000, reached);
            check(reached, "gear 2 never reached");

            // Measure the limit cycle in gear 2, then kick the phase to its peak just before the shift
            peak = 0.0;
            while (int'(dut.state) == GEAR2 && int'(dut.wait_count) < 29) begin
                @(posedge ref_clk);
                #2 if (abs(phase_error_ps) > peak) peak = abs(phase_error_ps);
            end
            target = (run % 2 == 0) ? peak : -peak;
            kick_ps = target - phase_error_ps;
            wait_state(TRACK, 200, reached);
            check(reached, "tracking gear never reached");
            shift_error = phase_error_ps;
            jitter_ps = RANDOM_WALK_PS;
            clear_counts();
            wait_lock(400, waited);
            check(qualify_cycles == QUALIFY_CYCLES, $sformatf("run %0d qualified lock over %0d cycles", run, qualify_cycles));
            repeat (1000) @(posedge ref_clk);
            $display("  run %0d: limit cycle %.2f ps, phase %.2f ps at the shift, lock after %0d cycles, %0d losses, %0d slips",
                     run, peak, shift_error, waited, lock_losses, slips);
            if (abs(shift_error) > abs(worst)) worst = shift_error;
            check(waited > 0 && lock_losses == 0 && slips == 0 && lock, $sformatf("run %0d lost lock", run));
        end
        $display("  worst phase at the shift %.2f ps", worst);
        end_case();
    endtask

    // NDIV written while locked
    task automatic ndiv_case();
        int waited;
        begin_case("NDIV write while locked");
        reset_all();
        wait_lock(LOCK_BUDGET, waited);
        check(waited > 0, "no first lock");
        clear_counts();
        write_reg(4'd4, 16'd18);
        @(posedge ref_clk);
        #2 check(int'(dut.state) == SEARCH, "the write did not restart band search");
        wait_lock(LOCK_BUDGET, waited);
        repeat (64) @(posedge ref_clk);
        $display("  relock after %0d cycles at band %0d, error %.2e", waited, band, frequency_error(18));
        check(waited > 0 && lock, "no lock at N = 18");
        check(frequency_error(18) < 1.0e-3 && frequency_error(18) > -1.0e-3, "not at 4.5 GHz");
        end_case();
    endtask

    // Oscillator jumps while locked, relocking with steps_up band steps up and none down
    task automatic jump_case(input real jump, input int steps_up);
        int waited;
        bit reached;
        begin_case($sformatf("frequency jump of %.1f %%", 100.0 * jump));
        reset_all();
        wait_lock(LOCK_BUDGET, waited);
        check(waited > 0, "no first lock");
        clear_counts();
        offset = offset * (1.0 + jump);
        wait_state(ACQUIRE, 200, reached);
        check(reached && lock_losses == 1, "lock not lost");
        wait_lock(2 * LOCK_BUDGET, waited);
        repeat (64) @(posedge ref_clk);
        $display("  relock after %0d cycles, %0d band steps up, %0d down, %0d searches, error %.2e", waited, band_up,
                 band_down, searches, frequency_error(16));
        check(waited > 0 && lock, "no relock");
        check(searches == 0, "band search restarted");
        check(band_up == steps_up && band_down == 0, $sformatf("band steps not %0d up", steps_up));
        check(frequency_error(16) < 1.0e-3 && frequency_error(16) > -1.0e-3, "not at 4.0 GHz");
        end_case();
    endtask

    // Oscillator out of reach while locked: the band steps down to band 0 and the loop fails there
    task automatic half_frequency_case();
        int waited;
        bit reached;
        begin_case("oscillator at half its frequency while locked");
        reset_all();
        wait_lock(LOCK_BUDGET, waited);
        check(waited > 0, "no first lock");
        clear_counts();
        offset = 0.5;
        wait_state(CAL_FAIL, 3000, reached);
        $display("  cal_fail %0b at band %0d after %0d band steps down, %0d up, %0d searches", cal_fail, band,
                 band_down, band_up, searches);
        check(reached && cal_fail && !lock && band == 5'd0, "cal_fail not set at band 0");
        check(band_down == 16 && band_up == 0 && searches == 0, "band not stepped down to band 0 alone");
        offset = 1.0;
        repeat (500) @(posedge ref_clk);
        #2 check(int'(dut.state) == CAL_FAIL && cal_fail && !lock, "sequencer left the failure");
        end_case();
    endtask

    // Oscillator wandering by 2 % every 64 cycles while locked, until acquisition times out, then back
    task automatic timeout_case();
        int waited;
        int lost;
        int searched;
        begin_case("acquisition time-out restarts band search");
        reset_all();
        wait_lock(LOCK_BUDGET, waited);
        check(waited > 0, "no first lock");
        clear_counts();
        lost = -1;
        searched = -1;
        for (int k = 0; k < 3000 && searched < 0; k++) begin
            offset = ((k / 64) % 2 == 0) ? 1.02 : 0.98;
            @(posedge ref_clk);
            #2 if (lost < 0 && int'(dut.state) == ACQUIRE) lost = k;
            if (int'(dut.state) == SEARCH) searched = k;
        end
        $display("  band search %0d cycles after lock was lost, %0d band steps, %0d losses", searched - lost,
                 band_changes, lock_losses);
        check(lost >= 0 && searched - lost >= 1536, "band search not restarted by the time-out");
        check(lock_losses == 1 && !cal_fail, "lock regained or cal_fail set while wandering");
        offset = 1.0;
        wait_lock(2 * LOCK_BUDGET, waited);
        check(waited > 0, "no relock");
        end_case();
    endtask

    // Band search against an oscillator that cannot reach the target at an end band
    task automatic band_end_case(input int n, input real scale, input int end_band);
        bit reached;
        begin_case($sformatf("band search rails at band %0d", end_band));
        reset_all(n, scale);
        wait_state(CAL_FAIL, 4000, reached);
        $display("  cal_fail %0b at band %0d, fine %0d, %0d searches, %0d band steps", cal_fail, band, fine,
                 searches, band_changes);
        check(reached && cal_fail && !lock && int'(band) == end_band, $sformatf("cal_fail not set at band %0d", end_band));
        check(searches == 1 && band_changes == 0, "searched again or stepped the band");
        repeat (500) @(posedge ref_clk);
        #2 check(int'(dut.state) == CAL_FAIL && cal_fail && !lock, "sequencer left the failure");
        end_case();
    endtask

    // Take the divider over a quarter cycle after its locked edge, while it is high, and hold its
    // rising edge skew ps after each reference edge from the next one on. hold_start keeps the
    // reference edge that the hold counts from.
    real hold_start = 0.0;

    task automatic take_divider();
        @(posedge ref_clk);
        hold_start = $realtime;
        #(REF_PERIOD / 4);
        check(lock && div_model, "not locked with the divider high before the hold");
        div_force_level = 1'b1;
        div_forced = 1'b1;
    endtask

    // Hold cycle k of the divider, and return 5 ps after the detector has answered the reference
    // edge that samples it
    task automatic hold_cycle(input int k, input real skew);
        #(hold_start + k * REF_PERIOD + REF_PERIOD / 2 - $realtime) div_force_level = 1'b0;
        #(REF_PERIOD / 2 + skew) div_force_level = 1'b1;
        #(SAMPLE_DELAY + 5.0 - skew);
    endtask

    // Divider held 10 ps early or late while locked, so that only the decision sum can drop lock
    task automatic hold_case(input real skew);
        int waited;
        int lost;
        int held;
        string side;
        side = (skew < 0.0) ? "early" : "late";
        begin_case($sformatf("divider held 10 ps %s while locked", side));
        reset_all();
        wait_lock(LOCK_BUDGET, waited);
        check(waited > 0, "no first lock");
        repeat (256) @(posedge ref_clk);
        take_divider();
        clear_counts();
        lost = -1;
        held = 0;
        for (int k = 0; k < 2 * LATE_LOSS_LIMIT && lost < 0; k++) begin
            hold_cycle(k, skew);
            held += int'(early == (skew < 0.0));
            if (!lock) lost = k + 1;
        end
        $display("  lock lost %0d cycles into the hold, %0d %s decisions, %0d slips", lost, held, side, slips);
        check(lost > 0 && lost <= LATE_LOSS_LIMIT, "lock not lost within 128 cycles");
        check(held == lost && slips == 0, $sformatf("decisions not all %s, or slips counted", side));
        check(int'(dut.state) == ACQUIRE, "loss of lock did not restart acquisition");
        div_forced = 1'b0;
        end_case();
    endtask

    // NDIV writes that must be refused while locked, each read back with lock held, then 13 if asked
    task automatic ndiv_refused_case(input string name, input int refused[], input bit then_thirteen);
        int waited;
        int data;
        begin_case(name);
        reset_all();
        wait_lock(LOCK_BUDGET, waited);
        check(waited > 0, "no first lock");
        clear_counts();
        foreach (refused[k]) begin
            write_reg(4'd4, 16'(refused[k]));
            read_reg(4'd4, data);
            check(data == 16 && ndiv == 5'd16, $sformatf("write of 0x%04h read back %0d", refused[k], data));
            check(int'(dut.state) == LOCKED && lock, $sformatf("write of 0x%04h left lock", refused[k]));
        end
        check(searches == 0 && lock_losses == 0, "band search restarted");
        if (then_thirteen) begin
            write_reg(4'd4, 16'd13);
            read_reg(4'd4, data);
            check(data == 13 && ndiv == 5'd13, "write of 13 refused");
            check(int'(dut.state) == SEARCH, "write of 13 did not restart band search");
        end
        end_case();
    endtask

    // Trim against a replica pinned above its target, in reduced swing and optionally in fallback
    task automatic pinned_case(input bit both);
        bit reached;
        int waited;
        begin_case(both ? "trim pinned in both modes" : "trim pinned at 200 mV");
        reset_all();
        pinned_mv = 20.0;
        if (both) pinned_fallback_mv = 56.0;
        for (int k = 0; k < 400 && !fallback && int'(dut.state) != SEARCH; k++) begin
            @(posedge ref_clk);
            #2;
        end
        $display("  trim %0d, fallback %0b, state %0d after the first trim", trim, fallback, int'(dut.state));
        check(fallback && int'(dut.state) == BIAS, "pinned trim passed at 200 mV");
        if (both) begin
            wait_state(CAL_FAIL, 1000, reached);
            check(reached && cal_fail && fallback && !lock, "cal_fail not set");
        end else begin
            wait_state(SEARCH, 1000, reached);
            $display("  trim %0d at 400 mV", trim);
            check(reached && trim == 4'd8, "trim not 8 at 400 mV");
            wait_lock(LOCK_BUDGET, waited);
            check(waited > 0 && fallback, "no lock in fallback");
        end
        end_case();
    endtask

    // Waits of a logic whose bias and mode waits differ, timed from reset and from fallback
    task automatic mode_wait_case();
        int first_trim;
        int second_trim_step;
        begin_case("mode wait of its own length");
        reset_all();
        first_trim = -1;
        for (int k = 0; k < 400 && first_trim < 0; k++) begin
            @(posedge ref_clk);
            #2 if (second_trim != 4'd8) first_trim = k + 1;
        end
        for (int k = 0; k < 400 && !second_fallback; k++) begin
            @(posedge ref_clk);
            #2;
        end
        second_trim_step = -1;
        for (int k = 0; k < 400 && second_trim_step < 0; k++) begin
            @(posedge ref_clk);
            #2 if (second_trim != 4'd8) second_trim_step = k + 1;
        end
        $display("  first trim step %0d cycles after reset, second %0d cycles after fallback", first_trim,
                 second_trim_step);
        check(first_trim == SECOND_BIAS_CYCLES, "bias wait after reset not BIAS_CYCLES");
        check(second_fallback && second_trim_step == SECOND_MODE_WAIT, "wait after fallback not MODE_WAIT_CYCLES");
        end_case();
    endtask

    function automatic int gear_of(input int state);
        case (state)
            ACQUIRE: return 0;
            GEAR1:   return 1;
            GEAR2:   return 2;
            default: return 3;
        endcase
    endfunction

    // Gains of each gear read from the code steps under the sequencer, with the decisions set by the
    // bench: alternating runs of 8 through the acquisition stages, and of 32 in tracking, so that its
    // integral moves the code. Every code must follow the gain table from mid-scale, and a fit of
    // each gear's steps gives its KP and KI.
    task automatic gain_case();
        int gain_p[4] = '{32, 16, 8, 4};
        int gain_i[4] = '{32, 8, 2, 1};
        int steps[4] = '{0, 0, 0, 0};
        int off[4] = '{0, 0, 0, 0};
        real turn_turn[4] = '{0.0, 0.0, 0.0, 0.0};
        real turn_last[4] = '{0.0, 0.0, 0.0, 0.0};
        real last_last[4] = '{0.0, 0.0, 0.0, 0.0};
        real turn_step[4] = '{0.0, 0.0, 0.0, 0.0};
        real last_step[4] = '{0.0, 0.0, 0.0, 0.0};
        int integral;
        int expected;
        int decision;
        int previous;
        int gear;
        int gear_last;
        int step;
        int last_fine;
        int locked_cycles;
        bit left;
        bit reached;
        begin_case("gains of each gear from the code steps");
        reset_all();
        pattern_run = 8;
        wait_state(ACQUIRE, 1200, reached);
        check(reached && fine == 10'd512, "acquisition did not start at fine 512");
        clear_counts();
        integral = 512 * 16;
        decision = dut.early_q ? -1 : 1;
        previous = decision;
        gear = 0;
        gear_last = -1;
        last_fine = 512;
        locked_cycles = 0;
        left = 1'b0;
        for (int k = 0; k < 1000 && locked_cycles < 256 && !left; k++) begin
            @(posedge ref_clk);
            #2;

            // Step the table's filter by the decision and gear that the logic registered an edge ago
            expected = (integral >>> 4) + gain_p[gear] * decision;
            if (expected < 0) expected = 0;
            if (expected > 1023) expected = 1023;
            integral += gain_i[gear] * decision;
            if (integral < 0) integral = 0;
            if (integral > 1023 * 16) integral = 1023 * 16;
            steps[gear]++;
            if (int'(fine) != expected) off[gear]++;

            // Sum for a least-squares fit of step = KP (d - d_last) + KI d_last within one gear
            step = int'(fine) - last_fine;
            if (gear_last == gear) begin
                turn_turn[gear] += (decision - previous) * (decision - previous);
                turn_last[gear] += (decision - previous) * previous;
                last_last[gear] += previous * previous;
                turn_step[gear] += (decision - previous) * step;
                last_step[gear] += previous * step;
            end
            last_fine = int'(fine);
            previous = decision;
            gear_last = gear;
            decision = dut.early_q ? -1 : 1;
            gear = gear_of(int'(dut.state));
            left = int'(dut.state) < ACQUIRE || int'(dut.state) > LOCKED;
            if (gear == 3) pattern_run = 32;
            if (lock) locked_cycles++;
        end
        for (int g = 0; g < 4; g++) begin
            real determinant = turn_turn[g] * last_last[g] - turn_last[g] * turn_last[g];
            real kp_read = 0.0;
            real ki_read = 0.0;
            if (determinant > 0.0) begin
                kp_read = (last_last[g] * turn_step[g] - turn_last[g] * last_step[g]) / determinant;
                ki_read = (turn_turn[g] * last_step[g] - turn_last[g] * turn_step[g]) / determinant;
            end
            $display("  gear %0d: KP %.2f LSB, KI %.4f LSB fitted to %0d code steps (table %0d, %.4f), %0d codes off the table",
                     g, kp_read, ki_read, steps[g], gain_p[g], gain_i[g] / 16.0, off[g]);
            check(steps[g] >= 32 && off[g] == 0, $sformatf("gear %0d codes off its gains", g));
            check(abs(kp_read - gain_p[g]) <= 0.1 * gain_p[g] && abs(ki_read - gain_i[g] / 16.0) <= 0.2 * gain_i[g] / 16.0,
                  $sformatf("gear %0d gains fitted off the table", g));
        end
        check(!left && lock && locked_cycles == 256 && slips == 0, "left the filter's states, no lock, or slips");
        pattern_run = 0;
        end_case();
    endtask

    // NDIV written with 18 in each state: taken in every state, and band search restarted from band
    // search on, with lock cleared. The bias wait and the trim run on, calibration failure and manual
    // mode stay.
    task automatic ndiv_state_case();
        int states[10] = '{BIAS, TRIM, SEARCH, ACQUIRE, GEAR1, GEAR2, TRACK, LOCKED, CAL_FAIL, MANUAL};
        int released;
        int to_search;
        int state_before;
        int state_after;
        int data;
        int waited;
        bit lock_after;
        bit reached;
        begin_case("NDIV write in each state");

        // Count the edges from reset to band search without a write
        reset_all();
        released = cycles;
        wait_state(SEARCH, 400, reached);
        to_search = cycles - released;

        foreach (states[k]) begin
            string name;
            name = $sformatf("write in state %0d", states[k]);
            reset_all();
            released = cycles;

            // Reach the state
            if (states[k] == CAL_FAIL) begin
                reduced_limit_mv = 100.0;
                fallback_limit_mv = 100.0;
            end
            if (states[k] == MANUAL) write_reg(4'd0, 16'h0036);
            if (states[k] == BIAS) begin
                repeat (50) @(posedge ref_clk);
            end else if (states[k] == SEARCH) begin
                wait_state(SEARCH, 400, reached);
                repeat (100) @(posedge ref_clk);
            end else if (states[k] != MANUAL) begin
                wait_state(states[k], 4000, reached);
            end

            write_watch(4'd4, 16'd18, state_before, state_after, lock_after);
            read_reg(4'd4, data);
            check(state_before == states[k], $sformatf("%s landed in state %0d", name, state_before));
            check(data == 18 && ndiv == 5'd18, $sformatf("%s not taken", name));
            if (states[k] == BIAS || states[k] == TRIM) begin
                check(state_after == states[k], $sformatf("%s moved the sequencer", name));
                wait_state(SEARCH, 400, reached);
                check(reached && cycles - released == to_search, $sformatf("%s moved the start of band search", name));
            end else if (states[k] == CAL_FAIL || states[k] == MANUAL) begin
                check(state_after == states[k] && !lock_after, $sformatf("%s left its state", name));
                repeat (500) @(posedge ref_clk);
                #2 check(int'(dut.state) == states[k] && cal_fail == (states[k] == CAL_FAIL) && !lock
                         && band == 5'd16 && fine == 10'd512, $sformatf("%s left its state or moved the codes", name));
            end else begin
                check(state_after == SEARCH && band == 5'd16 && !lock_after,
                      $sformatf("%s did not restart band search from band 16 with lock low", name));
                wait_state(ACQUIRE, 1000, reached);
                $display("  %s: acquisition %0d edges after it", name, cycles - written_at);
                check(reached && cycles - written_at == SEARCH_CYCLES, $sformatf("%s: band search not whole", name));
            end
            if (states[k] != CAL_FAIL && states[k] != MANUAL) begin
                wait_lock(LOCK_BUDGET, waited);
                repeat (64) @(posedge ref_clk);
                $display("  %s: lock at band %0d, error %.2e", name, band, frequency_error(18));
                check(waited > 0 && lock && abs(frequency_error(18)) < 1.0e-3, $sformatf("%s: no lock at 4.5 GHz", name));
            end
        end
        end_case();
    endtask

    // Read every address and compare it with the registers written and the outputs
    task automatic read_every(input string when, input int control, input int status);
        int data;
        int want;
        for (int address = 0; address < 16; address++) begin
            @(negedge ref_clk);
            reg_sel = 1'b1;
            reg_addr = 4'(address);
            #1 data = int'(reg_rdata);
            case (address)
                0:       want = control;
                1:       want = 21;
                2:       want = 677;
                3:       want = 11;
                4:       want = 17;
                8:       want = status;
                9:       want = int'(fine);
                10:      want = (3 << 10) | (int'(fallback) << 9) | (int'(trim) << 5) | int'(band);
                default: want = 0;
            endcase
            reg_sel = 1'b0;
            check(data == want, $sformatf("%s: address %0d read 0x%04h, not 0x%04h", when, address, data, want));
        end
        #1 check(reg_rdata == 16'd0, "read data not 0 without reg_sel");
    endtask

    // Every register read back under the sequencer, with lock set and then with cal_fail set. CTRL
    // holds run, gear and fallback, which the sequencer does not use, at values that differ between
    // the two and from dco_en.
    task automatic readback_case();
        int waited;
        bit reached;
        begin_case("every register read back with lock and with cal_fail");
        for (int failing = 0; failing < 2; failing++) begin
            reset_all(17);
            if (failing) begin
                reduced_limit_mv = 100.0;
                fallback_limit_mv = 100.0;
            end
            write_reg(4'd0, failing ? 16'h001b : 16'h0015);
            write_reg(4'd1, 16'd21);
            write_reg(4'd2, 16'd677);
            write_reg(4'd3, 16'd11);
            if (failing) begin
                wait_state(CAL_FAIL, 1000, reached);
                check(reached && cal_fail && !lock, "cal_fail not set");
                read_every("with cal_fail", 'h1b, (CAL_FAIL << 2) | 2);
            end else begin
                wait_lock(LOCK_BUDGET, waited);
                check(waited > 0 && !cal_fail, "no lock");
                read_every("with lock", 'h15, (LOCKED << 2) | 1);
            end
        end
        end_case();
    endtask

    // Lock cleared at the edge of every write of CTRL or NDIV, and qualified again over 64 cycles
    // where the loop runs on
    task automatic write_clears_lock_case();
        int waited;
        int state_before;
        int state_after;
        bit lock_after;
        begin_case("lock cleared by writes of CTRL and NDIV");
        reset_all();
        wait_lock(LOCK_BUDGET, waited);
        check(waited > 0, "no first lock");
        clear_counts();

        // CTRL rewritten with its own value under the sequencer
        write_watch(4'd0, CTRL_RESET, state_before, state_after, lock_after);
        check(state_before == LOCKED && state_after == TRACK && !lock_after, "CTRL write under the sequencer left lock set");
        wait_lock(200, waited);
        $display("  lock %0d cycles after the CTRL write under the sequencer", cycles - written_at);
        check(waited > 0 && cycles - written_at == QUALIFY_CYCLES, "lock not qualified again over 64 cycles");

        // Manual mode entered from lock, tracking on
        write_watch(4'd0, 16'h0037, state_before, state_after, lock_after);
        check(state_after == MANUAL && !lock_after, "the write into manual mode left lock set");
        wait_lock(200, waited);
        $display("  lock %0d cycles after the write into manual mode", cycles - written_at);
        check(waited > 0 && cycles - written_at == QUALIFY_CYCLES, "lock not qualified again in manual mode");

        // NDIV rewritten with its own value in manual tracking
        write_watch(4'd4, 16'd16, state_before, state_after, lock_after);
        check(state_after == MANUAL && !lock_after, "NDIV write in manual mode left lock set");
        wait_lock(200, waited);
        check(waited > 0 && cycles - written_at == QUALIFY_CYCLES, "lock not qualified again after the NDIV write");
        check(slips == 0 && searches == 0, "slips or a band search");

        // NDIV written under the sequencer
        reset_all();
        wait_lock(LOCK_BUDGET, waited);
        check(waited > 0, "no first lock under the sequencer");
        write_watch(4'd4, 16'd18, state_before, state_after, lock_after);
        check(state_before == LOCKED && state_after == SEARCH && !lock_after, "NDIV write under the sequencer left lock set");
        end_case();
    endtask

    // Oscillator disabled while locked: the sequencer holds its bias wait, and after dco_en is set
    // again it waits the whole bias wait and locks
    task automatic dco_off_case();
        int waited;
        int state_before;
        int state_after;
        int held;
        int first_trim;
        bit lock_after;
        begin_case("oscillator disabled while locked");
        reset_all();
        wait_lock(LOCK_BUDGET, waited);
        check(waited > 0, "no first lock");
        clear_counts();
        write_watch(4'd0, 16'h0006, state_before, state_after, lock_after);
        check(state_before == LOCKED && state_after == BIAS && !lock_after, "the write did not drop lock to the bias wait");
        held = 0;
        for (int k = 0; k < 1000; k++) begin
            @(posedge ref_clk);
            #2 held += int'(int'(dut.state) == BIAS && !lock && !cal_fail && band == 5'd16 && fine == 10'd512
                            && trim == 4'd8 && !fallback);
        end
        $display("  %0d of 1000 cycles in the bias wait with dco_en low, %0d band steps, cal_fail %0b", held,
                 band_changes, cal_fail);
        check(held == 1000 && band_changes == 0, "sequencer ran with the oscillator disabled");
        write_watch(4'd0, CTRL_RESET, state_before, state_after, lock_after);
        first_trim = -1;
        for (int k = 0; k < 400 && first_trim < 0; k++) begin
            @(posedge ref_clk);
            #2 if (trim != 4'd8) first_trim = cycles - written_at;
        end
        wait_lock(LOCK_BUDGET, waited);
        $display("  first trim step %0d cycles after dco_en was set, lock %0d cycles later", first_trim, waited);
        check(first_trim == BIAS_CYCLES, "no whole bias wait after dco_en was set");
        check(waited > 0 && !cal_fail, "no lock after dco_en was set");
        end_case();
    endtask

    // Acquisition held by runs of 12 equal decisions, then let through the gear stages so that its
    // limit runs out in lock qualification: band search starts again there, and lock stays low
    task automatic qualify_timeout_case();
        bit reached;
        int entered;
        int qualify_at;
        int searched_at;
        bit locked_seen;
        begin_case("acquisition limit runs out in lock qualification");
        reset_all();
        pattern_run = 12;
        wait_state(ACQUIRE, 1200, reached);
        check(reached, "band search did not finish");
        entered = cycles;
        clear_counts();
        qualify_at = -1;
        searched_at = -1;
        locked_seen = 1'b0;
        for (int k = 0; k < ACQUIRE_LIMIT + 200 && searched_at < 0; k++) begin
            @(posedge ref_clk);
            #2;
            if (cycles - entered == ACQUIRE_LIMIT - 130) pattern_run = 8;
            if (qualify_at < 0 && int'(dut.state) == TRACK) qualify_at = cycles - entered;
            if (searched_at < 0 && int'(dut.state) == SEARCH) searched_at = cycles - entered;
            if (lock) locked_seen = 1'b1;
        end
        $display("  qualification from cycle %0d of acquisition, band search from cycle %0d, lock %0b, %0d slips",
                 qualify_at, searched_at, locked_seen, slips);
        check(qualify_at > ACQUIRE_LIMIT - QUALIFY_CYCLES && qualify_at < ACQUIRE_LIMIT,
              "qualification did not start within 64 cycles of the limit");
        check(searched_at == ACQUIRE_LIMIT && !locked_seen, "lock qualified past the acquisition limit");
        check(slips == 0 && band_changes == 0, "slips or band steps");
        pattern_run = 0;
        end_case();
    endtask

    // Lock qualified again after a CTRL write while the divider is held 10 ps late: the decision sum
    // grows wide within the 64 cycles, and qualification goes back to acquisition
    task automatic qualify_wide_case();
        int waited;
        int state_before;
        int state_after;
        int left_at;
        bit lock_after;
        bit locked_seen;
        begin_case("decision sum wide in lock qualification");
        reset_all();
        wait_lock(LOCK_BUDGET, waited);
        check(waited > 0, "no first lock");
        repeat (256) @(posedge ref_clk);
        take_divider();
        clear_counts();
        for (int k = 0; k < 60; k++) hold_cycle(k, 10.0);
        check(lock, "lock lost before the write");

        // Write CTRL in the cycle after hold cycle 59, between its edges
        fork
            write_watch(4'd0, CTRL_RESET, state_before, state_after, lock_after);
        join_none
        left_at = -1;
        locked_seen = 1'b0;
        for (int k = 60; k < 60 + QUALIFY_CYCLES + 8 && left_at < 0; k++) begin
            hold_cycle(k, 10.0);
            if (k > 60 && lock) locked_seen = 1'b1;
            if (k > 60 && int'(dut.state) != TRACK) left_at = k - 60;
        end
        $display("  qualification left %0d cycles after the write, for state %0d, lock %0b, decision sum %0d, %0d slips",
                 left_at, int'(dut.state), locked_seen, int'(dut.decision_sum), slips);
        check(state_after == TRACK && !lock_after, "the write did not start qualification with lock low");
        check(left_at > 0 && left_at < QUALIFY_CYCLES && int'(dut.state) == ACQUIRE && !locked_seen,
              "qualification not left for acquisition on the decision sum");
        check(slips == 0, "slips counted");
        div_forced = 1'b0;
        end_case();
    endtask

    // The integral back at mid-scale at a band step, in both directions: fine 512 at the step, and
    // the next codes one gear-0 proportional step from it
    task automatic band_step_mid_case();
        real residuals[2] = '{1.5, -1.5};
        begin_case("integral back to mid-scale at a band step");
        foreach (residuals[k]) begin
            bit reached;
            bit stepped;
            int at_step;
            int first;
            int second;
            logic [4:0] last_band;
            reset_all();
            wait_state(ACQUIRE, 1200, reached);
            check(reached, "band search did not finish");
            offset = 16.0 * REF_HZ * $pow(1.0 + BAND_STEP, residuals[k]) / band_hz(int'(band), 512, 1.0);
            stepped = 1'b0;
            for (int n = 0; n < 3000 && !stepped; n++) begin
                last_band = band;
                @(posedge ref_clk);
                #2 stepped = (band != last_band);
            end
            at_step = int'(fine);
            @(posedge ref_clk);
            #2 first = int'(fine);
            @(posedge ref_clk);
            #2 second = int'(fine);
            $display("  residual %.2f: band %0d to %0d, fine %0d, %0d, %0d from the step", residuals[k], last_band,
                     band, at_step, first, second);
            check(stepped, $sformatf("no band step at residual %.2f", residuals[k]));
            check(at_step == 512 && (first == 480 || first == 544) && abs(second - 512) >= 30 && abs(second - 512) <= 34,
                  $sformatf("integral not back at mid-scale at residual %.2f", residuals[k]));
        end
        end_case();
    endtask

    initial begin
        bit reached;
        int waited;
        int first_trim;

        // Reset in each state
        reset_in("the bias wait", BIAS, 1000.0, 1000.0);
        reset_in("the trim", TRIM, 1000.0, 1000.0);
        reset_in("the bias wait after fallback", BIAS, 100.0, 1000.0);
        reset_in("band search", SEARCH, 1000.0, 1000.0);
        reset_in("acquisition", ACQUIRE, 1000.0, 1000.0);
        reset_in("gear 1", GEAR1, 1000.0, 1000.0);
        reset_in("gear 2", GEAR2, 1000.0, 1000.0);
        reset_in("lock qualification", TRACK, 1000.0, 1000.0);
        reset_in("lock", LOCKED, 1000.0, 1000.0);
        reset_in("calibration failure", CAL_FAIL, 100.0, 100.0);
        reset_in("manual", MANUAL, 1000.0, 1000.0);

        // Trim that succeeds at 200 mV
        begin_case("trim succeeds");
        reset_all();
        replica_offset_mv = 25.0;
        first_trim = -1;
        for (int k = 0; k < 400 && int'(dut.state) != SEARCH; k++) begin
            @(posedge ref_clk);
            #2 if (first_trim < 0 && trim != 4'd8) first_trim = k + 1;
        end
        $display("  trim %0d, fallback %0b, first trim step after %0d cycles", trim, fallback, first_trim);
        check(int'(dut.state) == SEARCH && trim == 4'd11 && !fallback, "trim not 11 at 200 mV");
        check(first_trim >= 128, "trim started inside the bias wait");
        wait_lock(LOCK_BUDGET, waited);
        check(waited > 0, "no lock");
        end_case();

        // Trim that fails once and succeeds in fallback
        begin_case("trim fails once");
        reset_all();
        reduced_limit_mv = 150.0;
        replica_offset_mv = -15.0;
        for (int k = 0; k < 400 && !fallback; k++) begin
            @(posedge ref_clk);
            #2;
        end
        first_trim = -1;
        for (int k = 0; k < 400 && int'(dut.state) != SEARCH; k++) begin
            @(posedge ref_clk);
            #2 if (first_trim < 0 && trim != 4'd8) first_trim = k + 1;
        end
        $display("  trim %0d, fallback %0b, cal_fail %0b, first trim step %0d cycles after fallback",
                 trim, fallback, cal_fail, first_trim);
        check(int'(dut.state) == SEARCH && fallback && !cal_fail, "no second trim in fallback");
        check(trim == 4'd8, "trim not 8 at 400 mV");
        check(first_trim >= 128, "second trim started inside the bias wait");
        wait_lock(LOCK_BUDGET, waited);
        check(waited > 0 && fallback, "no lock in fallback");
        end_case();

        // Trim that fails in both modes
        begin_case("trim fails twice");
        reset_all();
        reduced_limit_mv = 150.0;
        fallback_limit_mv = 300.0;
        wait_state(CAL_FAIL, 1000, reached);
        check(reached && cal_fail && fallback, "cal_fail not set");
        clear_counts();
        repeat (2000) @(posedge ref_clk);
        #2 check(int'(dut.state) == CAL_FAIL && cal_fail && !lock, "sequencer left the failure");
        check(band == 5'd16 && fine == 10'd512 && band_changes == 0, "codes moved after the failure");
        end_case();

        // Trim against a pinned replica, and a trim that ends at the top code
        pinned_case(1'b0);
        pinned_case(1'b1);
        begin_case("trim at the top code");
        reset_all();
        replica_offset_mv = 70.0;
        wait_state(SEARCH, 400, reached);
        $display("  trim %0d, fallback %0b", trim, fallback);
        check(reached && trim == 4'd15 && !fallback, "trim not 15 at 200 mV");
        end_case();
        mode_wait_case();

        // Band search and lock at the ends and the middle of N
        for (int n = 13; n <= 19; n += 3) begin
            lock_from_reset($sformatf("band search and lock at N = %0d", n), n, 1.0, waited);
            $display("  lock %0d cycles after acquisition began", waited);
            end_case();
        end

        // Targets at the end bands, in reach and out of it
        lock_from_reset("band search and lock at band 31", 13, 1.27, waited);
        check(band == 5'd31, "lock not at band 31");
        end_case();
        lock_from_reset("band search and lock at band 0", 19, 0.742, waited);
        check(band == 5'd0, "lock not at band 0");
        end_case();
        band_end_case(13, 1.4, 31);
        band_end_case(19, 0.6, 0);

        // Residuals at the start of acquisition, within the fine range and beyond it
        residual_case(0.0);
        residual_case(0.3);
        residual_case(0.5);
        residual_case(0.65);
        residual_case(1.5);
        residual_case(-1.5);
        band_step_mid_case();

        skew_case();
        gear_shift_case();
        gain_case();
        hold_case(10.0);
        hold_case(-10.0);
        ndiv_case();
        ndiv_refused_case("NDIV writes outside 13 to 19", '{12, 20, 24, 0, 31}, 1);
        ndiv_refused_case("NDIV writes with bits 15 to 5 set", '{'h0032, 'h8012, 'hffed, 'h0431}, 0);
        ndiv_state_case();
        readback_case();
        write_clears_lock_case();
        dco_off_case();
        qualify_timeout_case();
        qualify_wide_case();
        jump_case(0.02, 0);
        jump_case(0.10, 3);
        half_frequency_case();
        timeout_case();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
