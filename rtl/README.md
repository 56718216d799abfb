# MAHTIX control logic

The control logic (`mahtix_ctrl`) runs on the 250 MHz reference. From reset its sequencer waits for the bias, trims the replica swing, searches the band, acquires frequency and phase with the proportional-integral filter and asserts lock. The register block can also take the loop from the sequencer, so that a bench presets band, fine code and gear itself. Every flop is clocked by ref_clk except the divider's Gray counter, which is clocked by div_clk.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_clk | input | 250 MHz reference, clocks every flop but the divider count |
| div_clk | input | Divider output, clocks the Gray-coded divider count |
| rst_n | input | Reset, asserted asynchronously and released after two ref_clk edges |
| early | input | Detector decision, 1 when the divider edge came first (oscillator fast) |
| cmp | input | Swing comparator, 1 when the replica has reached its target |
| reg_sel, reg_write, reg_addr[3:0], reg_wdata[15:0] | input | Register port |
| reg_rdata[15:0] | output | Read data, combinational, 0 unless reg_sel is asserted |
| band[4:0] | output | Capacitor bank code. A higher code gives a lower frequency. |
| fine[9:0] | output | Fine code in use |
| fine_unary[14:0] | output | Thermometer code of fine[9:6] (bit k set for k < fine[9:6]) |
| fine_binary[5:0] | output | fine[5:0] |
| trim[3:0] | output | Replica swing target code |
| fallback | output | 400 mV mode |
| ndiv[4:0] | output | Division ratio |
| dco_en | output | Oscillator enable |
| lock | output | High while the loop is locked, from a flip-flop |
| cal_fail | output | High when the swing trim has failed in both modes, or when the band has run out at band 0 or 31, from a flip-flop |

| Parameter | Default | Meaning |
|---|---|---|
| BIAS_CYCLES | 128 | Bias wait after reset, in reference cycles (at most 1024) |
| MODE_WAIT_CYCLES | 128 | Bias wait after fallback is set, in reference cycles (at most 1024) |
| TRIM_SETTLE | 10 | Reference cycles a trim code is held before the comparator is read |
| SEARCH_SETTLE | 8 | Reference cycles a trial band is held before its count starts |
| ACQUIRE_LIMIT | 1536 | Reference cycles from the start of acquisition to lock, after which band search starts again |

The wait after fallback is set is a parameter of its own because it covers the replica loop and nbias moving to the 400 mV point, not sc_bias settling from power-up. Its default of 128 cycles stands until the replica's settling at ss, 125 C is measured, and it is then set from that figure.

## Registers

A register is written at the rising edge of ref_clk when reg_sel and reg_write are both asserted.

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 run, 2:1 gear, 3 fallback, 4 dco_en, 5 manual | run 0, gear 3, fallback 0, dco_en 1, manual 0 (0x16) |
| 1 | BAND | 4:0 | 16 |
| 2 | FINE | 9:0 | 512 |
| 3 | TRIM | 3:0 | 8 |
| 4 | NDIV | 4:0, a write is ignored unless it is 13 to 19 with bits 15 to 5 clear | 16 |
| 8 | STATUS, read only | 0 lock, 1 cal_fail, 5:2 sequencer state | 0 |
| 9 | CODE, read only | 9:0, the fine code in use | 512 |
| 10 | ACTIVE, read only | 4:0 band, 8:5 trim, 9 fallback, 11:10 gear, each as the loop uses it | 0xd10 |

With manual = 0 the sequencer owns band, fine, gear, trim and fallback, and the BAND, FINE, TRIM registers and CTRL's run, gear and fallback have no effect. dco_en and NDIV always drive their outputs. NDIV takes a write only of 13 to 19 with bits 15 to 5 clear. Any other write, 50 (18 with bit 5 set) for example, leaves the register unchanged and restarts nothing, in either mode. A write of 13 to 19 while the sequencer is in band search or any later state restarts band search.

Every write of CTRL, and every NDIV write that is taken, clears lock at its own edge. Under the sequencer a CTRL write in lock qualification or in lock starts the 64 qualifying cycles again, and in manual mode lock is qualified again over 64 cycles where the loop tracks.

While dco_en is low the sequencer holds its bias wait with band 16, fine 512, trim 8 and fallback cleared, because the divider stops with the oscillator and every cycle would read as a slip. The write that sets dco_en again starts a whole bias wait of BIAS_CYCLES, and the sequence then runs from the trim. Calibration failure and manual mode are not left when dco_en is cleared.

