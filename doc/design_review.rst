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

Review of the first cut
-----------------------

The first cut met every transistor row at tt, ss_cold and ff_hot. A second
review ran the sign-off benches at six more crossings and worked operating
points by hand, and its findings are listed below under the numbers of the
design review's own section, "Review of the first cut". Since then the lock
holds five corners, f0 and Q after trim at both supply ends, and THD over ten
fixed-seed mismatch samples at tt. In the last column the rows' figures come
from the CI sign-off run of commit 51c1c59, and the block figures (Iz/Ix, Z
resistance, follower lag) from a ``signoff sim`` run of the ``ddccta_block``
and ``stability`` benches at the five corners on commit 8e30af0. In both the
DDCCTA and the R1 ladder are extracted, the bias cell and the top level
schematic. The failures met on the way are in the design failures notes.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - At 1.62 V and 125 C the X and Z PMOS cascodes were in triode, because
       ``pcas`` hung one diode below ``vddi``. Z fell to 47 kOhm, Iz/Ix rose
       to 1.28, Q after trim was 0.84 and THD 3.4 to 3.6%.
     - serious
     - Replica bias in each cell (Mr1 copies Mpx in triode, Mr2 copies the
       cascode), wider output devices and cascodes, a wider header.
     - ``ddccta_block`` at the five corners: Iz/Ix 1.016 to 1.035, Z at
       z = 1.1 V 333 kOhm or more. Rows q_trimmed (0.945 to 0.979) and thd_bp
       (0.54% worst, fs_hot_low).
   * - 11
     - The mirror output Mpn was in triode at ff and fs, 125 C, because the
       lvt Vth at L = 0.35 um falls to 0.04 V there.
     - serious
     - Mirror and output devices at L = 0.75 um, at one current density.
     - Row f0_drift: 13.18% worst (fs_hot_low), against 17.1% before.
       ``stability`` out_lag_deg 5.0 to 7.7 degrees, X offset 3.0 mV or less
       in ``ddccta_block``.
   * - 12
     - Both trims ran to their ends.
     - serious
     - R1 ladder widened to 6.48 to 15.17 kOhm at tt (ratio 2.34) and the
       fixed part of the gm1 DAC cut to 23 units.
     - Rows f0_trimmed and q_trimmed at both supply ends of the five corners:
       r1 codes 2 to 12, gm1 codes 8 to 22.
   * - 13
     - THD depended on how well the follower pairs matched, because each
       carried the whole 100 mV.
     - serious
     - In U2 and U3, y2 and y3 sit on the output, so pair A carries only the
       tracking error and pair B idles.
     - Row thd_bp_mismatch: 0.25 to 0.31% over the ten samples at tt, against
       0.33 to 1.74% before. The samples at ff_hot_low and fs_hot_low are in
       the crossings record.
   * - 14
     - The core X loop had 6.2 to 7.8 dB of gain margin, because Cc and Rc fed
       the pair current straight into R1.
     - serious
     - Current-buffer compensation: Cc returns the X current into ``na``
       through a common-gate device at 20 uA. Rc is gone.
     - Own rows gain_margin_core and gain_margin_out, at least 10 dB:
       16.7 to 17.4 dB and 15.6 to 17.4 dB over the five corners.
   * - 15
     - The nbias fault was caught only by an own check that built its own kit
       header outside sign-off.
     - minor
     - The fault is aimed at bandpass_tt and the own check is gone.
     - ``[[fault]]`` nbias_pulldown_pdb with fails = "spec:bandpass_tt",
       caught in the CI sign-off run of commit 51c1c59.

With the DDCCTA and the R1 ladder drawn and extracted, the CI sign-off run of
commit b68d844 reads Q after trim 0.949 to 1.000 (samples included), drift
13.2% at worst (fs_hot_low), THD 0.54% at worst, and gain margins of 16.7 dB
(core) and 15.6 dB (followers) at worst, so every finding above still holds
on the extracted cells.

Review of the signed-off filter
-------------------------------

