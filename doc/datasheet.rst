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

The oscillator was measured at tt (0.7 V, 25 C) by ``python3 benches/dco.py --corner tt`` on the schematic, on the code of this commit. In each mode the bias first settles in the deck without the ring until the mean of every bias line over four reference periods moves less than 2 uV a period. Reduced swing settles from power-up, and fallback from the settled reduced-swing bias. The ring then starts at band 31 in a probe run, which measures bands 31, 24, 16, 8 and 0 at fine 0 and band 31 at fine 1023. From the probes, with the period taken as linear in the band between them and the fine span of band 31 taken for every band, the bench keeps every band whose span can reach 3.25 to 4.75 GHz and one band more on each side. A single run from the probe's end state holds band 0 and every kept band at fine 1023, jumps once to fine 0 at band 31, holds every kept band at fine 0, and ends at band 8. Each frequency is taken over the last three periods of its hold, after at least one whole period at the new code, and each hold is sized in periods of the frequency expected there, so that the slowest band at the slowest corner fills its window too. Each full-scale jump is followed by 7 ns without a measurement. From the measured figures the bench then checks that the first kept band lies wholly above 4.75 GHz and the last wholly below 3.25 GHz, so that no band left out can reach the range, and it prints how far band 8 at fine 0 moved from the probe, before both jumps, to the end of the run. The run fails if that drift exceeds 1 %. The reference comes through 50 ohm, the code lines from sources at the levels of the logic's kit inverters, clk_i drives the output buffer, and the prescaler and the serializer's clock buffer are represented by their gate capacitance. The other corners are run by ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Reduced swing (200 mV)
     - Fallback (400 mV)
   * - Lowest frequency (band 31, fine 0)
     - 2.152 GHz
     - 2.287 GHz
   * - Highest frequency (band 0, fine 1023)
     - 5.569 GHz
     - 5.746 GHz
   * - Bands measured at both fine ends
     - 1 to 17
     - 3 to 19
   * - Least band overlap over 3.25 to 4.75 GHz
     - 56.1 % of a band
     - 48.2 % of a band
   * - Fine gain, at the band centred nearest 4.0 GHz
     - 0.344 MHz per LSB (band 8)
     - 0.270 MHz per LSB (band 10)
   * - Drift of band 8, fine 0, over the run
     - +0.15 %
     - +0.10 %

The run took 598 s of CPU on one core (``cpu_s``), with other simulations running on the machine. The earlier bench, which swept every band and settled the ring with the whole deck running, took about 29 minutes of one core a point and gave 2.153 and 2.287 GHz at the bottom, 5.583 and 5.765 GHz at the top and 55.8 and 50.0 % of overlap.

Band 31 at fine 0 is measured 7 ns after the jump to fine 0. In reduced swing it read 0.09 % above the probe's reading, which comes before any jump, at tt, and 0.46 % above it at ss, 125 C and 0.67 % at ff, -40 C in the runs of the same code, so the lowest frequency carries that much of the jump.

The whole deck is no longer settled with the ring running before the measurement. In scratch transients from the settled bias, the ring at band 8 started within a nanosecond; at tt it was within 0.35 % of its later frequency after 1 ns and within the reference ripple of about 0.05 % after 5 ns, while at ss, 125 C in fallback it moved a further 0.07 % over the 10 ns after that. The probe run gives the ring about 14 ns at fine 0 before it measures band 8, and the drift of band 8 from the probe to the end of the run bounds what remains together with the effect of the band changes and the jumps.

The steps at the unary carries are not measured by this bench. They are to be measured from settled codes by the dco_mismatch bench, which is not built yet.

Closed loop at typical
----------------------

The loop bench (``python3 benches/loop.py``, schematic) finds the band and fine code nearest 4.0 GHz on the oscillator alone: the bias settles at the logic's reset codes (band 16, fine 512), a binary search over the bands at fine 512 picks the band, and two codes 128 LSB either side of 512 give the fine gain there. The whole deck then starts from the oscillator's settled state and runs in hold while the register writes land (mode and fine code first), to measure its frequency over the last four of 12 cycles and the divider's phase where the loop will close. A second run repeats that pre-roll with the fine code corrected by the measured frequency and the reference's phase stepped once, after the writes, so that its edge leads the divider by 25 ps where the loop closes, and then runs the PI filter in the tracking gear. Every block of the plan is transistors, and the logic is co-simulated through Verilator. The reference is driven through 50 ohm with 30 ps edges and clkout is loaded by a kit clock buffer and 1 fF.

Under signoff the loop is closed for 12 reference cycles, which cannot show lock (``doc/design_review.rst``); ``make loop`` holds 24 cycles and closes it for 120. The loop bench on the code of this commit, run outside signoff with its settings and six other runs beside it, gave (at ff, -40 C: power 3.62 mW, spur -35.15 dBc, mean phase error -426.8 ps):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, reduced swing
     - tt, fallback
     - ss, 125 C, reduced swing
   * - Band, fine code from the oscillator alone, then corrected in the whole deck
     - 8, 355 then 323
     - 10, 497 then 299
     - 2, 611 then 610
   * - Whole deck in hold, cycles 4 to 8 and 8 to 12
     - 4.01132, 4.01109 GHz
     - 4.16939, 4.05458 GHz
     - 3.99924, 4.00029 GHz
   * - Mean phase error over the 12 closed cycles
     - +690.8 ps
     - +117.4 ps
     - +67.9 ps
   * - Power of the IP's supply over the 12 closed cycles
     - 3.68 mW
     - 6.32 mW
     - 3.75 mW
   * - Reference spur at clkout over the same cycles
     - -43.3 dBc
     - -51.3 dBc
     - -63.1 dBc
   * - CPU a reference cycle, one core, with six other runs
     - 43.3 s
     - 44.1 s
     - 43.7 s

In reduced swing the whole deck now holds its frequency in hold, but the reference's phase step of up to 1.8 ns, six cycles before the loop closes, moves the divider: at tt the mean phase error over the closed cycles was +690.8 ps where 25 ps was aimed at. In fallback the logic drives reduced swing for the first 9 ns, until the mode write lands, and the whole deck was still 3 % off and moving when the loop closed. The closed-loop figures of the last runs that went to their end are those of the three attempts in ``doc/failures.rst``, on earlier code, and none of them locked; ``doc/plots/lock_tt_rs.png`` and ``doc/plots/lock_tt_fb.png`` are the third attempt's transients, 300 closed-loop cycles at tt, which ``make loop`` overwrites. The figures of the signoff run are in the README.

Lock means that, from some cycle on, every divider edge lies within 10 ps of the mean phase error of those cycles, that mean lies within 20 ps, no cycle slips, and at least 64 such cycles follow. Power is the average of the IP's supply over the held cycles, or over the last 64 cycles (all of a shorter run) where the loop does not lock. The spur is fitted to the edge times of clkout over the same cycles. None of these figures is random jitter: ngspice devices are noiseless in a transient.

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
