Design failures
===============

Each entry is a failure met while the first cut was brought up on the
schematic, with its cause and the fix that now stands. Every figure is a
schematic figure. Those after a fix come from ``signoff sim`` runs of the named
bench on the netlists of commit afb733e, which the CI sign-off run of commit
be82f68 repeated for the rows it judges. Figures of the failing versions come
from the same benches before the fix, except the gain margins, the follower
distortion at 400 kHz and the 0.4 uA leak, which came from scratch ngspice
copies of the ``stability`` bench, of one follower driven alone, and of the
``ddccta_block`` bench with operating-point prints. Those copies are not kept.

Follower phase margin of 14 degrees
-----------------------------------

The first X output stage ran 60 uA through a 20/0.5 PMOS with plain Miller
compensation. Into 2 pF plus the pin, the ``stability`` bench at tt gave
``pm_out_deg`` of 14. The output pole sat below the unity-gain frequency,
because the gate capacitance on ``na`` was a large share of Cc and the mirror
pole of the DDCC stage added its own lag.

Fix: 80 uA in each output branch, output PMOS at L = 0.35 um, the mirror load
at L = 0.35 um, and a poly resistor in series with Cc for a left-half-plane
zero. The follower now keeps 66 to 72 degrees at the three corners.

Z output resistance of 125 kOhm
-------------------------------

With the PMOS cascode at L = 0.35 um its output resistance was 8 kOhm, so the
cascoded Z branch gave only 125 kOhm and the X branch loaded itself by the same
amount. The ``ddccta_block`` bench read Iz/Ix = 1.09 and the ``ac`` bench a
bandwidth 16% above 1/(R1 C1).

Fix: PMOS cascodes at 100/1 and a cascode bias diode of 1/4, which leaves the
short output devices 0.1 to 0.25 V above saturation at every corner. Z is now
404 to 887 kOhm and Iz/Ix is 1.02 to 1.03.

Sleep current through the output gate pull-up
---------------------------------------------

The pull-up that holds ``na`` high asleep first went to vdd. At ff and 125 C it
back-fed the internal rail through the mirror PMOS, and the lvt devices behind
the header then leaked about 0.4 uA a cell. The pull-up now goes to the
switched rail vddi, and the ``ddccta_block`` bench (two cells and the bias)
draws 14 nA asleep at ff_hot.

Bandpass THD of 4.5%
--------------------

The first input pairs were 10/0.5 lvt devices in weak inversion at 5 uA. The
followers' pairs see the whole 100 mV signal and their gain fell at the signal
peaks, and the mirror diode sat 250 mV below ``na``, so the two pairs worked at
different drain voltages and a second harmonic of about 1% remained even at
400 kHz. The ``trim`` bench read 4.5% at bp with only 0.2% on bpi.

Fix: pairs at 2/1 with 20 uA tails (about 0.2 V of overdrive), and the mirror
at the current density of the output PMOS so that ``d`` sits at ``na`` over
the corners. THD is now 0.35% at tt, 0.77% at ss_cold and 1.04% at ff_hot.

Gain margin of the gm1 core X loop
----------------------------------

Through Cc the pair current reaches R1 directly at high frequency, with the
sign opposite to the main path. The series resistor raises that gain as it
grows, and with 6.7 kOhm the core loop had 3.5 dB of gain margin at ss_cold.
Rc is now about 3.3 kOhm, which leaves 7.4 dB at ss_cold and keeps the
followers above 60 degrees. A current-buffer compensation would free both and
is left for the drawn cell.

gm1 DAC centred too low
-----------------------

With I_nom at 14.4 uA the ``ac`` bench found f0 = 1.49 MHz at mid codes, so the
trim would have needed code 26 at tt and the slow corner would have run out of
range. The DAC diode now has 27 half-LSB units instead of 43, which gives
I_nom of about 23 uA and trims tt at code 9.

Bench faults
------------

The tone deck of the ``trim`` bench first had no supply source, so the THD it
printed came from a dead filter. The tone-shift figure failed on it, which is
how it was found. The deck now has its vdd source.

The ``stability`` bench first broke the loop with a 1 kH inductor. Below about
1 kHz that inductor loaded hp, and the sweep had to start at 10 kHz, above the
dominant pole of the core loop. The inductor is now 1 GH and the sweep starts
at 10 Hz.

Failures at the five corners
============================

