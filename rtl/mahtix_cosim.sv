// MAHTIX logic for d_cosim

module mahtix_cosim #(
    // 1 in the library for decks that start in lock in fallback (make cosim builds both): the
    // fallback line then stays high from time zero until the logic's own fallback output first
    // rises, at the mode write after reset, as for a logic that left reset long before in fallback.
    // With 0 the logic's reset drives reduced swing for two edges into a bias settled in fallback
    // (doc/failures.rst, "The logic's reset drives reduced swing into a fallback start"). The logic
    // is the same in both libraries.
    parameter bit FALLBACK_START = 1'b0
) (
    input  logic [26:0] in,
    output logic [54:0] out
);

    logic [15:0] reg_rdata;
    logic        lock;
    logic        cal_fail;
    logic [4:0]  band;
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
        .fine       (),
        .fine_unary (fine_unary),
        .fine_binary(fine_binary),
        .trim       (trim),
        .fallback   (fallback),
        .ndiv       (ndiv),
        .dco_en     (dco_en)
    );

    logic start_hold = FALLBACK_START;
    always_ff @(posedge fallback) start_hold <= 1'b0;

    // Complement every line that reaches the circuit through a kit inverter. The DAC's lines are
    // active low after theirs, and the fallback line goes through a kit buffer, so that it is low
    // while d_cosim holds its outputs low before their first value.
    assign out = {~cal_fail, ~reg_rdata, ~lock, ~ndiv, ~dco_en, fallback | start_hold, ~trim,
                  fine_binary, fine_unary, ~band};

endmodule