Once every configuration ended SIGNOFF PASS with the DDCCTA and the R1 ladder
extracted, a third review read the netlists, the layout scripts, the model,
the controller and the datasheet, and ran operating points, tones, wake and
sleep transients, mismatch samples, model benches and the flow. Its findings
passed every row, because no row measured them. Each finding that is mended
below has a row or bench that now measures it. Finding 25 is not mended
yet, and the rows of findings 17 and 23 are not met after the repairs; each
has a row in signoff/pending under the key in its last column. The
figures in the failing cases come from the review's own runs on commit
fc68afb. Those in the last column of findings 16 to 21 come from
``signoff sim`` runs on commit 76d98a7 (the trim and tone benches at the five
corners, and the ac, stability, wake and supply benches at the five corners
and the ac bench's ten tt samples), those of findings 22 to 25 from the CI
sign-off run of commit a6b304a. All have the DDCCTA and the R1 ladder
extracted and the bias cell and top level schematic. The failures met while
mending them are in the design failures notes, under Review repairs. Every
row named below ran again, at the five corners on the extracted macro, in the
CI sign-off run of commit 87c8dfc (README, Results). A later reading of the
extracted macro added finding 26, on the documents alone. No requirement sets
the level of bp and lp asleep or the voltage of the iref pin, so no row judges
either: the ``supply`` bench prints bp and lp 40 us into a sleep
(``sleep_bp_v``, ``sleep_lp_v``), and no bench of the project reads their fall
over a longer sleep or the iref pin's voltage.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - Asleep, the iref pin is shorted to vss, so the chip's reference keeps
       sinking its whole 10 uA into the macro (20.8 mV on iref at ff_hot).
       The benches feed iref from an ideal source and measure only vdd and
       vcm.
     - serious
     - Asleep a PMOS switch opens the reference path instead of shorting
       iref to vss, and every bench and block deck feeds iref from a kit PMOS
       mirror on vdd whose diode is fed apart, so that the benches see the
       compliance of the chip's reference.
     - ``supply`` bench prints ``sleep_iref_ua``, own row sleep_iref within
       ±0.05 uA at the five corners: 6.0e-7 uA at worst (fs_hot_low). Row
       wake_up still met: 1.69 to 2.00 us.
   * - 17
     - U1's pair tails leave saturation first, so bp THD reaches 1% near
       160 mV at fs_hot_low (0.75% at 200 mV at tt, 1.40% at fs_hot_low).
     - serious
     - U1's pair halves widened from 1 to 4 um and its TA load cascoded
       on pcas. Every device of U1 was checked at the 200 mV peak. THD at
       200 mV stays above 1% at 1.62 V and 125 C after three attempts, because
       U1's PMOS stacks run out of headroom there.
     - ``tone`` bench prints ``thd_200_pct``, own row thd_200 at most 1% at
       every corner: 0.71% at tt, 0.97% at ss_cold, 0.81% at ff_hot, 1.15% at
       ff_hot_low and 1.24% at fs_hot_low, so the row is unmet and on the
       pending list (gable_biquad:spec:thd_200). At 100 mV, row thd_bp:
       0.28 to 0.47%.
   * - 18
     - The bp offset spans -21.2 to +12.9 mV over the ten tt samples, mostly
       U2's own, which moves a zero-crossing receiver's edges by up to 20 ns.
     - serious
     - U1's TA senses bp behind U2 on a pin of its own (``tin``), so U2's
       offset sits inside the TA's loop. Rz (0.9 kOhm) in series with C2
       cancels the lag that the follower adds to that loop.
     - ``ac`` bench prints ``bp_offset_mv`` and ``lp_offset_mv``, own row
       bp_offset within ±10 mV over the ten tt samples: -2.18 to +3.68 mV
       (sigma 1.9 mV), and -1.1 to +4.0 mV at the five corners. lp's offset,
       judged by no row, spans -6.2 to +39.4 mV over the samples.
   * - 19
     - The bandpass response is flat at -33 dB below 16 kHz (-29.5 dB at
       fs_hot_low), because the TA's DC gain is about 45.
     - serious
     - TA pair at w = 9 um and L = 6 um with a load cascoded on pcas: a DC
       gain of about 120, short of the 300 the review asked for (at L = 8 um
       the model's f0 left its 2% row).
     - ``ac`` bench prints ``floor_db``, own row stopband_floor at most
       -37 dB at every corner: -39.1 dB at tt, -37.07 dB at fs_hot_low, the
       worst, 0.07 dB inside the row.
   * - 20
     - In the drawn DDCCTA every matched array ends 0.29 um from a diffusion
       end, with its dummies on their own islands. The kit's length-of-diffusion
       stress, which Magic does not extract, moves Q at mid codes by 3.5%.
     - serious
     - Two dummy fingers on the same diffusion at each end of every matched
       array, the A and D buffer stacks interleaved, and the mirror row ending
       in dummies. layout/ddccta.py states the rule, because extraction cannot
       show the stress.
     - No row can measure the stress. The dummies are in layout/ddccta.py
       and its picture; the drawn cell's own configuration ends SIGNOFF PASS
       (DRC clean, LVS matched, Iz/Ix met on the extracted netlist), and the
       pair-drain fault is still caught by LVS.
   * - 21
     - The DDCCTA's whole supply current reaches its vdd pin through one via1
       cut, rated 0.29 mA at 90 C.
     - serious
     - Supply rings with via arrays at both ends of every supply track,
       sized for twice the cell's current at the kit's via1 and via2 ratings
       (3 via1 or 2 via2 cuts at least), straps from the rows to the rings,
       and the vdd and vss pins on the rings. A p-tap guard ring surrounds the
       input pairs, and the ladder's t0 and b tracks are widened for bit 0.
     - No row measures via current. The arrays are sized in
       layout/ddccta.py from the ratings it names; both drawn cells'
       configurations end SIGNOFF PASS.
   * - 22
     - The model's wake-up was a held state plus a fixed gate delay, so its lp
       was within 2 mV at once after release, against 1.68 to 1.80 us on the
       transistors. Its gate delay came from a deck with a typed 450 fF on
       nbias.
     - serious
     - Asleep, bpi, lpi, bp and lp move on the leakage that sleep decks
       measure on the cells. On release the tail, the Z branch's NMOS and its
       PMOS come up as a release deck with the bias and all three DDCCTAs on
       nbias shows, C2 slews on the TA tail and C1 on the Z branch's limits,
       each side measured apart, and the loop settles from there.
     - ``wake`` bench: ``model_wake_us`` from the four start states of the
       transistors, own row model_wake within 20% at the five corners:
       -2.9 to +1.1%; after the review repairs -5.4 to +11.1% (``signoff
       sim`` of the wake bench on commit 76d98a7).
   * - 23
     - The model had no second harmonic and took its parameters at 27 C, so
       its bp THD at 100 mV was 0.18% against 0.28% on the transistors at tt
       and 0.13 to 0.17% against 0.54% at fs_hot_low.
     - serious
     - Second-order terms of U1's X, Z copy, TA and R1 and of the followers,
       fitted from tone decks at the corner's temperature, with X loaded by
       the ladder at each code. THD moves to its own ``tone`` bench, which
       also runs the model.
     - ``tone`` bench: ``model_thd_error_pct``, own row model_thd within 30%
       at the five corners: -16.9 to +2.7%. ``make linearity`` on commit 3fa6d00
       compares 50 to 400 mV at tt and fs_hot_low. After the review repairs
       the row reads -40.2% at ff_hot and -12.3 to +1.7% elsewhere
       (``signoff sim`` of the tone bench on commit 76d98a7), so it is on the
       pending list (gable_biquad:spec:model_thd) with three attempts in the
       design failures notes.
   * - 24
     - The logic bench ran one well-behaved tester. No bench tried a short low
       glitch on ``flag_valid`` (one answer then decides two bits), a stuck
       ``flag_valid`` (the controller waited forever) or a part with no valid
       code (it ended done at a saturated code).
     - serious
     - ``flag_valid`` must stay low for 16 synchronised clocks before the next
       trial, a handshake time-out of 2^19 clocks ends the search with
       ``error``, and ``at_limit`` marks a search that ended at an end of its
       range. The ``logic`` bench sums every controller bench: the
       self-checking bench on five parameter sets, the directed bench at four
       seeds with every sequence above, and the reset test.
     - Rows logic_bench and logic_reset: 0 failed checks and 0 unknown outputs. The inverted-flag fault
       is caught with 798 failed checks. Own row flow_reg_setup: 44.09 ns.
   * - 25
     - Over the ten tt samples the model's f0 differs from the transistors' by
       up to 3.0%, because the block decks draw their own mismatch, not that of
       the filter's cells. In the CI run of commit a6b304a it reads 0.52 to
       3.16%, and after the review repairs 0.18 to 6.89% (``signoff sim`` of
       the trim bench with ten samples on commit 76d98a7).
     - serious
     - Not mended yet.
     - None yet (``model_error_pct`` is printed over the samples, and no row
       judges it). Pending: review_model_samples.
   * - 26
     - Documents called bp and lp held asleep; at 125 C leakage pulls them far
       lower within milliseconds. Comments understated the iref pin's voltage.
     - minor
     - Reworded.
     - ``supply`` prints the 40 us level; no run reads the later fall or iref.
