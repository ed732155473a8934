Crossings
=========

The five locked corners leave out some crossings of process, supply,
temperature and R and C. ``make crossings`` runs the ``trim``, ``wake`` and
``stability`` benches at four of them, and the ``trim`` bench's ten
fixed-seed mismatch samples at ff_hot_low and fs_hot_low. Its configuration,
benches/crossings.toml, is kept outside signoff/, so CI never runs it, and the
rows it prints are judged against the locked limits but sign nothing off.

The figures below come from the run of 2026-12-25 on commit 2499dab, with a
clean work tree. The DDCCTA cells and the R1 ladder are simulated from their
extracted netlists, the bias cell and the top level from their schematics.
At that commit the ``trim`` and ``wake`` benches still searched the codes by
successive approximation on the transistors. The circuits have not changed
since, and the codes that the trim controller finds on the model are the
same or one code apart at the five locked corners (a signoff sim run of the
trim bench on the circuits of commit b68d844 against the CI sign-off run of
commit 51c1c59).
Every case ran. The only row missed anywhere is the f0 drift stretch goal of
8%, which no corner meets either.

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
     - 13, 12
     - 1.591
     - 0.988
     - 10.92
     - 0.368
     - 1.71
     - 89.7, 69.9
     - 17.7, 17.2
     - 3.99
   * - ff, 1.98 V, 125 C, R and C high
     - 2, 17
     - 1.594
     - 0.963
     - 11.76
     - 0.295
     - 1.76
     - 91.4, 75.7
     - 16.3, 16.0
     - 6.89
   * - ss, 1.62 V, 125 C, R and C high
     - 2, 23
     - 1.593
     - 0.956
     - 11.52
     - 0.300
     - 1.68
     - 91.3, 76.8
     - 16.2, 15.9
     - 7.09
   * - sf, 1.98 V, 125 C, R and C low
     - 12, 8
     - 1.578
     - 0.963
     - 10.74
     - 0.218
     - 1.95
     - 89.1, 68.3
     - 16.3, 15.4
     - 5.35

At the other supply end of each crossing, f0 after trim lies between 1.591 and
1.598 MHz and Q between 0.954 and 1.004.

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
     - 12 to 13, 9 to 11
     - 1.586 to 1.600
     - 0.972 to 0.998
     - 10.70 to 11.42
     - 0.308 to 0.442
   * - fs_hot_low, ten samples
     - 2, 19 to 24
     - 1.588 to 1.598
     - 0.936 to 0.962
     - 12.87 to 13.46
     - 0.454 to 0.695

An earlier run on the schematic (commit 6aea90f, before the cells were drawn)
put the widest gm1 code among the samples at 27 (fs_hot_low). On the extracted
cells it is 24, seven codes from the end of the DAC.
