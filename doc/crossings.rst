Crossings
=========

The five locked corners leave out some crossings of process, supply,
temperature and R and C. ``make crossings`` runs the ``trim``, ``wake`` and
``stability`` benches at four of them, and the ``trim`` bench's ten
fixed-seed mismatch samples at ff_hot_low and fs_hot_low. Its configuration,
benches/crossings.toml, is kept outside signoff/, so CI never runs it, and the
rows it prints are judged against the locked limits but sign nothing off.

The figures below are schematic figures from the run of 2026-12-25 on commit
6aea90f (its summary says the work tree was dirty: the uncommitted files were
layout scripts and documents, which the crossings configuration does not
read). Every case ran. The only row missed anywhere is the f0 drift stretch
goal of 8%, which no corner meets either.

Crossings
---------

f0 and Q are at 27 C after trim at the crossing's own supply. THD is at the
crossing's temperature, drift is from -40 to 125 C at that trim, and wake is
the slowest of the four start states.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Codes r1, gm1
     - f0 (MHz)
     - Q
     - Drift (%)
     - THD (%)
     - Wake (us)
     - PM core, out (deg)
     - GM core, out (dB)
     - Lag (deg)
   * - ss, 1.62 V, -40 C, R and C low
     - 13, 11
     - 1.585
     - 0.974
     - 10.90
     - 0.385
     - 1.66
     - 90.3, 71.0
     - 18.5, 17.2
     - 3.60
   * - ff, 1.98 V, 125 C, R and C high
     - 2, 16
     - 1.588
     - 0.953
     - 11.68
     - 0.276
     - 1.75
     - 92.2, 77.4
     - 16.7, 15.6
     - 6.46
   * - ss, 1.62 V, 125 C, R and C high
     - 2, 22
     - 1.595
     - 0.946
     - 11.48
     - 0.324
     - 1.61
     - 92.0, 78.6
     - 16.5, 15.7
     - 6.58
   * - sf, 1.98 V, 125 C, R and C low
     - 13, 9
     - 1.584
     - 0.995
     - 10.77
     - 0.203
     - 1.92
     - 90.0, 69.9
     - 16.7, 15.1
     - 4.97

At the other supply end of each crossing, f0 after trim lies between 1.581 and
1.595 MHz and Q between 0.945 and 0.990.

Mismatch samples
----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes r1, gm1
     - f0 (MHz)
     - Q
     - Drift (%)
     - THD (%)
   * - ff_hot_low, ten samples
     - 13 to 14, 8 to 13
     - 1.581 to 1.600
     - 0.967 to 1.004
     - 10.80 to 11.51
     - 0.307 to 0.449
   * - fs_hot_low, ten samples
     - 2 to 3, 17 to 27
     - 1.586 to 1.599
     - 0.936 to 0.986
     - 12.63 to 13.28
     - 0.501 to 0.632

The widest gm1 code among the samples is 27 (fs_hot_low, sample 8), four codes
from the end of the DAC.
