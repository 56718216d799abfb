MAHTIX design review
====================

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan. Each finding below was worked as a concrete failing case and fixed in the plan. A second reading of the plan added three cases (11 to 13). The last column names the test or run that covers each fix, or says plainly that it is not built yet. Every case that is not built yet also stands in ``signoff/pending``.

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
     - Not built yet: acquisition, band stepping, and the logic-bench case with residuals of 0 to 0.65 band step.
   * - 4
     - The slip counter sampled on the aligned edge flips at lock, so lock is never asserted.
     - serious
     - The Gray count is sampled on the falling edge of ref_clk.
     - Not built yet: slip counting and the logic-bench case with the divider 10 ps early, then late, for 500 cycles.
   * - 5
     - After a gear shift a 25 to 40 ps residual needs 40 equal decisions, and a 16-decision loss rule drops lock.
     - serious
     - Staged gears of 32 cycles, tracking KP of 4 LSB, lock lost only on a slip or a decision sum above 96 in 256.
     - Partly built: the tracking gear of the PI filter, and the loop bench, which must hold lock for 64 cycles. The staged gears, the loss rule and the 400 us noisy model run are not built yet.
   * - 6
     - Fallback doubles the tail current and the load drop, so a load that fails at 200 mV fails again at 400 mV.
     - serious
     - Loads and the pbias range sized for 400 mV at ss, -40 C, 0.665 V. Trim runs again after fallback, and a second failure sets cal_fail.
     - Built: the dco bench runs both modes at every corner. The logic-bench case where both trims fail is not built yet.
   * - 7
     - A loop bench started 60 ps off needs about 310 cycles, 52 minutes at the budgeted rate.
     - serious
     - The loop bench starts in the tracking gear 25 ps off and holds 64 cycles, 110 cycles in all.
     - Built. The loop bench prints ``cpu_s_per_cycle``, and ``.ci/run`` prints its own duration. The measured rate is in the table below.
   * - 8
     - At 3.0 mW the DCO's thermal floor at ss exceeds its 2.5 ps share, and the paper's worked ratios do not follow from a drifting ramp.
     - moderate
     - DCO budget raised to 5.0 mW. The last-passage distribution is derived afresh and held to a seeded Monte Carlo ramp.
     - Not built yet: the jitter budget and its pytest suite.
   * - 9
     - A binary 10-bit DAC with a 1-fin LSB has a mid-scale step error of 3.2 LSB sigma.
     - moderate
     - Top 4 bits as 15 equal elements.
     - Not built yet: the carry steps are to be measured from settled codes by dco_mismatch. The dco bench no longer measures them, because its holds after a jump of one carry read the DAC and the bias still moving.
   * - 10
     - The linear jitter estimate gave 2.9 ps where a cycle model gave 3.5 ps.
     - moderate
     - Gains and the bang-bang share taken from a seeded time-domain run.
     - Not built yet: the model bench's time-domain run.
   * - 11
     - A swallow counter that outputs a one-prescaler-cycle pulse (2 of 16 DCO periods) reads high 12.5 % of the time while the loop is out of lock, so decisions lean late and the loop slips for ever.
     - serious
     - The divider output has a duty cycle of 40 to 60 % at every N.
     - Built in the divider. The duty at N = 13, 16 and 19 is given in the datasheet. A row on it at every corner and the measured duty in the behavioural divider are not built yet.
   * - 12
     - N can be written only through the register port, and no path leads back to band search after a write to N or a loss of lock, so the loop never relocks at a new N.
     - serious
     - A write to N restarts band search, and loss of lock restarts acquisition, then band search if that times out.
     - Not built yet: the sequencer. The loop bench already sets N through the register port.
   * - 13
     - The fine DAC carry error is checked with matched devices, but a 4-fin unary element has a sigma of about 4.8 LSB, so some chips have a 13 LSB gap at a carry.
     - moderate
     - Measure the carry steps over the fixed mismatch seeds and hold them to 2 LSB, sizing the elements to meet it.
     - Not built yet: dco_mismatch with carry steps.

CPU time of the transistor loop
-------------------------------

The plan budgets 20 minutes of one core for a loop run of at most 110 reference cycles, about 11 s a cycle. On the 8-core machine where the benches were last run, the whole transistor deck takes 34 to 44 s of CPU a reference cycle with other runs beside it (``cpu_s_per_cycle`` 43.3 to 44.1 s in the loop bench at tt and ss with six other runs), and the oscillator's deck about 4.7 s a nanosecond when it runs alone (scratch runs of both decks at tt, schematic); how fast CI's machine is was not measured. The signoff run of commit 24e1197 had measured 3.8 to 3.9 s a cycle on a faster machine. ngspice runs on one thread with a 1.5 ps maximum step, smaller than the plan assumed, because BSIM-CMG gates stall Newton at larger steps (see ``doc/failures.rst``).

At 34 s a cycle a loop run of the plan's 110 cycles takes an hour of one core, three times the budget, and the CI run of the commit with 300 closed-loop cycles did not finish in its two hours. The benches are now sized for that machine: the loop bench runs the whole deck twice, 13 cycles in hold to measure its frequency and phase and then the same 12-cycle pre-roll with the fine code corrected and the reference placed, and under signoff it closes the loop for 12 cycles. That is fewer than the 64 held cycles that lock needs, so no signoff run can show lock until the deck runs faster; ``make loop`` holds 24 cycles and closes the loop for 120 at tt in both modes, about two hours of one core each. The dco bench settles the bias without the ring, measures in one run a mode only band 31 at fine 0, band 0 at fine 1023 and both fine ends of the bands that can reach 3.25 to 4.75 GHz, chosen from a probe run, and leaves out the static code inverters and the loads that the loop deck carries. It took 598 s of CPU at tt, 517 s at ss, 125 C and 723 s at ff, -40 C, where its first run with the ring stepped down from 1.5 to 1 ps and the span held 19 and 21 bands. signoff starts the twelve dco points before the five loop runs, so the last loop run starts when the second round of dco points ends. ``.ci/run`` prints its own duration.
