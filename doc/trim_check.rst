Trim table check
================

The sequencer trims the swing by reading the swing comparator at each trim code it tries, from code 15 down, after the bias wait at the reset codes (band 16, fine 512, trim 8). The benches need the comparator's answer at all 16 codes, the table, to know which code the search ends at.

The dco, loop, model and dco_mismatch benches read the table from operating points (``trim.quick_table``). With pref held at its settled level, an operating point of the fine DAC and the replica at each trim code gives the comparator's two inputs (rep and swref), and a 9 ns run of comparator copies behind their own filters, one copy for each code near the threshold, gives the answers there. The codes further from the threshold take the answer of the nearest code read. This costs about 15 s of CPU a mode.

The table can also be read as the logic makes it, in a transient of the deck without the ring that holds each code six reference cycles from code 15 down (``trim.comparator_table``), at 190 to 350 s of CPU a mode.

Running the check
-----------------

Run ``make trim-check``. It settles the bias at the reset codes at every point of the dco bench, as that bench does, reads both tables in both modes from that bias, and fails if any table differs. It runs four points at a time at the lowest priority (``TRIM_CHECK_JOBS``), and writes its runs to ``build/run/trim_check/``. It is not part of CI.

Results
-------

Both tables were the same at every point in both modes, 24 tables in all (``make trim-check`` on commit 5689687, schematic). The table reads 1 from the code shown up to code 15.

.. list-table::
   :header-rows: 1

   * - Point
     - Reduced swing
     - Fallback
   * - tt at -40, 25 C and with the wire loads doubled
     - 9
     - 9
   * - tt, 125 C
     - 9
     - 10
   * - ss at -40 and 25 C
     - 9
     - 9
   * - ss, 125 C, and with the wire loads doubled
     - 8
     - 9
   * - ff at -40, 25 C and with the wire loads doubled
     - 9
     - 9
   * - ff, 125 C
     - 9
     - 10
