# MAHTIX behavioural loop

The behavioural loop closes the product logic around a Verilog-A DCO in ngspice. The reference is a 250 MHz pulse with 1 ps edges. An XSPICE d_dff clocked by the reference samples the divider and gives the decision `early`, and the logic runs through d_cosim from `build/cosim/mahtix_cosim.so`. Every bridge and flip-flop has a 10 ps delay.

## DCO

`dco.va` reads its codes from the logic's outputs through dac_bridges. Each line counts as high above vdd/2, with a smooth threshold 2 % of vdd wide. The band lines are complemented as they leave the logic, and the fine lines are not. The frequency is

f = fmid · (1 + band_step)^(band0 - band) · (1 + fine_lsb / fmid · (fine - 512))

The frequency follows the codes with a first-order lag of time constant tau.

| Parameter | Default | Meaning |
|---|---|---|
| fmid | 4.0 GHz | Frequency at band0 and fine 512 |
| band0 | 16 | Band at which fmid is given |
| tau | 0 | Time constant of the response to a code change |
| duty | 0.5 | Duty cycle of the divider output |
| delay | 0 | Divider output delay after the oscillator's edge |
| fine0 | 512 | Fine code held, with band0, until start |
| band_step | 0.03 | Relative step of one band |
| fine_lsb | 0.35 MHz | Fine step at fmid |
| ndiv | 16 | Division ratio of the divider output |
| phase0 | 0 | Phase at time 0, in DCO cycles |
| start | 0 | Time before which the DCO runs at band0 and fine0 |
| edge_time | 0.2 ps | Rise time of the divider output |
| vdd | 0.7 V | Supply of the code lines and of the divider output |

The phase node holds only the excess phase over a ramp at fmid, in DCO cycles, so it stays within a few cycles at lock instead of growing to thousands. Because the frequency is constant between code changes, trapezoidal integration of the node is exact there. The divider output is a square wave of 50 % duty that rises where the total phase is a multiple of ndiv.

Note that the divider edge is not placed on a time point. The reference pulse puts time points at both ends of its 1 ps edge, and the detector compares the divider against them, so the decision is resolved to 1 ps whatever the step. The phase error is therefore computed from the phase node at each reference edge, not from the divider waveform.

`vco.va` (module `mahtix_vco`) is the same oscillator and divider driven by frequency instead of codes: its input `freq` gives the frequency at 1 V a GHz, and the model bench (`benches/model.sp`) sets that input from behavioural sources that hold the measured frequency of every band in both modes, the fine gain of each mode and the fallback line. Its inputs `ratio` and `duty` give the divider's ratio and duty in volts, which the bench takes from the logic's NDIV lines and from the duty measured at N = 13, 16 and 19. The divider counts its own cycles as the excess over a ramp at fmid / ndiv, so that a ratio written while the loop runs takes effect without a jump of the divider's phase. Its parameters are those of `mahtix_dco` without the codes and the duty, with ndiv the ratio at the start. The bench sets fmid to ndiv times the reference, so that both phase nodes stay within a few cycles at lock.

Compile the models with `make model`, which runs `openvaf model/dco.va -o build/model/dco.osdi` and the same for `vco.va`. The decks load it with `pre_osdi` and run from the repository root.

## Runs

Run each case with make from the repository root. `make model-loop` prints `locked`, the settling cycle counted from the write that sets run, and the final code. A case counts as locked when the phase error stays within 5 ps for at least 64 reference cycles up to the end of the run. The tracking case is `loop_behavioural.sp` as written, and the acquisition case is the same deck with its own stimulus, which the runner substitutes.

| Target | Deck | What it checks |
|---|---|---|
| model-loop | loop_behavioural.sp | Lock at 4.0 GHz with N = 16 in both cases below |
| model-registers | cosim_regs.sp | A register write and read-back through adc_bridge, d_cosim and dac_bridge |
| model-phase | dco_phase.sp | The phase after 2 us at a fixed code against its exact value, which must agree within 0.1 ps |

| Case | Start | Stop |
|---|---|---|
| tracking | band 16, fine 492 (20 LSB low), tracking gear | 6 us |
| acquisition | band 16, fine 412 (100 LSB low), gear 0 for 128 cycles, then gears 1 and 2 for 32 cycles each, then tracking | 2.5 us |

The register writes come from the d_source files `loop_tracking.vec` and `loop_acquisition.vec`. Each first writes CTRL with manual set, which stops the sequencer and hands band, fine and gear to the registers.

## Results

These figures were printed by `make model-loop`, `make model-registers` and `make model-phase` at vdd = 0.7 V.

| Case | Locked | Settling cycle | Final code | Mean code, last 64 cycles | Phase error, last 64 cycles | CPU time |
|---|---|---|---|---|---|---|
| tracking | 1 | 919 | 508 | 512.12 | -3.65 to 3.33 ps | about 10 s |
| acquisition | 1 | 194 | 516 | 512.12 | -3.69 to 4.19 ps | about 4 s |

In lock the code alternates between 508 and 516 around an integral of 512 in a limit cycle of 10 reference cycles. The tracking case settles slowly because the integral moves 1/16 LSB a cycle, so the 20 LSB offset takes at least 320 cycles to remove and the phase first runs out to about 780 ps.

The register deck writes CTRL with manual set, then BAND and FINE, reads back BAND = 11, FINE = 709, CODE = 709 and CTRL = 54, and decodes 709 from the DAC lines. The phase check gives an error of 0 ps after 2 us at fine 492.

## Known problems

OpenVAF folds `1 * (0.5 + 0.5 * tanh(x))` inside a sum to `0.5 * tanh(x) - 0.5`, which made fine 492 read as 491. The decoder is written as `0.5 * (1 + tanh(x))`, which compiles correctly, and every band bit and a set of fine codes were checked through a probe.

d_cosim drives its outputs only after its first input event after time 0 (the reference edge at 1 ns), so the code lines sit at 0 V for the first nanosecond and read as band 31. The deck sets start = 2 ns to hold the DCO at fmid until the lines are driven.
