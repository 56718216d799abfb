MAHTIX datasheet
================

MAHTIX is an integer-N bang-bang digital PLL for the serializer clock of a serial-link transmitter on ASAP7. It multiplies a 250 MHz reference by N = 13 to 19 and delivers 3.25 to 4.75 GHz at ``clkout``. Every figure below names the run that made it and says whether it comes from the schematic (transistors, pre-layout) or from the behavioural model. Nothing here comes from a layout, and no random jitter has been estimated yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 0.665 to 0.735 V
   * - refclk
     - input
     - 250 MHz CMOS reference
   * - rst_n
     - input
     - Asynchronous reset, active low. The registers reset at once and leave reset two reference edges after rst_n rises.
   * - clkout
     - output
     - 3.25 to 4.75 GHz CMOS clock to the serializer clock input
   * - lock
     - output
     - High while the loop is locked. Lock detection is not built yet, and lock is held low.
   * - reg_sel, reg_write, reg_addr[3:0], reg_wdata[15:0], reg_rdata[15:0]
     - register port
     - Synchronous to the reference. A write takes place at the rising edge of refclk where reg_sel and reg_write are high. reg_rdata follows reg_addr while reg_sel is high.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0
     - CTRL
     - 0 run, 2:1 gear, 3 fallback, 4 dco_en
     - run 0, gear 3, fallback 0, dco_en 1
     - run = 1 runs the PI filter, run = 0 holds band and fine at their registers. Gears 0 to 2 are the acquisition stages (KP 32, 16, 8 LSB and KI 2, 1/2, 1/8 LSB), gear 3 is tracking (KP 4 LSB, KI 1/16 LSB).
   * - 1
     - BAND
     - 4:0
     - 16
     - Capacitor bank code. A higher band gives a lower frequency.
   * - 2
     - FINE
     - 9:0
     - 512
     - Fine DAC code. A write also loads the filter's integral, so the filter starts from it.
   * - 3
     - TRIM
     - 3:0
     - 8
     - Replica swing target. A higher code gives a larger swing, by about 10 mV a step in reduced swing.
   * - 4
     - NDIV
     - 4:0
     - 16
     - Division ratio N = 2P + S, with S = NDIV[0] and P = NDIV[4:1] from 6 to 9.
   * - 8
     - STATUS
     - 0 lock, 1 cal_fail
     - 0
     - Read only.
   * - 9
     - CODE
     - 9:0
     - 512
     - Read only: the fine code that the DAC receives.

The sequencer, the swing trim, the band search and lock detection are not built yet. A write to NDIV must restart band search and a loss of lock must restart acquisition once the sequencer exists. Until then you set band and fine yourself through the register port.

Oscillator at typical
---------------------

The oscillator was swept at tt (0.7 V, 25 C) by ``python3 benches/dco.py --corner tt`` on the schematic, on the commit that introduced the one-run band sweeps. In each mode the bias settles from power-up, first without the ring and then with it, until the ring's frequency moves less than 2e-5 a reference period; every band is then held 1.4 ns in one run at fine 0, the bias settles again at fine 1023, and a second run holds every band there. The reference comes through 50 ohm, the code lines from sources at the levels of the logic's kit inverters, clk_i drives the output buffer, and the prescaler and the serializer's clock buffer are represented by their gate capacitance. Band 16 moved by 0.06 to 0.19 % over a sweep, for a reason not found yet (``doc/failures.rst``). The other corners are run by ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Reduced swing (200 mV)
     - Fallback (400 mV)
   * - Lowest frequency (band 31, fine 0)
     - 2.153 GHz
     - 2.287 GHz
   * - Highest frequency (band 0, fine 1023)
     - 5.583 GHz
     - 5.767 GHz
   * - Least band overlap over 3.25 to 4.75 GHz
     - 55.8 % of a band
     - 49.7 % of a band
   * - Fine gain at band 16
     - 0.277 MHz per LSB
     - 0.232 MHz per LSB
   * - Worst step at a unary carry, band 16
     - not known yet (see below)
     - not measured

The carry steps are not yet measured well. Held 2 ns after the jump from the last carry and 1.5 ns at each of c - 1, c and c - 1, the carries read +15 to +39 LSB and the first -22 LSB, which is the DAC still following the 63-LSB jumps, not a static error; with holds of one reference period they had read -2.3 to -3.2 LSB. A measurement with longer holds is under way.

Closed loop at typical
----------------------

The loop bench (``python3 benches/loop.py --corner tt --fallback 0``, schematic) finds the band and fine code nearest 4.0 GHz on the oscillator alone, corrects the fine code by the whole deck's frequency in pre-rolls of 40 reference cycles in hold, places the reference edge 25 ps ahead of the divider edge, and then runs 300 reference cycles with the PI filter in the tracking gear. Every block of the plan is transistors, and the logic is co-simulated through Verilator. The reference is driven through 50 ohm with 30 ps edges and clkout is loaded by a kit clock buffer and 1 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - Reduced swing
     - Fallback
   * - Preset band and fine code (oscillator alone, then corrected in the whole deck)
     - 8, 359 then 376
     - 10, 481 then 475
   * - Phase error where the loop closes
     - +219 ps
     - +33 ps
   * - Locked within 300 cycles
     - no (phase reached -319 ps, then turned)
     - no (phase reached +332 ps, then turned)
   * - Power of the IP's supply over the last 64 cycles
     - 3.76 mW
     - 6.55 mW
   * - Reference spur at clkout over the last 64 cycles
     - -49.7 dBc
     - -56.7 dBc
   * - CPU a reference cycle, one core
     - 4.08 s
     - 4.06 s

The loop does not lock yet, because the whole deck's bias drifts by 17 to 22 LSB over hundreds of cycles after the start (``doc/failures.rst``). The figures come from the loop bench at tt on the schematic. The lock transients are in ``doc/plots/lock_tt_rs.png`` and ``doc/plots/lock_tt_fb.png``, which ``make loop`` writes.

Lock means that, from some cycle on, every divider edge lies within 10 ps of the mean phase error of those cycles, that mean lies within 20 ps, no cycle slips, and at least 64 such cycles follow. Power is the average of the IP's supply over the held cycles, or over the last 64 cycles where the loop does not lock. The spur is fitted to the edge times of clkout over the same cycles. None of these figures is random jitter: ngspice devices are noiseless in a transient.

Behavioural loop
----------------

``make model-loop`` runs the Verilog-A oscillator (a fitted form with 4.0 GHz at band 16, fine 512, a 3 % band step and a 0.35 MHz fine LSB), a behavioural divider and detector, and the logic through d_cosim. It is a model run, not fitted to the transistor oscillator yet.

.. list-table::
   :header-rows: 1

   * - Case
     - Start
     - Locked
     - Settling cycle
     - Phase error over the last 64 cycles
   * - Tracking gear
     - fine 20 LSB low
     - yes
     - 919
     - -3.65 to +3.33 ps
   * - Acquisition gears, then tracking
     - fine 100 LSB low
     - yes
     - 194
     - -3.69 to +4.19 ps

In lock the code alternates between 508 and 516 around an integral of 512, with a period of 10 reference cycles. The slow settling from 20 LSB off in the tracking gear follows from KI = 1/16 LSB a cycle.
