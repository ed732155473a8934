gable-biquad datasheet
======================

.. make datasheet reads these names for the plot footnotes, so change them
   together with the RUN and NOISE_RUN folders it is given.

.. |run| replace:: CI sign-off run of commit 87c8dfc
.. |noise run| replace:: CI sign-off run of commit 87c8dfc
.. |model run| replace:: real-number model on the tt parameters and codes of the tone bench in the CI sign-off run of commit 87c8dfc
.. |linearity run| replace:: make linearity run of commit 3fa6d00 (linearity record)

gable-biquad is a second-order bandpass filter for the receive path of an
ultrasonic flow meter, made as a hard macro for SKY130. It is centred at 1.6 MHz with a Q of
1, and each part is trimmed to its centre frequency through two static code
words. Between bursts the meter raises ``pd``, the macro draws a few tens of
nanoamps, and it is back in band about 2 us after ``pd`` falls.

Unless a section names another source, every figure, plot and table below
comes from the |run|. In that run the filter benches simulate the netlist
that Magic extracted from the drawn macro (capacitance only), with every cell
and the wiring between them, and the block decks that give the real-number
model its parameters simulate the drawn cells' own extracted netlists. The
tables and plots are generated from the run's folders by ``make datasheet`` (gable/datasheet.py), and each plot names its run
in its footnote.

Block diagram
-------------

The filter is the DDCCTA universal biquad. U1 is a differential-difference
current conveyor with a transconductance amplifier (DDCCTA). It forms
hp = in - bpi + lpi on its X terminal across the grounded resistor R1, its Z
current integrates on C1 to give bpi, and its TA integrates -gm1 (bp - vcm)
on C2, through Rz, to give lpi. U2 and U3 are the same cell wired as unity
followers, and they drive the pins from bpi and lpi. U1's TA senses bp, behind
U2, so that U2's offset sits inside the TA's loop and bp rests at vcm within
the TA's own offset; Rz (0.9 kOhm of poly) in series with C2 gives the phase advance
that cancels U2's lag in that loop.

::

                 +-----------+ X: hp = in - bpi + lpi
     in -------->| y1        |------+---[ R1 ladder ]--- vcm
    bpi -------->| y2   U1   |      |   r1_code[3:0]
    lpi -------->| y3        |<-----+ xs
    vcm -------->| ref       | Z: Iz = Ix ---------- bpi ---[ C1 ]--- vss
     bp -------->| tin    TA | O: -gm1 (bp - vcm) -- lpi --[ Rz ]--[ C2 ]--- vss
                 +-----------+
                   tail1 <-- bias, gm1 DAC, gm1_code[4:0]

    bpi --> U2 (follower) --> bp, 2 pF
    lpi --> U3 (follower) --> lp, 2 pF
    pd  --> bias and the supply header of every cell

The transfer functions follow from the two integrators:

* w0 = sqrt(gm1 / (R1 C1 C2))
* BW = 1 / (R1 C1)
* Q = sqrt(gm1 R1 C1 / C2)

C1 and C2 are 16 MIM units each, 9.69 pF with their wiring. Because BW depends on R1 alone,
the trim sets R1 first and then gm1. f0 is defined as the frequency at
which v(bp)/v(in) crosses 0 degrees at the pins, so the lag of the output
follower is part of it.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - in
     - input
     - Signal at a 1.0 V common mode, driven through 1 kOhm
   * - vcm
     - input
     - 1.0 V reference, sinks and sources up to 20 uA of R1 current
   * - iref
     - input
     - 10 uA sunk by the macro, constant over temperature
   * - pd
     - input
     - High for power-down
   * - r1_code0 to r1_code3
     - input
     - R1 trim, static
   * - gm1_code0 to gm1_code4
     - input
     - gm1 trim, static
   * - bp, lp
     - output
     - Bandpass and lowpass, each loaded by at most 2 pF. In power-down
       they are not held (see Power-down).

.. include:: plots/steps.rst

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Junction temperature
     - -40 to 125 C
   * - Input
     - 1.0 V common mode, 1 kOhm source
   * - Load on bp and lp
     - 2 pF each
   * - iref
     - 10 uA

The sign-off corners are listed with their trim codes under Trim.

Electrical characteristics
--------------------------

Min and Max are taken over the five corners, and also over both supply ends
or the ten fixed-seed mismatch samples at tt where a row has them. Typ is the
tt figure. Where a row has several tt figures (both supply ends, or the
mismatch samples) Typ is their mean, and where it is judged at another corner
alone Typ is left blank. "Extracted macro" means the netlist extracted from
the drawn macro, as described above. The limits are the specification's, except for the two gain-margin
rows, the register-to-register slack, the model's wake-up and THD rows, and
the rows for the current into iref asleep, THD at 200 mV, the bp offset and
the stopband floor, which the project added. Stretch rows gate nothing.

