// MAHTIX logic for d_cosim

module mahtix_cosim #(
    // 1 in the library for decks that start in lock (make cosim builds both). While rst_n is low the
    // wrapper takes the band, fine code and mode from reg_wdata ({fallback, band, fine}) and the trim
    // code from reg_addr, and drives them to the circuit from time zero. Each group of lines stays
    // held until the logic's own output first equals it, at the preset writes after reset, as for a
    // logic that left reset long before with those codes. With 0 the logic's reset codes reach the
    // circuit, and the preset writes then step a bias settled at other codes during the pre-roll
    // (doc/failures.rst, "The preset writes step the bias in the pre-roll"). The logic is the same in
    // both libraries.
    parameter bit PRESET_START = 1'b0
) (
    input  logic [26:0] in,
    output logic [54:0] out
);

    logic [15:0] reg_rdata;
    logic        lock;
    logic        cal_fail;
    logic [4:0]  band;
    logic [9:0]  fine;
    logic [14:0] fine_unary;
    logic [5:0]  fine_binary;
    logic [3:0]  trim;
    logic        fallback;
    logic [4:0]  ndiv;
    logic        dco_en;

    mahtix_ctrl ctrl (
        .ref_clk    (in[0]),
        .div_clk    (in[1]),
        .early      (in[2]),
        .cmp        (in[3]),
        .rst_n      (in[4]),
        .reg_sel    (in[5]),
        .reg_write  (in[6]),
        .reg_addr   (in[10:7]),
        .reg_wdata  (in[26:11]),
        .reg_rdata  (reg_rdata),
        .lock       (lock),
        .cal_fail   (cal_fail),
        .band       (band),
        .fine       (fine),
        .fine_unary (fine_unary),
        .fine_binary(fine_binary),
        .trim       (trim),
        .fallback   (fallback),
        .ndiv       (ndiv),
        .dco_en     (dco_en)
    );

    // Preset codes, sampled while rst_n is low
    logic [4:0] preset_band;
    logic [9:0] preset_fine;
    logic [3:0] preset_trim;
    logic       preset_fallback;

    always_latch begin
        if (!in[4]) {preset_fallback, preset_band, preset_fine, preset_trim} = {in[26:11], in[10:7]};
    end

    // Release each group at the first reference edge after reset where the logic drives its preset.
    // The logic's codes change only at those edges, so the line keeps its level across the release.
    logic hold_band = PRESET_START;
    logic hold_fine = PRESET_START;
    logic hold_trim = PRESET_START;
    logic hold_fallback = PRESET_START;

    always_ff @(posedge in[0]) begin
        if (in[4]) begin
            if (band == preset_band) hold_band <= 1'b0;
            if (fine == preset_fine) hold_fine <= 1'b0;
            if (trim == preset_trim) hold_trim <= 1'b0;
            if (fallback == preset_fallback) hold_fallback <= 1'b0;
        end
    end

    logic [4:0]  band_out;
    logic [14:0] unary_out;
    logic [5:0]  binary_out;
    logic [3:0]  trim_out;
    logic        fallback_out;

    always_comb begin
        band_out = hold_band ? preset_band : band;
        for (int k = 0; k < 15; k++) unary_out[k] = hold_fine ? (k < int'(preset_fine[9:6])) : fine_unary[k];
        binary_out = hold_fine ? preset_fine[5:0] : fine_binary;
        trim_out = hold_trim ? preset_trim : trim;
        fallback_out = hold_fallback ? preset_fallback : fallback;
    end

    // Complement every line that reaches the circuit through a kit inverter. The DAC's lines are
    // active low after theirs, and the fallback line goes through a kit buffer, so that it is low
    // while d_cosim holds its outputs low before their first value.
    assign out = {~cal_fail, ~reg_rdata, ~lock, ~ndiv, ~dco_en, fallback_out, ~trim_out,
                  binary_out, unary_out, ~band_out};

endmodule
