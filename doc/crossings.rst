Oscillator at the crossings
===========================

The oscillator reaches 3.25 to 4.75 GHz in each of its two modes, reduced swing (200 mV) and fallback (400 mV), through 32 bands of its capacitor bank and the 10-bit fine DAC within each band. Its rows hold when band 31 at fine 0 lies at or below 3.25 GHz, band 0 at fine 1023 at or above 4.75 GHz, and adjacent bands overlap by at least 20 % of a band over the range. The specification's corners move the transistors, the supply, the temperature and the passives together (ss at 0.665 V with rscale = cscale = 1.2, ff at 0.735 V with 0.8), each at -40, 25 and 125 C. The crossings on this page take them apart, so that you can see whether the oscillator depends on the corners' own pairings.

Running the crossings
---------------------

Run ``make crossings``. It runs the dco bench once at each point of the first table, two points at a time at the lowest priority (``nice -n 19``), and fails when any point fails, after the others have run. Each point writes its log to ``build/crossings/POINT.log`` and its ngspice runs to ``build/run/dco_POINT/``. To run one point alone, run ``make crossing-POINT``. The settings reach the bench through its ``--corner``, ``--temp``, ``--vdd``, ``--rscale`` and ``--cscale`` options, and ``cwire`` stays at the corner's 0.15 fF. Each point took 453 to 518 s of ngspice CPU.

.. list-table::
   :header-rows: 1

   * - Point
     - Transistors
     - Supply
     - Temperature
     - rscale, cscale
   * - ``ss_cold`` (slow and cold)
     - ss
     - 0.665 V
     - -40 C
     - 1.2
   * - ``ff_hot_low`` (fast and hot at low supply)
     - ff
     - 0.665 V
     - 125 C
     - 0.8
   * - ``ss_fast_passives`` (slow transistors, fast passives)
     - ss
     - 0.665 V
     - 125 C
     - 0.8
   * - ``ff_slow_passives`` (fast transistors, slow passives)
     - ff
     - 0.735 V
     - -40 C
     - 1.2

Results
-------

Every figure below is from the schematic, in one ``make crossings`` run on commit 1aae45a, outside signoff. Every point covered 3.25 to 4.75 GHz with no gap in both modes and met every row, so no case was added as a row and none is listed as a failure.

.. list-table::
   :header-rows: 1

   * - Point
     - Reduced swing lowest
     - Reduced swing highest
     - Reduced swing least overlap
     - Fallback lowest
     - Fallback highest
     - Fallback least overlap
   * - Row
     - at most 3.25 GHz
     - at least 4.75 GHz
     - at least 20 %
     - at most 3.25 GHz
     - at least 4.75 GHz
     - at least 20 %
   * - ``ss_cold``
     - 2.009 GHz
     - 5.819 GHz
     - 46.43 %
     - 2.029 GHz
     - 5.811 GHz
     - 44.27 %
   * - ``ff_hot_low``
     - 2.425 GHz
     - 6.898 GHz
     - 65.41 %
     - 2.665 GHz
     - 7.361 GHz
     - 58.23 %
   * - ``ss_fast_passives``
     - 2.026 GHz
     - 5.793 GHz
     - 54.09 %
     - 2.143 GHz
     - 6.014 GHz
     - 49.31 %
   * - ``ff_slow_passives``
     - 2.439 GHz
     - 7.007 GHz
     - 54.48 %
     - 2.497 GHz
     - 7.083 GHz
     - 56.01 %

The top of the range has the least margin at ``ss_fast_passives`` (5.793 GHz in reduced swing), and the bottom at ``ff_hot_low`` (2.665 GHz in fallback). Both are further from their rows than the corners themselves. In the clean-clone ``signoff run`` of commit 29767b7, ss at 125 C with its own slow passives reached only 5.110 GHz with 36.3 % of overlap in reduced swing, and at ff, 125 C and 0.735 V the bottom of fallback lay at 2.990 GHz. The fast passives lift the top at ss, and the low supply lowers the bottom at ff, so the corners' pairings remain the tighter cases for this block.

Band 8 at fine 0 moved no more than 0.039 % from the probe to the end of the run at any point, against the bench's 1 % limit. At ``ff_slow_passives`` the reduced-swing probe run stalled once at its 1.5 ps step and ran again at 1 ps, which the bench does by itself.