A write of CTRL with manual = 1 stops the sequencer at once (state 9), and from the next edge the registers drive the loop. With run = 0 the fine code holds at the FINE register and the integral follows it. With run = 1 the filter runs in CTRL's gear, and a write to FINE loads the integral, so the filter continues from the written code. Slips do not reach the integral in manual mode. A write of CTRL that clears manual restarts the sequencer from its bias wait with fallback cleared.

## Sequence

| State | Code | Codes driven | Leaves when |
|---|---|---|---|
| Bias wait | 0 | band 16, fine 512, trim 8 | BIAS_CYCLES have passed after reset or after dco_en is set, or MODE_WAIT_CYCLES after fallback is set, to the trim. Held while dco_en is low |
| Trim | 1 | fine 512, trim under search | the search ends: to band search if the comparator reads 1 at a final code above 0, else to a bias wait with fallback set, or to calibration failure if fallback was already set |
| Band search | 2 | fine 512, band under search | five steps are done, to acquisition |
| Acquisition | 3 | gear 0 | 32 slip-free cycles with no run of more than 10 equal decisions and a decision sum within 8, to gear 1. A band step past band 0 or 31, to calibration failure |
| Gear 1 | 4 | gear 1 | 32 cycles, to gear 2 |
| Gear 2 | 5 | gear 2 | 32 cycles, to lock qualification |
| Lock qualification | 6 | gear 3 | 64 slip-free cycles, to lock. A slip, or a sum of the last 256 decisions beyond ±96, back to acquisition |
| Lock | 7 | gear 3, lock asserted | a slip, or a sum of the last 256 decisions beyond ±96, back to acquisition. A write of CTRL, back to lock qualification |
| Calibration failure | 8 | cal_fail asserted, lock low | reset only |
| Manual | 9 | registers | a write of CTRL that clears manual |

A slip in gear 1, gear 2 or lock qualification returns the loop to acquisition. ACQUIRE_LIMIT counts from the start of acquisition (after band search, a loss of lock or a CTRL write in lock) through the gear stages and lock qualification, and band search starts again when it runs out, in whichever of those states the loop is.

The trim starts at code 15 and clears bits 3 to 0 in turn, keeping each cleared bit when the comparator still reads 1. It then holds the final code once more, and a 0 from the comparator there means that no code reaches the target. The result is the lowest code at which the replica reaches its target. A search that ends at code 0 fails too, because the comparator has then read 1 at every code and the replica is pinned above its target rather than trimmed. The other rail needs no rule of its own: a search ends at code 15 only after four readings of 0, so a comparator that never changes fails there at the final check. The second trim after fallback is the same search at 400 mV.

Band search is binary, from band 16, with the fine code at mid-scale. Each step holds its trial band for SEARCH_SETTLE cycles and then counts divider edges over 64 reference cycles (first three steps) or 128 (last two). Because the divider divides by the written NDIV, the target count equals the window. A step keeps its band bit when the count reaches the window less 1/64 of it, which is about half a band step below the target, so the residual is centred on zero.

Acquisition runs the filter on the decision on both paths and adds 64 LSB to the integral for each slip (reference edges less divider edges). The band steps by one, and the integral returns to mid-scale, only after the integral has stayed within KP of a rail for 32 cycles: down from the top rail (oscillator slow), up from the bottom rail. When that step would pass band 0 or band 31, the target lies beyond the oscillator's reach, and the sequencer goes to calibration failure in place of searching again for ever. The slips are counted by a 4-bit Gray counter on div_clk, sampled on the falling edge of ref_clk and retimed on the rising edge. At lock the divider edge sits on the rising edge, so the sampled count changes half a period away from it and reads a slip only when one has happened.

Lock detection also runs in manual mode while run = 1 and CTRL selects gear 3, by the same rules (64 slip-free cycles to assert, a slip or the decision sum to drop).

## Filter

The decision `early` is registered at each rising edge, and d is -1 when it is 1 and +1 otherwise. At the next edge the code becomes the integral plus KP·d, and the integral moves by KI·d, plus 64 LSB a slip under the sequencer. The loop latency is therefore two reference cycles. The integral carries 4 fractional bits, and both the code and the integral are clamped to 0..1023.

