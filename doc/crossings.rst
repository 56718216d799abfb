Oscillator at the crossings
===========================

The oscillator reaches 3.25 to 4.75 GHz in each of its two modes, reduced swing (200 mV) and fallback (400 mV), through 32 bands of its capacitor bank and the 10-bit fine DAC within each band. Its rows hold when band 31 at fine 0 lies at or below 3.25 GHz, band 0 at fine 1023 at or above 4.75 GHz, and adjacent bands overlap by at least 20 % of a band over the range. The specification's corners move the transistors, the supply, the temperature and the passives together (ss at 0.665 V with rscale = cscale = 1.2, ff at 0.735 V with 0.8), each at -40, 25 and 125 C. The crossings on this page take them apart, so that you can see whether the oscillator depends on the corners' own pairings.

Running the crossings
---------------------

Run ``make crossings``. It runs the dco bench once at each point of the first table, two points at a time at the lowest priority (``nice -n 19``), and fails when any point fails, after the others have run. Each point writes its log to ``build/crossings/POINT.log`` and its ngspice runs to ``build/run/dco_POINT/``. To run one point alone, run ``make crossing-POINT``. The settings reach the bench through its ``--corner``, ``--temp``, ``--vdd``, ``--rscale`` and ``--cscale`` options, and ``cwire`` stays at the corner's 0.15 fF. Each point took 968 to 1175 s of ngspice CPU in the run on the circuit of commit 0420b3c, with up to eight other runs on the machine.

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

Every figure below is from the schematic, in one ``make crossings`` run on the circuit of commit 0420b3c, outside signoff, with the current-mirror replica amplifier, 128-fin loads and the AC-coupled converters, each mode at the trim code that the sequencer's search picks at that point. Every point covered 3.25 to 4.75 GHz with no gap in both modes and met every row, so no case was added as a row and none is listed as a failure.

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
     - 2.053 GHz
     - 5.944 GHz
     - 49.07 %
     - 2.091 GHz
     - 5.996 GHz
     - 45.86 %
   * - ``ff_hot_low``
     - 2.323 GHz
     - 6.745 GHz
     - 65.82 %
     - 2.487 GHz
     - 7.067 GHz
     - 67.83 %
   * - ``ss_fast_passives``
     - 2.034 GHz
     - 5.881 GHz
     - 60.30 %
     - 2.136 GHz
     - 6.054 GHz
     - 55.44 %
   * - ``ff_slow_passives``
     - 2.445 GHz
     - 7.056 GHz
     - 55.60 %
     - 2.497 GHz
     - 7.121 GHz
     - 58.09 %

The top of the range has the least margin at ``ss_fast_passives`` (5.881 GHz in reduced swing), and the bottom at ``ff_slow_passives`` (2.497 GHz in fallback). Both are further from their rows than the corners themselves: ss at 125 C with its own slow passives reached 5.631 GHz in reduced swing (dco bench outside signoff on the same circuit), and at ff, 125 C and 0.735 V the bottom of fallback lay at 2.694 GHz in the clean-clone ``signoff run`` of commit 564a2cb.

Band 8 at fine 0 moved no more than 0.078 % from the probe to the end of the run at any point (``ff_hot_low`` in fallback), against the bench's 1 % limit.
