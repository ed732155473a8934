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
     - 6, 14
     - 6, 13
   * - ss_cold
     - ss, 1.62 V, -40 C, R and C high
     - 2, 22
     - 1.752, 1.581, 1.400
     - -2.5
     - 2, 22
     - 2, 20
   * - ff_hot
     - ff, 1.98 V, 125 C, R and C low
     - 12, 8
     - 1.761, 1.599, 1.421
     - -2.1
     - 12, 9
     - 12, 8
   * - ff_hot_low
     - ff, 1.62 V, 125 C, R and C low
     - 12, 9
     - 1.764, 1.601, 1.421
     - -1.9
     - 12, 9
     - 12, 8
   * - fs_hot_low
     - fs, 1.62 V, 125 C, R and C high
     - 2, 20
     - 1.762, 1.587, 1.377
     - -1.3
     - 2, 20
     - 2, 18
