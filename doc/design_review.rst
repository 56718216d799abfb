MAHTIX design review
====================

The plan was first reviewed before any circuit was drawn, from the specification and the plan alone. Each finding was worked as a concrete failing case and fixed in the plan (cases 1 to 10), and a second reading of the plan added cases 11 to 13. Cases 14 to 22 come from the first transistor loop, from its measured runs of the schematic and from arithmetic on its sizes. Cases 23 to 27 come from a reading of the revised plan, worked by arithmetic, case 28 from a check of the jitter model's reference paper, and cases 29 to 46 from a reading of the loop proof's schematics, benches and logs and of the revised plan, cases 47 to 58 from a reading of the runs that met the loop at every corner, and cases 59 to 73 from a reading of the jitter estimate, the converters, the fine DAC and CI's time. The last column names the test or run that covers each fix, or says plainly that it is not built yet. Cases 16 and 17 are open, with no fix chosen. Every row of the specification that a case leaves unmet stands in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - 1
     - A 4-bit bank over 2.4 : 1 steps 9.3 % between the top bands, more than the fine range, which leaves 4.56 to 4.58 GHz unreachable at ss.
     - serious
     - 5-bit bank with a top step of at most 4.5 %, fine range 9 %.
     - Built. The dco bench prints the span of every band that reaches 3.25 to 4.75 GHz, with one band beyond each edge, and the rows ``overlap_rs`` and ``overlap_fb`` at every corner and temperature.
   * - 2
     - A tail reference set by a resistor moves as 1/rscale, so one code spreads 2.04 : 1 over corners and 3.25 to 4.0 GHz is lost at ff.
     - serious
     - ``sc_bias`` sets I = Cref·Vref·fref, so I/(C·Vswing) cancels cscale, rscale and vdd.
     - Built. The dco bench rows ``range_*`` at every corner and temperature. The crossing runs (fast transistors with slow passives and the reverse) are not built yet.
   * - 3
     - The slip count used as a phase error makes acquisition underdamped, and the loop hops between two bands.
     - serious
     - The slip count feeds the integral alone, and the band steps only after the integral stays near a rail for 32 cycles.
     - Built in the logic. The logic bench's residual cases (0, 0.3, 0.5 and 0.65 band step) lock with no band step. The model bench's lock from reset is not built yet.
   * - 4
     - The slip counter sampled on the aligned edge flips at lock, so lock is never asserted.
     - serious
     - The Gray count is sampled on the falling edge of ref_clk.
     - Built. The logic bench's case with the divider 10 ps early, then late, for 500 cycles each counts no slip.
   * - 5
     - After a gear shift a 25 to 40 ps residual needs 40 equal decisions, and a 16-decision loss rule drops lock.
     - serious
     - Staged gears of 32 cycles, tracking KP of 4 LSB, lock lost only on a slip or a decision sum above 96 in 256.
     - Built in the logic: the staged gears and the loss rule. The logic bench's gear-shift case kicks the phase to the peak of the gear-2 limit cycle before the shift and holds lock for 1000 cycles with a 1.1 ps random walk. The loop bench must hold lock for 64 cycles. The 400 us noisy model run is not built yet.
   * - 6
     - Fallback doubles the tail current and the load drop, so a load that fails at 200 mV fails again at 400 mV.
     - serious
     - Loads and the pbias range sized for 400 mV at ss, -40 C, 0.665 V. Trim runs again after fallback, and a second failure sets cal_fail.
     - Built: the dco bench runs both modes at every corner, and the logic bench's cases where the trim fails once and twice set fallback, then cal_fail with lock low.
   * - 7
     - A loop bench started 60 ps off needs about 310 cycles, 52 minutes at the budgeted rate.
     - serious
     - The loop bench starts in the tracking gear 25 ps off and holds 64 cycles, 110 cycles in all.
     - Built. The loop bench prints ``cpu_s_per_cycle``, and ``.ci/run`` prints its own duration. The measured rate is in the table below.
   * - 8
     - At 3.0 mW the DCO's thermal floor at ss exceeds its 2.5 ps share, and the paper's worked ratios do not follow from a drifting ramp.
     - moderate
     - DCO budget raised to 5.0 mW. The last-passage distribution is derived afresh and held to a seeded Monte Carlo ramp.
     - Built: ``tests/test_jitter.py`` holds the first-passage spread to the inverse-Gaussian closed form, the last-passage spread to a seeded Monte Carlo ramp within 5 % and the two to each other at low noise, and prints the paper's worked examples beside ours. ``make jitter`` estimates rj_rs and rj_fb at ss; the model bench does not print them yet.
   * - 9
     - A binary 10-bit DAC with a 1-fin LSB has a mid-scale step error of 3.2 LSB sigma.
     - moderate
     - Top 4 bits as 15 equal elements.
     - Built: the dco_mismatch bench measures every unary carry from settled currents over seeds 1 to 30 and prints the worst (``carry_error_lsb``). The row ``carry`` is missed (13.02 LSB at tt, 9.66 at ss, 17.11 at ff). The dco bench no longer measures the carries, because its holds after a jump of one carry read the DAC and the bias still moving.
   * - 10
     - The linear jitter estimate gave 2.9 ps where a cycle model gave 3.5 ps.
     - moderate
     - Gains and the bang-bang share taken from a seeded time-domain run.
     - Built in ``benches/jitter.py``, which prints the seeded time-domain loop beside the linearised one. The model bench does not call it yet.
   * - 11
     - A swallow counter that outputs a one-prescaler-cycle pulse (2 of 16 DCO periods) reads high 12.5 % of the time while the loop is out of lock, so decisions lean late and the loop slips for ever.
     - serious
     - The divider output has a duty cycle of 40 to 60 % at every N.
     - Built. The model bench measures the duty at N = 13, 16 and 19 at every corner, its behavioural divider takes the measured duty, and the rows ``divider_duty_low`` and ``divider_duty_high`` of the project's configuration hold it to 40 to 60 %.
   * - 12
     - N can be written only through the register port, and no path leads back to band search after a write to N or a loss of lock, so the loop never relocks at a new N.
     - serious
     - A write to N restarts band search, and loss of lock restarts acquisition, then band search if that times out.
     - Built in the logic. The logic bench relocks after a write of NDIV while locked, reacquires after a frequency jump, and restarts band search when acquisition times out. The model bench writes NDIV from 16 to 13 through the register port once locked and must lock again within 8 us in both modes. A loss of lock in the model bench is not built yet.
   * - 13
     - The fine DAC carry error is checked with matched devices, but a 4-fin unary element has a sigma of about 4.8 LSB, so some chips have a 13 LSB gap at a carry.
     - moderate
     - Measure the carry steps over the fixed mismatch seeds and hold them to 2 LSB, sizing the elements to meet it.
     - Built in part: the dco_mismatch bench and its ``carry`` row (missed, 17.11 LSB at ff). The elements keep their first sizes.
   * - 14
     - The whole transistor deck runs too slowly (see the CPU time below) to settle and then hold lock for 64 cycles in one run. That takes over an hour at each corner and cannot fit in CI. Three runs of 300 cycles on earlier code did not lock.
     - serious
     - Lock is shown at every corner by the specification's two runs. A settling run of the behavioural loop, fitted to the block benches at that corner, is followed by ten reference cycles of the transistor deck started in lock.
     - Built: the loop bench's settling run (the fitted Verilog-A oscillator and divider, transistor ref_buf and bbpd, the logic through d_cosim) and its transistor run (ten closed cycles from two passes in hold), behind ``lock_tt_rs``, ``lock_tt_fb`` and ``lock_corners``. Fallback does not pass yet (``doc/failures.rst``).
   * - 15
     - The tracking gear pulls in only about KP times the fine gain, 4 x 0.277 MHz = 1.1 MHz. In the first loop the whole deck ran 16 LSB (4.4 MHz) away from the code found on the oscillator alone, so over 300 cycles the phase slewed from +220 ps to -320 ps while the integral moved 1/16 LSB a cycle.
     - serious
     - No run starts out of lock in the tracking gear. The settling run starts in gear 0 with the fine code at mid-scale.
     - Built: the settling run starts in gear 0 at mid-scale with the divider 60 ps late and steps the gears through the register port; the logic bench's gear cases.
   * - 16
     - At ff, 125 C, 0.735 V the ring does not oscillate in either mode. Its nodes stay between 0.63 and 0.71 V, and the converter's output peaks at 0.17 V.
     - serious
     - None yet, because the cause is not found. It is to be found from the operating point of every bias line at that corner, and the fix must keep start-up margin where fast transistors meet slow passives and the reverse.
     - Partly built: the cause is the replica amplifier's output range at 125 C (``doc/failures.rst``), and its wider range starts the ring there, with less start-up margin than at ss, 125 C. The crossing runs are not built yet.
   * - 17
     - At ss, 125 C the top band reaches 4.41 GHz in reduced swing, and in fallback the ring reaches only 3.99 to 4.58 GHz at ss over temperature, against 4.75 GHz.
     - serious
     - None yet, because the cause is not analysed. The range is to be bought with more current or a range code, for 3.10 to 4.99 GHz at every point in both modes.
     - Open. The dco bench rows ``range_rs_high`` and ``range_fb_high`` fail at ss.
   * - 18
     - Each converter's input pair has 2 fins a side and 1-fin loads, about 14 mV sigma of input-referred offset. At the ring's slope of 4 to 6 mV/ps (200 mV, 4 GHz) that is 2.3 to 3.5 ps a converter and 3.3 to 5 ps sigma on the I to Q spacing, about twice that at the worst of 30 seeds, against 3 ps.
     - serious
     - The converters' input pairs and loads are sized for the quadrature row. Their gates add little to the ring's own load of 256 fins.
     - Built: the dco_mismatch bench and its ``quadrature`` row, missed at 5.80 to 15.87 ps with the converters AC-coupled into self-biased inverters (47.43 to 68.71 ps with the first converters, whose 1-fin first inverter and mirror loads set the error). The unequal loads of the I and Q converters set the nominal error (``doc/datasheet.rst``).
   * - 19
     - The fine DAC's elements run at about 10 nA a fin (Iref/4 through the 480-fin scale diode), deep in weak inversion, where sigma(I)/I is about 30 % for one fin. The carry error then has a sigma of about 3.4 LSB and reaches nearly 10 LSB at the worst of 15 carries over 30 seeds, against 2 LSB, and the proportional step in lock widens with it.
     - moderate
     - The elements run at a current density where they match (stacked or degenerated devices, then scaled down), and the jitter run takes the worst measured carry.
     - Built in part: the carry row of dco_mismatch, missed at 9.66 to 17.11 LSB. The jitter run does not use the measured carry yet.
   * - 20
     - The reference spur was -35.15 dBc at ff, -40 C, 0.15 dB inside the limit, over 12 cycles out of lock. The replica loop had been sped up to 250 fF and 60 uA, and the reference ripples the ring by about 3.5 MHz peak.
     - moderate
     - The ripple path is found, and the spur is brought to -45 dBc at every corner in lock.
     - Partly built: the loop bench prints ``spur_dbc`` from the transistor run at every corner, but out of lock. The ripple path is not found yet.
   * - 21
     - A band change or a full-scale fine step moves the bias, so band 16 reads 0.06 to 0.3 % apart within one sweep, by a path not found yet. Every fine step in lock gives the same kick on a smaller scale.
     - moderate
     - The path is found before the range is re-centred. Until then the dco bench prints band 16's drift from the start to the end of every sweep.
     - Built: the dco bench's drift print, which fails a sweep that moves more than 1 %. The path is not found yet.
   * - 22
     - A bias wait of 64 reference cycles (256 ns) in the sequencer is too short for sc_bias, which slews for about 100 ns from power-up and then settles with time constants of 27 ns at tt to 46 ns at ss, reaching 10 uV only after 350 ns at tt.
     - moderate
     - The wait is set from the settling measured at ss, 125 C, starting from 128 cycles, inside the 8 us lock budget.
     - Built in the logic: a wait of 128 cycles after reset (``BIAS_CYCLES``), which the logic bench's reset and trim cases check. Not built yet: the settling run at ss, 125 C that sets it, and the model bench's ``lock_time`` rows, which start from reset.
   * - 23
     - A transistor run started from a code fitted on the oscillator alone carries the whole deck's offset (16 LSB in the first loop), where the tracking gear holds 4. The phase drifts about 3.3 ps a cycle away from lock and the decisions never reverse, yet a check of the code steps passes the loop while it slews away. A 20 % comparison of the phase after a 20 ps step is about one decision wide.
     - serious
     - A short run in hold measures the whole deck's divider period and loads the offset into the code and the integral, and fails above one LSB. The run must show a decision reversal, and ``step_error_pct`` compares the slopes of recovery.
     - Built: two passes in hold give the whole deck's frequency and its own fine gain, the run proper loads the offset through FINE (which also loads the integral) and fails above one LSB, and it checks the count, the signs, the code steps and a reversal. The fitted model runs the same start and step for ``step_error_pct``.
   * - 24
     - At the oscillator deck's rate (see the CPU time below), 8 minutes buys 102 ns of oscillator time, less than the 188 points of a full sweep with its carries. Settling the bias with the ring running adds 55 to 83 minutes a run.
     - serious
     - The dco bench is given 12 minutes. The bias settles without the ring, only the bands that the rows need are run, and the carries move to dco_mismatch.
     - Built: the dco bench settles the bias without the ring, measures only the bands whose span meets the range in one transient a mode, with windows counted in periods, and leaves the carries to dco_mismatch, which is not built yet. It took 517 to 723 s of CPU a point at tt, ss, 125 C and ff, -40 C. ``.ci/run`` prints its own duration.
   * - 25
     - The fallback bit and a range code change the reference current after the bias wait, so trim decides on a replica that is still moving and can set cal_fail where fallback would have worked. A range code of 1.25 in fallback asks the loads for 2.5 times the nominal tail at 400 mV, and lock then takes up to 8.55 us.
     - serious
     - The bias wait follows reset, fallback and every range change, and trim runs again after a range change. The loads are sized for the largest tail at 400 mV, or the code is limited in fallback. Lock is budgeted at 6.69 us.
     - Built in the logic: the wait after reset and a wait of its own after fallback (``MODE_WAIT_CYCLES``, 128 cycles until the replica's settling at ss, 125 C is measured), with the logic bench's trim cases and its case "mode wait of its own length". Not built yet: the range code and its wait, and the model bench rows ``lock_time_rs`` and ``lock_time_fb``. Fallback no longer changes the reference current: sc_bias is the same in both modes and the fine DAC's mirror input halves in fallback, so the wait after fallback is that of nbias and the replica loop, not of sc_bias's 10 pF node.
   * - 26
     - A single filter pole slow enough to reject the 250 MHz ripple by 40 dB (64 ns at tt, 108 ns at ss) takes about 1.1 us to settle, longer than the bias wait.
     - serious
     - Two filter poles, or a hold capacitor charged on the opposite phase, with the spur measured in lock at every corner.
     - Partly built: sc_bias filters its output through two RC sections of 15 ns each, and the loop bench prints ``spur_dbc`` at every corner. No run measures the spur in lock yet.
   * - 27
     - The first loop draws 3.68 mW, where the DCO was given 5.0 mW for its 2.5 ps jitter share at ss. Scaled to the measured power the DCO's share is 3.2 to 5.2 ps and the total at ss 3.8 to 5.6 ps, against the specification's 5.0 ps.
     - serious
     - ``rj_rs`` is estimated at ss from .noise before the ring is resized, and the DCO is brought back to the power that its share needs.
     - Not built yet: the jitter budget and the model row ``rj_rs``. The ring is not resized yet.
   * - 28
     - Equation 23 of "A Novel Model on Phase Noise of Ring Oscillator Based on Last Passage Time" (Section IV), as printed, gives the inner first-passage density of a path above the barrier a drift towards the barrier (x' - mu t), where the path drifts away from it (x' + mu t). With a barrier b = 1 and a drift mu = 1 it returns 0.707 times the first-passage spread at low noise, so it never converges to it, and 0.140 at sigma = 0.2 where a seeded Monte Carlo of the drifting ramp gives 0.207. With the drift away from the barrier it agrees with the Monte Carlo within 0.1 %. The correct spread exceeds the first-passage spread by a factor of about 1 + sigma^2 at low noise, so the paper's worked examples (Sections V.B.1 and V.B.2) cannot be reproduced, and at the ring's own noise the last-passage correction is small.
     - serious
     - The inner term is derived afresh for a path that starts above the barrier and drifts away from it, and the three pytest checks of the budget decide. The worked examples are kept as comparison cases that are expected to disagree, not tuned to match. The ring's jitter then follows from its noise current and power rather than from the last-passage correction.
     - Not built yet: the jitter budget and its pytest checks (first passage against the inverse Gaussian, last passage against a seeded Monte Carlo within 5 %, convergence at low noise), and the model rows ``rj_rs`` and ``rj_fb``. The Monte Carlo that gave the figures of this case (200,000 paths, 20,000 steps a cell period) is not part of the project.
   * - 29
     - pbias carries 147 nV/rtHz at 1 MHz at ss, flat to about 30 MHz, and its slow noise alone gives 22 ps through the loop. The swing reference node (about 129 kohm with 50 fF) and the sense ladder (about 200 kohm) reach the amplifier's input, and the 1:2 sense divider doubles them.
     - serious
     - Both ladders at about a hundred times today's current, with no slow filter, and a wider amplifier input pair.
     - Built, at a fortieth of the ladders' resistance (50 and 25 uA at tt, about 52 uW), with the sense current returned into rep and a 32-fin rvt input pair. With the zero on pbias of commit 811fbc4 the jitter bench at ss prints ``pbias_noise_rs_nv_1mhz`` 44.1 and ``pbias_noise_fb_nv_1mhz`` 24.1 nV/rtHz (142.6 and 120.7 on commit 2269300), and random jitter estimates of 7.59 and 4.75 ps at KP = 4, still over both rows.
   * - 30
     - The jitter bench read the fine gain at 0.46 of its settled value (0.116 where the loop bench reads 0.251 MHz a code at ss), because it held each code 6 ns against a 4.75 ns response, and ``make jitter`` had lost its recipe.
     - serious
     - Fit the step with its dead time and time constant, and put the fine path's pole and delay into the loop model.
     - Built. ``mahtix.loop_measure.settled_step`` with a pytest case of a 4.75 ns response read within 2 %, and ``make jitter`` (0.267 MHz a code at ss in reduced swing).
   * - 31
     - With the gain read correctly, KP = 4 gives about 1.0 ps a reference cycle at ss, near the optimum for the ring's walk, but today's pbias noise still leaves about 6.4 ps at any KP.
     - moderate
     - Keep KP = 4 unless the rerun shows another optimum, and check the tracking gains at tt and ff.
     - Partly built. The jitter bench prints the estimate at KP 2, 4 and 8 at ss (7.59 and 6.97 ps at KP 4 and 8 in reduced swing, 4.75 and 5.53 ps in fallback, commit 811fbc4), so KP stays at 4; tt and ff are not run.
   * - 32
     - The fallback tail reaches 1.56 times the reduced-swing current, so at ss, 125 C the fallback overlap is 1.6 % and the top bands miss 4.99 GHz by 14 to 24 %, and pbias sits at 0.136 V.
     - serious
     - A switched tail segment in every cell, wider loads so pbias stays above about 0.25 V at ss, and less fixed capacitance on the ring nodes.
     - Built in part: a 72-fin tail segment and two 48-fin load segments in every cell (quarter-size in the replica), switched by the fallback line, the fine DAC's mirror no longer halved, and fixed plates of 85 fF. The dco bench outside signoff covered 3.25 to 4.75 GHz at all nine points in both modes (5.026 GHz at the top at ss, 125 C, 29.7 % of overlap). pbias still sits at 0.159 V at ss, 125 C in reduced swing.
   * - 33
     - A band change moves the bias for tens of nanoseconds, and after the pre-roll's writes the whole deck drifted about 1 MHz a cycle, which the transistor run's checks read.
     - serious
     - The plate pull-downs and the filter of case 29, and a start with the codes on the lines from time zero.
     - Partly built. The whole deck starts with the preset codes on the lines from time zero through the co-simulation wrapper's preset build, settled at those codes, and the offset left fell to 0.1 to 0.4 LSB (``doc/failures.rst``). The pull-downs and the probe are not built yet.
   * - 34
     - The transistor run's checks could not tell a loop that corrects the wrong way: a cycle model with the logic's polarity swapped passed them all.
     - serious
     - Each code step must have the sign of the decision two edges before it, the phase must recover after the step by at least half the fitted model's slope, and at least four decisions and three code steps must be judged.
     - Built in the loop bench, with pytest cases of a swapped polarity and a wrong latency that fail. The closed cycles are 18 with a 6 ps step, since ten cycles held only two code steps of a correct loop (``doc/failures.rst``).
   * - 35
     - power_mw and spur_dbc were printed from transistor runs that failed.
     - serious
     - Print them only from a transistor run that passed, and keep a corner without them in the pending list.
     - Built in the loop bench.
   * - 36
     - Figures were quoted from runs that no longer matched the circuits, and the committed lock plot was the first loop's failed run.
     - moderate
     - Quote each figure from the last whole signoff run or a named run on the same commit, and commit the current plots.
     - Built: the README and datasheet name each figure's run, and the committed loop plots come from ``make loop`` on the current circuits.
   * - 37
     - The pending list lacked the area report, the doubled-wire report and the crossing runs, and the loop bench's measurement helpers had no tests.
     - moderate
     - A line with no colon for each report not built, and the helpers moved into the package with tests.
     - Built: ``report_area``, ``report_wire_loads`` and ``runs_crossings`` in ``signoff/pending``, and the divider frequency, code steps, ring advance, band step and line codes tested in ``tests/``.
   * - 38
     - The logic bench case of a reset in the bias wait after fallback tested the fallback limit, so it reset in the first wait.
     - moderate
     - Test the reduced-swing limit and check that the case reaches the wait with fallback set.
     - Built in the logic bench.
   * - 39
     - Four single-line changes to the logic passed all 27 cases of the logic bench.
     - serious
     - Bound acquisition at a residual of 0.65 band step, check the band's direction after a jump, add residuals beyond the fine range, check the 64 qualifying cycles, and hold the divider late while locked.
     - Built in the logic bench (40 cases). Each of the four changes, and the rail steps removed or reversed, was applied to a scratch copy and failed at least one case.
   * - 40
     - NDIV accepted any 5-bit value, so a write of P = 12 made the loop lock near 6 GHz.
     - serious
     - Accept a write only for N = 13 to 19 and keep the old value otherwise.
     - Built, with a register case in the logic bench and in the logic's unit test.
   * - 41
     - The in-loop phase noise followed the free-running curve above about 500 kHz, so the loop suppressed little inside the band.
     - serious
     - Cases 29 and 30 first, and the loop bandwidth printed beside the estimate.
     - Built. The jitter bench prints the bandwidth from the in-loop curve beside the estimate, 2.62 MHz in reduced swing and 4.46 MHz in fallback at ss at KP 4 on commit 811fbc4 (0.96 and 0.34 MHz before case 29).
   * - 42
     - A slow filter on the swing reference would need 1.1 to 1.75 us after a mode change, past the trim's decisions and the lock budget.
     - serious
     - No slow filter, the comparator and the amplifier on one reference network, and the wait after a mode change as its own constant.
     - Partly built. The logic has ``MODE_WAIT_CYCLES`` apart from ``BIAS_CYCLES`` (128 until the replica's settling at ss, 125 C is measured). The reference network is not changed yet.
   * - 43
     - Both modes share the bank and the reference current, so lifting reduced swing at ss lifts fallback too and loses 3.25 GHz at ff, and a band search that rails searched again for ever.
     - serious
     - Size fallback's tail segment from the measured ratio of the modes, and set cal_fail when a search rails at band 0 or 31.
     - Partly built. The logic sets cal_fail when acquisition would step past band 0 or 31, with logic bench cases. The tail segment holds fallback within 4.1 % of reduced swing at band 31, fine 0 at ss, 125 C and tt, but 13.5 % above it at ff, 125 C, where fallback's bottom is 3.005 GHz.
   * - 44
     - The code-step check failed a correct loop at ss, where a step's first period still carries the 4.75 ns response to the steps before it.
     - serious
     - Judge each code step against the deck's response to every other step, report where that cannot be fitted, and carry polarity by the checks of case 34.
     - Built: ``mahtix.loop_measure.fitted_code_step_errors``, with pytest cases of a correct loop with a 4.75 ns response that passes and of steps answered the wrong way that fail.
   * - 45
     - Loads widened for fallback at ss would overpower reduced swing at ff and push the amplifier's output device to its saturation edge.
     - serious
     - A load segment switched with the tail segment, or a second amplifier stage.
     - Partly built: the load segment switches with the tail segment. pbias still reaches 0.367 V in reduced swing and 0.399 V in fallback at ff, 125 C, at the top of the amplifier's range, and 128-fin loads stopped the ring there, so the second stage remains to be built.
   * - 46
     - The trim passed a replica railed at large swing: every code read above target, the search ended at code 0, and fallback was never tried.
     - serious
     - A search that ends at a rail code with the comparator never changing fails, and the transistor run takes the trim code that the search picks at that corner.
     - Built. The logic fails a trim that ends at code 0, with logic bench cases. The loop bench measures the comparator's answers at its corner (``mahtix.trim``), runs the sequencer's search on them, and measures the oscillator and runs the whole deck at the code it picks. The model bench takes the same comparator run from ``mahtix.trim``.
   * - 47
     - The jitter bench held pref with an ideal source, so sc_bias's noise (77 nV/rtHz at 1 MHz at ss) never reached the estimate, which read 8.55 ps where the bias chain alone gives tens of picoseconds.
     - serious
     - Every block's device noise in the estimate, with a table of sources, then a quiet bias chain.
     - Estimate built: the jitter bench puts sc_bias's switched capacitor in the noise deck as its fitted resistor and applies every bias line through the oscillator's measured sensitivity to it (157.6 ps in reduced swing, 107.4 ps in fallback at ss, ``make jitter`` on commit eab6925). The quiet bias chain is not built yet.
   * - 48
     - Every noise record was drawn with one seed, so the sources added in amplitude.
     - serious
     - One fixed seed a source, and a pytest case of two independent sources.
     - Built: ``mahtix.jitter.independent_records``, with a pytest case whose spread is the root sum of squares within 3 %.
   * - 49
     - nbias and the fallback lines reached the estimate only through the ring's node currents, and the detector and divider had a 1.0 ps allotment.
     - serious
     - Measured sensitivities to every line, and the detector's and divider's noise from ``.noise``.
     - Built in the jitter bench: two transients at the corner move each line by 3 mV, and the detector and divider are analysed at their switching points (0.12 and 0.10 ps at the detector's input at ss). The detector's input pair and latch, the divider's earlier stages and the reference buffer are not in it yet.
   * - 50
     - The fine DAC's elements recharge from nbias when a line turns on, so a code step's first answer is larger than its settled one (step_agreement 74.4 % at ff).
     - serious
     - Current-steering elements with make-before-break drive, and a DAC step bench.
     - Not built yet.
   * - 51
     - One fin per LSB in the DAC's binary sinks gives a unary carry 3 to 5 LSB of sigma under mismatch.
     - serious
     - About 8 fins per LSB at the same current density.
     - Not built yet. The dco_mismatch bench measures the case (``carry`` row missed, ``case_carry_under_mismatch`` pending).
   * - 52
     - The replica's one-stage amplifier rails at ff, 125 C in fallback and leaves clk_i 13 mV clear of half the supply in reduced swing.
     - serious
     - A second amplifier stage, pbias 0.1 to 0.5 V with 30 dB of gain.
     - Not built yet.
   * - 53
     - Lock time was taken at the first assertion of lock, and the relock figure was judged by no row.
     - serious
     - The last assertion that holds to the end, every loss printed, and relock rows.
     - Built: ``mahtix.model.lock_time`` and ``lock_events`` with pytest cases in both orders, and the project's rows ``relock_rs`` and ``relock_fb`` at 8 us. A missed relock prints no figure, so its row fails.
   * - 54
     - Power and spur printed from a run that passed though the loop was not locked, and two simulation failures ended the loop bench with exit code 0.
     - moderate
     - Power and spur only in lock, and a non-zero exit after printing what was measured.
     - Built in the loop bench.
   * - 55
     - CI took 86.5 to 104 minutes of its 120.
     - serious
     - Independent stages of the loop and model benches side by side, and the jitter budget at ss alone.
     - Built: the loop bench runs the divider beside the oscillator, the settling run beside the transistor chain (which starts from the fitted code, equal to the settling run's mean code at tt), and a short third pass beside the drift pass; the model bench runs its modes, dividers and lock runs side by side and the jitter budget at ss alone. Every figure at tt in reduced swing repeated to the last digit (loop bench 57 against 42 minutes, model bench 36 against 13 minutes, on a loaded machine), and every figure of the clean-clone signoff run of commit e62564a repeated that of 29767b7 but the jitter, the flow's and the CPU. That run took 5056 s, over the 60 minutes aimed at, because signoff starts the loop runs after the dco, detector and model runs (``doc/failures.rst``). The loop bench keeps the full trim table, because a search of the tried codes alone picked another code at ss. ngspice's own threads were not tried.
   * - 56
     - The logic latched cal_fail when dco_en was cleared, kept lock a cycle after an NDIV write, took NDIV writes with upper bits set, could stall in qualification, and decoded cal_fail from the state.
     - serious
     - Hold the bias wait while dco_en is low, clear lock on writes, refuse such writes, bound qualification, register cal_fail.
     - Built in ``rtl/mahtix_ctrl.sv``, each with a logic bench case that fails on the old logic. cal_fail's register is checked on a generic Yosys netlist of the logic, since a glitch cannot show in a zero-delay simulation. The exit from qualification on a wide decision sum cannot be reached on the old logic, whose qualification ends before the sum can pass its bound, so its case was checked against a scratch variant that left qualification only on a slip.
   * - 57
     - Single-line changes to each gear's gain, the early-side loss of lock, NDIV writes by state, STATUS and the integral at a band step passed every case.
     - serious
     - Cases for each class.
     - Built: cases read the gain of each gear from the code steps, hold the divider 10 ps early while locked, write NDIV in each state, read back every register with lock and with cal_fail set, and check the integral at a band step (51 cases). Each class's single-line change, made in a scratch copy, passed the 40 cases before and failed a new one.
   * - 58
     - Documents quoted runs of other commits and disagreed with the runs.
     - moderate
     - Quote the last whole signoff run by its commit.
     - The README, datasheet, review table and pending list quote the clean-clone signoff run of commit e62564a, or name the other run that a figure comes from.
   * - 59
     - Every noise record of the jitter estimate starts off lock, so the estimate counts the loop slewing in as random jitter, and its detector gain comes out 7 times too low.
     - serious
     - Analyse a second pass of each loop over its periodic record, with the detector gain from that pass, and print the mean and spread of at least four seed sets.
     - Not built yet.
   * - 60
     - With today's bias chain the lock detector's decision sum would pass its limit in 38 % of cycles, which the estimate does not model.
     - serious
     - The estimate's loop runs the lock detector's own statistic, and project rows hold its share over the limit at zero at ss in both modes.
     - Not built yet.
   * - 61
     - No bias line is filtered where the jitter is made, because nbias and pbias carry the fine code.
     - serious
     - A split delay cell: a main section on filtered nbias and pbias, and a fine section fed by the DAC through diodes.
     - Not built yet.
   * - 62
     - A slow filter cannot meet the bias wait, trim and mode change.
     - serious
     - Each filter on a diode-driven node with a bypass switch that the sequencer closes until acquisition starts.
     - Not built yet.
   * - 63
     - The ring's own white noise alone leaves 8 % of margin on rj_rs.
     - serious
     - The ring's power set for -82 dBc/Hz at 1 MHz at ss, with the bias chain at least 10 dB under it.
     - Not built yet.
   * - 64
     - The tracking gear's gains are constants, and KP = 4 is not the best gain in fallback.
     - moderate
     - KP and KI as register fields, reset to the values the estimate finds best at ss in each mode.
     - Not built yet.
   * - 65
     - The quadrature row sees two of the four edges that a quarter-rate serializer uses, and clk_i and clk_q carry unequal loads.
     - serious
     - All four spacings at clkout and a new clkout_q, the duty counted, and equal converter loads.
     - Not built yet.
   * - 66
     - The converters turn threshold offsets into time at about 0.64 ps/mV.
     - serious
     - A preamplified converter with a duty-holding output.
     - Not built yet.
   * - 67
     - The binary sinks work in weak inversion, and the carry row judges only the unary carries.
     - serious
     - Judge every major transition, with the DAC's segmentation chosen under the deck's CPU limit.
     - Not built yet.
   * - 68
     - The DAC step row counts a lag common to every step in proportion to the step.
     - moderate
     - Project rows beside it for the code-dependent residual after one fitted lag, and for that lag.
     - Not built yet.
   * - 69
     - CI took 89.7 minutes and 496 CPU-minutes, and the coming circuits add devices to every oscillator deck.
     - serious
     - The doubled-wire loop run leaves CI for a make target, every loop run under 25 minutes and 30 CPU-minutes, the model bench under 15 minutes a corner, the flow under 8 minutes, and CI's wall time and CPU printed.
     - Built in part. The doubled-wire loop run is ``make wire2x``, whose lock and spur are in ``doc/wire_loads.rst``. The flow takes 4.7 to 17.2 minutes in CI on four threads with the same routed database, and the faults 6.5 minutes in place of 12.8. ``.ci/run`` prints every run's start, end and CPU (``make ci-time``), its wall time and its CPU. The loop bench runs its third pass in hold only where the last move of the ring's nodes exceeds 50 ps, and a four-cycle pre-roll was tried and left the offset over its bound at tt and ss (``doc/failures.rst``). The clean-clone CI of commit 0a0f87f still took 5119 s and 466 CPU-minutes: the loop runs start 19 to 22 minutes in and take 55 to 58 minutes each, over the 25 minutes and 30 CPU-minutes aimed at, and the model bench took 24 to 29 minutes a corner. The clean-clone CI of commit 734b569 took 132 minutes. The trim table now comes from operating points (``doc/trim_check.rst``), the model's band run from a probe, and the loop's later passes in hold are shorter, and with them the clean-clone CI of commit 8fdd71a took 124 minutes and 842 CPU-minutes, still past 120: the benches' CPU needs about 104 minutes of the 8 cores, and their side-by-side threads held the load at 10 to 17 while the loop runs went on. A lower priority for the benches that run before the loop runs, three sign-off runs a core, and a machine-wide pool of cores with the loop runs first (span 121.7 minutes, commit 51d49aa) were tried and left out: the benches' CPU must fall by about a fifth (``doc/failures.rst``).
   * - 70
     - The fallback segments are switched through their gates, so their off switches would leak onto a filtered line.
     - serious
     - Every segment's gate on the ring-side line, switched in its current path by foot and head switches.
     - Not built yet.
   * - 71
     - Gate current on a filtered line sets its drift after every handover, whatever its resistor.
     - serious
     - Keep the load gates off the filter capacitor or size each capacitor from the gate current measured hot, and give the behavioural oscillator a slow term for each line.
     - Not built yet.
   * - 72
     - The fine section does not follow the fallback tail, which shrinks the fallback overlap and LSB.
     - serious
     - Raise the DAC's full scale by the tail segment's ratio in fallback.
     - Not built yet.
   * - 73
     - CI cannot reach 300 CPU-minutes as planned, and the DAC, the co-simulation's output vector and a model-row fault each add to it.
     - serious
     - The doubled-wire loop run leaves CI, the DAC's segmentation is chosen under a CPU limit, the co-simulation stays within 64 bits, the model-row fault is aimed at the cheapest row, and CI is held to 60 minutes on 8 cores with its CPU printed.
     - Built in part: the doubled-wire loop run is ``make wire2x``, recorded in ``doc/wire_loads.rst``, and CI prints its wall time and CPU (row 69). The DAC, the co-simulation and the model-row fault are not built yet.
   * - 74
     - At the searched trim code at ss, 125 C, pbias sits at the amplifier's floor, so the fine span shrinks to the band step.
     - serious
     - Benches at the searched code, a per-band model, a wider-range amplifier.
     - Built: a current-mirror amplifier with 128-fin loads, 57.45 % overlap there; jitter and converters worse.
   * - 75
     - A die's own search picks a trim at which its I converter gives no clock, while the mismatch bench held trim 8.
     - serious
     - Each seed at its searched trim, edges counted at three bands; AC-coupled self-biased converters.
     - Built: row converters_switch, met at every corner; step agreement at ss, 125 C then read 32.49 %.
   * - 76
     - In fallback at tt the fitted model's phase-step recovery lags the transistors' by 25.49 %.
     - moderate
     - Fit the step's phase over a step up and back, or a current-steering DAC.
     - Open: row step_agreement_fb reads 10.92 % with the AC-coupled converters; the cause stands.

CPU time of the transistor loop
-------------------------------

The plan budgets 20 minutes of one core for a loop run of at most 110 reference cycles, about 11 s a cycle. On the 8-core machine where the benches were last run, the whole transistor deck takes 34 to 44 s of CPU a reference cycle with other runs beside it (``cpu_s_per_cycle`` 43.3 to 44.1 s in the loop bench at tt and ss with six other runs), and the oscillator's deck about 4.7 s a nanosecond when it runs alone (scratch runs of both decks at tt, schematic); how fast CI's machine is was not measured. The signoff run of commit 24e1197 had measured 3.8 to 3.9 s a cycle on a faster machine. ngspice runs on one thread with a 1.5 ps maximum step, smaller than the plan assumed, because BSIM-CMG gates stall Newton at larger steps (see ``doc/failures.rst``).

At 34 s a cycle a loop run of the plan's 110 cycles takes an hour of one core, three times the budget, and the CI run of the commit with 300 closed-loop cycles did not finish in its two hours. The benches are now sized for that machine: the loop bench runs the whole deck twice, 13 cycles in hold to measure its frequency and phase and then the same 12-cycle pre-roll with the fine code corrected and the reference placed, and under signoff it closes the loop for 12 cycles. That is fewer than the 64 held cycles that lock needs, so no signoff run can show lock until the deck runs faster; ``make loop`` holds 24 cycles and closes the loop for 120 at tt in both modes, about two hours of one core each. The dco bench settles the bias without the ring, measures in one run a mode only band 31 at fine 0, band 0 at fine 1023 and both fine ends of the bands that can reach 3.25 to 4.75 GHz, chosen from a probe run, and leaves out the static code inverters and the loads that the loop deck carries. It took 598 s of CPU at tt, 517 s at ss, 125 C and 723 s at ff, -40 C, where its first run with the ring stepped down from 1.5 to 1 ps and the span held 19 and 21 bands. signoff starts the twelve dco points before the five loop runs, so the last loop run starts when the second round of dco points ends. ``.ci/run`` prints its own duration.
