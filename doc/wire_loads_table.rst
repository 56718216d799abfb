.. Written by python3 -m mahtix.wire_loads from the values.csv of the clean-clone .ci/run of commit 8fdd71a; do not edit by hand.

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
     - 7.4669
     - 7.3889
     - 2.717
     - 2.639
     - -0.078
   * - range_rs_high
     - ss
     - at least 4.75 GHz
     - 5.6307
     - 5.5878
     - 0.8807
     - 0.8378
     - -0.0429
   * - range_rs_high
     - tt
     - at least 4.75 GHz
     - 6.3636
     - 6.3096
     - 1.614
     - 1.56
     - -0.054
   * - range_fb_high
     - ff
     - at least 4.75 GHz
     - 7.3795
     - 7.3045
     - 2.63
     - 2.554
     - -0.075
   * - range_fb_high
     - ss
     - at least 4.75 GHz
     - 5.5064
     - 5.4647
     - 0.7564
     - 0.7147
     - -0.0417
   * - range_fb_high
     - tt
     - at least 4.75 GHz
     - 6.5923
     - 6.5345
     - 1.842
     - 1.785
     - -0.0578
   * - overlap_rs
     - ff
     - at least 20 %
     - 54.8
     - 55.41
     - 34.8
     - 35.41
     - +0.61
   * - overlap_rs
     - ss
     - at least 20 %
     - 58.07
     - 59.28
     - 38.07
     - 39.28
     - +1.21
   * - overlap_rs
     - tt
     - at least 20 %
     - 53.27
     - 54.79
     - 33.27
     - 34.79
     - +1.52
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
