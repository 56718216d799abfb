MAHTIX datasheet
================

MAHTIX is an integer-N bang-bang digital PLL for the serializer clock of a serial-link transmitter on ASAP7. It multiplies a 250 MHz reference by N = 13 to 19 and delivers 3.25 to 4.75 GHz at ``clkout``. Every figure below names the run that made it and says whether it comes from the schematic (transistors, pre-layout) or from the behavioural model. Nothing here comes from a layout. Random jitter is an estimate from device noise on the schematic, since ngspice devices are noiseless in a transient.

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
     - High while the loop is locked. It is asserted after the last gear stage and 64 reference cycles with no cycle slip, and drops on a slip or when the sum of the last 256 detector decisions exceeds 96 in size.
   * - reg_sel, reg_write, reg_addr[3:0], reg_wdata[15:0], reg_rdata[15:0]
     - register port
     - Synchronous to the reference. A write takes place at the rising edge of refclk where reg_sel and reg_write are high. reg_rdata follows reg_addr while reg_sel is high.

Registers
---------

After reset the logic brings the loop up by itself: it waits 128 reference cycles for the bias, trims the replica swing, searches the band for the written NDIV, acquires with the filter and asserts ``lock``. The trim fails at 200 mV when no code brings the replica to its target, or when every code down to 0 reads above it, which means that the replica is pinned rather than trimmed. The logic then sets fallback, waits 128 cycles for the bias in the new mode and trims at 400 mV. This second wait has its own length in the logic, to be set from the replica's settling at ss, 125 C once that is measured. A second failure sets cal_fail (STATUS bit 1) and stops, and lock stays low. cal_fail is also set when acquisition would step the band past band 0 or band 31, because the target then lies outside the oscillator's reach. You can follow the sequence in STATUS bits 5:2 and read the codes in use from ACTIVE. A write to NDIV restarts band search, and a loss of lock restarts acquisition, then band search if the loop has not locked within 1536 reference cycles of the start of acquisition. Every write of CTRL, and every NDIV write that is taken, clears lock at once. A CTRL write while locked sends the sequencer back to lock qualification, so lock comes again after 64 cycles. While dco_en is low the sequencer waits at the start of its bias wait, and once you set dco_en again it runs the whole sequence from a full bias wait.

To set the codes yourself, write CTRL with manual = 1. The sequencer stops at once and the registers drive the loop. run = 0 then holds band and fine at BAND and FINE, and run = 1 runs the filter in CTRL's gear from the fine code last written.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0
     - CTRL
     - 0 run, 2:1 gear, 3 fallback, 4 dco_en, 5 manual
     - run 0, gear 3, fallback 0, dco_en 1, manual 0
     - manual = 0 lets the sequencer own band, fine, gear, trim and fallback. manual = 1 stops it and hands the loop to the registers, where run = 1 runs the PI filter and run = 0 holds band and fine at their registers. Gears 0 to 2 are the acquisition stages (KP 32, 16, 8 LSB and KI 2, 1/2, 1/8 LSB), gear 3 is tracking (KP 4 LSB, KI 1/16 LSB). A write that clears manual restarts the sequence from the bias wait. dco_en drives the oscillator enable in both modes, and while it is low the sequencer holds its bias wait.
   * - 1
     - BAND
     - 4:0
     - 16
     - Capacitor bank code in manual mode. A higher band gives a lower frequency.
   * - 2
     - FINE
     - 9:0
     - 512
     - Fine DAC code in manual mode. A write also loads the filter's integral, so the filter starts from it.
   * - 3
     - TRIM
     - 3:0
     - 8
     - Replica swing target in manual mode. A higher code gives a larger swing, by about 10 mV a step in reduced swing.
   * - 4
     - NDIV
     - 4:0
     - 16
     - Division ratio N = 2P + S, with S = NDIV[0] and P = NDIV[4:1]. Only N = 13 to 19 with bits 15 to 5 clear is taken. Any other write leaves NDIV unchanged and restarts nothing. A write that is taken restarts band search once the sequencer has reached it.
   * - 8
     - STATUS
     - 0 lock, 1 cal_fail, 5:2 state
     - 0
     - Read only. States: 0 bias wait, 1 trim, 2 band search, 3 acquisition, 4 and 5 the second and third gear stages, 6 lock qualification, 7 locked, 8 calibration failure, 9 manual.
   * - 9
     - CODE
     - 9:0
     - 512
     - Read only: the fine code that the DAC receives.
   * - 10
     - ACTIVE
     - 4:0 band, 8:5 trim, 9 fallback, 11:10 gear
     - 0xd10
     - Read only: the band, trim, mode and gear that the loop uses.

The logic is placed and routed by the kit's OpenROAD flow (``doc/flow.rst``). In the clean-clone ``signoff run`` of commit e62564a the routed logic met its clocks at the slow and the fast corner with a 5 % derate, with a worst setup slack of 0.837 ns (slow) and 0.927 ns (fast), a worst hold slack of 0.040 ns (slow) and 0.008 ns (fast), and no routing violation. Its power at tt with 250 MHz clocks is 0.43 mW, a vectorless estimate.

Oscillator at typical
---------------------

The oscillator was measured at tt (0.7 V, 25 C) by the dco bench (``python3 benches/dco.py``) on the schematic, in the clean-clone ``signoff run`` of commit 734b569. In each mode the bias first settles in the deck without the ring at the logic's reset codes (band 16, fine 512, trim 8) until the mean of every bias line over four reference periods moves less than 2 uV a period. Reduced swing settles from power-up, and fallback from the settled reduced-swing bias. The swing comparator's answers over trim codes 15 to 0, taken as in the loop bench, give the code that the sequencer's search picks, and every later run of the mode is made at that code. A failed search fails the bench. The bias settles again at that code at band 31, fine 0, and the ring then starts at band 31 in a probe run, which measures bands 31, 24, 16, 8 and 0 at fine 0 and band 31 at fine 1023. From the probes, with the period taken as linear in the band between them and the fine span of band 31 taken for every band, the bench keeps every band whose span can reach 3.25 to 4.75 GHz and one band more on each side. A single run from the probe's end state holds band 0 and every kept band at fine 1023, jumps once to fine 0 at band 31, holds every kept band at fine 0, and ends at band 8. Each frequency is taken over the last three periods of its hold, after at least one whole period at the new code, and each hold is sized in periods of the frequency expected there, so that the slowest band at the slowest corner fills its window too. Each full-scale jump is followed by 7 ns without a measurement. From the measured figures the bench then checks that the first kept band lies wholly above 4.75 GHz and the last wholly below 3.25 GHz, so that no band left out can reach the range, and it prints how far band 8 at fine 0 moved from the probe, before both jumps, to the end of the run. The run fails if that drift exceeds 1 %. The reference comes through 50 ohm, the code lines from sources at the levels of the logic's kit inverters, clk_i drives the output buffer, and the prescaler and the serializer's clock buffer are represented by their gate capacitance. The other corners are run by ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Reduced swing (200 mV)
     - Fallback (400 mV)
   * - Trim code picked by the search
     - 9
     - 9
   * - Lowest frequency (band 31, fine 0)
     - 2.206 GHz
     - 2.317 GHz
   * - Highest frequency (band 0, fine 1023)
     - 6.364 GHz
     - 6.592 GHz
   * - Bands measured at both fine ends
     - 3 to 21
     - 5 to 23
   * - Least band overlap over 3.25 to 4.75 GHz
     - 53.3 % of a band
     - 55.9 % of a band
   * - Fine gain, at the band centred nearest 4.0 GHz
     - 0.373 MHz per LSB
     - 0.354 MHz per LSB
   * - Drift of band 8, fine 0, over the run
     - +0.49 %
     - +0.09 %

The run took 1066 s of CPU on one core (``cpu_s``) with up to eight runs on the machine. The bench measures two bands more than the probes call for on each side of the range: in runs with the swing ladder at a tenth of its resistance (tried for the fallback start and not kept, ``doc/failures.rst``), the last band measured in fallback reached 3.2507 GHz at tt and 3.2599 GHz at ss, 125 C with one band more, so the bench could not show that the next band stays out of the range.

