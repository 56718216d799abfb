.. Written by python3 -m mahtix.wire_loads --loop-log from the loop bench log of the loop bench outside signoff on commit 9d25f49; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Limit
     - 0.15 fF
     - 0.30 fF
     - Margin, 0.30 fF
   * - lock_tt_rs
     - tt fallback=0
     - at least 1
     - not given
     - 1
     - 0
   * - spur
     - tt fallback=0
     - at most -35 dBc
     - not given
     - -52.55
     - 17.55