.. include:: plots/electrical.rst

The model rows compare the real-number model with the transistors at the
codes that the trim controller found on the model: f0 at 27 C, bp THD at
100 mV at the corner's temperature, and the wake-up time from the four sleep
states of the wake bench.

Frequency response
------------------

The bandpass response at each corner's trimmed codes, at 27 C and the corner's
supply, is shown below. The corners differ mainly above 5 MHz.

.. image:: plots/response.png

At a fixed trim, f0 rises by 12 to 13% at -40 C and falls by 12 to 14% at
125 C. The drift meets the 15% limit but not the 8% stretch goal.

.. image:: plots/f0_temperature.png

Trim
----

The trim is done once per part, at 27 C, on the tester. The trim controller
(``trim_ctrl``) searches the codes by successive approximation from the tester's
answers. In sign-off the ``trim`` bench runs the same controller in Icarus
against the real-number model, with the model's parameters taken from block
decks at the corner, and applies the codes it finds to the transistor filter.
The ``logic`` bench checks the controller against an exhaustive search on the
model for five parameter sets, runs its directed bench at four seeds with
glitches, stuck handshakes, resets and parts with no valid code, and runs its
reset test. The ``flow`` bench takes it through the OpenROAD flow on
sky130hd. The rules below come from the trim controller description,
sections Search, Handshake, Ports and Tone amplitude.

1. After a rising edge on ``start``, gm1_code is held at 16 and r1_code is
   searched from the MSB down with ``measure_bw`` high. The tester measures
   the -3 dB bandwidth of bp over in and answers ``flag`` high when it is above
   1.6 MHz, which keeps the bit.
2. r1_code is then fixed, and gm1_code is searched from the MSB down with
   ``measure_phase`` high. The tester measures the phase of bp over in at
   1.6 MHz and answers ``flag`` high when bp leads in, which clears the bit.
3. The search ends when ``flag_valid`` of the ninth trial has been low for 16
   clk periods. ``busy`` then falls, ``done`` rises and both codes are final.
   ``at_limit`` rises with ``done`` when a code ended at 0 or full scale.

Out of reset the controller holds the codes at mid scale (r1 8, gm1 16), where
an untrimmed part runs near its centre (the "Bandpass f0 at mid trim codes"
row). The filter sees only its static code pins, so the chip must keep the
final codes (for example in fuses) and drive them at every later power-up.

.. list-table:: Tester interface of the trim controller
   :header-rows: 1
   :widths: 22 14 64

   * - Signal
     - Direction
     - Function
   * - clk
     - input
     - Controller clock
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - start
     - input
     - A rising edge starts a search, synchronous to clk
   * - measure_bw
     - output
     - High while the tester is asked for the bandwidth (R1 trials)
   * - measure_phase
     - output
     - High while the tester is asked for the phase at 1.6 MHz (gm1 trials)
   * - flag
     - input
     - The tester's answer, asynchronous to clk
   * - flag_valid
     - input
     - High while ``flag`` is valid, asynchronous to clk
   * - r1_code[3:0], gm1_code[4:0]
     - output
     - Trial codes, then the final codes, to the filter's code pins
   * - busy
     - output
     - High from the clock after ``start`` until the last handshake is complete
   * - done
     - output
     - High when the codes are final, until the next ``start``
   * - at_limit
     - output
     - High with ``done`` when either code ended at 0 or full scale, so the
       part may have no valid code
   * - error
     - output
     - High after a handshake time-out, with the codes back at mid scale,
       until the next ``start``

Every trial is one four-phase handshake. The controller drives the trial code
and raises its measure line. The tester settles its tone, measures, sets
``flag`` and then raises ``flag_valid``. The controller samples ``flag`` on the
synchronised rising edge of ``flag_valid`` and lowers the measure line, and
the tester then lowers ``flag_valid``. The timing rules are:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Rule
     - Requirement
   * - ``flag`` set before ``flag_valid`` rises
     - at least two clk periods
   * - ``flag`` while ``flag_valid`` is high
     - stable
   * - ``flag_valid`` high time
     - any length, each pulse decides one bit
   * - Next trial
     - opens after ``flag_valid`` has been low for 16 clk periods, and a
       shorter low pulse is ignored
   * - Handshake time-out
     - a wait on the tester of 524288 clk periods (26.2 ms at 20 MHz) ends the
       search with ``error`` high
   * - Tone at the in pin
     - at most 20 mV peak

The tone must stay small because the TA compresses. f0 falls with signal
level, and the tone bench records the shift at a 100 mV peak tone in the
table below. The shift goes as the square of the amplitude, so at 20 mV it is
a twenty-fifth of that figure. A part trimmed with a 100 mV tone would end
high in small-signal f0 by about the figure in the table.

