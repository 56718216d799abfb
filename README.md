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

The figures below come from `signoff run signoff/mahtix.toml` of commit 24e1197 in a clean clone (all on the schematic, pre-layout, at the specification's corners), except where a loop row names the loop bench of this commit, run at tt with `python3 benches/loop.py`. No figure comes from a layout, and no jitter has been estimated yet. Rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | Worst figure, where | Source | State |
|---|---|---|---|---|
| Range, reduced swing | 3.25 to 4.75 GHz | 1.71 to 4.40 GHz at ss, 125 C; no clock found at ff, 125 C | schematic, dco bench | not met |
| Range, fallback | 3.25 to 4.75 GHz | highest 3.99 GHz at ss, 125 C; no clock found at ff, 125 C | schematic, dco bench | not met |
| Band overlap, reduced swing | at least 20 % | 41 % (no value at ff, 125 C) | schematic, dco bench | not met at ff, 125 C |
| Band overlap, fallback | at least 20 % | 11 % at ss, 125 C | schematic, dco bench | not met |
| Lock at typical, reduced swing | 1 | 0: the phase ran to -319 ps before the integral turned it (loop bench at tt, 300 cycles) | schematic, loop bench | not met |
| Lock at typical, fallback | 1 | 0: the phase ran to +332 ps before the integral turned it (loop bench at tt, 300 cycles) | schematic, loop bench | not met |
| Lock at every corner | 1 | 0 at tt, ss and ff (loop bench, 300 cycles; at ss one cycle slipped) | schematic, loop bench | not met |
| Reference spur, tracking gear | at most -35 dBc | -35.5 dBc at ff, -61.1 dBc at ss, -49.7 dBc at tt, all from cycles that were not in lock (loop bench, 300 cycles) | schematic, loop bench | met, but not yet in lock |
| Power at tt, 4.0 GHz, reduced swing | at most 13 mW | 3.76 mW at tt, 4.0 GHz (loop bench, 300 cycles); 6.55 mW in fallback | schematic, loop bench | met |
| Quadrature, detector offset, model rows, jitter, logic bench, flow | see the specification | | | not built yet |

At tt the oscillator spans 2.15 to 5.58 GHz in reduced swing and 2.29 to 5.77 GHz in fallback, with 0.28 and 0.23 MHz per fine LSB (dco bench at tt, schematic, see `doc/datasheet.rst`).

## Commands

Build everything and close the transistor loop at typical in both modes for 120 reference cycles, with the lock-transient plots written to `doc/plots/` (about an hour and a half of one core a mode on an 8-core machine of this project's kind):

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
| `tools/` | Generators of the kit-cell netlist and the schematics |
| `doc/` | Datasheet, design review, failure log and plots |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
