.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature
     - At 1.6 MHz (nV/rtHz)
     - 0.8 to 3.2 MHz (uV rms)
   * - tt
     - tt, 1.8 V, 27 C
     - 186
     - 241
   * - ss_cold
     - ss, 1.62 V, -40 C, R and C high
     - 173
     - 220
   * - ff_hot
     - ff, 1.98 V, 125 C, R and C low
     - 199
     - 272
   * - ff_hot_low
     - ff, 1.62 V, 125 C, R and C low
     - 198
     - 271
   * - fs_hot_low
     - fs, 1.62 V, 125 C, R and C high
     - 194
     - 270