The codes that the search reaches at 27 C are listed for each sign-off corner
at its own supply and at both supply ends, with f0 over temperature at the
corner's own supply and codes.

.. include:: plots/codes.rst

Power-down
----------

While ``pd`` is high the bias and the supply header of every DDCCTA are off,
and the supply current is the one in the "Supply current in power-down" row.
bp and lp are not held. 40 us into a sleep bp is at 1.24 V at tt, 1.22 V at
ss_cold, 1.44 V at ff_hot, 1.26 V at ff_hot_low and 1.29 V at fs_hot_low, and
lp 3 to 27 mV below bp (``sleep_bp_v`` and ``sleep_lp_v`` of the ``supply``
bench in the |run|). Over a longer sleep at 125 C leakage pulls both far
lower, so a receiver must not rely on their level asleep. Asleep the macro
opens its reference path, so the chip's reference sees an open pin: at
most 1.2 pA flows into iref (row "Current into or out of iref asleep").

After ``pd`` falls, lp is within 2 mV of its final value in
the time of the "Power-down release" row. That bench releases ``pd`` with a
1 ns edge after a sleep that has left bpi and lpi at either rail, tries all
four combinations and reports the slowest, so the row covers a long sleep at
125 C. In the slowest start bp settles within 1.61 to 2.12 us, after lp at
four corners (``wake_bp_us`` of the |run|). Right after release bp swings up
to 0.96 V away from its final level (``bp_peak_mv``, same run): below it at
four corners, where the
filter rings from bpi and lpi at the rails, and 0.96 V above it at ff_hot,
to about 1.96 V, because U2's output stage comes up before its sink. A receiver should ignore bp for
the first 2 us after release. The plot shows the four starts at tt.

.. image:: plots/wake.png

At power-up with ``pd`` low, lp settles within 2 mV in the time of the "Supply
ramp end" row, counted from the end of a 1 us supply ramp. In that bench the
code pins are held at their levels from the start of the ramp.

Output noise
------------

