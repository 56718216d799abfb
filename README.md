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

All figures are from the schematic (transistors, pre-layout) or from the behavioural model, as the Source column says; none comes from a layout. Random jitter is an estimate from device noise. The figures come from the clean-clone `signoff run` of commit edba9c1 in `.ci/run` (8 cores, empty HOME): the dco bench at all nine points (tt, ss and ff at -40, 25 and 125 C), the loop bench at tt in both modes, ss, 125 C and ff, -40 C, the model bench at tt, ss, 125 C and ff, -40 C, the pd_mismatch, dco_mismatch and dac benches at the three corners, and the dco and pd_mismatch benches with doubled wire loads (`doc/wire_loads.rst`). The dco and model benches now run at the trim code that the sequencer's search picks at each point, and the model's oscillator is straight in the fine code between each band's measured ends. At ss, 125 C that search picks trim 5 in reduced swing, where the replica amplifier runs out of range and the bands no longer overlap, and at ff, 125 C no trim code sets the fallback swing. In that run the dco bench at ff, 125 C stopped at the failed fallback search without printing reduced swing's figures, so the sign-off ended SIGNOFF FAIL. The bench now prints the other mode's figures, and its reduced-swing figures at ff, 125 C below come from that bench outside signoff on commit c418170. Rows that are not met stand in `signoff/pending` with their reasons and attempts.

| Row | Limit | Worst figure, where | Source | State |
|---|---|---|---|---|
| Range, reduced swing | 3.25 to 4.75 GHz | 1.999 to 5.443 GHz at ss, 125 C; 2.559 GHz at the bottom at ff, -40 C | schematic, dco bench | met |
| Range, fallback | 3.25 to 4.75 GHz | 1.874 to 5.371 GHz at ss, 125 C; 2.644 GHz at the bottom at ff, 25 C; no figure at ff, 125 C, where no trim code sets the fallback swing | schematic, dco bench | not met at ff, 125 C |
| Band overlap, reduced swing | at least 20 % | -1.61 % at ss, 125 C at the searched trim code 5, where the fine span is about the band step (46.4 % at ss, 25 C) | schematic, dco bench | not met at ss, 125 C |
| Band overlap, fallback | at least 20 % | 44.3 % at ss, -40 C; no figure at ff, 125 C | schematic, dco bench | not met at ff, 125 C |
| Lock on transistors at tt, both modes, and at every corner | 1 | 1 at tt in both modes, at ss, 125 C and at ff, -40 C | fitted model and schematic, loop bench | met |
| Model against transistors, phase step | at most 20 % | 16.5 % at tt, 0.1 % at ss, 125 C; 74.4 % at ff, -40 C, where the transistors answer the first code step after the phase step faster than the fitted oscillator | model and schematic, loop bench | met at tt and ss, not at ff |
| Reference spur, tracking gear | at most -35 dBc | -45.5 dBc at ff, -40 C (-51.1 dBc at tt, -60.0 dBc at ss, 125 C) | schematic, loop bench | met |
| Power at tt, 4.0 GHz, reduced swing | at most 13 mW | 3.88 mW over the closed cycles at tt (5.76 mW in fallback), 4.30 mW with the routed logic's 0.43 mW; the oscillator deck alone draws 67.1 % of its fallback power in reduced swing (model bench) | schematic, loop and flow benches | met |
| Lock from reset, with trim and band search | at most 8 us | reduced swing: no lock within 12 us at ss, 125 C, N = 13, where acquisition hunts between bands 14 and 13 (4.509 us at tt, N = 19, 4.337 us at ff, -40 C, N = 16); fallback after a failed trim: 5.537 us at ss, 125 C, N = 13 | model | not met in reduced swing at ss, 125 C |
| Relock after an NDIV write from 16 to 13 (project rows) | within 8 us | reduced swing: no relock at ss, 125 C (4.356 us at ff, -40 C, 3.608 us at tt); fallback: 3.944 us at worst (ss, 125 C), timed to the last assertion of lock that holds | model | not met in reduced swing at ss, 125 C |
| Divider duty at N = 13, 16 and 19 | 40 to 60 % | 46.3 to 52.8 % | schematic, model bench | met at every corner |
| Random jitter at ss, 100 kHz to 100 MHz | 5.0 ps (200 mV), 4.0 ps (400 mV) | 105.0 ps and 109.8 ps at KP = 4 at the searched trim codes 5 and 7, estimated from every block's device noise: sc_bias's noise on pref and the fine DAC's and replica's on pbias set it, the ring alone gives under 5 ps | estimate, schematic noise | not met |
| Detector static phase offset, 30 seeds | at most 8 ps | 6.71 ps at ss, 125 C (1.89 ps at tt and ff; 3.91 ps at ss with the wire loads doubled) | schematic, pd_mismatch bench | met |
| Logic bench, reset test | 0 failures, 0 unknowns | 0 of 51 cases failed, 0 unknown outputs after reset | RTL, Verilator and Icarus | met |
| Logic flow, slow and fast corners, 5 % derate | slack at least 0, no routing violation | setup 0.837 and 0.927 ns, hold 0.040 and 0.008 ns, 0 violations; 0.43 mW at tt, vectorless | routed logic, flow bench | met |
| Lock with the wire loads doubled, tt (outside CI, `make wire2x`) | 1 | 1, spur -52.55 dBc (loop bench on commit 9d25f49); range, overlap and detector offset also met with doubled loads in CI (3.91 ps at ss), `doc/wire_loads.rst` | schematic, loop, dco and pd_mismatch benches | met |
| Quadrature, 30 seeds | at most 3 ps | 68.71 ps at ff, -40 C (49.34 ps at tt, 47.43 ps at ss, 125 C; 4.15 ps at tt on the nominal circuit), set by the converters' 1-fin first inverters and mirror loads | schematic, dco_mismatch bench | not met |
| Fine DAC step, charge after a code step (project row) | at most 0.5 LSB ns | 43.26 LSB ns at ff, -40 C (39.37 at tt, 31.52 at ss, 125 C), worst at the carry 447 to 448, where elements are recharged from nbias as they turn on | schematic, dac bench | not met |
| Fine DAC carry, 30 seeds (project row) | at most 2 LSB | 17.11 LSB at ff, -40 C (13.02 LSB at tt, 9.66 LSB at ss, 125 C), from the one-fin-per-LSB binary sinks and weakly inverted elements | schematic, dco_mismatch bench | not met |

