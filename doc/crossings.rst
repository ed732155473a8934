Crossings
=========

The five locked corners leave out some crossings of process, supply,
temperature and R and C. ``make crossings`` runs the ``trim``, ``tone``,
``wake`` and ``stability`` benches at four of them, and the ``trim`` and
``tone`` benches' ten fixed-seed mismatch samples at ff_hot_low and
fs_hot_low. Its configuration, benches/crossings.toml, is kept outside
signoff/, so CI never runs it. The rows it prints are the locked ones, judged
against the locked limits, and sign nothing off. The own rows of the sign-off
configuration (THD at 200 mV among them) are not judged there, so their
figures are read off the logs below.

The figures come from the run of 2026-12-25 on commit 1f00102, with a clean
work tree and all 20 cases run to the end. ``make crossings`` does not build
the layouts itself: a first launch in the same fresh clone, before
``make layout``, marked every case FAILED because build/layout/ddccta.gds was
missing, and the run above followed ``make layout``. The DDCCTA cells and the R1 ladder
are simulated from their extracted netlists, the bias cell, C1 and C2 and the
top level from their schematics. The codes are those that the trim controller
finds on the real-number model.

Of the locked rows, only the f0 drift stretch goal of 8% is missed, as at the
five locked corners. Three figures outside the locked rows need reading:

- bp THD at 200 mV reaches 1.007% at ss_cold_rc_low and 1.04 to 1.44% over
  the samples at ff_hot_low and fs_hot_low, against the 1% of the own row
  that is already on the pending list.
- Over the samples, f0 after trim spreads from 1.572 to 1.716 MHz, and five of
  the twenty samples lie above 1.664 MHz (4% over 1.6 MHz). The model takes
  typical parameters and not the sample's own, so its f0 is 0.3 to 7.2% off
  the transistors' there. No locked row judges f0 over the samples, and this
  is the finding on the pending list under the model's samples.
- After release bp swings up to 954 mV from its final level before it
  settles, as at the locked corners (pending, the wake overshoot).

Crossings
---------

f0 and Q are at 27 C after trim at the crossing's own supply. THD is at the
crossing's temperature, drift is from -40 to 125 C at that trim, and wake is
the slowest of the four start states, for lp and for bp.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Codes r1, gm1
     - f0 (MHz)
     - Q
     - Drift (%)
     - THD 100 mV (%)
     - THD 200 mV (%)
   * - ss, 1.62 V, -40 C, R and C low
     - 12, 10
     - 1.610
     - 0.997
     - 11.26
     - 0.411
     - 1.007
   * - ff, 1.98 V, 125 C, R and C high
     - 3, 21
     - 1.608
     - 1.003
     - 12.81
     - 0.220
     - 0.549
   * - ss, 1.62 V, 125 C, R and C high
     - 2, 21
     - 1.611
     - 0.949
     - 11.94
     - 0.336
     - 0.831
   * - sf, 1.98 V, 125 C, R and C low
     - 12, 9
     - 1.619
     - 1.011
     - 11.54
     - 0.198
     - 0.594

.. list-table::
   :header-rows: 1

   * - Crossing
     - Wake lp, bp (us)
     - bp peak (mV)
     - PM core, out (deg)
     - GM core, out (dB)
     - Lag (deg)
   * - ss, 1.62 V, -40 C, R and C low
     - 1.72, 1.77
     - -954
     - 90.4, 72.0
     - 13.0, 12.1
     - 3.33
   * - ff, 1.98 V, 125 C, R and C high
     - 2.16, 2.02
     - 937
     - 91.8, 79.8
     - 12.7, 11.6
     - 5.83
   * - ss, 1.62 V, 125 C, R and C high
     - 1.88, 1.94
     - -822
     - 92.2, 79.4
     - 11.8, 11.0
     - 5.72
   * - sf, 1.98 V, 125 C, R and C low
     - 2.16, 2.24
     - 828
     - 89.3, 70.3
     - 11.9, 10.8
     - 4.39

The core loop's margins are the worst of r1 codes 0, 8 and 15. At the other
supply end of each crossing, f0 after trim lies between 1.609 and 1.613 MHz
and Q between 0.952 and 1.004. The model's f0 is within 1.11 to 1.51% of the
transistors', its wake time within -15.3 to +12.9%, and its bp THD within
-15.2 to -2.0%.

Mismatch samples
----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes r1, gm1
     - f0 (MHz)
     - Q
     - Drift (%)
     - THD 100 mV (%)
     - THD 200 mV (%)
   * - ff_hot_low, ten samples
     - 11 to 13, 9 to 12
     - 1.572 to 1.716
     - 0.994 to 1.037
     - 11.58 to 12.44
     - 0.326 to 0.472
     - 1.038 to 1.440
   * - fs_hot_low, ten samples
     - 2 to 3, 20 to 26
     - 1.584 to 1.701
     - 0.962 to 1.010
     - 13.58 to 14.21
     - 0.380 to 0.522
     - 1.190 to 1.405

The widest gm1 code among the samples is 26 (fs_hot_low, samples 8 and 10),
five codes from the end of the DAC. The model's bp THD lies 27.3% below to
25.5% above the transistors' over the samples, inside the 30% of its row.
