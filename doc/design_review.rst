Design review
=============

The architecture was reviewed before any circuit was drawn. The reviewers had
only the specification and the plan, and worked concrete cases through it by
hand. Each fault they could show is listed below with its fix and the run in
this project that now covers it. A second reading of the plan later added the
trim-tone, handshake and wake cases at the end of the table (10 to 12). The
figures in the last column are schematic figures from ``signoff sim`` runs of
the named bench on the netlists of commit afb733e. The CI sign-off run of commit
be82f68 gave the same figures for the rows it judges.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The DDCCTA had no input for the TA's second gate. Tied to y2 it turns the
       filter into a first-order lowpass, tied to y3 it puts a right-half-plane
       pole at gm1/C2 and latches lp.
     - serious
     - Port ``ref`` on ``ddccta``, tied to vcm in all three cells.
     - ``ac`` bench at tt (rows bandpass_tt and bandpass), and the TA figures of
       the ``ddccta_block`` bench with ref driven.
   * - 2
     - Asleep at ff_hot the gate of U1's X PMOS floats, and vdd feeds R1 into
       the vcm pin (up to 100 uA against the 2 uA limit).
     - serious
     - Port ``pdb`` pulls the X and Z PMOS gates to vdd asleep. Every path from
       vdd to a pin passes an off regular-Vt device.
     - ``supply`` bench at ff_hot (row idd_sleep), which prints the current into
       the vcm pin beside it (``sleep_vcm_ua``).
   * - 3
     - The output follower lags 2.6 to 4.4 degrees at 1.6 MHz into 2.4 pF, which
       moves the bp phase-zero 2 to 4% low against an ideal model.
     - serious
     - f0 is measured at the pins, the model will carry the measured follower
       and X-loop poles, and the follower lag is held near 3 degrees.
     - ``trim`` bench at three corners (row f0_trimmed), ``stability`` bench
       (``out_lag_deg``).
   * - 4
     - A planted swap of two R1 segments cannot fail q_trimmed, because the
       search ends at code 0 or 15 at the outer corners.
     - serious
     - Planted fault moved to the DAC MSB branch of ``bias``.
     - Fault on f0_trimmed, planted once the model exists (pending).
   * - 5
     - A missing PMOS pull-up in ``bias`` cannot move idd_sleep, because that
       line is fed from nbias, which is off asleep.
     - serious
     - Planted fault moved to the nbias pull-down, driven from pdb instead of pd.
     - ``[[fault]]`` with the patch under tests/faults. In this design it cannot
       move idd_sleep either, because every DDCCTA has its own supply header
       that is off asleep (0.016 uA from the supply bench at ff_hot on a patched
       copy, schematic). Awake it holds
       nbias at ground, and the bias check (tests/bias_check.py) catches it.
   * - 6
     - The pins bp and lp shared names with the C1 and C2 nodes, so both 2 pF
       loads would sit on the integrators and pull f0 down about 17%.
     - minor
     - Internal nodes hp, bpi and lpi. The pins are the followers' X terminals.
     - ``ac`` and ``trim`` benches measure v(bp)/v(in) at the pins.
   * - 7
     - The current budget gave U1 200 uA and each follower 100 uA, though all
       three are the same cell.
     - minor
     - Budget per cell (about 150 uA) times three, plus the bias.
     - ``supply`` bench at tt (row idd_awake).
   * - 8
     - The trim budget swapped the corner signs of the bandwidth residue and
       counted half the quantisation step.
     - minor
     - Residues and one-sided steps corrected. The model is aimed at 0.5% in f0.
     - ``trim`` bench at three corners and its mismatch samples (rows
       f0_trimmed, q_trimmed, q_trimmed_mismatch).
   * - 9
     - The wake budget slewed C2 on 30 uA, which the TA tail cannot hold at
       ss_cold. At about 7 uA C2 takes 1.3 us a volt.
     - minor
     - TA tail stated near 12 uA and the wake budget redone.
     - ``wake`` bench at three corners (row wake_up).
   * - 10
     - The trim tone had no stated amplitude. The TA compresses at 100 mV, so
       a tester trimming with the rated tone leaves the small-signal f0 high.
     - serious
     - The tone is limited to 20 mV peak in the trim controller description.
       The shift at 100 mV is recorded on the transistors.
     - ``trim`` bench prints ``tone_shift_pct``: -2.5% at tt, -1.4% to -3.6%
       over the corners, so the case holds at about a quarter of the feared
       size.
   * - 11
     - The trim handshake did not say when ``flag_valid`` falls, so one long
       tester answer could decide several bits on successive clocks.
     - serious
     - Four-phase handshake per bit, synchronised ``flag_valid``, ``flag``
       stable while it is high, flag polarity stated (trim controller
       description).
     - Controller bench with long asynchronous answers, not built yet
       (pending, trim_ctrl).
   * - 12
     - A wake bench that starts awake at mid codes skips the 1 V slew of C1 and
       C2 and flatters the TA tail at ff_hot.
     - serious
     - ``wake`` trims each corner first and starts asleep with bpi and lpi at
       either rail, all four combinations, and reports the slowest.
     - ``wake`` bench at three corners (row wake_up): 1.59 us at tt, 1.74 us at
       ss_cold, 1.82 us at ff_hot, so the hold switches of finding 9 are not
       needed.