The entries below were met while the schematic was brought to the five locked
corners. Figures of the failing versions come from ``signoff sim`` runs of the
named bench on commit e288660, or on the working copies between it and commit
6aea90f, and from a scratch ngspice copy of the ``ddccta_block`` bench with
operating-point prints on those working copies (not kept). Block figures after
a fix come from a ``signoff sim`` run of the ``ddccta_block`` and
``stability`` benches at the five corners on commit 8e30af0, and row figures
from the CI sign-off run of commit 51c1c59. In both the DDCCTA and the R1
ladder are extracted, the bias cell and the top level schematic.

Output cascodes in triode at 1.62 V and 125 C
---------------------------------------------

The PMOS cascode gate ``pcas`` hung one lvt diode below ``vddi``, so it did
not follow the output device at all. At ff, 1.62 V and 125 C with x at 1.1 V
the X cascode had 0.10 V across it against a Vdsat of 0.30 V. The Z output fell
to 47 kOhm, Iz/Ix rose to 1.28, Q after trim came out at 0.84 and bp carried
3.4% THD.

Fix: a Sooch replica in each cell. Mr1 copies the output device in triode under
the cascode gate and Mr2 copies the cascode at its current density. The output
devices went to 140/0.75 and the cascodes to 400/0.75 so that both fit in the
0.48 V between ``vddi`` and x at the top of the swing, and the header doubled
to 160/0.5. The ``ddccta_block`` bench now reads Iz/Ix of 1.016 to 1.035 and a
Z resistance of 333 kOhm or more at z = 1.1 V over the five corners.

Mirror output in triode at ff and fs, 125 C
-------------------------------------------

At L = 0.35 um the lvt PMOS has a Vth of 0.04 V at ff and 125 C, so the Vsg of
Mpx, which is the whole drain voltage of the mirror output Mpn, was 0.22 V
against a Vdsat of 0.23 V. The X offset grew to 28 to 46 mV and the X gain
fell to 0.82 at fs_hot_low.

Fix: the mirror and the output devices at L = 0.75 um, where Vth stays near
0.17 V, at one current density, so that ``d`` still sits at ``na``. In the
scratch operating-point copy Mpn keeps 0.11 V above Vdsat at fs_hot_low and
0.17 V at ff_hot_low, and ``ddccta_block`` reads an X offset of 3.0 mV or less
at every corner. A regular-Vt output device would have
given Mpn a full volt, but at ss_cold it leaves the input pair's drain only
0.19 V above its source at the bottom of the swing and nothing at the top.

Current buffer too weak
-----------------------

The first current-buffer cut ran its common-gate devices at 5 uA. Their 1/gm
in series with Cc put a pole close to the loop crossover, and the output
follower kept 10 to 30 degrees of phase margin with 2 to 7 dB of gain margin.
Shortening the output devices to L = 0.5 um made it worse (10 degrees at tt),
since the extra bandwidth only moved the crossover further up.

Fix: the buffer runs at 20 uA on each side, and Cc grew from 0.5 to 0.7 pF.
The ``stability`` bench reads 65.9 to 78.8 degrees and 15.6 to 17.4 dB for the
followers and 88.3 to 92.4 degrees and 16.7 to 17.4 dB for the core. The
follower lag at 1.6 MHz is 5.0 to 7.7 degrees.

Trim ranges at their ends
-------------------------

The first re-centred ladder (7 fixed units of 7.2 um, 7.15 to 13.97 kOhm)
trimmed at r1 code 15 at ff_hot and ff_hot_low and at 1 or 2 at ss_cold and
fs_hot_low, so the corners used the whole ladder and left nothing for
mismatch. The conveyors' own errors move the R1 that Q needs by several
percent beyond the 0.76 to 1.27 span of R times C. The DAC at the same time
trimmed at gm1 code 4 at ff_hot.

Fix: 5 fixed units of 9.4 um, so the ladder spans 6.48 to 15.17 kOhm, and the
fixed part of the DAC cut from 31 to 23 units. The five corners now trim at r1
codes 2 to 12 and gm1 codes 8 to 22 at both supply ends.

nbias fault gave no figure
--------------------------

With the nbias pull-down driven from ``pdb`` the bias does not die. The
kick follower holds nbias a little above ground, every tail carries a trickle,
and the filter still works as a bandpass at 3.5 kHz with a Q of 0.99. The
``ac`` bench swept from 10 kHz, found no phase zero and gave no value, which
sign-off does not count as a catch (faults check of commit 6aea90f, run
outside CI). The sweep now starts at 100 Hz, and a ``signoff sim`` run of the
``ac`` bench at tt on a patched copy of commit b847eab read 0.0035 MHz.

Sinks drawn in another model bin
--------------------------------

