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

All figures are from the schematic (transistors, pre-layout) or from the behavioural model, as the Source column says; none comes from a layout. Random jitter is an estimate from device noise. The figures below come from runs of the benches outside signoff on the code of this commit, with other runs beside them (loop bench in reduced swing at tt and ff, -40 C; dco bench at tt, 125 C), from the loop bench at ss, 125 C on the commit before, from the signoff run of commit 850a363 (dco bench at the other points, loop bench in fallback at tt), and from `make jitter`. `.ci/run` on a clean clone of commit 850a363 took 3829 s on 8 cores and ended SIGNOFF FAIL on one row, the spur at ff, -40 C, which the fallback line's start glitch caused (`doc/failures.rst`); every other row that failed stands in `signoff/pending`. Rows that are not met stand in `signoff/pending` with their reasons and attempts.

| Row | Limit | Worst figure, where | Source | State |
|---|---|---|---|---|
| Range, reduced swing | 3.25 to 4.75 GHz | 1.70 to 4.355 GHz at ss, 125 C; 2.57 to 6.57 GHz at ff, 125 C; 2.10 to 5.48 GHz at tt, 125 C | schematic, dco bench | not met at ss, 125 C |
| Range, fallback | 3.25 to 4.75 GHz | 1.55 to 3.95 GHz at ss, 125 C; 2.87 to 7.15 GHz at ff, 125 C; 2.19 to 5.57 GHz at tt, 125 C | schematic, dco bench | not met at ss, 125 C |
| Band overlap, reduced swing | at least 20 % | 40.4 % at ss, 125 C; 56 to 67 % at tt and ff; 60.0 % at tt, 125 C, where the probe run now starts from its initial conditions after a stall at its first time point | schematic, dco bench | met |
| Band overlap, fallback | at least 20 % | 10.3 % at ss, 125 C; 48 to 65 % at tt and ff | schematic, dco bench | not met at ss, 125 C |
| Lock on transistors at tt, both modes, and at every corner | 1 | 1 at ff, -40 C; 0 at tt and ss, 125 C in reduced swing and at tt in fallback: the settling runs lock at all four, and the ten transistor cycles start within 7 ps of their aim with the right count and corrections of the right direction, but the detector's own offset of about -5 ps at tt and -7 ps at ss gives three late decisions at each; in fallback the reset disturbs the bias (`doc/datasheet.rst`) | fitted model and schematic, loop bench | not met |
| Model against transistors, phase step | at most 20 % | 173.4 % at tt, 179.8 % at ff, -40 C (105.7 % at ss, 125 C on the commit before): the ratio of two small recovery slopes | model and schematic, loop bench | not met |
| Reference spur, tracking gear | at most -35 dBc | -35.81 dBc at ff, -40 C, -55.1 dBc at tt and -65.8 dBc at ss, 125 C (commit before) over the ten closed cycles, which hold the reference step | schematic, loop bench | met |
| Power at tt, 4.0 GHz, reduced swing | at most 13 mW | 3.83 mW over the ten closed cycles at tt (6.01 mW in fallback, commit 850a363) | schematic, loop bench | met |
| Random jitter at ss, 100 kHz to 100 MHz | 5.0 ps (200 mV), 4.0 ps (400 mV) | 45.4 ps and 29.1 ps, estimated from device noise (`make jitter`) | estimate, schematic noise | not met |
| Logic bench, reset test | 0 failures, 0 unknowns | 0 of 27 cases failed, 0 unknown outputs after reset | RTL, Verilator and Icarus | met |
| Quadrature, detector offset, lock time, flow | see the specification | | | not built yet |

## Commands

Build everything and prove lock at typical in both modes, with the settling run and the transistor cycles of each mode plotted to `doc/plots/` (about 40 minutes of one core a mode, most of it the whole transistor deck at about 45 s a reference cycle):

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
