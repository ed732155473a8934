.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature
     - r1, gm1
     - f0 at -40, 27, 125 C (MHz)
     - f0 shift, 100 mV tone (%)
     - r1, gm1 at 1.62 V
     - r1, gm1 at 1.98 V
   * - tt
     - tt, 1.8 V, 27 C
     - 6, 14
     - 1.764, 1.596, 1.418
     - -2.2
     - 6, 15
     - 6, 13
   * - ss_cold
     - ss, 1.62 V, -40 C, R and C high
     - 2, 23
     - 1.766, 1.593, 1.410
     - -2.4
     - 2, 23
     - 2, 21
   * - ff_hot
     - ff, 1.98 V, 125 C, R and C low
     - 12, 8
     - 1.761, 1.599, 1.421
     - -2.1
     - 13, 10
     - 12, 8
   * - ff_hot_low
     - ff, 1.62 V, 125 C, R and C low
     - 13, 10
     - 1.757, 1.594, 1.415
     - -1.8
     - 13, 10
     - 12, 8
   * - fs_hot_low
     - fs, 1.62 V, 125 C, R and C high
     - 2, 21
     - 1.778, 1.600, 1.388
     - -1.3
     - 2, 21
     - 2, 19