The output sinks were written as w=32 nf=2 and the pair tails as single 8 um
devices, but the layout draws every sink from 4 um fingers, exact copies of the
10 uA unit in the bias cell. The kit bins its models by finger width, so in a
one-off ngspice check at tt (not kept) the schematic's w=32 nf=2 sink carried
84.9 uA where eight unit copies carry 79.1 uA, and the extracted cell drew 7%
less than its schematic. The schematic
now gives the finger counts that are drawn (nf=8 for the output sinks, nf=2 for
the tails and the buffer sinks), and the filter rows were run again on the
extracted cells.

Model f0 1.6% high
------------------

The first parameter set gave the X loop only a pole and the Z copy only a gain.
Evaluated from its transfer function (a scratch calculation, not kept), it put
f0 at 1.622 MHz at the tt codes r1 6 and gm1 14, where the transistors read
1.596 MHz. The X loop's DC gain is 0.982 rather than 1, and Iz leads Ix by
5.5 degrees at 1.6 MHz because the Cc current passes the output devices. Both
are now fitted from their magnitude and phase at 1.6 MHz (``x_gain_dc`` with
``f_core_hz``, ``alpha`` with ``f_zlead_hz``), and the same calculation gives
1.600 MHz. In the CI sign-off run of commit 51c1c59 the trim bench reads a
model error of 0.25% at tt and 0.61% at worst over the five corners.

Model and controller
--------------------

These were met while the real-number model was given its sleep, wake and
distortion and the trim controller its handshake rules. Unless a note names
another run, the runs that showed them were exploratory ``signoff sim`` runs
of the ``wake`` and ``tone`` benches (extracted DDCCTA and ladder) and flow
runs on work in progress, which are not kept, so their few figures cannot be
traced further.

Model woke early at tt and ss_cold
   The first sleep and wake model brought the PMOS of U1's X and Z branches up
   with nbias. On the transistors those PMOS conduct only once their cascode
   gate pcas has come down from where the sleep left it, and until then the Z
   branch sinks its whole class-A current and hp falls to its sink limit. The
   release deck now records pcas, and the model holds the PMOS share back by
   the time that pcas takes to fall from the level that the sleep deck gives
   for the bpi and lpi at release.

Model THD high at fs_hot_low and low at ss_cold
   With second-order terms for X, Z, R1 and the followers alone, the model read
   about a quarter high at fs_hot_low, because the TA's output swing on lpi
   adds a second harmonic of its own. The TA now has a gain term and a square
   term in lpi's swing, fitted with its output first held and then swinging.
   At ss_cold the fit decks first held bpi and lpi at vcm, but in the filter
   they sit at the TA's offset, where the cold pairs' terms differ. The decks
   now bias both at the offset read off the TA curve.

Controller outgrew its die
   The low-time and time-out counters would have filled 78% of the 70 by
   70 um core with the controller's cells, against the 48% that the flow was
   set up for. The die is now 85 by 85 um, where the cells again fill 48%
   (``python3 -m gable.flow`` on commit 7b0e920).

CI past its 20 minute aim
   With the tones moved to the tone bench but the model's sleep, wake and
   distortion decks added to every extraction, the CI run of commit 7cc3ebb on
   a clean clone took 23 min 5 s, against 20 min 57 s for commit fc68afb.
   Each of the 30 trim variants spent about 30 s in the sleep, follower and
   release decks, which the code search never uses because it never raises
   ``pd``, and the faults check reruns the trim two at a time. The code
   search now takes an awake-only parameter set, and its model stops with
   ``$fatal`` if ``pd`` rises. The CI run of commit a6b304a took 17 min 16 s
   with the same spec table.

Linearity run broken by a change under it
   The first ``make linearity`` on commit ac62239 ended with the tone bench at
   tt reporting that iverilog failed on tone_tb, because the tester and tone
   testbench were being edited while the run compiled them. Its output was not
   kept. ``make linearity`` was run again on commit 3fa6d00 with nothing
   changing, and the linearity record holds that run.

Review repairs
--------------

These were met while findings 16 to 21 of the design review were mended.
Unless a note names another run, the figures come from exploratory
``signoff sim`` runs of the named bench on schematic variants of the DDCCTA
(``--schematic``), whose run folders are not kept, so they cannot be traced
further. The figures of the circuit that stands come from ``signoff sim``
runs of the trim and tone benches at the five corners on commit 76d98a7,
with the DDCCTA and ladder extracted.