In the same signoff run the dco bench covered 3.25 to 4.75 GHz at all nine points in both modes, with 49.07 % of overlap at least in reduced swing and 45.86 % in fallback, both at ss, -40 C, and the highest bottom 2.6939 GHz in fallback at ff, 125 C, where the search picks trim 10. At ss, 125 C it read 1.9570 to 5.6307 GHz with 58.07 % of overlap at trim 8 in reduced swing and 1.9127 to 5.5064 GHz with 53.25 % at trim 9 in fallback. With the single-stage replica amplifier and 96-fin loads the search had picked trim 5 there and the overlap read -1.61 %, because pbias sat at the amplifier's floor and the fine span shrank to the band step. The current-mirror amplifier reaches within about 0.15 V of vdd, and the 128-fin loads keep pbias near 0.19 to 0.23 V at ss, 125 C. Each point took 1012 to 1487 s of one core, of which the comparator's two tables took 182 to 304 s. At tt, 25 C and tt, 125 C the probe run stalled at its first time point at every step down to the floor and ran again from its initial conditions.

At the crossings of the specification's ranges (slow and cold, fast and hot at 0.665 V, and each process against the other's passives) the dco bench also met every range and overlap row in both modes at the searched trim code, outside signoff on the circuit of commit 0420b3c (``make crossings``, ``doc/crossings.rst``), with 45.86 % of overlap at least.

Band 31 at fine 0 is measured 7 ns after the jump to fine 0. In reduced swing it read 0.09 % above the probe's reading, which comes before any jump, at tt, and 0.46 % above it at ss, 125 C and 0.67 % at ff, -40 C in the runs of the same code, so the lowest frequency carries that much of the jump.

The whole deck is no longer settled with the ring running before the measurement. In scratch transients from the settled bias, the ring at band 8 started within a nanosecond; at tt it was within 0.35 % of its later frequency after 1 ns and within the reference ripple of about 0.05 % after 5 ns, while at ss, 125 C in fallback it moved a further 0.07 % over the 10 ns after that. The probe run gives the ring about 14 ns at fine 0 before it measures band 8, and the drift of band 8 from the probe to the end of the run bounds what remains together with the effect of the band changes and the jumps.

The steps at the unary carries are not measured by this bench. The dco_mismatch bench measures them from settled currents under mismatch (below).