Output noise is taken from an ngspice .noise analysis of bp against the in
source, at mid trim codes (r1 8, gm1 16) with the 1 kOhm source resistor in
the circuit (the noise bench, rows "Output noise density at bp" and "Output
noise at bp from 0.8 to 3.2 MHz", printed only). The figures in this section
come from the |noise run|, on the extracted macro. The specification sets no
noise limit.

.. include:: plots/noise.rst

A device summary of the same deck at tt (a one-off ngspice run, not kept)
shows where the noise comes from. At 1.6 MHz U1 gives 164 nV/rtHz at bp, of
which 111 nV/rtHz is flicker noise, the bp follower U2 gives 88 nV/rtHz, the
R1 ladder 12 nV/rtHz and the 1 kOhm source resistor 4 nV/rtHz. At 100 kHz
the flicker noise of U2 dominates, because the follower's own noise reaches bp
without passing the filter.

.. image:: plots/noise.png

Distortion
----------

THD at bp with a 100 mV peak tone at f0 is in the electrical table, at every
corner and over the mismatch samples. The plot below gives bp and lp THD over
the input amplitude at f0 and 27 C. The lines come from the |model run|, and
the points from the transistors at the same codes, with the DDCCTA and R1
ladder extracted, in the |linearity run|, on the circuits before the review
repairs. After them, at each corner's own f0 and temperature, bp's THD at
200 mV is 0.68% at tt, 0.87% at ss_cold, 0.79% at ff_hot, 1.15% at ff_hot_low
and 1.30% at fs_hot_low (in the |run|), so the row "Bandpass THD at f0, 200 mV peak" is not
met at 1.62 V and 125 C. lp carries 0.49 to 0.80% THD at 100 mV and 1.53 to
2.54% at 200 mV (``lp_thd_pct`` and ``lp_thd_200_pct`` of the ``tone`` bench,
same run).

The model carries a second-order term for each block (see the model notes,
Distortion). In the |run| it reads between 18% and 2% below the
transistors at 100 mV at four corners, and 39% below at ff_hot, where the
row model_thd is not met: the second harmonic of U1's TA, driven on one
side, is not in the model (design failures notes, Review repairs). In the
|linearity run| it stays within 4% at 200 mV at tt and follows lp up to
400 mV. At 400 mV the transistors' bp THD grows faster than the square law,
because U1's pairs and their tails leave their square-law region, and the
model reads about half of it (1.46% against 2.90% at tt, 2.00% against 6.10%
at fs_hot_low).

.. image:: plots/thd.png

Layout
------

The macro and every cell in it are drawn. In their own sign-off
configurations of the same CI run every one is clean in Magic and KLayout DRC
and matches its schematic in Netgen LVS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Outline
     - Area
   * - ddccta (U1, U2, U3)
     - 69.3 x 79.0 um
     - 5470 um2
   * - r1_ladder
     - 112.1 x 26.6 um
     - 2978 um2
   * - bias
     - 87.1 x 61.1 um
     - 5319 um2
   * - cap_array (C1 and C2)
     - 191.3 x 122.8 um
     - 23488 um2
   * - gable_biquad (the macro)
     - 330.6 x 241.7 um
     - 79921 um2

The DDCCTA has its supply header and compensation MIM at the top, then the
output and mirror PMOS row, the cascode row, the NMOS cascodes and buffers,
and at the bottom the common-centroid rows of both input pairs inside a p-tap
guard ring, with their tails, and the TA pair with its load. The X and Z
branches are interleaved finger by finger in every row that they share, and
the A and D buffer stacks are interleaved. Every matched array ends in two
dummy fingers on its own diffusion, because the kit's length-of-diffusion
stress, which extraction does not show, moves a finger at a diffusion end by
several millivolts. A substrate ring on vss and a well ring on vdd carry the
supplies, with via arrays at both ends of every supply track sized for twice
the cell's current at the via ratings of the kit's technology LEF.

.. image:: layout_ddccta.png

The ladder's 16 res_high_po units sit in one row with a dummy at each end, and
the lvt PMOS bypass switches sit at the vcm end in one n-well. The t0 and b
tracks are wide: by the layout script's estimate the wiring in series with
bit 0's switches adds about 3 ohm to their 29 ohm.

.. image:: layout_r1_ladder.png

The bias cell places the gm1 DAC's 112 units (w=0.5, l=4) in one array of
seven rows of 16, with each bit's units point-symmetric about the array's
centre and the diode units spread over every row. Every row ends in a dummy
finger on the same diffusion, and only diode and fixed units sit at the row
ends, so the residual end effect moves every code alike and leaves the steps
alone. Its own sign-off row, the DAC step farthest from the mean step over
the mean step, reads 0.9988 to 0.9995 over the five corners on the extracted cell
(limit 0.5 to 1.5).

.. image:: layout_bias.png

C1 and C2 take whole columns of a 4 x 8 array of MIM units (A B B A A B B A)
inside a ring of dummies, so that both centroids fall on the array's centre.
The bottom plates form one met3 plate on vss, and each unit's top plate is
reached through via3 by a 2 um met4 strap over that unit alone. Magic counts
met4 over a MIM as wiring to its bottom plate, so the straps are narrow, and
the units are 17.13 um square, so that C1 and C2 extract at 9.69 pF with the
array's own wiring. C1 over C2 reads 1.0005 to 1.0007 over the five corners (limit 0.99 to 1.01), and the coupling from bpi
to lpc is below 0.001 fF (limit 5 fF).

.. image:: layout_cap_array.png

The macro places U2, U1 and U3 in a row with the bias cell to their right,
and the capacitor array, mirrored so that bpi faces up, with the R1 ladder
below them. Every wire between the cells runs in the channel between the two
rows, one met3 track a net, so bpi, lpi and hp stay short and under U1, with
vcm between bpi and lpi, while the pd and code lines leave by the other edges.
A met4 ring, vss outside and vdd inside, feeds every cell through straps and
via arrays sized for twice the cell's current at the ratings of the kit's
technology LEF. Its own sign-off row, the untrimmed f0 at mid codes on the
extracted macro, reads 1.156 to 1.690 MHz over the five corners (limit 1.10 to
1.80 MHz), and its LEF is checked against the GDS.

.. image:: layout_gable_biquad.png

.. list-table:: Views of the macro
   :header-rows: 1

   * - View
     - File
     - Made by
   * - GDS
     - build/layout/gable_biquad.gds
     - ``make layout``
   * - LEF abstract
     - build/lef/gable_biquad.lef
     - ``make lef``
   * - Symbol
     - xschem/gable_biquad.sym
     - in the repository
   * - SPICE netlist
     - spice/gable_biquad.spice with the cells' files in spice/
     - in the repository
   * - Extracted netlist
     - build/extracted/gable_biquad.spice
     - ``signoff extract signoff/macro.toml gable_biquad``
   * - Real-number model
     - model/gable_biquad_model.sv, parameters from the trim bench's block decks
     - ``make trim CORNER=C``

Open items
----------

* bp THD at 200 mV is above 1% at ff_hot_low and fs_hot_low (see
  Distortion).
* The model's bp THD reads 40% low at ff_hot, outside its 30% row.
* bp's swing to about 1.94 V right after release at ff_hot (see Power-down).
* Over the mismatch samples the model's f0 is that of a typical part, up to
  6.9% from the sample's own, so the codes it finds are not the sample's.
* lp's offset from vcm, which no row judges, spans -29.2 to +24.8 mV over the
  ten tt samples (``lp_offset_mv`` of the ``ac`` bench in the |run|); bp's
  spans -2.5 to +3.9 mV.