Offset of the U2 follower
   The bp offset was U2's own, and most of it came from its mirror: a
   millivolt of Vth between Mpd and Mpn moved bp by 4.6 mV. A second pair in
   each follower halved the offset but left the follower's loop gain flat at
   the ratio of the pairs' gm to the buffer's, and its gain margin fell to
   5 dB. A longer mirror (L = 2 and 4 um) gave a +5 mV systematic offset
   and a loop phase of -180 degrees at DC in the stability bench at tt and
   ss_cold. What stands is U1's TA sensing bp behind U2 on a pin of its own,
   so that U2's offset sits inside the TA's loop. The follower's lag inside
   that loop raised Q by 15 to 30%, and a 0.9 kOhm poly resistor Rz in series
   with C2 gives the phase advance that cancels it.

TA gain against the model's f0
   With the TA pair at w = 12 um and L = 8 um its DC gain reached about 170
   and the stopband floor held 1.5 dB of margin at fs_hot_low, but the
   model's f0 then differed from the transistors' by 2.2 to 2.9% at the
   corners, over the 2% of row model_f0. The TA's phase at f0 (2.2 degrees
   of lag), its mirror pole and its gate load on bp, added to the follower
   decks, did not account for it. The pair is w = 9 um and L = 6 um, where
   the model's f0 agrees within 1.1 to 1.5% and the floor reads -37.07 dB at
   fs_hot_low, 0.07 dB inside its row (``signoff sim`` of the ac bench at
   fs_hot_low on commit 76d98a7, extracted DDCCTA and ladder). The review
   asked for a DC gain of 300; the TA's is about 120.

THD at 200 mV above 1% at 1.62 V and 125 C
   Three attempts, none of which brings ff_hot_low and fs_hot_low under 1%:

   1. U1's pair halves widened from 1 to 4 um. The tails came back into
      saturation and fs_hot_low fell from 2.1% to about 1.2%.
   2. The TA load and cascodes widened (cascodes w = 92 um, load L = 0.75 um)
      and the replica Mr2 widened, so that every device of U1 kept at least
      7 mV of Vds above Vdsat at the tone's peak. THD did not move.
   3. U1 alone given 0.18 V more supply read 0.77 to 0.82% at those corners,
      which places the cause in the headroom of U1's PMOS stacks at 1.62 V.
      Cutting the X and Z class-A current to 60 uA to gain that headroom gave
      1.04% at ff_hot_low and 1.50% at fs_hot_low.

   The circuit that stands reads 1.15% at ff_hot_low and 1.24% at
   fs_hot_low, 0.71 to 0.97% at the other corners, and the row stays on the
   pending list.

Model THD 40% low at ff_hot
   After the repairs the model's bp THD at 100 mV reads 0.185% at ff_hot
   against 0.310% on the transistors, outside the 30% of row model_thd, and
   within 12.3% at the other corners. Three attempts:

   1. U1's TA input hangs on bp, so the follower decks now carry it. The
      error moved from -42.3% to -40.2%.
   2. A probe on U1's TA output in the filter showed a second harmonic of
      1.3% of its current, where the model's static curve with its
      output-swing terms gave 0.3%. The one-sided drive of the pair moves its
      tail node and gate charge at the tone, and the ``ta_tone`` deck with its
      output held shows the same 0.7% (static curve 0.002%). A term fitted
      from that deck brought the model's TA current within 20% of the probe,
      but its second harmonic cancels part of the Z copy's in bp, and the
      model's bp THD fell to 0.135% at ff_hot and 0.244% at ff_hot_low
      (-56% and -38%). It is not adopted.
   3. A probe on U1's Z and X currents in the filter gave a Z copy residue of
      the fitted size but of another phase: z_k1 = -0.021 /V and
      z_k2 = +0.65 uA/V^2 in the filter, against -0.024 /V and -2.2 uA/V^2
      from the ``conveyor_tone`` deck at 1.6 MHz, where the filter runs at
      1.43 MHz. With both the filter's Z terms and the term of attempt 2 the
      model read 0.221% at ff_hot (-29%).

   The probes were scratch ngspice copies of the tone bench's deck on commit
   76d98a7 with current probes on U1's Z, X and TA outputs, and the model
   runs scratch compiles of the tone bench's model; none is kept. The fits at
   the filter's own f0, with harmonics in the decks' inputs, are what remain
   to be tried, and the row stays on the pending list.

Fault patch left behind by the open reference path
   When the reference path was opened asleep, the pull-down's drain in the
   bias schematic became ``iref_in``, but the context line of the nbias fault
   patch still read ``iref``. The clean-clone CI of commit 1f00102 could not
   apply it and ended SIGNOFF FAIL on the faults check. The patch now carries
   the schematic's line as it stands.

