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

All figures are from the schematic (transistors, pre-layout) or from the behavioural model, as the Source column says; none comes from a layout. Random jitter is an estimate from device noise. The figures come from the clean-clone `.ci/run` of the circuit and benches of commit d59bbe7 (8 cores, empty HOME), whose `signoff run` ran the dco bench at all nine points (tt, ss and ff at -40, 25 and 125 C), the loop bench at tt in both modes, ss, 125 C and ff, -40 C, the model bench at tt, ss, 125 C and ff, -40 C, the pd_mismatch, dco_mismatch and dac benches at the three corners, and the dco and pd_mismatch benches with doubled wire loads (`doc/wire_loads.rst`). That sign-off ended SIGNOFF OPEN: 27 of 33 spec items passed, every unmet one is on the pending list, and the three planted faults were caught. It took 124 minutes, past CI's 120-minute limit, and a second run of commit 51d49aa, which only changed the order of the runs, printed the same figures and took 123.6 minutes: the benches' summed CPU, 834 to 885 minutes, needs about 104 to 111 minutes of the 8 cores (`doc/failures.rst`, `doc/datasheet.rst`). The dco, dco_mismatch and model benches run at the trim code that the sequencer's search picks at each point, each mismatch seed at its own. The replica amplifier is a current-mirror amplifier, the cells' loads are 128 fins, and each converter is AC-coupled into self-biased inverters. Rows that are not met stand in `signoff/pending` with their reasons and attempts.

| Row | Limit | Worst figure, where | Source | State |
|---|---|---|---|---|
| Range, reduced swing | 3.25 to 4.75 GHz | 1.957 to 5.631 GHz at ss, 125 C; 2.627 GHz at the bottom at ff, -40 C | schematic, dco bench | met |
| Range, fallback | 3.25 to 4.75 GHz | 1.913 to 5.506 GHz at ss, 125 C; 2.694 GHz at the bottom at ff, 125 C | schematic, dco bench | met |
| Band overlap, reduced swing | at least 20 % | 49.1 % at ss, -40 C (58.1 % at ss, 125 C at trim 8) | schematic, dco bench | met |
| Band overlap, fallback | at least 20 % | 45.9 % at ss, -40 C | schematic, dco bench | met |
| Lock on transistors at tt, both modes, and at every corner | 1 | 1 at tt in both modes, at ss, 125 C and at ff, -40 C | fitted model and schematic, loop bench | met |
| Model against transistors, phase step | at most 20 % | 12.0 % at tt (10.9 % in fallback, a project row); 32.5 % at ss, 125 C, where the fitted oscillator recovers faster, and 60.4 % at ff, -40 C, where it recovers slower | model and schematic, loop bench | met at tt, not at ss and ff |
| Reference spur, tracking gear | at most -35 dBc | -45.6 dBc at ff, -40 C (-50.2 dBc at tt, -57.4 dBc at ss, 125 C) | schematic, loop bench | met |
| Power at tt, 4.0 GHz, reduced swing | at most 13 mW | 3.87 mW over the closed cycles at tt (5.86 mW in fallback), 4.29 mW with the routed logic's 0.43 mW; the oscillator deck alone draws 65.8 % of its fallback power in reduced swing (model bench) | schematic, loop and flow benches | met |
| Lock from reset, with trim and band search | at most 8 us | reduced swing: 4.805 us at ss, 125 C, N = 19 (3.993 us at tt, 4.489 us at ff, -40 C); fallback after a failed trim: 5.429 us at ss, 125 C, N = 16 | model | met |
| Relock after an NDIV write from 16 to 13 (project rows) | within 8 us | reduced swing: 3.540 us at ff, -40 C; fallback: 3.824 us at tt, timed to the last assertion of lock that holds | model | met |
| Divider duty at N = 13, 16 and 19 | 40 to 60 % | 46.3 to 52.8 % | schematic, model bench | met at every corner |
| Random jitter at ss, 100 kHz to 100 MHz | 5.0 ps (200 mV), 4.0 ps (400 mV) | 206.6 ps and 148.0 ps at KP = 4 at the searched trim codes 8 and 9, estimated from every block's device noise: the fine DAC's and replica's noise on pbias and sc_bias's on pref set it, the ring alone gives 7.0 ps (white) | estimate, schematic noise | not met |
| Detector static phase offset, 30 seeds | at most 8 ps | 6.71 ps at ss, 125 C (1.89 ps at tt and ff; 3.91 ps at ss with the wire loads doubled) | schematic, pd_mismatch bench | met |
| Logic bench, reset test | 0 failures, 0 unknowns | 0 of 51 cases failed, 0 unknown outputs after reset | RTL, Verilator and Icarus | met |
| Logic flow, slow and fast corners, 5 % derate | slack at least 0, no routing violation | setup 0.837 and 0.927 ns, hold 0.040 and 0.008 ns, 0 violations; 0.43 mW at tt, vectorless | routed logic, flow bench | met |
| Lock with the wire loads doubled, tt (outside CI, `make wire2x`) | 1 | 1, spur -52.55 dBc (loop bench on commit 9d25f49, with the single-stage replica amplifier); range, overlap and detector offset also met with doubled loads in CI (54.79 % of overlap at tt, 3.91 ps at ss) | schematic, loop, dco and pd_mismatch benches | met |
| Quadrature, 30 seeds | at most 3 ps | 15.87 ps at ss, 125 C, 7.57 ps at tt, 5.80 ps at ff, -40 C (5.83, 2.81 and 1.15 ps on the nominal circuit), each seed at its own searched trim | schematic, dco_mismatch bench | not met |
| Fine DAC step, charge after a code step (project row) | at most 0.5 LSB ns | 43.26 LSB ns at ff, -40 C (39.36 at tt, 31.44 at ss, 125 C), worst at the carry 447 to 448, where elements are recharged from nbias as they turn on | schematic, dac bench | not met |
| Fine DAC carry, 30 seeds (project row) | at most 2 LSB | 17.11 LSB at ff, -40 C (13.02 LSB at tt, 9.66 LSB at ss, 125 C) | schematic, dco_mismatch bench | not met |
| Converter edges, 30 seeds at their searched trim, both modes, bands nearest 3.25, 4.0 and 4.75 GHz (project row) | 0 missed ring periods | 0 at tt, ss, 125 C and ff, -40 C (29 at ff on seed 21 with the earlier converter) | schematic, dco_mismatch bench | met |

Three deliberate slips are planted by `signoff run` in a copy of the project: an off-by-one NDIV range check, which the logic bench must catch, a one-fin detector tail, which the pd_mismatch bench must catch, and a reference period of 400 ps for 4000 in the logic's constraints, which the flow's slack must catch (`doc/datasheet.rst`). The area of every block, estimated from the netlists, is in `doc/area.rst`.

Outside CI, `make trim-check` read the swing comparator's table both by the transient of every trim code and from operating points at all twelve points of the dco bench in both modes, and the two were the same at every one (`doc/trim_check.rst`). `make crossings` ran the dco bench at slow and cold, fast and hot at 0.665 V, and each process against the other's passives, at the searched trim code on the circuit of commit 0420b3c (`doc/crossings.rst`, schematic), and every point met every range and overlap row.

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
