// Signals of mahtix_ctrl for its testbenches

logic        ref_clk = 1'b0;
logic        early = 1'b0;
logic        cmp = 1'b0;
logic        reg_sel = 1'b0;
logic        reg_write = 1'b0;
logic [3:0]  reg_addr = 4'd0;
logic [15:0] reg_wdata = 16'd0;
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
