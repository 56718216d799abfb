.. Written by python3 -m mahtix.wire_loads from the values.csv of the clean-clone signoff run of commit 0a0f87f; do not edit by hand.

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
     - 7.4941
     - 7.4249
     - 2.744
     - 2.675
     - -0.0692
   * - range_rs_high
     - ss
     - at least 4.75 GHz
     - 5.1095
     - 5.0749
     - 0.3595
     - 0.3249
     - -0.0346
   * - range_rs_high
     - tt
     - at least 4.75 GHz
     - 6.3624
     - 6.3134
     - 1.612
     - 1.563
     - -0.049
   * - range_fb_high
     - ff
     - at least 4.75 GHz
     - 7.4647
     - 7.3972
     - 2.715
     - 2.647
     - -0.0675
   * - range_fb_high
     - ss
     - at least 4.75 GHz
     - 5.3111
     - 5.2744
     - 0.5611
     - 0.5244
     - -0.0367
   * - range_fb_high
     - tt
     - at least 4.75 GHz
     - 6.5084
     - 6.458
     - 1.758
     - 1.708
     - -0.0504
   * - overlap_rs
     - ff
     - at least 20 %
     - 52.45
     - 52.8
     - 32.45
     - 32.8
     - +0.35
   * - overlap_rs
     - ss
     - at least 20 %
     - 36.26
     - 38.12
     - 16.26
     - 18.12
     - +1.86
   * - overlap_rs
     - tt
     - at least 20 %
     - 52.72
     - 54.32
     - 32.72
     - 34.32
     - +1.6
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
