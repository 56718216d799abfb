.. Written by python3 -m mahtix.wire_loads from the values.csv of the clean-clone signoff run of commit aab861e; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Limit
     - 0.15 fF
     - 0.30 fF
     - Margin, 0.15 fF
     - Margin, 0.30 fF
     - Move
   * - range_rs_high
     - ff
     - at least 4.75 GHz
     - 7.4575
     - 7.3911
     - 2.707
     - 2.641
     - -0.0664
   * - range_rs_high
     - ss
     - at least 4.75 GHz
     - 5.616
     - 5.5903
     - 0.866
     - 0.8403
     - -0.0257
   * - range_rs_high
     - tt
     - at least 4.75 GHz
     - 6.3625
     - 6.3131
     - 1.612
     - 1.563
     - -0.0494
   * - range_fb_high
     - ff
     - at least 4.75 GHz
     - 7.3791
     - 7.3132
     - 2.629
     - 2.563
     - -0.0659
   * - range_fb_high
     - ss
     - at least 4.75 GHz
     - 5.5094
     - 5.472
     - 0.7594
     - 0.722
     - -0.0374
   * - range_fb_high
     - tt
     - at least 4.75 GHz
     - 6.5943
     - 6.5434
     - 1.844
     - 1.793
     - -0.0509
   * - overlap_rs
     - ff
     - at least 20 %
     - 54.94
     - 55.5
     - 34.94
     - 35.5
     - +0.56
   * - overlap_rs
     - ss
     - at least 20 %
     - 57.45
     - 59.28
     - 37.45
     - 39.28
     - +1.83
   * - overlap_rs
     - tt
     - at least 20 %
     - 53.57
     - 54.97
     - 33.57
     - 34.97
     - +1.4
   * - pd_offset
     - ff
     - at most 8 ps
     - 1.89
     - 2.698
     - 6.11
     - 5.302
     - -0.808
   * - pd_offset
     - ss
     - at most 8 ps
     - 6.706
     - 3.909
     - 1.294
     - 4.091
     - +2.797
   * - pd_offset
     - tt
     - at most 8 ps
     - 1.886
     - 3.297
     - 6.114
     - 4.703
     - -1.411
