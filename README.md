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

All figures are from the schematic (transistors, pre-layout) or from the behavioural model, as the Source column says; none comes from a layout. Random jitter is an estimate from device noise. The figures below come from runs of the benches outside signoff on the circuits of this commit, with other runs beside them (loop bench in both modes at tt, in reduced swing at ss, 125 C and ff, -40 C; dco bench at tt and tt, 125 C), from dco bench runs at ss, 125 C with a swing ladder and comparator filters that were tried and not kept (`doc/datasheet.rst`), from the signoff runs of commits 850a363 and b586846 (dco bench at the other points, loop bench in fallback at tt), and from `make jitter`. Rows that are not met stand in `signoff/pending` with their reasons and attempts.

| Row | Limit | Worst figure, where | Source | State |
|---|---|---|---|---|
| Range, reduced swing | 3.25 to 4.75 GHz | 1.71 to 4.369 GHz at ss, 125 C (a run with the swing ladder and comparator filters tried and not kept, same levels); 2.57 to 6.57 GHz at ff, 125 C; 2.12 to 5.51 GHz at tt | schematic, dco bench | not met at ss, 125 C |
| Range, fallback | 3.25 to 4.75 GHz | 1.59 to 4.035 GHz at ss, 125 C (the same run); 2.87 to 7.15 GHz at ff, 125 C; 2.29 to 5.79 GHz at tt | schematic, dco bench | not met at ss, 125 C |
| Band overlap, reduced swing | at least 20 % | 40.4 % at ss, 125 C; 56 to 67 % at tt and ff; 60.0 % at tt, 125 C, where the probe run now starts from its initial conditions after a stall at its first time point | schematic, dco bench | met |
| Band overlap, fallback | at least 20 % | 1.88 % at ss, 125 C (the same run; 10.3 % before the fallback doubling moved from sc_bias into the fine DAC's mirror); 52.9 % at tt | schematic, dco bench | not met at ss, 125 C |
| Lock on transistors at tt, both modes, and at every corner | 1 | 1 at tt in reduced swing: the settling run locks and the ten transistor cycles pass every check, with no decision of the wrong sign now that the detector's offset is within 3 ps at every corner; 0 at ss, 125 C (one code step judged the wrong way while the whole deck still drifts after the pre-roll's writes), at ff, -40 C (1.08 LSB of offset left against 1) and at tt in fallback (1.29 LSB of offset left and one code step judged the wrong way, for the same drift, now that the fallback line is held through the logic's reset, `doc/failures.rst`) | fitted model and schematic, loop bench | met at tt in reduced swing |
| Model against transistors, phase step | at most 20 % | 11.95 % at tt; 153.4 % at ff, -40 C; 126.1 % at tt in fallback; no figure at ss, 125 C, where the fitted run did not recover within the ten cycles | model and schematic, loop bench | not met at ff and ss |
| Reference spur, tracking gear | at most -35 dBc | -35.81 dBc at ff, -40 C, -54.1 dBc at tt (-60.4 dBc in fallback) and -61.7 dBc at ss, 125 C over the ten closed cycles, which hold the reference step | schematic, loop bench | met |
| Power at tt, 4.0 GHz, reduced swing | at most 13 mW | 3.83 mW over the ten closed cycles at tt (6.49 mW in fallback) | schematic, loop bench | met |
| Random jitter at ss, 100 kHz to 100 MHz | 5.0 ps (200 mV), 4.0 ps (400 mV) | 22.2 ps and 34.3 ps at KP = 4 (14.1 and 17.2 ps at KP = 8), estimated from device noise (`make jitter` on commit 2269300) | estimate, schematic noise | not met |
| Logic bench, reset test | 0 failures, 0 unknowns | 0 of 40 cases failed, 0 unknown outputs after reset | RTL, Verilator and Icarus | met |
| Quadrature, detector offset, lock time, flow | see the specification | | | not built yet |

## Commands

Build everything and prove lock at typical in both modes, with the settling run and the transistor cycles of each mode plotted to `doc/plots/` (about 50 minutes of one core a mode, most of it the whole transistor deck at about 45 to 60 s a reference cycle):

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
