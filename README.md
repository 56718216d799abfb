# MAHTIX

MAHTIX is a 4 GHz bang-bang digital PLL that clocks the serializer of a serial-link transmitter on ASAP7. It multiplies a 250 MHz reference by an integer N from 13 to 19 (3.25 to 4.75 GHz, 4.0 GHz in normal use). The oscillator is a four-stage differential ring of saturated delay cells that runs at 200 mV of swing, set by a replica bias, with a 400 mV fallback mode. A StrongARM detector gives one early or late decision per reference cycle, a TSPC divide-by-2/3 prescaler with a swallow counter divides the oscillator, and a proportional-integral filter in SystemVerilog turns the decisions into a 10-bit fine current code. The design is pre-layout, on the kit's predictive 0.7 V FinFET models, for 0.665 to 0.735 V and -40 to 125 C.

```
 refclk ─► ref_buf ─┬──────────────► bbpd (StrongARM + SR latch) ──► early ─┐
                    │                    ▲ div                             ▼
                    │   ┌── divider ◄── d2c (Q)                      mahtix_ctrl (250 MHz)
                    │   │   ÷2/3 TSPC + swallow counter + retimer    register block, PI filter
                    │   └───────────────────────────────► div_clk    (co-simulated with Verilator)
                    ├───────────────────────────────────► ref_clk          │
                    └─► sc_bias (I = Cref·Vref·fref)                        │
                            ▼                                              │
   band[4:0]  fine (15 unary + 6 binary lines)  trim[3:0]  fallback  ◄── kit inverters
        ▼                  ▼
   cap_bank x4       fine_dac ─► nbias ─► 4 x dco_cell ◄── pbias ◄── replica_bias ─► swing_cmp ─► cmp
                                            │ I        │ Q
                                            ▼          ▼
                                          d2c        d2c ─► divider      (d2c on every stage)
                                            ▼
                                          outbuf ─► clkout ─► serializer clock input
```

## Results

All figures are from the schematic (transistors, pre-layout) at the specification's corners; none comes from a layout, and no jitter has been estimated yet. Each figure names its run. The full `signoff run` of the current benches has not been run to its end: a run of commit f45938a was stopped after 20 minutes, when its reduced-swing sweeps at seven points had finished (given as "signoff run stopped"), and the loop bench was then run alone at tt in both modes and at ss and ff in reduced swing, and the dco bench at tt and at ss, 125 C, on this commit ("of this commit"); the figures of the other points come from the signoff run of commit 24e1197, whose dco bench measured every band in separate runs with a looser settling check. Rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | Worst figure, where | Source | State |
|---|---|---|---|---|
| Range, reduced swing | 3.25 to 4.75 GHz | 1.90 to 4.96 GHz at ss, -40 C and 2.15 to 6.58 GHz elsewhere among seven points (signoff run stopped); 1.71 to 4.41 GHz at ss, 125 C (dco bench of this commit); 4.69 GHz at ss, 25 C (24e1197); no clock at ff, 125 C | schematic, dco bench | not met |
| Range, fallback | 3.25 to 4.75 GHz | 2.29 to 5.76 GHz at tt (dco bench of this commit); highest 3.99 GHz at ss, 125 C (24e1197); no clock at ff, 125 C | schematic, dco bench | not met |
| Band overlap, reduced swing | at least 20 % | 39.3 % at ss, 125 C (dco bench of this commit); 51.9 % or more at seven other points (signoff run stopped); no value at ff, 125 C | schematic, dco bench | not met at ff, 125 C |
| Band overlap, fallback | at least 20 % | 50.0 % at tt (dco bench of this commit); 11 % at ss, 125 C (24e1197) | schematic, dco bench | not met |
| Lock at typical, both modes, and at every corner | 1 | 0: under signoff the loop closes for 12 cycles, fewer than lock needs (CPU time, see `doc/design_review.rst`); three 300-cycle attempts on earlier code did not lock | schematic, loop bench | not met |
| Reference spur, tracking gear | at most -35 dBc | -43.3 dBc at tt, -63.1 dBc at ss, 125 C, -51.3 dBc at tt in fallback, -35.15 dBc at ff, -40 C, 0.15 dB inside the limit (loop bench of this commit, 12 closed-loop cycles, not in lock) | schematic, loop bench | met, but not in lock |
| Power at tt, 4.0 GHz, reduced swing | at most 13 mW | 3.68 mW at tt, 4.0 GHz (loop bench of this commit, 12 closed-loop cycles, not in lock); 3.75 mW at ss, 125 C; 3.62 mW at ff, -40 C; 6.32 mW at tt in fallback | schematic, loop bench | met |
| Quadrature, detector offset, model rows, jitter, logic bench, flow | see the specification | | | not built yet |

The oscillator spans 2.15 to 5.58 GHz in reduced swing and 2.29 to 5.76 GHz in fallback at tt, with 0.277 and 0.233 MHz per fine LSB (dco bench at tt on this commit, schematic, see `doc/datasheet.rst`). In hold at 4.0 GHz the whole transistor deck now holds its frequency to 0.006 % at tt and 0.03 % at ss over the last eight cycles of the loop bench's pre-roll, where the earlier code drifted by 17 to 22 LSB over hundreds of cycles; the loop has not yet been run long enough to lock on this code.

## Commands

Build everything and close the transistor loop at typical in both modes for 120 reference cycles, with the lock-transient plots written to `doc/plots/` (about two hours of one core a mode: 24 cycles in hold twice and 120 closed, at 34 to 44 s a cycle):

    make loop

Run the tests (measurement code, runner, logic):

    make test

## Tools

The build needs ngspice 45 with OSDI and XSPICE, xschem, OpenVAF, Verilator with ngspice's vlnggen script, Python 3.11 with numpy, scipy and matplotlib, and the ASAP7 kit under `$PDK_ROOT`. `.ci/run` installs the Python packages and the Debian packages it uses.

Sign-off is done by `signoff`, a tool the project needs and does not contain. CI runs `signoff run signoff/mahtix.toml` on every landing. Its last line gives the verdict, and only SIGNOFF PASS is signed off. Every row that is not met yet is listed with its reason in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics and the ASAP7 device symbols made for the project |
| `spice/` | Hand-written levels above the leaves: `dco`, `divider`, `mahtix` |
| `rtl/` | Control logic and its co-simulation wrapper |
| `model/` | Verilog-A oscillator and the behavioural loop |
| `benches/` | ngspice bench decks and the scripts that run them |
| `mahtix/` | Python runner and measurement code |
| `tools/` | Converter of the kit's standard cells for ngspice |
| `doc/` | Datasheet, design review, failure log and plots |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