| Gear | Stage | KP (LSB) | KI (LSB) |
|---|---|---|---|
| 0 | acquisition | 32 | 2 |
| 1 | second stage | 16 | 1/2 |
| 2 | third stage | 8 | 1/8 |
| 3 | tracking | 4 | 1/16 |

## Tests

Run `make logic` for the closed-loop bench, the check of the registered outputs and the reset test, as signoff runs them, or `make test`, which also fails on a failed case or an unknown output. `make logic-test` runs `test/mahtix_ctrl_test.sv` in Verilator, which checks the registers and the filter in manual mode against a reference filter at every edge.

`benches/logic.py` builds `test/mahtix_ctrl_bench.sv` with Verilator (`--binary --timing`) and runs it. It then synthesizes the logic with Yosys (`synth -flatten`) and checks that lock and cal_fail come straight from flip-flops, as one more case, because a decode of the state can glitch when several state bits change at once. Last it compiles `test/mahtix_ctrl_reset.sv` with Icarus (`iverilog -g2012`) and runs it. It prints `failures = N`, the count of failed cases, and `reset_unknowns = N`, and exits non-zero when a tool fails or a figure is missing. Add `+trace` to the bench binary for a line a reference cycle.

The bench closes the loops around behavioural models. The oscillator runs at 4.0 GHz at band 16 and fine 512, with a 3 % band step and 0.28 MHz a fine LSB, takes new codes 20 ps after each reference edge, and stops while dco_en is low. The divider divides by the logic's ndiv with a 50 % duty, the detector samples the divider at the reference edge, and the replica's comparator reads 1 when the swing for the trim code (10 mV a code, 20 mV in fallback, around the target at code 8, less an offset) reaches 200 mV or 400 mV and the load can carry it. A pinned replica holds a fixed swing over its target at every code. Some cases drive the divider from the bench instead, with one rising edge a reference cycle 10 ps before or after the reference edge, so that they set every decision and no slip occurs. Each case prints pass or FAIL, and a failed check prints a miss line.