CI over 30 minutes
   The same run took 35 min 52 s. The spec rows took 22 min 47 s and the
   faults 11 min 52 s, of which the DAC MSB fault took about 10 minutes: it
   reran the trim bench at both supply ends of every corner, two runs at a
   time. That fault now fails the untrimmed f0 of the ac bench at tt instead
   (1.19 MHz against 1.44 to 1.76 MHz, where the clean design reads 1.57 MHz
   in the CI run of commit e90d1a0), which takes seconds. The nbias fault
   fails the same row (0.003 MHz). That run took 20 min 47 s.

Bias cell and capacitor array
-----------------------------

These were met while the bias cell and the C1 and C2 array were drawn. The
runs that showed them were ``signoff run`` of each cell's own configuration
on work in progress, which is not kept.

Capacitor array over 5% high
   The first array had wide met4 plates over whole columns, and its feeds
   crossed the dummy row. Magic counts met4 over capm as wiring to the met3
   below, and the feeds really did lie over other units, so C1 extracted at
   10.264 pF against 9.688 pF in the schematic. Each unit now carries a 2 um
   met4 strap over its own plate with via3 along it, the feeds run in the
   gaps between the dummies, and the buses lie beyond the met3 plate. C1
   extracts at 9.827 pF and C2 at 9.821 pF (+1.4%). Straps of 3 and 4 um gave
   +1.7% and +1.9%.

Stopband floor missed once both cells were extracted
   With the bias cell and the array extracted, the clean-clone CI of commit
   bac95e9 read the stopband floor at -36.91 dB at fs_hot_low against
   -37 dB (it was -37.07 dB on the schematic cells). At mid codes f0 is only
   1.14 MHz there, and an ideal bandpass of that f0 and Q is already at
   -37.5 dB at 16 kHz, so every percent of f0 counts. The array's wiring had
   put C1 and C2 1.4% above their design value. The units are now 17.13 um
   instead of 17.25 um, so the extracted C1 and C2 come to 9.69 pF, and the
   floor reads -37.02 dB at fs_hot_low (``signoff sim`` of the ac bench on
   that work). The margin is small, and a larger TA DC gain is what would
   widen it.

DAC rows out of latch-up reach
   The gm1 DAC rows are 77 um long and had substrate taps only on the ring,
   so Magic's LU.2 rule failed on every row. Each row now has an li-only
   p-tap strip under it, 0.25 um clear of its gate contacts.

Supply tracks too close to their neighbours
   The DDCCTA's row helpers draw the vss and vdd tracks 0.6 um wide, and at a
   0.6 um track pitch the next track came under the met2 spacing. The bias
   cell's track levels now leave the extra width beside each supply track.

RPM narrower than its rule
   Each resistor had its own RPM box, under the 1.27 um minimum width and
   closer than 0.84 um to the other. One 1.27 um RPM and PSDM box now covers
   both Rref and Rncas.

Top level
---------

These were met while the macro was drawn. The runs that showed them were
``signoff run`` of the macro's own configuration on work in progress, which
is not kept.

pdb landing too close to the cell's own drop
   The first pdb landing in each DDCCTA put a via1 and via2 stack on the pdb
   bar, within 0.2 um of the cell's own via2 drop on the same net. KLayout
   flagged m2.2 and via2.2, and Magic its met2 and via2 spacing, in every
   DDCCTA. The landing now takes a via3 onto the cell's pdb met3 spine.

Macro wired to the old capacitor array
   The top level first held the array's bus ends and plate as fixed
   coordinates. When the MIM units shrank to 17.13 um, the lpc feed missed
   its bus, LVS found lpc open and DRC a met4 spacing error. The macro script
   now takes those places from the array's own script.

Crossings launched without the layouts
   In a fresh clone of commit 1f00102, ``make crossings`` marked all 20 cases
   FAILED within seconds, because the configuration lists the drawn cells and
   build/layout held no GDS. The target does not depend on ``make layout``,
   so it must run first; the recorded run followed it.

Kit rules the sign-off does not check
-------------------------------------

This was met in a run of the kit's KLayout deck (sky130A.lydrc, with its
front-end rules on) on the layouts of commit 099c37f, which the sign-off's
own DRC passed.

Resistor contact slots beyond the poly
   The R1 ladder's 2.85 um res_high_po heads had five 0.19 x 2.0 um licon
   slots at a 0.71 um pitch, a count rounded rather than fitted, so the
   outer slots stood 0.09 um beyond the poly. At the array's outer edges the
   npc then enclosed the poly licon by 0.095 um against licon.15's 0.1 um:
   four markers in r1_ladder and the same four in the macro. The slots are
   now counted as Magic draws a poly resistor contact, with 0.08 um of poly
   beyond the outer slots: four a head. The same deck on the layouts of
   commit bd0a9fc reads no licon.15 marker in either cell.
