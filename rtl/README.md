# MAHTIX control logic

The control logic (`mahtix_ctrl`) runs on the 250 MHz reference. It contains the register block and the proportional-integral filter that turns one bang-bang decision per reference cycle into the 10-bit fine code. The sequencer, swing trim, band search and lock detect are not built yet, so `lock` and `cal_fail` are held low and `band` follows the BAND register.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_clk | input | 250 MHz reference, clocks every flop |
| div_clk | input | Divider output, not used yet |
| rst_n | input | Reset, asserted asynchronously and released after two ref_clk edges |
| early | input | Detector decision, 1 when the divider edge came first |
| cmp | input | Swing comparator, not used yet |
| reg_sel, reg_write, reg_addr[3:0], reg_wdata[15:0] | input | Register port |
| reg_rdata[15:0] | output | Read data, combinational, 0 unless reg_sel is asserted |
| band[4:0] | output | Capacitor bank code |
| fine[9:0] | output | Fine code in use |
| fine_unary[14:0] | output | Thermometer code of fine[9:6] (bit k set for k < fine[9:6]) |
| fine_binary[5:0] | output | fine[5:0] |
| trim[3:0], fallback | output | Swing trim code and 400 mV mode |
| ndiv[4:0] | output | Division ratio |
| dco_en | output | Oscillator enable |
| lock, cal_fail | output | Held low |

## Registers

A register is written at the rising edge of ref_clk when reg_sel and reg_write are both asserted.

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 run, 2:1 gear, 3 fallback, 4 dco_en | run 0, gear 3, fallback 0, dco_en 1 (0x16) |
| 1 | BAND | 4:0 | 16 |
| 2 | FINE | 9:0 | 512 |
| 3 | TRIM | 3:0 | 8 |
| 4 | NDIV | 4:0 | 16 |
| 8 | STATUS, read only | 0 lock, 1 cal_fail | 0 |
| 9 | CODE, read only | 9:0, the fine code in use | 512 |

While run is 0 the filter holds the fine code at the FINE register and its integral follows it. A write to FINE while run is 1 loads the integral, so the filter continues from the written code.

## Filter

The decision `early` is registered at each rising edge, and d is -1 when it is 1 (oscillator fast) and +1 otherwise. At the next edge the code becomes the integral plus KP·d, and the integral moves by KI·d. The loop latency is therefore two reference cycles. The integral carries 4 fractional bits, and both the code and the integral are clamped to 0..1023.

| Gear | Stage | KP (LSB) | KI (LSB) |
|---|---|---|---|
| 0 | acquisition 1 | 32 | 2 |
| 1 | acquisition 2 | 16 | 1/2 |
| 2 | acquisition 3 | 8 | 1/8 |
| 3 | tracking | 4 | 1/16 |

## Test

Run `make logic-test`. It builds `rtl/test/mahtix_ctrl_test.sv` with Verilator and checks the reset values, the read-back of every register, the hold with run low, the first steps in the tracking gear (+KP at once, the integral step after 17 decisions, the two-cycle latency of a change of sign), both clamps in the fastest gear, a FINE write while running and the asynchronous reset. The code is compared with a reference filter in the testbench at every edge. The test prints PASS and fails the target otherwise.

## Co-simulation

`mahtix_cosim` wraps the logic for ngspice's d_cosim with one input and one output vector, because vlnggen orders the ports by itself. Every output reaches its circuit through one kit inverter, so each bit is the complement of the level that the circuit needs. The DAC lines are active low, so fine_unary and fine_binary are passed unchanged.

| Vector bits | Signal |
|---|---|
| in[0] | ref_clk |
| in[1] | div_clk |
| in[2] | early |
| in[3] | cmp |
| in[4] | rst_n |
| in[5] | reg_sel |
| in[6] | reg_write |
| in[10:7] | reg_addr |
| in[26:11] | reg_wdata |
| out[4:0] | ~band |
| out[19:5] | fine_unary |
| out[25:20] | fine_binary |
| out[29:26] | ~trim |
| out[30] | ~fallback |
| out[31] | ~dco_en |
| out[36:32] | ~ndiv |
| out[37] | ~lock |
| out[53:38] | ~reg_rdata |
| out[54] | ~cal_fail |

Run `make cosim` to build `build/cosim/mahtix_cosim.so`. The d_cosim instance lists the most significant bit of each vector first, and its delay must be set, because it defaults to 1 ns:

```
alogic [in26 in25 ... in0] [out54 out53 ... out0] logic
.model logic d_cosim simulation="build/cosim/mahtix_cosim.so" delay=10p
```

Note that two workarounds are built into the `cosim` target. The shim that vlnggen compiles tests output bits with a 32-bit shift, so bits 31 and up of a 55-bit vector read wrongly (the register read-back returned 65408 for 11). The target compiles a copy of the shim with 64-bit shifts instead. vlnggen also names its library after the first `.v` source and writes a bare `.so` for SystemVerilog sources, so the target renames it.