| Case | What must hold |
|---|---|
| Reset in each of the 11 states (manual among them, and the bias wait after fallback, reached through a trim that fails at 200 mV) | The state reached, with fallback set in the wait after fallback. Codes, flags and state at their reset values before a clock edge, a full bias wait, then the sequence again |
| Trim succeeds (25 mV offset) | Trim 11 at 200 mV, first trim step no earlier than 128 cycles after reset, then lock |
| Trim fails once (load short of 200 mV) | Fallback set, trim 8 at 400 mV, a full wait before the second trim, then lock |
| Trim fails twice | cal_fail set, lock low, state and codes unchanged for 2000 cycles |
| Trim pinned at 200 mV (replica 20 mV over its target at every code) | The search ends at code 0 and fails, fallback set before any band search, trim 8 at 400 mV, then lock |
| Trim pinned in both modes (20 mV, and 56 mV in fallback) | cal_fail set with fallback, lock low |
| Trim at the top code (70 mV offset) | Trim 15 at 200 mV, no fallback |
| Mode wait of its own length, on a second logic with BIAS_CYCLES = 96, MODE_WAIT_CYCLES = 200 and a comparator that never reads 1 | First trim step exactly 96 cycles after reset, and the next exactly 200 cycles after fallback is set |
| Band search and lock at N = 13, 16, 19 | Residual within 0.65 band step, lock within 2000 cycles (8 us) of reset, exactly 64 cycles of lock qualification, frequency within 0.1 %, no band step |
| Band search and lock at band 31 (N = 13) and at band 0 (N = 19), the oscillator scaled to put the target inside those bands | As for N = 13, 16, 19, and the band found is the end band |
| Band search rails at band 31 (N = 13, oscillator 40 % fast) and at band 0 (N = 19, 40 % slow) | cal_fail at the end band after one search and no band step, lock low, the failure held for 500 cycles |
| Residual of 0, 0.3, 0.5 and 0.65 band step at the start of acquisition | Lock within 660 cycles of the start of acquisition (2.0 us of acquisition, the three gear stages and qualification), with no band step and no new search |
| Residual of 1.5 and -1.5 band step, beyond the fine range | Lock after exactly one band step, up when the oscillator is fast and down when it is slow, with no new search |
| Residual of 1.5 and -1.5 band step, at the band step | Fine 512 at the step's edge, then 512 ± 32, then within 30 to 34 of 512 |
| Divider 10 ps early, then 10 ps late, 500 cycles each | No slip counted, decisions follow the skew |
| Gear shift into tracking, 8 runs, the phase kicked to the peak of the gear-2 limit cycle (alternate signs) just before the shift, 1.1 ps rms random walk a cycle after it | Exactly 64 cycles of qualification, then lock with no slip and no loss over 1000 cycles |
| Gains of each gear, the divider driven in runs of 8 decisions through acquisition and the gear stages and of 32 in tracking, from the start of acquisition to 256 cycles of lock | Every code equal to the gain table's filter from mid-scale, and KP within 10 % and KI within 20 % of the table in a least-squares fit of each gear's code steps |
| Divider held 10 ps late, and 10 ps early, from 256 cycles into lock | Lock dropped by the decision sum within 128 cycles, every decision on the held side, no slip, back to acquisition |
| NDIV written from 16 to 18 while locked | Band search restarts, lock at 4.5 GHz |
| NDIV written with 12, 20, 24, 0 and 31 while locked, then 13 | NDIV stays 16 and the loop stays locked with no new search, then 13 is taken and band search restarts |
| NDIV written with 0x0032, 0x8012, 0xffed and 0x0431 while locked (13 to 19 in bits 4 to 0) | NDIV stays 16 and the loop stays locked with no new search |
| NDIV written with 18 in each of the 10 states | Taken in every state. In the bias wait and the trim the sequence runs on unchanged. From band search to lock, band search restarts at band 16 with lock low, takes exactly 488 cycles, and the loop locks at 4.5 GHz. Calibration failure and manual mode stay for 500 cycles with their codes |
| Every address read with lock set, and again with cal_fail set, after writes of CTRL (0x15, then 0x1b), BAND 21, FINE 677, TRIM 11 and NDIV 17 | Each register as written, STATUS 0x1d with lock and 0x22 with cal_fail, CODE and ACTIVE as the outputs, 0 at unmapped addresses and without reg_sel |
| CTRL rewritten under the sequencer while locked, then written into manual tracking, then NDIV rewritten in manual tracking, and NDIV written under the sequencer while locked | Lock low at the edge of each write, and asserted again exactly 64 cycles later where the loop runs on |
| dco_en cleared while locked for 1000 cycles, then set | The bias wait held with its codes, no band step and no cal_fail, the first trim step exactly 128 cycles after dco_en is set, then lock |
| Acquisition held by runs of 12 equal decisions, then runs of 8 from 130 cycles before ACQUIRE_LIMIT | Qualification starts within 64 cycles of the limit, band search restarts exactly ACQUIRE_LIMIT cycles after acquisition began, and lock stays low |
| CTRL rewritten after 60 cycles of the divider held 10 ps late in lock | Qualification starts with lock low and goes back to acquisition on the decision sum within 64 cycles, with no slip and no lock |
| Frequency jump of 2 % while locked | Lock lost, relock with no band step and no new search |
| Frequency jump of 10 % while locked | Lock lost, relock after exactly three band steps up and none down, with no new search |
| Oscillator at half its frequency while locked | Sixteen band steps down to band 0 and none up, then cal_fail with no new search, held for 500 cycles after the oscillator returns |
| Oscillator 2 % fast and 2 % slow in turn, 64 cycles each, while locked | No lock and no cal_fail until band search restarts, at least ACQUIRE_LIMIT cycles after lock was lost, then relock when the oscillator returns |

The check of the registered outputs reads the Yosys netlist (`mahtix/logic_netlist.py`) and fails when a bit of lock or cal_fail is driven by anything but a flip-flop's output.

The reset test asserts rst_n from the power-up state and counts the output bits that are X or Z before the first clock edge, four cycles after reset is released, and in the read data of all 16 addresses.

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

A deck that presets the loop must write CTRL with manual = 1 first, because until then the sequencer drives the codes. Its bias wait holds band 16, fine 512, trim 8 and fallback 0, the registers' reset values, so the codes do not move before that write lands.

Note that two workarounds are built into the `cosim` target. The shim that vlnggen compiles tests output bits with a 32-bit shift, so bits 31 and up of a 55-bit vector read wrongly (the register read-back returned 65408 for 11). The target compiles a copy of the shim with 64-bit shifts instead. vlnggen also names its library after the first `.v` source and writes a bare `.so` for SystemVerilog sources, so the target renames it.
