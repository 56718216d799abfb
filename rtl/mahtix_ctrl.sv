// MAHTIX control logic

module mahtix_ctrl #(
    parameter int BIAS_CYCLES      = 128,
    parameter int MODE_WAIT_CYCLES = 128,
    parameter int TRIM_SETTLE      = 10,
    parameter int SEARCH_SETTLE    = 8,
    parameter int ACQUIRE_LIMIT    = 1536
) (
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
    localparam logic [3:0] ADDR_ACTIVE = 4'd10;

    // Integral carries 4 fractional bits
    localparam int FRACTION = 4;
    localparam logic [13:0] INTEGRAL_MAX = 14'(1023 << FRACTION);
    localparam logic [13:0] INTEGRAL_MID = 14'(512 << FRACTION);

    // Slip weight of 64 LSB in integral units
    localparam int SLIP_SHIFT = 6 + FRACTION;

    localparam int STAGE_CYCLES   = 32;
    localparam int RAIL_CYCLES    = 32;
    localparam int QUALIFY_CYCLES = 64;
    localparam int HISTORY        = 256;
    localparam logic signed [9:0] DECISION_LIMIT = 10'sd96;
    localparam logic signed [6:0] BALANCED_SUM = 7'sd8;
    localparam logic [3:0] RUN_LIMIT = 4'd9;
    localparam logic [4:0] NDIV_MIN = 5'd13;
    localparam logic [4:0] NDIV_MAX = 5'd19;

    typedef enum logic [3:0] {
        STATE_BIAS     = 4'd0,
        STATE_TRIM     = 4'd1,
        STATE_SEARCH   = 4'd2,
        STATE_ACQUIRE  = 4'd3,
        STATE_GEAR1    = 4'd4,
        STATE_GEAR2    = 4'd5,
        STATE_TRACK    = 4'd6,
        STATE_LOCKED   = 4'd7,
        STATE_CAL_FAIL = 4'd8,
        STATE_MANUAL   = 4'd9
    } state_t;

    // Synchronise reset release
    logic [1:0] reset_sync;
    logic       reset_n;
    logic       reset;

    // Use an active-high copy of rst_n as the asynchronous reset. Its first evaluation is a rising
    // edge, so a simulation that starts with rst_n low resets every register at once.
    assign reset = ~rst_n;

    always_ff @(posedge ref_clk or posedge reset) begin
        if (reset) reset_sync <= 2'b00;
        else       reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Register block
    typedef struct packed {
        logic       manual;
        logic       run;
        logic [1:0] gear;
        logic       fallback;
        logic       dco_en;
        logic [4:0] band;
        logic [9:0] fine;
        logic [3:0] trim;
        logic [4:0] ndiv;
    } registers_t;

    // Reset values in field order: manual, run, gear, fallback, dco_en, band, fine, trim, ndiv
    localparam registers_t REGISTERS_RESET = {1'b0, 1'b0, 2'd3, 1'b0, 1'b1, 5'd16, 10'd512, 4'd8, 5'd16};

    registers_t registers;
    logic       write_strobe;
    logic       ctrl_write;
    logic       fine_write;
    logic       ndiv_write;

    // Take an NDIV write only for N = 13 to 19 with bits 15 to 5 clear, so that any other write
    // neither moves the divider nor restarts band search
    assign write_strobe = reg_sel & reg_write;
    assign ctrl_write   = write_strobe && (reg_addr == ADDR_CTRL);
    assign fine_write   = write_strobe && (reg_addr == ADDR_FINE);
    assign ndiv_write   = write_strobe && (reg_addr == ADDR_NDIV) && (reg_wdata[15:5] == 11'd0)
                          && (reg_wdata[4:0] >= NDIV_MIN) && (reg_wdata[4:0] <= NDIV_MAX);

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
                    registers.manual   <= reg_wdata[5];
                end
                ADDR_BAND: registers.band <= reg_wdata[4:0];
                ADDR_FINE: registers.fine <= reg_wdata[9:0];
                ADDR_TRIM: registers.trim <= reg_wdata[3:0];
                ADDR_NDIV: if (ndiv_write) registers.ndiv <= reg_wdata[4:0];
                default: ;
            endcase
        end
    end

    // Sequencer state and the codes it owns
    state_t     state;
    logic       failed;
    logic [4:0] seq_band;
    logic [3:0] seq_trim;
    logic       seq_fallback;
    logic [1:0] seq_gear;
    logic       manual;
    logic [1:0] gear;

    assign manual = registers.manual;

    always_comb begin
        case (state)
            STATE_ACQUIRE: seq_gear = 2'd0;
            STATE_GEAR1:   seq_gear = 2'd1;
            STATE_GEAR2:   seq_gear = 2'd2;
            default:       seq_gear = 2'd3;
        endcase
    end

    assign gear = manual ? registers.gear : seq_gear;

    // Read back
    always_comb begin
        reg_rdata = 16'd0;
        if (reg_sel) begin
            case (reg_addr)
                ADDR_CTRL:   reg_rdata = {10'd0, registers.manual, registers.dco_en, registers.fallback,
                                          registers.gear, registers.run};
                ADDR_BAND:   reg_rdata = {11'd0, registers.band};
                ADDR_FINE:   reg_rdata = {6'd0, registers.fine};
                ADDR_TRIM:   reg_rdata = {12'd0, registers.trim};
                ADDR_NDIV:   reg_rdata = {11'd0, registers.ndiv};
                ADDR_STATUS: reg_rdata = {10'd0, state, cal_fail, lock};
                ADDR_CODE:   reg_rdata = {6'd0, fine};
                ADDR_ACTIVE: reg_rdata = {4'd0, gear, fallback, trim, band};
                default:     reg_rdata = 16'd0;
            endcase
        end
    end

    // Count divider edges in Gray code on div_clk
    logic [1:0] div_reset_sync;
    logic [3:0] div_count;
    logic [3:0] div_count_next;
    logic [3:0] div_gray;

    always_ff @(posedge div_clk or posedge reset) begin
        if (reset) div_reset_sync <= 2'b00;
        else       div_reset_sync <= {div_reset_sync[0], 1'b1};
    end

    assign div_count_next = div_count + 4'd1;

    always_ff @(posedge div_clk or posedge reset) begin
        if (reset) begin
            div_count <= 4'd0;
            div_gray  <= 4'd0;
        end else if (div_reset_sync[1]) begin
            div_count <= div_count_next;
            div_gray  <= div_count_next ^ (div_count_next >> 1);
        end
    end

    // Sample the Gray count on the falling edge of ref_clk. The loop aligns the divider to the
    // rising edge, so at lock the count is half a period from changing when it is sampled and a
    // slip is counted only when one has happened.
    logic [3:0] gray_fall;
    logic [3:0] gray_rise;
    logic [3:0] count_now;
    logic [3:0] count_last;
    logic [3:0] div_edges;
    logic signed [4:0] slip;
    logic       slipped;

    always_ff @(negedge ref_clk or posedge reset) begin
        if (reset) gray_fall <= 4'd0;
        else       gray_fall <= div_gray;
    end

    assign count_now = gray_rise ^ (gray_rise >> 1) ^ (gray_rise >> 2) ^ (gray_rise >> 3);

    always_ff @(posedge ref_clk or posedge reset) begin
        if (reset) begin
            gray_rise  <= 4'd0;
            count_last <= 4'd0;
        end else begin
            gray_rise  <= gray_fall;
            count_last <= count_now;
        end
    end

    // Reference edges less divider edges in the last cycle
    assign div_edges = count_now - count_last;
    assign slip      = 5'sd1 - $signed({div_edges[3], div_edges});
    assign slipped   = (slip != 5'sd0);

    // Synchronise the swing comparator
    logic [1:0] cmp_sync;

    always_ff @(posedge ref_clk or posedge reset) begin
        if (reset)         cmp_sync <= 2'b00;
        else if (!reset_n) cmp_sync <= 2'b00;
        else               cmp_sync <= {cmp_sync[0], cmp};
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

    always_ff @(posedge ref_clk or posedge reset) begin
        if (reset)         early_q <= 1'b0;
        else if (!reset_n) early_q <= 1'b0;
        else               early_q <= early;
    end

    // Step both paths, down when early, and add the slips to the integral under the sequencer
    logic [13:0] integral;
    logic [9:0]  integral_code;
    logic signed [18:0] slip_step;
    logic signed [18:0] integral_step;
    logic signed [12:0] code_step;
    logic [13:0] integral_next;
    logic [9:0]  code_next;

    assign integral_code = integral[13:FRACTION];
    assign slip_step     = manual ? 19'sd0 : 19'(slip) <<< SLIP_SHIFT;

    always_comb begin
        if (early_q) begin
            integral_step = $signed({5'd0, integral}) - $signed({13'd0, gain_i}) + slip_step;
            code_step     = $signed({3'b0, integral_code}) - $signed({7'd0, gain_p});
        end else begin
            integral_step = $signed({5'd0, integral}) + $signed({13'd0, gain_i}) + slip_step;
            code_step     = $signed({3'b0, integral_code}) + $signed({7'd0, gain_p});
        end

        if (integral_step < 0)                                  integral_next = 14'd0;
        else if (integral_step > $signed({5'b0, INTEGRAL_MAX})) integral_next = INTEGRAL_MAX;
        else                                                    integral_next = integral_step[13:0];

        if (code_step < 0)              code_next = 10'd0;
        else if (code_step > 13'sd1023) code_next = 10'd1023;
        else                            code_next = code_step[9:0];
    end

    // Decide when the sequencer runs the filter
    logic filter_run;
    logic band_step;

    always_comb begin
        case (state)
            STATE_ACQUIRE, STATE_GEAR1, STATE_GEAR2, STATE_TRACK, STATE_LOCKED: filter_run = 1'b1;
            default: filter_run = 1'b0;
        endcase
    end

    // Run or hold the filter
    always_ff @(posedge ref_clk or posedge reset) begin
        if (reset) begin
            integral <= INTEGRAL_MID;
            fine     <= 10'd512;
        end else if (!reset_n) begin
            integral <= INTEGRAL_MID;
            fine     <= 10'd512;
        end else if (manual) begin
            if (fine_write) begin
                integral <= {reg_wdata[9:0], 4'd0};
                fine     <= registers.run ? fine : reg_wdata[9:0];
            end else if (registers.run) begin
                integral <= integral_next;
                fine     <= code_next;
            end else begin
                integral <= {registers.fine, 4'd0};
                fine     <= registers.fine;
            end
        end else if (filter_run && !band_step) begin
            integral <= integral_next;
            fine     <= code_next;
        end else begin
            integral <= INTEGRAL_MID;
            fine     <= 10'd512;
        end
    end

    // Track the decisions of the last HISTORY cycles
    logic tracking;
    logic tracking_last;
    logic [HISTORY-1:0] history;
    logic signed [9:0]  decision_sum;
    logic signed [9:0]  decision_sum_next;
    logic signed [1:0]  decision_in;
    logic signed [1:0]  decision_out;
    logic decisions_wide;

    assign tracking = manual ? (registers.run && registers.gear == 2'd3)
                             : (state == STATE_TRACK || state == STATE_LOCKED);

    assign decision_in       = early_q ? -2'sd1 : 2'sd1;
    assign decision_out      = history[HISTORY-1] ? -2'sd1 : 2'sd1;
    assign decision_sum_next = decision_sum + 10'(decision_in) - 10'(decision_out);
    assign decisions_wide    = (decision_sum_next > DECISION_LIMIT) || (decision_sum_next < -DECISION_LIMIT);

    // Start the window as alternating decisions, which sum to zero
    always_ff @(posedge ref_clk or posedge reset) begin
        if (reset) begin
            tracking_last <= 1'b0;
            history       <= {(HISTORY / 2){2'b01}};
            decision_sum  <= 10'sd0;
        end else if (!reset_n) begin
            tracking_last <= 1'b0;
            history       <= {(HISTORY / 2){2'b01}};
            decision_sum  <= 10'sd0;
        end else begin
            tracking_last <= tracking;
            if (tracking && tracking_last) begin
                history      <= {history[HISTORY-2:0], early_q};
                decision_sum <= decision_sum_next;
            end else begin
                history      <= {(HISTORY / 2){2'b01}};
                decision_sum <= 10'sd0;
            end
        end
    end

    // Measure the run of equal decisions, which stays short only while the phase dithers. Gear 0's own
    // limit cycle runs 8 to 9 equal decisions at ss, 125 C in reduced swing, where the oscillator takes
    // 3.35 ns to answer a fine step, so a run of more than 10 marks a slew.
    logic [3:0] run_length;
    logic       long_run;

    assign long_run = (run_length > RUN_LIMIT);

    always_ff @(posedge ref_clk or posedge reset) begin
        if (reset)                     run_length <= 4'd0;
        else if (!reset_n)             run_length <= 4'd0;
        else if (early != early_q)     run_length <= 4'd0;
        else if (run_length != 4'hf)   run_length <= run_length + 4'd1;
    end

    // Track the decisions since acquisition last slipped, over one stage
    logic [STAGE_CYCLES-1:0] recent;
    logic signed [6:0]       recent_sum;
    logic signed [6:0]       recent_sum_next;
    logic signed [1:0]       recent_out;
    logic                    recent_balanced;

    assign recent_out      = recent[STAGE_CYCLES-1] ? -2'sd1 : 2'sd1;
    assign recent_sum_next = recent_sum + 7'(decision_in) - 7'(recent_out);
    assign recent_balanced = (recent_sum_next <= BALANCED_SUM) && (recent_sum_next >= -BALANCED_SUM);

    always_ff @(posedge ref_clk or posedge reset) begin
        if (reset) begin
            recent     <= {(STAGE_CYCLES / 2){2'b01}};
            recent_sum <= 7'sd0;
        end else if (!reset_n || manual || state != STATE_ACQUIRE || slipped || long_run || band_step) begin
            recent     <= {(STAGE_CYCLES / 2){2'b01}};
            recent_sum <= 7'sd0;
        end else begin
            recent     <= {recent[STAGE_CYCLES-2:0], early_q};
            recent_sum <= recent_sum_next;
        end
    end

    // Qualify and lose lock
    logic [6:0] quiet_count;
    logic       lose_lock;
    logic       qualified;
    logic       locked;

    assign lose_lock = slipped || (tracking_last && decisions_wide);
    assign qualified = tracking && tracking_last && !lose_lock && quiet_count >= 7'(QUALIFY_CYCLES - 1);

    // Clear lock at once on a write of CTRL or NDIV, which may move the loop
    always_ff @(posedge ref_clk or posedge reset) begin
        if (reset)                     locked <= 1'b0;
        else if (!reset_n)             locked <= 1'b0;
        else if (ctrl_write)           locked <= 1'b0;
        else if (ndiv_write)           locked <= 1'b0;
        else if (!tracking)            locked <= 1'b0;
        else if (lose_lock)            locked <= 1'b0;
        else if (qualified)            locked <= 1'b1;
    end

    assign lock = locked;

    // Sequencer
    logic [9:0]  wait_count;
    logic [10:0] acquire_count;
    logic [5:0]  rail_count;
    logic [3:0]  trim_code;
    logic [2:0]  trim_step;
    logic [2:0]  search_step;
    logic [8:0]  window_count;
    logic [7:0]  window_cycles;
    logic [4:0]  search_bit;
    logic [8:0]  window_total;
    logic        search_fast;
    logic [3:0]  trim_kept;
    logic [4:0]  band_kept;
    logic        loop_running;
    logic        rail_high;
    logic        rail_low;
    logic        band_end;
    logic        trim_railed;
    logic        dco_off;
    logic        acquire_out;

    assign window_cycles = (search_step < 3'd3) ? 8'd64 : 8'd128;
    assign search_bit    = 5'b10000 >> search_step;
    assign window_total  = window_count + 9'(div_edges);
    assign search_fast   = window_total >= 9'(window_cycles) - 9'(window_cycles >> 6);
    assign trim_kept     = cmp_sync[1] ? seq_trim : trim_code;
    assign band_kept     = search_fast ? seq_band : seq_band & ~search_bit;
    assign loop_running  = (state >= STATE_SEARCH) && (state <= STATE_LOCKED);
    assign rail_high     = integral_code >= 10'd1023 - 10'(gain_p);
    assign rail_low      = integral_code <= 10'(gain_p);
    assign band_step     = (state == STATE_ACQUIRE) && (rail_count >= 6'(RAIL_CYCLES - 1))
                           && (rail_high || rail_low);
    assign band_end      = (rail_high && seq_band == 5'd0) || (rail_low && seq_band == 5'd31);

    // Fail a trim that ends at code 0: every reading was 1 on the way down, so the replica is
    // pinned above its target and no code sets the swing
    assign trim_railed   = (seq_trim == 4'd0);

    // Hold the sequencer in its bias wait while the oscillator is disabled, from the edge of the write
    // that clears dco_en to the edge of the write that sets it, so that a full wait follows
    assign dco_off = !registers.dco_en || (ctrl_write && !reg_wdata[4]);

    // Bound acquisition, the gear stages and lock qualification together
    assign acquire_out = (state >= STATE_ACQUIRE) && (state <= STATE_TRACK) && (acquire_count >= 11'(ACQUIRE_LIMIT - 1));

    always_ff @(posedge ref_clk or posedge reset) begin
        if (reset) begin
            state         <= STATE_BIAS;
            failed        <= 1'b0;
            seq_band      <= 5'd16;
            seq_trim      <= 4'd8;
            seq_fallback  <= 1'b0;
            wait_count    <= 10'd0;
            acquire_count <= 11'd0;
            rail_count    <= 6'd0;
            quiet_count   <= 7'd0;
            trim_code     <= 4'd15;
            trim_step     <= 3'd0;
            search_step   <= 3'd0;
            window_count  <= 9'd0;
        end else if (!reset_n) begin
            // Hold only the bias wait, because nothing else moves before it ends
            state      <= STATE_BIAS;
            failed     <= 1'b0;
            wait_count <= 10'd0;
        end else if (ctrl_write && reg_wdata[5]) begin
            state       <= STATE_MANUAL;
            failed      <= 1'b0;
            quiet_count <= 7'd0;
        end else if ((ctrl_write && manual) || (!manual && dco_off && state != STATE_CAL_FAIL)) begin
            // Restart the whole sequence when manual is cleared, and hold its start while the
            // oscillator is disabled
            state        <= STATE_BIAS;
            seq_band     <= 5'd16;
            seq_trim     <= 4'd8;
            seq_fallback <= 1'b0;
            wait_count   <= 10'd0;
            quiet_count  <= 7'd0;
        end else if ((ndiv_write && loop_running) || acquire_out) begin
            // Search again for a new ratio, or when the loop has not locked within ACQUIRE_LIMIT
            state        <= STATE_SEARCH;
            seq_band     <= 5'b10000;
            search_step  <= 3'd0;
            wait_count   <= 10'd0;
            window_count <= 9'd0;
        end else if (ctrl_write && (state == STATE_TRACK || state == STATE_LOCKED)) begin
            // Qualify lock again from the write of CTRL, which has cleared it
            state       <= STATE_TRACK;
            quiet_count <= 7'd0;
            if (state == STATE_LOCKED) acquire_count <= 11'd0;
        end else begin
            case (state)
                // Wait for the bias, then start the trim from the top code
                STATE_BIAS: begin
                    if (wait_count == 10'((seq_fallback ? MODE_WAIT_CYCLES : BIAS_CYCLES) - 1)) begin
                        state      <= STATE_TRIM;
                        wait_count <= 10'd0;
                        trim_code  <= 4'd15;
                        trim_step  <= 3'd0;
                        seq_trim   <= 4'd7;
                    end else begin
                        wait_count <= wait_count + 10'd1;
                    end
                end

                // Clear each bit that still reaches the target, then check the final code
                STATE_TRIM: begin
                    if (wait_count == 10'(TRIM_SETTLE - 1)) begin
                        wait_count <= 10'd0;
                        if (trim_step == 3'd4) begin
                            if (cmp_sync[1] && !trim_railed) begin
                                state       <= STATE_SEARCH;
                                seq_band    <= 5'b10000;
                                search_step <= 3'd0;
                                window_count <= 9'd0;
                            end else if (!seq_fallback) begin
                                state        <= STATE_BIAS;
                                seq_fallback <= 1'b1;
                                seq_trim     <= 4'd8;
                            end else begin
                                state  <= STATE_CAL_FAIL;
                                failed <= 1'b1;
                            end
                        end else begin
                            trim_code <= trim_kept;
                            trim_step <= trim_step + 3'd1;
                            seq_trim  <= (trim_step == 3'd3) ? trim_kept : trim_kept & ~(4'b0100 >> trim_step);
                        end
                    end else begin
                        wait_count <= wait_count + 10'd1;
                    end
                end

                // Keep each band bit while the count reaches the window less 1/64
                STATE_SEARCH: begin
                    if (wait_count < 10'(SEARCH_SETTLE)) begin
                        wait_count   <= wait_count + 10'd1;
                        window_count <= 9'd0;
                    end else if (wait_count == 10'(SEARCH_SETTLE) + 10'(window_cycles) - 10'd1) begin
                        wait_count   <= 10'd0;
                        window_count <= 9'd0;
                        if (search_step == 3'd4) begin
                            state         <= STATE_ACQUIRE;
                            seq_band      <= band_kept;
                            acquire_count <= 11'd0;
                            rail_count    <= 6'd0;
                            quiet_count   <= 7'd0;
                        end else begin
                            search_step <= search_step + 3'd1;
                            seq_band    <= band_kept | (search_bit >> 1);
                        end
                    end else begin
                        wait_count   <= wait_count + 10'd1;
                        window_count <= window_count + 9'(div_edges);
                    end
                end

                // Acquire frequency in gear 0, stepping the band from a rail
                STATE_ACQUIRE: begin
                    acquire_count <= acquire_count + 11'd1;
                    if (band_step) begin
                        // Fail when the band has run out, in place of searching again for ever
                        rail_count  <= 6'd0;
                        quiet_count <= 7'd0;
                        if (band_end) begin
                            state  <= STATE_CAL_FAIL;
                            failed <= 1'b1;
                        end else if (rail_high) begin
                            seq_band <= seq_band - 5'd1;
                        end else begin
                            seq_band <= seq_band + 5'd1;
                        end
                    end else begin
                        rail_count  <= (rail_high || rail_low) ? rail_count + 6'd1 : 6'd0;
                        if (slipped || long_run)       quiet_count <= 7'd0;
                        else if (quiet_count != 7'h7f) quiet_count <= quiet_count + 7'd1;
                        if (!slipped && !long_run && quiet_count >= 7'(STAGE_CYCLES - 1) && recent_balanced) begin
                            state      <= STATE_GEAR1;
                            wait_count <= 10'd0;
                        end
                    end
                end

                // Step the gains down, back to acquisition on a slip
                STATE_GEAR1, STATE_GEAR2: begin
                    acquire_count <= acquire_count + 11'd1;
                    if (slipped) begin
                        state       <= STATE_ACQUIRE;
                        quiet_count <= 7'd0;
                        rail_count  <= 6'd0;
                    end else if (wait_count == 10'(STAGE_CYCLES - 1)) begin
                        if (state == STATE_GEAR1) state <= STATE_GEAR2;
                        else                      state <= STATE_TRACK;
                        wait_count  <= 10'd0;
                        quiet_count <= 7'd0;
                    end else begin
                        wait_count <= wait_count + 10'd1;
                    end
                end

                // Qualify lock in the tracking gear, back to acquisition on a slip or a wide decision sum
                STATE_TRACK: begin
                    acquire_count <= acquire_count + 11'd1;
                    if (lose_lock) begin
                        state       <= STATE_ACQUIRE;
                        quiet_count <= 7'd0;
                        rail_count  <= 6'd0;
                    end else if (qualified) begin
                        state <= STATE_LOCKED;
                    end else begin
                        quiet_count <= quiet_count + 7'd1;
                    end
                end

                // Return to acquisition when lock is lost
                STATE_LOCKED: begin
                    if (lose_lock) begin
                        state         <= STATE_ACQUIRE;
                        acquire_count <= 11'd0;
                        quiet_count   <= 7'd0;
                        rail_count    <= 6'd0;
                    end
                end

                // Count slip-free cycles for the lock flag in manual tracking
                STATE_MANUAL: begin
                    if (!tracking || slipped || ndiv_write) quiet_count <= 7'd0;
                    else if (quiet_count != 7'h7f) quiet_count <= quiet_count + 7'd1;
                end

                default: ;
            endcase
        end
    end

    // Split the code for the DAC
    always_comb begin
        for (int k = 0; k < 15; k++) fine_unary[k] = (k < int'(fine[9:6]));
    end

    assign fine_binary = fine[5:0];

    // Drive the remaining outputs
    assign band     = manual ? registers.band : seq_band;
    assign trim     = manual ? registers.trim : seq_trim;
    assign fallback = manual ? registers.fallback : seq_fallback;
    assign ndiv     = registers.ndiv;
    assign dco_en   = registers.dco_en;

    // Take cal_fail from its own flop, which follows the failure state, because a decode of the state
    // can glitch when several of its bits change at once (into or out of manual mode)
    assign cal_fail = failed;

endmodule
