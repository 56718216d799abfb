Logic flow
==========

The control logic (``mahtix_ctrl``) is placed and routed by the kit's stock OpenROAD flow on the asap7 platform. The configuration is ``flow/config.mk`` and the constraints are ``flow/constraint.sdc``, in ps and fF as the kit's Liberty is. Synthesis reads the SystemVerilog through Yosys's built-in slang front end and maps at the slow corner. Placement, clock tree synthesis, timing repair and routing then see both corners of the kit's Liberty, slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V, 25 C), with a hold margin of 10 ps.

Run it with ``make flow`` or ``python3 benches/flow.py``. The bench works in ``$SIGNOFF_DIR`` when it is set, else in ``build/flow``, and starts every run from synthesis. After the flow it opens the routed database in a timing session of its own (``flow/timing.tcl``), with the extracted parasitics at every corner and the committed SDC, and prints the figures below. A failed step, a missing report or a line it cannot read ends the bench with a non-zero exit.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - setup_slack_slow_ns, setup_slack_fast_ns
     - Worst setup, recovery and bounded-path slack of the routed design at that corner, derated, in ns
   * - hold_slack_slow_ns, hold_slack_fast_ns
     - Worst hold and removal slack at that corner, derated, in ns
   * - route_violations
     - Violations left by detailed routing, from its DRC report, which must agree with the routing log's last count
   * - power_mw
     - Total power at the typical corner (TT, 0.70 V) with 250 MHz clocks, in mW
   * - cpu_s
     - CPU time of every process the bench started, the flow's tools and the timing session, in s

The power is vectorless. It takes the timer's default activity on the inputs and propagates it, so it is an estimate and not the power of a simulated workload.

Run time
--------

The flow's tools run on four threads. The routed database is the same, byte for byte, at one thread and at four, so the thread count changes only the run time. Idle OpenMP threads sleep (``OMP_WAIT_POLICY=PASSIVE``) and leave their cores to the other runs on a loaded machine. The bench stops at the flow's final report, which writes the routed database and its parasitics, and leaves out the GDS merge, which no figure needs.

Setup repair works on the worst 5 % of the failing endpoints (``TNS_END_PERCENT``) and skips the last-gasp sizing pass (``SKIP_LAST_GASP``). The block meets the 20 ps setup margin at every repair stage, so neither setting changes its layout. A design far from closure, such as the copy with the 400 ps reference period, would otherwise spend minutes at each stage on paths that cannot be fixed.

With six to twelve other runs on the machine, the bench takes 6 to 7 minutes of wall time and about 13 minutes of CPU, and detailed routing takes half of the wall time. The copy with the 400 ps period takes 6.5 to 7.5 minutes.

Constraints
-----------

Both clocks have a 4 ns period. div_clk runs at the reference rate with its phase free, so it is a clock of its own and never timed against ref_clk as if it were synchronous. Every clock has 50 ps of setup and 20 ps of hold uncertainty, and every delay is derated by 5 % (0.95 early, 1.05 late) at both corners. Inputs are driven by a kit buffer (BUFx2) and outputs carry 3 fF.

.. list-table::
   :header-rows: 1

   * - Ports
     - Budget against ref_clk
     - Reason
   * - early
     - input, 0.4 to 1.5 ns
     - The detector's latch is read through an RC delay that moves early about 1 ns after the reference edge.
   * - reg_sel, reg_write, reg_addr, reg_wdata
     - input, 0 to 1.2 ns
     - The register port is written from logic on the same reference.
   * - reg_rdata
     - output, 0 to 1.2 ns
     - The read data is combinational from the port, which leaves 1.6 ns for the read mux.
   * - band, fine, fine_unary, fine_binary, trim, fallback, ndiv, dco_en, lock, cal_fail
     - output, 0 to 2.0 ns
     - Codes must settle by mid-cycle, to leave the converters half a cycle before the next decision.

Three groups of paths have a bound in place of a clocked check, and no hold check.

.. list-table::
   :header-rows: 1

   * - Paths
     - Bound
     - Reason
   * - cmp to cmp_sync
     - 4 ns
     - The swing comparator is read only by the two-register synchroniser.
   * - rst_n to the clear and set pins
     - 4 ns
     - Reset is asserted at any time. Its release is retimed by reset_sync (div_reset_sync for the divider count), and every other register is held by the synchronised copy or takes its reset value from its input.
   * - div_clk to ref_clk
     - 1 ns
     - The Gray count changes one bit at a time and is sampled on the falling edge of ref_clk, then on the rising edge. A quarter period keeps its change clear of the falling-edge sample when the divider edge sits on the rising edge.

Note that synthesis merges the top bit of the divider's binary count with the top bit of its Gray count, because the two are equal, so the crossing's worst path starts at ``div_count[3]``.
