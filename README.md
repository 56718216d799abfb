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
   band[4:0]  fine (15 unary + 6 binary lines)  trim[3:0]  fallback  ◄── kit inverters (a buffer on fallback)
        ▼                  ▼
   cap_bank x4       fine_dac ─► nbias ─► 4 x dco_cell ◄── pbias ◄── replica_bias ─► swing_cmp ─► cmp
                                            │ I        │ Q
                                            ▼          ▼
                                          d2c        d2c ─► divider      (d2c on every stage)
                                            ▼
                                          outbuf ─► clkout ─► serializer clock input
```

## Results

All figures are from the schematic (transistors, pre-layout) or from the behavioural model, as the Source column says; none comes from a layout. Random jitter is an estimate from device noise. Unless a row says otherwise, the figures come from the dco bench at all nine points (tt, ss and ff at -40, 25 and 125 C) and the loop bench at tt in both modes, ss, 125 C and ff, -40 C, run outside signoff on the circuits and bench code of this commit and again, to the same digits, in a clean-clone `signoff run` of it. Rows that are not met stand in `signoff/pending` with their reasons and attempts.

| Row | Limit | Worst figure, where | Source | State |
|---|---|---|---|---|
| Range, reduced swing | 3.25 to 4.75 GHz | 1.783 to 5.026 GHz at ss, 125 C; 2.589 to 7.251 GHz at ff, 25 C | schematic, dco bench | met |
| Range, fallback | 3.25 to 4.75 GHz | 1.842 to 5.251 GHz at ss, 125 C; 3.005 to 8.159 GHz at ff, 125 C | schematic, dco bench | met |
| Band overlap, reduced swing | at least 20 % | 29.7 % at ss, 125 C | schematic, dco bench | met |
| Band overlap, fallback | at least 20 % | 40.6 % at ss, 125 C | schematic, dco bench | met |
| Lock on transistors at tt, both modes, and at every corner | 1 | 1 at tt in reduced swing (trim code 9 from the search, 0.554 ps a cycle of recovery against the fitted model's 0.727, 3.79 mW, commit c4d903b); 0 at ss, 125 C (trim code 3) and at ff, -40 C (trim code 9), whose transistor runs leave -2.64 and -1.70 LSB of offset because the whole deck drifts at a fixed code from its start; tt in fallback last passed before the trim search (commit 0832f13) | fitted model and schematic, loop bench | met at tt in reduced swing, not at ss and ff |
| Model against transistors, phase step | at most 20 % | 23.75 % at tt; 39.46 % at ss, 125 C; 136.3 % at ff, -40 C (commit c4d903b, the whole deck's drift in the fitted model) | model and schematic, loop bench | not met |
| Reference spur, tracking gear | at most -35 dBc | -47.70 dBc at tt (commit c4d903b); no figure at ss, 125 C or ff, -40 C, where the transistor run does not pass | schematic, loop bench | met at tt |
| Power at tt, 4.0 GHz, reduced swing | at most 13 mW | 3.81 mW over the closed cycles at tt (5.63 mW in fallback); the oscillator deck alone draws 67.4 % of its fallback power in reduced swing (model bench) | schematic, loop bench | met |
| Lock from reset, with trim and band search | at most 8 us | reduced swing: 4.073 us at tt, 4.197 us at ff, -40 C, no lock within 12 us at ss, 125 C, where acquisition cannot leave gear 0 with the oscillator's 4.90 ns fine step; fallback after a failed trim: 5.561 us at ss, 125 C, N = 19 (model bench) | model | met in fallback, not in reduced swing at ss |
| Random jitter at ss, 100 kHz to 100 MHz | 5.0 ps (200 mV), 4.0 ps (400 mV) | 26.7 ps and 23.2 ps at KP = 4 (16.6 and 14.0 ps at KP = 8), estimated from device noise with the fine step that the model bench fits (model bench at ss) | estimate, schematic noise | not met |
| Logic bench, reset test | 0 failures, 0 unknowns | 0 of 40 cases failed, 0 unknown outputs after reset | RTL, Verilator and Icarus | met |
| Quadrature, detector offset, flow | see the specification | | | not built yet |

## Commands

Build everything and prove lock at typical in both modes, with the settling run and the transistor cycles of each mode plotted to `doc/plots/` (about 45 minutes of one core a mode, most of it the whole transistor deck at about 25 s a reference cycle):

    make loop

Run the tests (measurement code, runner, jitter model, logic bench and reset test):

    make test

## Tools

The build needs ngspice 45 with OSDI and XSPICE, xschem, OpenVAF, Verilator with ngspice's vlnggen script, Icarus Verilog, Python 3.11 with numpy, scipy and matplotlib, and the ASAP7 kit under `$PDK_ROOT`. `.ci/run` installs the Python packages and the Debian packages it uses.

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