Three deliberate slips are planted by `signoff run` in a copy of the project: an off-by-one NDIV range check, which the logic bench must catch, a one-fin detector tail, which the pd_mismatch bench must catch, and a reference period of 400 ps for 4000 in the logic's constraints, which the flow's slack must catch (`doc/datasheet.rst`). The area of every block, estimated from the netlists, is in `doc/area.rst`.

Outside CI, `make crossings` ran the dco bench at slow and cold, fast and hot at 0.665 V, and each process against the other's passives, and every range and overlap row was met there too (`doc/crossings.rst`, schematic). That was at trim 8, before the bench ran at the searched trim code, and the crossings have not been run at the searched code yet.

## Commands

Build everything and prove lock at typical in both modes, with the settling run and the transistor cycles of each mode plotted to `doc/plots/` (about 45 to 60 minutes of CPU a mode, most of it the whole transistor deck at 25 to 35 s a reference cycle, and about 30 to 45 minutes of wall time, since each mode's independent runs go two at a time):

    make loop

Run the tests (measurement code, runner, jitter model, logic bench and reset test):

    make test

## Tools

The build needs ngspice 45 with OSDI and XSPICE, xschem, OpenVAF, Verilator with ngspice's vlnggen script, Icarus Verilog, the OpenROAD flow scripts with Yosys and OpenROAD in `$FLOW_HOME`, Python 3.11 with numpy, scipy and matplotlib, and the ASAP7 kit under `$PDK_ROOT`. `.ci/run` installs the Python packages and the Debian packages it uses.

Sign-off is done by `signoff`, a tool the project needs and does not contain. CI runs `signoff run signoff/mahtix.toml` on every landing. Its last line gives the verdict, and only SIGNOFF PASS is signed off. Every row that is not met yet is listed with its reason in `signoff/pending`, which CI prints. CI then prints the table of run times and its own wall time and CPU, the user and system time of every process it started.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics and the ASAP7 device symbols made for the project |
| `spice/` | Hand-written levels above the leaves: `dco`, `divider`, `mahtix` |
| `rtl/` | Control logic and its co-simulation wrapper |
| `model/` | Verilog-A oscillator and the behavioural loop |
| `benches/` | ngspice bench decks and the scripts that run them |
| `mahtix/` | Python runner and measurement code |
| `tools/` | Converter of the kit's standard cells for ngspice, and the table of a sign-off's run times |
| `flow/` | OpenROAD flow configuration and constraints of the logic (`doc/flow.rst`) |
| `doc/` | Datasheet, design review, failure log and plots |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