At tt, 125 C the probe run stalled at its first time point at every step down to 0.67 ps in the signoff run of commit 850a363 (trouble at the swing comparator's tail, which the deck without the ring leaves out of the settled state). A run that stalls so at its floor now starts once more from its initial conditions. The dco bench at tt, 125 C (0.7 V) outside signoff on the code of this commit then read 2.102 to 5.480 GHz with 60.01 % of overlap in reduced swing and 2.194 to 5.566 GHz with 45.42 % in fallback, 0.384 and 0.262 MHz a fine code, in 684 s of CPU, on the schematic.

Detector offset
---------------

The static phase offset of the detector with its two paths is measured by ``python3 benches/pd_mismatch.py`` on the schematic. Every transistor of ref_buf, bbpd, the prescaler and the swallow counter takes a threshold offset drawn with numpy from seeds 1 to 30 (sigma 10 mV over the square root of its fins). The kit buffers that stand for the logic's inputs and the converter's output stage stay nominal. For each seed the divider, clocked at 4.0 GHz at N = 16 and loaded by the detector and the logic's buffer, gives its delay from the clock and its loaded output edge. That edge is replayed into copies of ref_buf and bbpd, each loaded as in the IP, whose reference edges sit at set skews. On the nominal paths a grid of skews is narrowed to 0.1 ps around the change of decision. Each seed then runs one copy a deck on the same 0.1 ps points until two neighbouring points decide both ways. A copy's sampler outputs 50 ps after its reference edge rise with the skew and stand at about the same level wherever the decision changes, so they place the seed's next copies, while only the decisions set the bracket. The latch is read after the reference falls, which is the decision the logic takes. The offset is the clock edge's place against the reference where the decision changes, less the place at which an ideal detector on the nominal paths would put it, so it holds the detector's own offset and the paths' delay mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst of 30 seeds
     - Mean
     - Sigma
     - Nominal devices
   * - tt
     - 1.89 ps
     - -0.59 ps
     - 0.62 ps
     - -0.69 ps
   * - ss
     - 6.71 ps
     - 2.06 ps
     - 1.62 ps
     - 1.91 ps
   * - ff
     - 1.89 ps
     - -0.83 ps
     - 0.34 ps
     - -0.79 ps
   * - tt, wire loads doubled
     - 3.30 ps
     - -2.06 ps
     - 0.47 ps
     - -2.00 ps

The limit is 8 ps. The rows come from the pd_mismatch bench in the clean-clone ``signoff run`` of commit e62564a (``.ci/run``). A run took 307 to 552 s of one core there, with the skew grids of two copies widened towards the change and the divider run stopped once its first settled edge has come; with the grids of the earlier bench every seed's offset at tt, ss and ff lay within 0.1 ps of these. With each seed walked one copy a deck and the divider run started at the stop that served the corner's earlier runs best, ``signoff sim`` runs on a loaded machine (commit 6c6f2ed at tt and ff, b7b2a4a at ss) repeated the worst seed and the nominal offset of every row of the table, with the mean and sigma within 0.01 ps. Each seed's offset stayed within one 0.1 ps point of a run with the grids on the same machine (1 of 30 seeds moved at tt, 1 at ss, 2 at ff and 6 at tt with the wire loads doubled). A run then took 174 to 206 s of one core at tt (282 s with the grids, and 214 s against 372 s with both run side by side), 358 s at ss (491 s) and 128 s at ff (295 s). At ss, 125 C the spread is widest, with seed 19 at +6.71 ps. The doubled wire loads at every corner are compared in ``doc/wire_loads.rst``.

Quadrature, converters and carries under mismatch
-------------------------------------------------

Each ring node drives its converter through 4 fF into a self-biased inverter, which 500 kohm from its output to its input holds at its own threshold, so that no threshold offset moves the switching level. The inn side's inverter drives the output chain (two lvt inverters, the last of 2 fins), and the inp side's inverter carries the same load. The converter switches from 1 GHz to the top of the range.

The dco_mismatch bench (``python3 benches/dco_mismatch.py``) measures the I to Q spacing, the converters' edges and the fine DAC's carries on the schematic under the threshold mismatch of the specification. Every transistor of sc_bias, the fine DAC, the replica, the swing comparator, ref_buf, the output buffer, and each stage's delay cell, bank and converter takes a ``delvtrand`` drawn with numpy from seeds 1 to 30 (sigma 10 mV over the square root of its fins). Each stage has its own copy of its blocks, so that the four converters do not share one draw.

Every seed runs at the trim code that its own search picks, in each mode. On the nominal circuit the bias settles at the logic's reset codes (band 16, fine 512, trim 8) without the ring, the search gives the nominal trim, and the bench finds the code nearest 4.0 GHz and the bands nearest 3.25 and 4.75 GHz at fine 512 at that trim. For a seed, pref settles in a deck of sc_bias alone from the nominal's, operating points of the fine DAC and the replica with that pref give rep and swref at every trim code, and one 9 ns run of comparator copies, each behind its own filters, reads the answers near the threshold. The sequencer's search over those answers gives the seed's trim. On the nominal circuit at ff, -40 C in both modes and at ss, 125 C in fallback, and on seed 21 at ff in reduced swing, this read the same table as the transient of the comparator over all 16 codes. An operating point at the seed's trim and the 4.0 GHz code puts the seed's bias in place, and the ring starts from the nominal ring's nodes. One run holds the 4.0 GHz code for 2.5 ns and then each end band at fine 512 for 2.5 ns.

The spacing error is the mean delay from each clk_i edge to the next clk_q edge less a quarter of the mean period, over the first hold after 1 ns, for rising and for falling edges alike, and a seed's error is the larger of the two in size. ``converter_misses`` counts, in every hold after its first 1 ns or 0.5 ns, the ring periods (between rising crossings of ring1p less ring1n) in which clk_i, clk_q or clkout does not rise exactly once. A hold in which the ring gives fewer than three periods counts as a miss of every clock. The carries come from operating points of the fine DAC with its lines at each code and pref held at the nominal settled level in reduced swing. The error of carry k is the step of the nbias diode's current from code 64k - 1 to 64k, against the seed's own mean LSB over full scale, less one LSB.

The figures below come from the bench outside signoff on the circuit of commit 0420b3c (schematic). At tt and ss, 125 C the end bands were held 2 ns, and the first hold, which gives the spacing, was the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss, 125 C
     - ff, -40 C
   * - Nominal trim, code nearest 4.0 GHz, reduced swing
     - trim 9, band 11, fine 487
     - trim 8, band 8, fine 336 (3.938 GHz)
     - trim 9, band 17, fine 604
   * - Nominal trim, code nearest 4.0 GHz, fallback
     - trim 9, band 13, fine 673
     - trim 9, band 8, fine 678
     - trim 9, band 17, fine 558
   * - Seeds' trim codes, both modes
     - 6 to 12
     - 5 to 13
     - 7 to 12
   * - Seeds' frequency at the 4.0 GHz code
     - 3.33 to 4.62 GHz
     - 3.50 to 4.32 GHz
     - 3.00 to 4.64 GHz
   * - ``converter_misses`` (limit 0)
     - 0
     - 0
     - 0
   * - Spacing error of the nominal circuit, reduced swing / fallback
     - 2.81 / 2.83 ps
     - 5.83 / 5.96 ps
     - 1.15 / 1.12 ps
   * - Mean and sigma over the seeds, reduced swing
     - 4.29 and 1.40 ps
     - 8.24 and 2.33 ps
     - 2.47 and 1.46 ps
   * - Mean and sigma over the seeds, fallback
     - 3.96 and 1.24 ps
     - 7.06 and 1.69 ps
     - 1.99 and 1.45 ps
   * - ``quad_error_ps``, worst of both modes and 30 seeds (limit 3 ps)
     - 7.57 ps (seed 30)
     - 15.87 ps (seed 30)
     - 5.80 ps (seed 17)
   * - ``carry_error_lsb``, worst of 15 carries and 30 seeds (limit 2 LSB)
     - 13.02 LSB
     - 9.66 LSB
     - 17.11 LSB
   * - ``cpu_s``, one core
     - 1989 s
     - 2033 s
     - 2211 s

With the earlier converter, an NMOS pair with a current-mirror load and a 1-fin inverter, seed 21 at ff, -40 C picked trim 8 from its own answers (0000000011111111) and missed 29 ring periods at clk_i and clkout, and the worst spacing error over the seeds that ran was 47.84 ps at tt (``doc/failures.rst``).

Both quadrature and carry are missed. The worst spacing errors are on rising edges in reduced swing, and the nominal error comes from the unequal loads of the two converters, the output buffer's 6 fins on clk_i against the 0.75 fF that stands for the prescaler's 17 fins on clk_q. At tt in reduced swing with the earlier converter, a second output buffer on clk_q as on clk_i brought the nominal error from +3.52 and +4.15 ps to -0.03 and +0.02 ps (scratch run from the bench's nominal state). Each seed is judged at the nominal 4.0 GHz code on its own bias, where it runs at 3.00 to 4.64 GHz, so a spacing error that is a share of the period reads larger on a slow seed.

The carry error has a sigma of 3 to 5 LSB over all carries and seeds. Each carry adds a 64-fin unary element and takes away the 63 fins of the binary sinks, each fin at about 10 nA in weak inversion, so both parts contribute about equally.

A seed costs 41 to 70 s of CPU for both modes, of which the ring run takes about 30 to 58 s, and the nominal points 290 to 450 s a corner, about 2,000 to 2,200 s a corner in all.

Fine DAC step
-------------

The dac bench (``python3 benches/dac.py``) measures what the fine DAC delivers when its code steps. Its deck holds the fine DAC with its real loads on nbias: the four ring cells, each with its pair tied at its balance point, and the replica, whose tail current is read with the cells'. The lines come from the logic's levels through the same kit inverters as in the IP, and pref is held at the level that sc_bias settles to at the corner. The code steps 500, 492, 500, 508, 500, then 511 to 512 and back and 447 to 448 and back, each held 3 ns. For every step the bench integrates the summed tail current's error against the settled current of the new code over the hold, in LSB times ns, and ``step_error_lsb_ns`` is the worst of every step in either direction. The project's row ``dac_step`` holds it to 0.5 LSB ns.

The figures below come from the dac bench in the clean-clone ``signoff run`` of commit 697601a (``.ci/run``), on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - step_error_lsb_ns (limit 0.5)
     - Worst step
     - CPU of ngspice
   * - tt
     - 39.37
     - 447 to 448, -39.37 LSB ns (511 to 512 -37.73, 500 to 492 -7.63)
     - 122.5 s
   * - ss, 125 C
     - 31.52
     - 447 to 448
     - 131.7 s
   * - ff, -40 C
     - 43.26
     - 447 to 448
     - 96.6 s

In the clean-clone ``.ci/run`` of commit 564a2cb, with the current-mirror replica amplifier, the bench read 39.36, 31.44 and 43.26 LSB ns at tt, ss, 125 C and ff, -40 C.

Every element's node sits near 0 V while its line is off and is recharged from nbias when the line turns on, so each turn-on draws charge that the settled current does not have, and the carries, which turn the most elements on, are the worst. A current-steering trial that holds each element's node at nbias read 0.392 LSB ns at tt and 0.574 at ss, 125 C, but it is not in the design yet (``doc/failures.rst``).

Deliberate faults
-----------------

Three deliberate slips are planted by ``signoff run`` in a copy of the project, and each must turn a row that passes into one that fails.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Row that must fail
   * - ``tests/faults/ndiv_min_off_by_one.patch``
     - The NDIV range check takes N above 13 in place of N from 13, so a write of 13 is refused
     - ``logic_bench``: four cases fail (lock at N = 13, lock at band 31, band 31 rails, NDIV writes outside 13 to 19)
   * - ``tests/faults/detector_tail_one_fin.patch``
     - The detector's tail has one fin in place of eight
     - ``pd_offset``: outside signoff the nominal offset moved from -0.59 to +4.80 ps at tt (6.30 ps worst over the seeds, still met) and to +14.0 ps at ss, 125 C
   * - ``tests/faults/clock_period_dropped_zero.patch``
     - The reference period in the logic's constraints has lost a zero, 400 ps for 4000
     - ``flow_setup_slow``: the flow bench alone on the patched copy read a setup slack of -2.370 ns at the slow corner and -2.205 ns at the fast one, and hold slacks of -0.114 and -0.070 ns (the routed logic, commit 3b924ec with the patch)

A first circuit slip tried for the detector, four fins in place of one in the stacked inverter of the divider's input, moved the offset at tt by 0.1 ps only and is not planted. The slip that must move a row of the model is not built yet.

Area
----

``make area`` writes ``doc/area.rst`` from the schematic netlists: every transistor's fins at the 27 nm fin pitch by two 54 nm gate pitches, every capacitor as a finger capacitor at an assumed 4 fF/um2 (the kit has no capacitor device), and the kit cells at their LEF size. The analog blocks and the interface cells come to 3552 um2, of which sc_bias's 10 pF filter capacitor takes about 2500 um2 and the capacitor banks 542 um2; the routed logic takes 384 um2 of cells in a core of 817 um2 at 47 % utilisation (flow bench in a ``signoff sim`` run on commit 7877f02, 666 s alone on the machine, with the slacks and power of the whole run of e62564a), for 4369 um2 in all.

Closed loop
-----------

A closed loop of the whole transistor deck costs about 45 s of CPU a reference cycle, so settling and then holding lock for 64 cycles would take over an hour a corner. The loop bench (``python3 benches/loop.py``) therefore proves lock at each corner by two runs, as the specification allows, and prints ``locked = 1`` only when both pass. Every figure it prints names the run that made it.

Block measurements
   The bias settles at the logic's reset codes (band 16, fine 512, trim 8) without the ring. The swing comparator's answer at each trim code, read from operating points of the fine DAC and the replica and a short run of comparator copies (``doc/trim_check.rst``), gives the trim code that the sequencer's search picks: from code 15 each bit, highest first, is cleared where the code without it still reaches the target, and the trim fails when the final code does not reach it or is code 0. A failed trim leaves ``locked`` at 0. Every later run uses that trim code. The oscillator settles with the ring, and a binary search over the bands at fine 512 picks the band nearest 4.0 GHz. One step of the fine code from 384 to 640 at that band gives the fine gain from the end of each 16 ns hold, the time to 63 % of the step, and the step's dead time and pole, fitted from 8 ns before the step with a linear drift. The transistor divider, clocked at 4.0 GHz through a kit buffer and loaded by the detector, gives its duty cycle and its delay from the clock's edge at N = 16, in a run beside the oscillator's.

Settling run (fitted model)
   The Verilog-A oscillator takes the band frequencies met in the search and the fine gain, and follows the fine code after the fitted dead time (a chain of four equal poles) and pole. The Verilog-A divider takes the measured duty and delay. ref_buf and bbpd are transistors, and the logic runs through d_cosim. The run presets the band with the fine code at mid-scale, places the divider 60 ps late, and runs gear 0 for 1.5 times the residual squared over 2 KI KP cycles (at least 64), then gears 1 and 2 for 32 cycles each through the register port, then tracking. It passes when lock holds for 64 cycles in tracking: every divider edge within 10 ps of the mean error of those cycles, that mean within 20 ps, and no slip. It runs beside the transistor run, which starts from the fitted code (the fine code at which the fitted oscillator runs at 4.0 GHz), and the bench prints that code beside the settling run's mean code over its held cycles. The two were equal at tt in reduced swing (559).

Transistor run (schematic)
   The oscillator settles again at the fitted band and fine code, and the whole deck starts from that state with those codes on the lines from time zero (below), with the divider, detector and interface taken from a short run of the whole deck. Two or three passes in hold, with the trim code, mode, fine code and band also written to the logic at the second to fifth reference edges and the loop's closing edge at the sixth, measure the divider period over the two periods from the closing edge and the divider's place at that edge. The first runs at the fitted code from the ring's own state. The second runs at the code corrected by the fine gain, with the ring's nodes (ring, banks, converters, output buffer, divider, detector) taken as many periods later as the first pass says place the divider 5 ps late, without moving the reference that sc_bias is clocked by. It gives the place as it comes from the ring's new point in its cycle and, where the code moved by four LSB or more, the whole deck's own fine gain and its offset there, by which the code is corrected once more. Where the code moved by less, the second pass ends at the closing edge and the code stays where the first pass and the bench's gain put it. The run proper loads that code through FINE, which also loads the integral, and starts with the ring's nodes taken as many periods further again as the second pass's place calls for. A move of the ring's nodes lands within about 4 % of its size. Where that last move exceeds 50 ps (103 ps at ff, -40 C), a third pass in hold at the corrected code from the moved state, which ends at the closing edge, measures the place once more and sets a last move of a few picoseconds. A copy of the second pass's state in hold at the corrected code, started beside the third pass and the run proper, runs over the first 14 closed cycles and gives the drift of the divider's frequency at that code from that start against its two periods after the close. It then runs 18 closed cycles in the tracking gear with the reference stepped 6 ps later at the fourth. It passes only if the divider starts within 10 ps of the reference, at most one LSB of offset remains (the divider's frequency before the step, less what the code's moves explain), every divider period spans exactly 16 periods of clk_q, every decision has the sign of the phase error at the detector's inputs where that error exceeds 3 ps, every code step has the sign of the decision two edges before it (the decisions of the two edges before the close included), at least four decisions and three code steps are judged, the decisions reverse at least once, no code step moves the divider against the deck's response to the other steps (the whole deck's gain with the oscillator's time constant, from the periods before the first step), and the phase recovers after the step by at least half the fitted model's slope, both taken from the step to the first turned decision. Power (the IP's supply) and the reference spur (fitted to the edge times of clkout) are taken over the closed cycles and printed only when ``locked`` is 1. A settling or fitted step run that fails in the simulator ends the bench with a non-zero exit after it has printed what was measured.

Step agreement (fitted model)
   The fitted loop runs from the transistor run's corrected code at the whole deck's frequency, with the same start error and step, and with the drift of the copy in hold added to its oscillator's frequency from the closing edge on, held at its last value after the 14 cycles it covers. ``step_error_pct`` compares the recovery slope (the phase change a cycle from the step on, less the change a cycle before it) of the transistors against the model.

Every block of the plan is transistors in the transistor run, and the logic is co-simulated through Verilator. Every run of the whole deck starts the logic from reset at time zero, where the logic's registers hold band 16, fine 512 and reduced swing. The whole deck therefore runs the logic through a second build of its co-simulation wrapper (``build/cosim_preset``), which reads the band, fine code and mode from the register port's data, and the trim code from its address, while rst_n is low, and drives them to the circuit from time zero until the logic's own outputs reach them at the writes after reset, as for a logic that left reset long before with those codes. The logic's registers leave reset at the third reference edge, after its two-flop synchroniser, so the trim code's write at the second is not taken, and the wrapper keeps the searched trim code on the trim lines throughout unless it is the logic's reset code 8. The logic inside is the same. The reference is driven through 50 ohm with 30 ps edges, and clkout is loaded by a kit clock buffer and 1 fF. None of these figures is random jitter: ngspice devices are noiseless in a transient.

The figures below come from the loop bench in the clean-clone ``signoff run`` of commit 564a2cb (``.ci/run``). A third pass in hold ran at tt in both modes and at ff, -40 C, where the second pass's last move exceeded 50 ps, and not at ss. The settling run and the step agreement come from the fitted model, the transistor run from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, reduced swing
     - ss, 125 C, reduced swing
     - ff, -40 C, reduced swing
     - tt, fallback
   * - Trim code from the search
     - 9
     - 8
     - 9
     - 9
   * - Band, frequency at fine 512, fine gain, dead time and pole
     - 11, 4.0026 GHz, 0.382 MHz, 0.87 and 0.28 ns
     - 8, 4.0102 GHz, 0.415 MHz, 1.66 and 1.95 ns
     - 17, 3.9623 GHz, 0.349 MHz, 0.79 and 0.01 ns
     - 13, 3.9361 GHz, 0.357 MHz, 0.75 and 0.01 ns
   * - Settling run: locked, cycles to tracking, mean code held
     - yes, 192, 505.4
     - yes, 192, 487.8
     - yes, 264, 620.2
     - yes, 502, 691.2
   * - Whole deck in hold at the fitted code (equal to the settling run's)
     - 2.5 LSB fast
     - 2.2 LSB fast
     - 3.2 LSB fast
     - 2.8 LSB fast
   * - Whole deck's drift at a fixed code over the closed cycles
     - -0.65 LSB
     - +0.95 LSB
     - -2.64 LSB
     - +0.08 LSB
   * - Transistor run: code, start error, offset left
     - 503, +5.54 ps, +0.20 LSB
     - 486, +4.99 ps, +0.16 LSB
     - 617, +4.97 ps, +0.17 LSB
     - 688, +5.28 ps, -0.04 LSB
   * - Decisions of the wrong sign, code steps against their decision, against the fitted response, reversals
     - 0 of 12, 0 of 5, 0 of 3, 2
     - 0 of 13, 0 of 4, 0 of 3, 2
     - 0 of 16, 0 of 4, 0 of 3, 2
     - 0 of 14, 0 of 5, 0 of 3, 2
   * - Recovery after the 6 ps step, transistors and model, and step_error_pct
     - +1.199 and +1.089 ps a cycle, 10.09 %
     - +0.928 and +0.848 ps a cycle, 9.40 %
     - +1.715 and +1.179 ps a cycle, 45.45 %
     - +1.326 and +1.057 ps a cycle, 25.49 %
   * - locked
     - 1
     - 1
     - 1
     - 1
   * - Power of the IP's supply over the closed cycles
     - 3.89 mW
     - 3.77 mW
     - 3.79 mW
     - 5.87 mW
   * - Reference spur at clkout over the closed cycles
     - -52.1 dBc
     - -57.0 dBc
     - -45.5 dBc
     - -53.3 dBc
   * - CPU of the whole deck a reference cycle, and of the bench
     - 29.5 s, 2932 s
     - 28.9 s, 2568 s
     - 29.9 s, 3210 s
     - 29.1 s, 3526 s

With the AC-coupled converters, in the clean-clone ``.ci/run`` of commit 734b569, and again with every figure below the same in that of commit 8fdd71a, the loop bench locked at all four points. It read 12.00 % of step error at tt (+0.777 and +0.883 ps a cycle), 32.49 % at ss, 125 C (+0.479 and +0.709), 60.43 % at ff, -40 C (+1.281 and +0.799) and 10.92 % in fallback at tt (+0.844 and +0.948), where the fitted dead time and pole were 0.86 and 0.28 ns, 1.52 and 2.05 ns, 0.71 and 0.01 ns, and 0.75 and 0.01 ns. The power over the closed cycles was 3.87, 3.75, 3.75 and 5.86 mW, and the spur -50.2, -57.4, -45.6 and -52.9 dBc. The table above keeps the run of commit 564a2cb, with the earlier converters. Small fine steps answer ahead of or behind the settled step according to which of the DAC's lines switch, so the step error moves with the codes that the loop steps through after the phase step (``doc/failures.rst``).

The loop locks at tt in both modes, at ss, 125 C and at ff, -40 C. The last move in hold puts every start within 0.6 ps of the 5 ps aimed at. At tt and ss the transistors recover within 11 % of the fitted model. At ff they recover 45 % faster than the model, so step_agreement misses there, and in fallback at tt 25 % faster, which no row judges. With the single-stage replica amplifier these read 74.40 % at ff, where the first code step after the phase step changed the transistors' phase slope faster than the settled fine gain (``doc/failures.rst``), and 9.88 % in fallback at tt. The replica amplifier and loads of commit 564a2cb raised the fine gain at ss, 125 C from 0.161 MHz a code at trim 5 to 0.415 at trim 8.

``make loop`` writes ``doc/plots/loop_tt_rs.png`` and ``doc/plots/loop_tt_fb.png``: the settling run's phase error and fine code against cycles, and the transistor cycles' phase error beside the fitted model's, with the decisions and the code. The committed plots come from the two runs of ``benches/loop.py`` that ``make loop`` makes, run on commit dae7516, whose loop bench and logic are those of 29767b7 and whose figures repeat those of the signoff run above to the last digit.

``make loop-long`` runs the whole transistor deck once at tt in reduced swing from the band nearest 4.0 GHz with the fine code at mid-scale, the divider placed 60 ps late by two passes in hold and gear 0, stepped through the gears as in the settling run, for up to 300 cycles, and judges lock as the settling run does (``python3 benches/loop.py --long 300``). It has been run for 12 cycles only, to check the script: the divider started 59.6 ps late with the oscillator 7 LSB above the target at mid-scale, and gear 0 was pulling in. The 300-cycle run, about four hours of one core, has not been run yet.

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

Lock from reset
---------------

The model bench (``python3 benches/model.py``) runs the logic from reset as it is used, with its sequencer doing the trim, the band search and the acquisition, around an oscillator, a divider and a comparator fitted to the transistors at the corner. It measures the blocks first:

* In each mode the bias settles at the reset codes in the deck without the ring, as in the dco bench. Fallback settles from the reduced-swing bias, and the measurements below then run for both modes side by side.
* The swing comparator's answers at trim codes 0 to 15 are read from operating points of the fine DAC and the replica and a short run of comparator copies (``doc/trim_check.rst``). They are the table that the model's comparator follows, and the sequencer's search over that table gives the trim code of every later run in the mode. The bias then settles at that code.
* The dco bench's probe run starts the ring from that bias at band 31 and measures bands 31, 24, 16, 8 and 0 at fine 0 and band 31 at fine 1023. From the probe's end state a single run steps through all 32 bands at fine 1023 from band 0, jumps once to fine 0 at band 31, steps back through all 32 bands and ends at band 8. Each hold lasts five periods at 0.9 times the frequency interpolated from the probes, as in the dco bench, the fine jump is held 7 ns and each change between bands 15 and 16 2 ns before the next measurement, and each band's frequency is taken over two periods after one whole period at the new code. The change between bands 15 and 16 switches every band line, and in fallback the ring takes about four periods to settle after it. The run fails if band 8 at fine 0 drifts from the probe by more than the dco bench allows.
* At the band whose two ends have their middle nearest 4.0 GHz the fine code steps from 384 to 640 and back, each held 16 ns. This gives the fine gain, the time constant of its response, and the power of the oscillator deck (``benches/dco.sp``, its one supply) at both codes, which is interpolated to 4.0 GHz. Where the jitter budget runs (ss), the settled step, its dead time and its time constant are also fitted over both steps (``settled_step``) for the budget. At tt and ff nothing reads the hold after the step back, so the run ends at the step back.
* The transistor divider gives its duty cycle and delay at N = 13, 16 and 19, clocked at 4.0 GHz, beside the oscillator's runs.

The loop deck (``benches/model.sp``) drives the Verilog-A oscillator ``mahtix_vco`` from behavioural sources that hold each mode's 32 bands at fine 0 and fine 1023 and the logic's fallback line, with the frequency straight in the fine code between each band's two ends, and a second source answers the logic's trim code from the comparator tables. The divider's ratio follows the logic's NDIV lines, and its duty is interpolated from the measured duties. Between writes the register port reads STATUS, and the bench prints the sequencer's course over each run: every state entered, the bands it passed, and the longest run of equal decisions over the last 64 cycles of each acquisition. The reference samples the divider in a behavioural flip-flop. NDIV is written through the register port at the third reference edge, the first that the registers take after the release of reset, and the run goes on to 12 us from the release of reset. The lock time is taken at the last assertion of lock that holds to 12 us from the release of reset, and every loss of lock is printed, so a loop that locks, loses lock and locks again counts from its second lock. A run passes in the mode of its row. A run that does not lock counts as 12 us, which fails both rows. The six lock runs and the two relock runs below go four at a time, the relock runs first. For ``lock_fb_us`` the comparator never answers 1 at 200 mV, so that the first trim fails, and it follows the fallback table once the logic sets fallback.

Two more runs in each mode lock at N = 16 from reset, and NDIV is written to 13 through the register port 8 us after reset. The write must find the sequencer locked and send it to band search, and the loop must lock again within 8 us of the write, the time that the specification allows from reset, and hold lock to the run's end (``relock_rs_n16_n13_us``, ``relock_fb_n16_n13_us``, judged by the project's rows ``relock_rs`` and ``relock_fb`` at 8 us). A mode that does not relock prints no figure, so its row fails. The bench also prints the lowest and highest divider duty over N = 13, 16 and 19 (``divider_duty_min_pct``, ``divider_duty_max_pct``).

The jitter budget (``benches/jitter.py``) runs at ss, the corner of the jitter rows, and not at tt or ff. In each mode it starts as soon as the bands are measured, at the band nearest 4.0 GHz, fine 512 and the searched trim code, and runs beside the fine step and then the lock runs. Its bias settles from the bias that this bench settled in that mode, in one run of 200 ns where the budget on its own settles for 400 ns from power-up and then in runs of 200 ns. Its estimate takes the settled fine gain, dead time and time constant fitted here in place of its own fine step. Both modes run side by side, and in each the pref step runs beside the other runs after the ring transient. Its figures are estimates from device noise (``rj_rs_ps``, ``rj_fb_ps``), and they are printed with the rest of its report.

The table below comes from the model bench in the clean-clone ``signoff run`` of commit 8fdd71a (``.ci/run``). These figures come from the model fitted to the schematic, and the jitter figures are estimates from device noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (0.7 V, 25 C)
     - ss (0.665 V, 125 C)
     - ff (0.735 V, -40 C)
   * - Comparator answers, trim 0 to 15, reduced swing and fallback
     - 0000000001111111, 0000000001111111
     - 0000000011111111, 0000000001111111
     - 0000000001111111, 0000000001111111
   * - Searched trim code, reduced swing and fallback
     - 9, 9
     - 8, 9
     - 9, 9
   * - Band nearest 4.0 GHz, reduced swing and fallback
     - 11, 13
     - 8, 7
     - 17, 17
   * - Fine gain over the step, reduced swing and fallback
     - 0.3800, 0.3546 MHz
     - 0.4146, 0.3604 MHz
     - 0.3480, 0.3898 MHz
   * - Divider duty at N = 13, 16, 19, and delay
     - 46.3, 50.1, 52.7 %, 140.6 ps
     - 46.4, 50.2, 52.8 %, 146.5 ps
     - 46.3, 50.1, 52.7 %, 137.0 ps
   * - Lock from reset, reduced swing, N = 13, 16, 19
     - 3.953, 3.993, 3.753 us
     - 3.769, 3.781, 4.805 us
     - 4.489, 4.333, 4.325 us
   * - Lock from reset after a failed trim, fallback, N = 13, 16, 19
     - 5.161, 5.425, 5.093 us
     - 4.965, 5.429, 5.129 us
     - 5.009, 4.713, 4.913 us
   * - Relock after NDIV 16 to 13, reduced swing and fallback
     - 2.920, 3.824 us
     - 2.784, 3.664 us
     - 3.540, 3.380 us
   * - Power of the oscillator deck at 4.0 GHz, reduced swing and fallback, ratio
     - 3.829, 5.817 mW, 65.8 %
     - 3.721, 5.434 mW, 68.5 %
     - 3.704, 5.449 mW, 68.0 %
   * - Random jitter at KP = 4, reduced swing and fallback (estimate from every block's device noise)
     - not run
     - 206.6, 148.0 ps
     - not run

Every run from reset locks in both modes at every corner. With the single-stage replica amplifier, reduced swing at ss, 125 C had searched trim 5, where the slow bands' fine spans were about the band step, so at N = 13 acquisition hunted between bands 14 and 13 and neither lock nor relock came within 12 us (``doc/failures.rst``). With the current-mirror amplifier the search picks trim 8 there and band search picks band 14, which locks in 3.769 us. The jitter estimate at ss doubled in reduced swing, from 105.0 ps at trim 5 to 206.6 ps: the fine DAC's and replica's noise on pbias (124.8 nV/rtHz at 1 MHz) now gives 123.8 ps alone in the loop and sc_bias's noise on pref 110.5 ps, with the ring moving -0.465 % per mV of pbias and its nodes swinging about 93 mV single-ended near 4 GHz. In fallback it read 131.5 ps before the converters were AC-coupled and 148.0 ps after, with each source alone within 1 ps of its earlier share. Acquisition in gear 0 settles into a limit cycle whose runs of equal decisions are set by the loop's delay, two reference cycles of logic latency and the oscillator's answer to a fine step. The sequencer therefore hands over to gear 1 after 32 cycles with no run of more than 10 equal decisions and a decision sum within 8. The bench took 1605 s of CPU at tt, 1672 s at ff and 3054 s at ss with the jitter budget, against the 6 minutes planned, and 21, 24 and 35 minutes of wall time in that signoff run, with a load average of up to 17 on the 8 cores. Its band run is now sized from the probe run, which moved the lock times by up to 0.2 us and the jitter estimates by 0.1 ps against the run of commit 734b569.

Jitter budget
-------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter below is an estimate from device noise and simulated sensitivities, on the schematic. ``make jitter`` runs ``python3 benches/jitter.py --corner ss --workers $(JITTER_WORKERS) --plot doc/plots/jitter_ss.png`` (two modes side by side unless you set ``JITTER_WORKERS=1``), and the model bench can call the same estimate through ``budget(at)``. In each mode the bench takes these steps at band 5, fine 512, which runs at 4.05 GHz in reduced swing at ss, 125 C. The band and code are constants of the bench, not searched, and the bench prints how far the ring runs from 4.0 GHz so that you can see when a resized core has moved them.

1. The bias settles without the ring, as in the dco bench.
2. One ring transient from that state gives the frequency, the differential slope of stage 2 where it crosses and the voltage of every ring node and bias line at that instant, then the delay caused by 24 charge kicks of 1.5 fC of alternating sign on ring2p at scattered phases (the impulse sensitivity function), then a fine step of 128 codes up and back, each held 10 ns.
3. A second ring transient holds every line that the cells see (nbias, pbias, nbias_fb, pbias_fb) by a source at its mean and moves each line by +3 mV and -3 mV in turn, 1.5 ns each, read over the last 1 ns. The difference of the two holds is the line's partial sensitivity, the other lines held. In reduced swing the fallback lines sit at the rails behind their switches, so they are held but not stepped.
4. A third ring transient holds pref and moves it by +3 mV and -3 mV for 10 ns each, read over the last 2 ns, with every other line answering as the circuit does. It checks the partial sensitivities and the lines' DC answer to pref below. This run goes beside steps 3 and 5 to 7, which follow one another.
5. A .noise and .ac of the oscillator frozen at stage 2's crossing (every ring node held by a source, sc_bias left out and every bias line held noiseless at its mean, the sparse solver) give the short-circuit noise current of stage 2's outputs, the sum of the noise currents of all eight ring nodes and the differential capacitance of stage 2. This run counts the ring's own devices and nothing else.
6. The bias chain runs with sc_bias in it. Its switched capacitor C1 stands as a resistor from its integrating node x to ground, with the reference held high so that the charge switch N7 is off and the reset switch N8 holds C1's top at ground. Operating points over 2 to 500 kohm give the resistance at which pref equals its mean in the ring transient. A .noise of that deck, the ring frozen and the lines free, gives the noise of every line and of a behavioural output that sums each line's voltage times its partial sensitivity. Lines driven by one source therefore add with their correlation, and each device is counted once. The same deck with pref held gives the fine DAC's and the replica's own share, and the difference is sc_bias's. Two operating points with pref moved by 3 mV either way give the lines' DC answer to pref.
7. The divider runs at N = 16, clocked at the ring's frequency and loaded by the detector, and gives the slew of div and of the detector's inverted input against its reference at their crossings. A .noise of div with the divider's output inverter held at its trip point, and one of the detector's inverted input against its reference with div held where the two meet and the reference high, give the noise at each decision. The noise that builds up over the node's own edge (the supply over the slew) divided by the slew is the timing noise of that decision, white from one reference cycle to the next.

The fine gain is the settled one. The frequency of every whole period around the step up and back is fitted with a base, a linear drift and a first-order response to each step after a dead time (``settled_step`` in ``mahtix/loop_measure.py``, seeded by the loop bench's ``step_time_constant``). The bench prints the gain read over the last 3 ns of each hold beside it.

The white noise of stage 2 sets a drifting Brownian ramp, whose last-passage time across the crossing is integrated numerically (the distribution is derived for a path that drifts away from the barrier once past it). Its spread is the single-stage jitter, the cycle jitter is that spread times the square root of eight, and L(f) = f0³ σc² / f². The slow noise of all eight nodes, the ring's flicker with its lines held, enters through the DC term of the impulse sensitivity function. The bias chain's frequency noise S_f gives L(f) = S_f / 2f². Each source is turned into timing noise at the reference rate with its own fixed seed, so that independent sources add in power, and the detector's and divider's timing noise is added at the detector's input. All run through a seeded time-domain model of the tracking gear (KI = 1/16 code, two reference cycles of latency, the settled fine gain), whose output is integrated from 100 kHz to 100 MHz. The model's fine path holds each code for a reference cycle and answers it with the fitted dead time and first-order pole, both taken exactly over the cycle. The loop runs at KP = 2, 4 and 8 codes, and the specification's rows take KP = 4, the logic's own. The loop's bandwidth is read from the in-loop curve as the lowest offset at which the in-loop timing noise, summed in tenth-of-a-decade bands, rises to half the free-running noise. The loop linearised with the detector gain of its own input jitter is printed beside it. The first-passage form, the last-passage form and its Monte Carlo check are in ``tests/test_jitter.py``. The worked examples of "A Novel Model on Phase Noise of Ring Oscillator Based on Last Passage Time" (Section V.B) give 1.1 and 2.6 ps of first-passage cycle jitter, which the tests reproduce, and 2 and 4 ps of last-passage cycle jitter, which a drifting ramp does not: at their noise levels the two forms agree within 0.01 %. The paper's equation 23 as printed, whose inner term drifts towards the barrier, puts the crossing at 1.5 stage delays with 0.71 times the first-passage spread at low noise.

The figures below come from one run of ``make jitter JITTER_WORKERS=2`` at ss on commit eab6925, with the two modes side by side. All are estimates from device noise on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure at ss, 125 C, 0.665 V
     - Reduced swing (200 mV)
     - Fallback (400 mV)
   * - Frequency at band 5, fine 512, free and with every ring line held
     - 4.0513 and 4.0511 GHz
     - 4.2191 and 4.2202 GHz
   * - Stage 2 slope at its crossing, differential
     - 3.87 mV/ps
     - 8.28 mV/ps
   * - Differential capacitance of stage 2
     - 157.7 fF
     - 158.3 fF
   * - White differential noise current of stage 2, lines held
     - 24.1 pA/rtHz
     - 26.1 pA/rtHz
   * - Single-stage jitter, first passage and last passage
     - 155.5 and 155.5 fs
     - 76.6 and 76.6 fs
   * - Cycle jitter of the free-running ring
     - 0.440 ps
     - 0.217 ps
   * - DC term of the impulse sensitivity function
     - -0.058 ps/fC
     - -0.044 ps/fC
   * - Resistor standing for sc_bias's C1, fitted to pref = 0.2863 V
     - 14.91 kohm
     - 14.91 kohm
   * - Fine gain settled, fitted (``fine_gain_rs_mhz``, ``fine_gain_fb_mhz``)
     - 0.2864 MHz a code
     - 0.3294 MHz a code
   * - Fine step's dead time and time constant, fitted
     - 0.90 and 2.27 ns
     - 0.39 and 1.01 ns
   * - Free-running ring, 100 kHz to 100 MHz
     - 157.4 ps
     - 161.4 ps
   * - Loop at KP = 4 without noise (its limit cycle, not random jitter)
     - 2.38 ps
     - 2.29 ps
   * - Random jitter at KP = 2, 4 and 8 (``rj_rs_kp2_ps``, ``rj_rs_ps``, ``rj_rs_kp8_ps`` and the fallback's)
     - 493.3, 157.6 and 55.2 ps
     - 290.2, 107.4 and 50.1 ps
   * - Loop bandwidth from the in-loop curve at KP = 2, 4 and 8
     - 0.057, 0.088 and 0.901 MHz
     - 0.069, 0.309 and 1.053 MHz

The oscillator's sensitivity to each line and the noise on it are given below. Each line's share is that line's noise alone through its sensitivity and the loop at KP = 4, with the loop's limit cycle and without its correlation with the other lines. pref reaches the ring only through nbias and pbias, so its sensitivity is composed from their partial sensitivities and their DC answer to pref. The transient that moves pref with the lines answering reads -12.61 GHz/V in reduced swing and -15.12 GHz/V in fallback, within 6 % of the composed value.

.. list-table::
   :header-rows: 1

   * - Line
     - Noise at 100 kHz and 1 MHz, reduced swing
     - Sensitivity, reduced swing
     - Share, reduced swing
     - Noise at 100 kHz and 1 MHz, fallback
     - Sensitivity, fallback
     - Share, fallback
   * - nbias
     - 74.3 and 64.1 nV/rtHz
     - -0.137 %/mV
     - 9.5 ps
     - 74.3 and 64.1 nV/rtHz
     - -0.069 %/mV
     - 2.8 ps
   * - pbias
     - 149.4 and 123.7 nV/rtHz
     - -0.295 %/mV
     - 155.4 ps
     - 105.3 and 88.2 nV/rtHz
     - -0.275 %/mV
     - 66.0 ps
   * - pref
     - 84.4 and 77.0 nV/rtHz
     - -0.329 %/mV
     - 76.7 ps
     - 84.4 and 77.0 nV/rtHz
     - -0.366 %/mV
     - 84.7 ps
   * - nbias_fb
     - held off
     - not stepped
     - none
     - 75.1 and 65.1 nV/rtHz
     - -0.036 %/mV
     - 2.3 ps
   * - pbias_fb
     - held off
     - not stepped
     - none
     - 105.4 and 88.2 nV/rtHz
     - -0.136 %/mV
     - 15.7 ps

The estimate adds the sources below, each from its own seed. The bias chain is split by the devices that make its noise: sc_bias (everything that reaches the lines through pref) and the fine DAC and the replica with pref held. Each share is the source alone through the loop at KP = 4, with the loop's limit cycle.

.. list-table::
   :header-rows: 1

   * - Source
     - L(f) at 100 kHz and 1 MHz, reduced swing
     - Share, reduced swing
     - L(f) at 100 kHz and 1 MHz, fallback
     - Share, fallback
   * - The ring's white noise (last passage)
     - -58.9 and -78.9 dBc/Hz
     - 4.59 ps
     - -64.5 and -84.5 dBc/Hz
     - 2.78 ps
   * - The ring's flicker through the ISF, lines held
     - -70.7 and -98.8 dBc/Hz
     - 2.24 ps
     - -70.8 and -99.1 dBc/Hz
     - 2.21 ps
   * - sc_bias
     - -42.0 and -62.8 dBc/Hz
     - 79.3 ps
     - -40.7 and -61.5 dBc/Hz
     - 88.2 ps
   * - Fine DAC and replica
     - -44.2 and -68.8 dBc/Hz
     - 49.2 ps
     - -45.2 and -71.3 dBc/Hz
     - 24.3 ps
   * - Detector, 0.119 ps at its input
     - white
     - 2.32 ps
     - white
     - 2.27 ps
   * - Divider, 0.102 ps at the detector's input
     - white
     - 2.33 ps
     - white
     - 2.28 ps

Both rows of the specification (5.0 and 4.0 ps) are missed at KP = 4 by about 30 times, and the bias chain sets the estimate. The earlier estimate of 8.41 and 4.89 ps held pref with an ideal source and saw nbias and pbias only through the eight ring nodes' currents. sc_bias puts 77 nV/rtHz on pref at 1 MHz, and the oscillator moves -0.31 % per mV of pref, so the bias chain alone gives about -63 dBc/Hz at 1 MHz. The tracking gear's step of 1.13 ps a reference cycle cannot follow that walk, so the loop's bandwidth falls to 0.09 MHz in reduced swing and the in-loop curve follows the free-running one over most of the band. The detector (0.119 ps) and the divider (0.102 ps) are far below the ring and the bias chain, and alone they leave little beyond the limit cycle.

Note the limits of the estimate. C1 stands as its mean resistor, whose noise is the resistor's, not the sampled kT/C of the switch. The detector's noise is that of its inverted input against its reference, without the input pair and the latch, and the divider's is that of its output inverter alone. The noise of the frozen instant at stage 2's crossing stands for the whole cycle, the fine DAC's step errors are not modelled, and the fine path's response is fitted at one band and code. ``doc/plots/jitter_ss.png`` shows the phase noise by source, the in-loop curves at KP = 4 and the bandwidth. The ngspice runs took 425 s of one core in reduced swing and 410 s in fallback (bias settling 146 and 110 s, the ring transient 138 and 141 s, the lines' steps 31 and 47 s, the pref step 67 and 68 s, the fit and noise analyses of the bias chain 14 and 17 s, the ring's noise 2 s, the detector and divider 27 and 26 s).

Two changes of the bias chain were tried against this estimate and neither is in the design (``doc/failures.rst``). A quiet sc_bias that drives pref from a slow amplifier into a 30 pF hold, with a fast amplifier for the bias wait, put 3.72 nV/rtHz on pref at 1 MHz and brought the estimate to 85.75 ps in reduced swing and 42.89 ps in fallback (``make jitter`` on its commit fc6f590), but its handover came after the bias was judged settled at ff, -40 C and its pref drifted at tt, 125 C. A quieter replica (a half cell, an amplifier four times as wide, ladders at a quarter and half their resistance) brought the fine DAC's and replica's share to 20.1 and 11.8 ps (estimate 102.1 and 101.2 ps, commit 03619da), but the closed transistor cycles at ss, 125 C then left 1.06 LSB of offset against the 1.0 LSB bound. With pref held, the fine DAC's mirror then puts 18.6 nV/rtHz on pbias at 1 MHz, so the DAC's mirror is the next source to quieten after sc_bias.

Verification
------------

CI (``.ci/run``) installs the packages it uses, builds everything from source, runs ``make test``, and then ``signoff run signoff/mahtix.toml``, which runs every bench at every point its rows name and then plants the deliberate faults in copies of the project. It prints ``signoff/pending``, the table of run times below, its own wall time and the CPU of every child process. signoff starts its runs in the order of the limits file's rows, one a core, so the nine dco points of the range rows start first, the loop runs start when the first of the later runs end, and the dco and pd_mismatch points with doubled wire loads and the dac runs come after the loop runs. Passing ``-j`` with more runs than cores would start every loop run at once. A processor-sharing model of the runs, with each loop run taken as 1.4 busy processes throughout, gave no shorter span and put the dco_mismatch runs within two minutes of their time-out, so CI keeps one run a core. Every run started at once, with each ngspice run waiting for one of eight cores and the loop bench's runs taking a free core first, ended the loop runs 60 to 70 minutes in, but the sign-off's span was still 121.7 minutes and the pd_mismatch runs at ss ran out of their time-out, because the runs' CPU needs about 111 minutes of the eight cores (clean-clone CI run of commit 51d49aa, ``doc/failures.rst``). In the run below the four loop runs started 21 to 40 minutes in, but ran at well under a core each while the benches' own side-by-side threads held the machine's load over its cores, so that the CPU the benches take and the threads they run beside each other are what is left to cut.

The last whole CI runs, of commit 8fdd71a (whose circuit and benches are those of commit d59bbe7, ``doc/failures.rst``) and of commit 51d49aa, which only changed the order of the runs, took 124 and 123.6 minutes with the same figures, past CI's 120 (below, and ``doc/failures.rst``, "The clean-clone CI run takes 132 minutes"). ``make ci-time`` prints the same table for the last whole sign-off in ``build/signoff/mahtix``: each run's start, end, wall time and CPU in minutes from the first start, sorted by start, with the span and each bench's summed CPU. A run starts at the oldest file in its folder and ends at the last write of its ``command.log``, and its CPU is the ``cpu_s`` figure that the bench printed. A run that printed none reads "not printed".

The clean-clone ``.ci/run`` of commit 564a2cb (empty HOME, 8 cores; from about 20 minutes in, scratch decks and the dco bench at ss, 125 C beside it at normal priority for about 25 minutes, and from 45 minutes in two dco runs of ``make crossings`` at the lowest priority) took 4229 s and 29447 s of CPU, of which the sign-off's span was 69.5 minutes with 7.00 busy cores on average, and ended SIGNOFF FAIL, with 19 of 31 spec items passed and the three faults caught. The dco bench at ss, 125 C stalled in its probe run, which now runs once more from its initial conditions, and the dco_mismatch bench stopped at ss and ff on a seed whose I converter gives no edge (``doc/failures.rst``); every other unmet row printed its pending reason. The dco points took 623 to 848 s of one core, the model runs 18 to 23 minutes of wall time, and the loop runs started 16 to 17 minutes in and took 42 to 48 minutes.

The clean-clone ``.ci/run`` of commit aab861e (empty HOME, 8 cores, nothing else running) then took 4117 s and 29141 s of CPU, with a span of 67.5 minutes at 7.13 busy cores on average, and ended SIGNOFF OPEN: 25 of 31 spec items passed, every unmet one on the pending list, and the three faults caught. Every figure that the run of 564a2cb printed came out the same, and the dco bench at ss, 125 C, which now reran its stalled probe from its initial conditions, read the figures of the bench on commit e02abc8.

The clean-clone ``.ci/run`` of commit 734b569 (empty HOME, 8 cores, nothing else running but one niced loop run of a trial for about its first 10 minutes) took 7911 s and 53871 s of CPU, with a span of 130.3 minutes at 6.84 busy cores on average, past CI's 120 minutes (``doc/failures.rst``). Its sign-off ended SIGNOFF FAIL on one item alone: the pending row for step agreement in fallback, under which nothing failed once the converters were AC-coupled (10.92 %), which is now removed. 27 of 34 spec items passed, every other unmet one was on the pending list, and the three faults were caught.

The clean-clone ``.ci/run`` of commit 8fdd71a (empty HOME, 8 cores, nothing else running) took 7445 s and 50497 s of CPU, with a sign-off span of 122.4 minutes at 6.82 busy cores on average, and ended SIGNOFF OPEN: 27 of 33 spec items passed, every unmet one on the pending list, and the three faults caught. Every figure of the loop, dco, dco_mismatch, pd_mismatch and dac benches was that of the run of commit 734b569; the model bench's lock times and jitter estimates moved with its band run (above). It printed this table:

::

   run times of 38 runs under build/signoff/mahtix
   run                                      start      end     wall          cpu
                                              min      min      min          min
   dco/ff_temp_25                             0.0     12.8     12.8         12.8
   dco/tt_temp_-40                            0.0     12.6     12.6         12.6
   dco/ss_temp_25                             0.0     11.8     11.8         11.8
   dco/ff_temp_-40                            0.0     15.3     15.3         15.2
   dco/ss_temp_-40                            0.0     11.6     11.6         11.5
   dco/tt_temp_125                            0.0     12.0     12.0         11.9
   dco/tt_temp_25                             0.0     11.8     11.8         11.7
   dco/ss_temp_125                            0.0     11.7     11.7         11.6
   dco/ff_temp_125                           11.6     28.1     16.6         11.6
   dco_mismatch/tt                           11.7     52.1     40.4         41.9
   dco_mismatch/ss                           11.8     53.2     41.4         42.5
   dco_mismatch/ff                           11.8     56.2     44.4         46.0
   pd_mismatch/tt                            12.0     16.3      4.4          4.0
   pd_mismatch/ss                            12.6     20.8      8.1          6.3
   pd_mismatch/ff                            12.8     15.7      2.9          2.7
   model/tt                                  15.3     36.6     21.3         26.8
   model/ss                                  15.7     50.3     34.6         50.9
   model/ff                                  16.4     40.0     23.6         27.9
   loop/tt_fallback_0                        20.8     98.4     77.6         84.5
   loop/tt_fallback_1                        28.1    103.2     75.1         97.9
   loop/ss_fallback_0                        36.6    106.3     69.8         77.9
   loop/ff_fallback_0                        40.0    112.0     72.0         90.7
   logic/tt                                  50.3     51.3      1.0          1.1
   flow/tt                                   51.3     64.0     12.7         16.4
   dco/tt_cwire_3e-16                        52.1     72.8     20.6         14.3
   dco/ss_cwire_3e-16                        53.2     73.7     20.5         13.9
   dco/ff_cwire_3e-16                        56.2     76.6     20.4         14.3
   pd_mismatch/tt_cwire_3e-16                64.0     70.5      6.5          4.4
   pd_mismatch/ss_cwire_3e-16                70.5     83.1     12.6          9.2
   pd_mismatch/ff_cwire_3e-16                72.8     78.7      6.0          3.7
   dac/tt                                    73.7     77.3      3.6          2.6
   dac/ss                                    76.6     80.2      3.6          2.8
   dac/ff                                    77.3     80.3      3.0          2.4
   detector_tail_one_fin: pd_mismatch/tt    112.0    117.7      5.7          5.6
   detector_tail_one_fin: pd_mismatch/ss    112.0    121.6      9.6          9.4
   ndiv_min_off_by_one: logic/tt            112.0    112.6      0.5          1.0
   clock_period_dropped_zero: flow/tt       112.0    119.7      7.7         17.5
   detector_tail_one_fin: pd_mismatch/ff    117.7    122.4      4.6          4.5

   span 122.4 min from the first start to the last end (detector_tail_one_fin: pd_mismatch/ff)
   CPU 833.9 min summed over 38 of 38 runs, 0 runs with cpu_s not printed
   average load 6.82 cores over the span
   CPU by bench:
     dac               7.8 min over 3 runs, longest wall 3.6 min
     dco             153.2 min over 12 runs, longest wall 20.6 min
     dco_mismatch    130.4 min over 3 runs, longest wall 44.4 min
     flow             34.0 min over 2 runs, longest wall 12.7 min
     logic             2.1 min over 2 runs, longest wall 1.0 min
     loop            351.0 min over 4 runs, longest wall 77.6 min
     model           105.5 min over 3 runs, longest wall 34.6 min
     pd_mismatch      50.0 min over 9 runs, longest wall 12.6 min

The loop runs set the span. They start when the dco, dco_mismatch, pd_mismatch and model runs before them in the limits file free their places, 21, 28, 37 and 40 minutes in, and take 70 to 78 minutes of wall time for 78 to 98 minutes of CPU, where the loop bench took 63 minutes of CPU at tt outside signoff on commit e8a6eef. From 15 to 83 minutes in, the machine's load average stood at 10 to 17 on its 8 cores in readings taken about every ten minutes: the model runs' two mode threads and jitter runs, the dco_mismatch runs' two seed workers, the loop runs' drift passes and settling runs, and from 51 minutes the flow's four threads and the later dco, pd_mismatch and dac runs. Every run that shares the cores so takes more CPU as well as more wall time. Only the loop runs were left from 83 minutes, and the faults then took 10.4 minutes, the detector slip's pd_mismatch run at ss 9.6 of them.
