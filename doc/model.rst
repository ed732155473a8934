Real-number model
=================

``gable_biquad_model`` (model/gable_biquad_model.sv) is a SystemVerilog model
of the filter for Icarus. It has the pins of ``gable_biquad`` without the
supplies and iref: ``in``, ``vcm``, ``bp`` and ``lp`` are reals, and ``pd``,
``r1_code`` and ``gm1_code`` are bits. The trim controller is run against it
in the ``trim`` bench and in its own self-checking bench, so the model must
find the same codes as the transistors.

Equations
---------

Awake, the model holds five nodes, integrated by RK4 at a fixed step:

.. code-block:: text

   uc       = vc - vcm,  ub = bpi - vcm,  uo = bp - vcm
   ita      = (tail(gm1_code) [g(s uo) (1 + ta_k1 uc) + ta_k2 uc^2] - go uc) / (1 + go Rz)
   C2 d vc/dt = ita
   lpi      = vc + Rz ita,  ul = lpi - vcm,  uh = hp - vcm,  d = bpi - hp
   d hp/dt  = 2 pi f_core (vcm + span(x_gain_dc (in - bpi)) + x_gain_dc ul + x_k2 ul^2 + x_d2 d(ul^2)/dt - hp)
   ix       = (uh (1 + r1_k2 uh) + (d hp/dt) / (2 pi f_zlead)) / R1(r1_code)
   iz       = alpha ix (1 + z_k1 d) + z_k2 d^2
   C1 d bpi/dt = iz - gz ub
   d bp/dt  = 2 pi f_out (bpi + k2 ub^2 + d2 d(ub^2)/dt - bp)
   d lp/dt  = 2 pi f_out (lpi + k2 ul^2 + d2 d(ul^2)/dt - lp)

hp is U1's X node behind its loop pole, and the Z copy of its current
charges C1. U1's TA senses bp, behind the U2 follower, and charges C2 through
Rz: vc is C2's own voltage and lpi, the TA's output and pair B's y3, leads it
by Rz times the TA current. Rz (``rz_ohm``) is measured on its own in a deck
of the resistor. The TA's current is g, its DC transfer curve normalised to
the tail current, interpolated by a natural cubic spline. The curve was swept at
one code, so at every code its input axis is scaled by s, chosen so that the
slope at zero equals that code's gm1_s. This keeps the square-law shape of the
pair as the tail moves, and the small-signal gm is exactly gm1_s. bp and lp
are the followers. x_k2, x_d2, r1_k2, z_k1 and z_k2 are taken at the active
R1 code. The terms in ul, uh, ub and d beyond the first order are the
model's distortion, described below, and vanish in the small-signal response.

Three limits only act on large signals. span() clips its argument at
``x_span_v`` either way, because once pair A of U1 is fully steered X can
move no further from y3. iz is held between the Z branch's sinking and
sourcing limits at the present bpi, and ita between the TA's at the present
lpi (see Sleep and wake).

The small-signal response is therefore

.. code-block:: text

   bp/in = Po Z P / (s C1 + gz + Z P (1 + gm1 Po Zc))
   Zc = (Rz + 1/(s C2)) in parallel with 1/go
   Z = alpha (1 + s/wz) / R1,  P = x_gain_dc / (1 + s/wc),  Po = 1 / (1 + s/wo)

which the self-checking bench uses as its reference. alpha, wz, x_gain_dc and
wc are taken at the R1 code in use, because they come from a deck in which the
ladder itself loads X at each of its 16 codes. R1 sets how hard the X output
works: at tt, from code 0 to 15, x_gain_dc rises from 0.972 to 0.988 and the
Z copy's zero falls from 24.5 to 10.5 MHz (trim bench parameters of a
``signoff sim`` run of the trim, tone and wake benches at the five corners on
commit 5a5f88e, extracted DDCCTA and ladder).

Distortion
----------

At f0, in and bpi are in phase and lpi leads them by a quarter period. Both
input pairs of U1 therefore carry the whole tone as common mode, the X and Z
outputs swing by the tone's size, and the TA's output (lpi) swings as far as
its input. Each of these makes a second harmonic, and at 100 mV their sum is
what sets the bandpass THD, with the TA's compression adding the third. The
model carries one second-order term for each block:

* the X follower's error, as a square of lpi's swing (the common mode of pair
  B, which hp follows) with a static part x_k2 and a part x_d2 on the square's
  rate of change,
* R1's own square term r1_k2, which comes from the ladder's bypass switches,
  whose resistance moves with the signal, and so vanishes at code 15, where
  every switch is off,
* the Z copy's dependence on v(z) - v(x): its gain moves by z_k1 a volt and
  it adds z_k2 (v(z) - v(x))^2,
* the TA's dependence on its output swing: its gain moves by ta_k1 a volt of
  lpi and it adds ta_k2 times the tail current per volt squared,
* the followers' error, as a square of their input swing with a static part
  k2 and a rate part d2.

Inside a feedback loop the square that an output stage makes is corrected
less at 3.2 MHz than at DC, so most of the X follower's and the followers'
second harmonic is in quadrature with the square of the swing. That is why
these two have a rate part. The Z copy, R1 and the TA are close to
quasi-static at 1.6 MHz and have none.

gable/params.py fits every term from block decks on the cells that sign-off
hands the bench, at the bench's temperature:

.. list-table::
   :header-rows: 1

   * - Deck
     - Drive
     - Terms
   * - ``conveyor_tone``
     - U1 with y1 = in, y2 = z = bpi and y3 = o = lpi at 100 mV peak and
       1.6 MHz, lpi a quarter period ahead, X into the R1 ladder at each of
       the 16 codes in turn
     - x_k2, x_d2, z_k1, z_k2 at each R1 code
   * - ``ladder_swing``
     - the ladder at every code with +100 mV and -100 mV across it
     - r1_k2 at each code
   * - ``ta_tone``
     - U1's TA with the tone on its input (tin, which bp drives in the filter), o first held and then swinging as lpi does
     - ta_k1, ta_k2
   * - ``follower_tone``
     - a follower into the pin load and U1's TA input, 100 mV peak at 1.6 MHz
     - k2, d2

In the filter bpi and lpi settle at the TA's input offset from vcm, where
its current is zero, while in sits at vcm. That DC step across pair A
raises the X error at the cold corner, so the tone decks hold bpi and lpi at
the offset read from the TA curve. Each tone runs two periods, of which the
last is analysed. The second harmonic of each error is taken back through
the block's own pole (f_core or f_out) and split into the parts in phase
with the square and with its rate. The Z and TA errors, what remains after
their linear part, are split between their two terms in the same way. The
decks take about 20 s at a corner, and the bench runs them once more at the
corner's temperature when that is not 27 C.

Parameter file
--------------

A parameter set is kept as a text file, one ``name value`` or
``name[index] value`` a line, with ``#`` starting a comment. The model does
not read it. Before each compile, gable/params.py turns it into
``gable_biquad_params.svh`` beside the compiled image, a list of
``localparam`` scalars and initialised tables, and the model takes it with
`` `include`` through iverilog's ``-I``. A missing or unknown name, a name
given twice, a table with a gap, a value that is not a finite number, and a
value out of its range (negative capacitance, a TA curve that does not fall
through zero) are refused there, so no compile starts.

The code search never raises ``pd``, so the trim, tone and wake benches take
their 27 C set without the sleep and wake figures (``sleep_*``, ``wake_*``
and ``c_out_f``), which saves the three slowest decks in every run of the code
search. Such a set compiles with ``can_sleep`` low and placeholders for those
figures, and the model stops with ``$fatal`` if ``pd`` rises or a testbench
calls ``set_asleep``. A set that carries only some of them is refused. The
wake bench adds the sleep and wake figures, taken at the part's own codes,
before it runs the model.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
   * - ``r1_ohm[0..15]``
     - Ohm
     - R1 at each code
   * - ``gm1_s[0..31]``
     - S
     - small-signal gm of U1's TA at each code
   * - ``tail_a[0..31]``
     - A
     - U1's TA tail current at each code
   * - ``ta_curve_v[0..N-1]``
     - V
     - TA input, v(bp) - v(vcm), rising, spanning zero, at least 4 points
   * - ``ta_curve_i[0..N-1]``
     -
     - TA output current into C2 over its tail current, falling through zero
   * - ``c1_f``, ``c2_f``
     - F
     - C1 and C2 from the extracted capacitor array, with U1's Z and O
       output capacitance. The top level's wiring is left out, because the
       extracted macro no longer names C1, C2 and Rz. It lowers f0 by about
       0.2% at tt (the ac bench gave 1.567 MHz on the extracted macro and
       1.571 MHz on the extracted cells without wiring, in exploratory
       ``signoff sim`` runs at mid codes)
   * - ``rz_ohm``
     - Ohm
     - Rz, in series with C2 between lpi and C2's units
   * - ``alpha[0..15]``
     -
     - Z over X current gain of U1, at each R1 code
   * - ``f_zlead_hz[0..15]``
     - Hz
     - zero of the Z copy, at each R1 code
   * - ``x_gain_dc[0..15]``
     -
     - DC gain of U1's X node from in - bpi + lpi, at each R1 code
   * - ``f_core_hz[0..15]``
     - Hz
     - pole of U1's X loop, at each R1 code
   * - ``gz_s``, ``go_s``
     - S
     - output conductance of Z and of the TA
   * - ``f_out_hz``
     - Hz
     - pole of the output followers into their pin load
   * - ``k2_per_v``
     - 1/V
     - static square term of the followers
   * - ``d2_s_per_v``
     - s/V
     - square term of the followers on its rate of change
   * - ``r1_k2_per_v[0..15]``
     - 1/V
     - R1's square term at each code, i = (v/R1)(1 + r1_k2 v)
   * - ``x_k2_per_v[0..15]``
     - 1/V
     - static square term of U1's X error in lpi - vcm, at each R1 code
   * - ``x_d2_s_per_v[0..15]``
     - s/V
     - square term of U1's X error on its rate of change, at each R1 code
   * - ``z_k1_per_v[0..15]``
     - 1/V
     - change of the Z copy's gain with v(bpi) - v(hp), at each R1 code
   * - ``z_k2_a_per_v2[0..15]``
     - A/V^2
     - Z current in (v(bpi) - v(hp))^2, at each R1 code
   * - ``ta_k1_per_v``
     - 1/V
     - change of the TA's gain with lpi - vcm
   * - ``ta_k2_per_v2``
     - 1/V^2
     - TA current in (lpi - vcm)^2, over the tail current
   * - ``x_span_v``
     - V
     - largest step of U1's X from y3 with pair A fully steered
   * - ``node_v[0..M-1]``
     - V
     - node grid of the tables below, 0 to vdd in equal steps
   * - ``iz_source_a[0..M-1]``, ``iz_sink_a[0..M-1]``
     - A
     - current that U1's Z branch sources into bpi with X driven past the top
       rail, and sinks with X driven past the bottom, at each bpi
   * - ``ta_source_share[0..M-1]``, ``ta_sink_share[0..M-1]``
     -
     - current that U1's fully steered TA sources into lpi, and sinks, over
       its tail current at code 16, at each lpi
   * - ``sleep_bpi_a[0..M*M-1]``, ``sleep_lpi_a[0..M*M-1]``
     - A
     - current into bpi and into lpi asleep, at bpi step i and lpi step j
       (index j M + i)
   * - ``sleep_pcas_v[0..M*M-1]``
     - V
     - level of U1's pcas asleep, on the same grid
   * - ``sleep_out_a[0..M-1]``
     - A
     - current into a sleeping follower's output, at each output voltage
   * - ``c_out_f``
     - F
     - pin load and a sleeping follower's own output capacitance
   * - ``sleep_hp_v``
     - V
     - hp minus vcm asleep
   * - ``wake_t[0..K-1]``
     - s
     - times after the release of pd, rising from 0
   * - ``wake_tail[0..K-1]``
     -
     - TA tail current over its final value, at each time
   * - ``wake_source[0..K-1]``, ``wake_sink[0..K-1]``
     -
     - current of the Z branch's PMOS and of its class-A NMOS over their
       final values, at each time
   * - ``wake_pcas_v[0..K-1]``
     - V
     - U1's pcas at each time, from the top of its range
   * - ``vcm_v``
     - V
     - level of every node at time zero

In the ``trim`` bench the file is written by gable/params.py from block decks
at the bench's corner and 27 C, and in the ``wake`` bench also at the
corner's temperature. The sets in tests/cases (``model_params_*.txt``) are
made up for the logic bench, with ``model_params_tt.txt`` as a typical part.

Stepping
--------

The step is the module parameter ``step_ns`` (2 ns). A step is split into
substeps when it would span more than one time constant of U1's X loop or of
the followers. The model reads its inputs on the step grid, so a testbench
drives ``in`` half a step after each grid instant: the model then sees the
midpoint of every step and takes the input as the line through the last two
midpoints. A tone measured that way agrees with the small-signal response
above to 0.001 degree at 1.6 MHz.

Once the inputs stand still and every node moves by less than 1 pV a step,
the model stops stepping until a pin moves, so that a tester may idle for
milliseconds at no cost.

Sleep and wake
--------------

With ``pd`` high the bias and the supply header of every cell are off, and
each node of the transistors drifts on what leaks into it. The model follows
them with its own states:

* bpi and lpi move on ``sleep_bpi_a`` and ``sleep_lpi_a`` into C1 and C2.
  The two are coupled, because U1's Z output and its TA output share the
  cell's floating vddi. With bpi high and lpi low a current runs from bpi
  through the Z PMOS stack into vddi and out through the TA's PMOS into lpi.
  With the two at the rails the sleep deck of the runs below reads 118 uA at
  ff_hot and 35 uA at tt. From bpi at vdd and lpi at 0 V the two nodes end
  0.8 V apart after 2 us asleep at ff_hot, 1.3 V at tt and 1.6 V at ss_cold
  (table below).
* bp and lp move on ``sleep_out_a`` into ``c_out_f``, towards where the
  sleeping follower's output current is zero. They are not held. On the
  transistors they are near 1.2 V at tt and near 0.05 V at ff_hot after 2 us
  asleep (table below).
* hp stays at vcm plus ``sleep_hp_v``, where R1 holds it.

The table gives the states at release after 2 us asleep, from ``signoff
sim`` runs of the ``wake`` bench at each corner on commit b5f5d5a (extracted
DDCCTA and ladder, model with its sleep tables at r1 8 and gm1 16). The
range of lp covers the four start states.

.. list-table::
   :header-rows: 1

   * - Corner
     - lp asleep, transistors
     - lp asleep, model
     - bpi, lpi from vdd and 0 V, transistors
     - bpi, lpi from vdd and 0 V, model
   * - tt
     - 1.197 to 1.221 V
     - 1.219 V
     - 1.574 V, 0.252 V
     - 1.565 V, 0.240 V
   * - ss_cold
     - 1.009 to 1.031 V
     - 1.031 V
     - 1.606 V, 0.015 V
     - 1.604 V, 0.016 V
   * - ff_hot
     - 0.046 to 0.051 V
     - 0.091 V
     - 1.441 V, 0.612 V
     - 1.362 V, 0.626 V
   * - ff_hot_low
     - 0.072 to 0.075 V
     - 0.086 V
     - 1.110 V, 0.593 V
     - 1.047 V, 0.596 V
   * - fs_hot_low
     - 1.144 to 1.154 V
     - 1.154 V
     - 1.127 V, 0.541 V
     - 1.072 V, 0.547 V

The model's asleep lp is the same at every start, because the follower's
output current hardly depends on its input asleep. At ff_hot it lies 40 mV
high, where the zero of the output current falls between the first two
points of the 124 mV grid.

Asleep the model takes steps that move no node by more than 1 mV or by more
than a fifth of its time constant, and it updates bp and lp each time the
fastest node has moved 2 mV, so a long sleep costs few events. A testbench
that starts asleep calls the task ``set_asleep(bpi, lpi)``, which sets bpi
and lpi and puts hp, bp and lp where the transistors' operating point puts
them, as ngspice does with ``.ic`` on bpi and lpi.

On release three parts of U1 come up at their own pace: the TA tail from the
DAC, the class-A NMOS of the X and Z branches on nbias, and the PMOS of those
branches, which conduct only once their cascode gate pcas has come down from
where the sleep left it. The release deck starts pcas at the top of its range
and records each current as a share of its final value. The model reads the
PMOS share ahead by the time that the deck's pcas took to fall to the level
that ``sleep_pcas_v`` gives for the bpi and lpi at release, so a sleep that
leaves pcas low gets its PMOS earlier. With s_tail, s_source and s_sink the
shares at the time since release, the TA and the Z branch become:

.. code-block:: text

   ita = s_tail tail(gm1_code) g(s (bpi - vcm))
   -s_tail tail(gm1_code) ta_sink_share(lpi)  <=  ita  <=  s_tail tail(gm1_code) ta_source_share(lpi)
   -s_sink iz_sink_a(bpi)  <=  iz  <=  s_source (iz_source_a(bpi) + iz_sink_a(bpi)) - s_sink iz_sink_a(bpi)

Until the PMOS are up the Z branch therefore sinks its whole class-A current
whatever the loop asks, and hp falls to its sink limit, which is what the
transistors do at tt and ss_cold. Near a rail a cell can push its output the
same way whichever way it is driven (the TA sources several times its tail
into lpi near 0 V), so the low limit is applied last. C2 slews on the TA tail
as it comes up, C1 on the Z branch's limits on both sides, and the loop then
settles from wherever the states are.

The follower outputs are not limited. On the transistors bp and lp dip or
jump in the first few hundred nanoseconds after release while the followers'
own PMOS come up (to about 1.93 V at ff_hot, by the review of commit
fc68afb). The model's bp and lp follow bpi and lpi from the release on. lp
settles long after that, so the wake time does not see it.

The figures come from four block decks, each run at the temperature it is
given on the cells that signoff hands the bench. In the wake bench the sleep,
limits and release decks load X with R1 at the part's own code and run the
DAC at its own code. In the extraction for the trim, whose codes are not yet
known, they run at mid scale (r1 8, gm1 16), which the trim itself never
uses.

.. list-table::
   :header-rows: 1

   * - Deck
     - Cells
     - Parameters
   * - sleep
     - bias asleep, U1, R1
     - DC sweep of bpi and lpi over a 17 by 17 grid from 0 to vdd:
       ``sleep_bpi_a``, ``sleep_lpi_a``, ``sleep_pcas_v``, and ``sleep_hp_v``
       at vcm
   * - follower
     - bias asleep, one follower wired as U2
     - output current against output voltage and the output capacitance
       asleep (``sleep_out_a``, ``c_out_f``), input current against input
       voltage, which is added to ``sleep_bpi_a`` and ``sleep_lpi_a`` for U2
       and U3
   * - limits
     - bias awake, U1 with its X into R1
     - ``x_span_v`` with y2 0.6 V below vcm; Z current against v(z) with y2
       and y3 at opposite rails, both ways; TA current against v(o) with z
       0.3 V either side of vcm
   * - release
     - bias, U1, U2 and U3 on nbias, R1, 2.05 pF on each follower output
     - pd released after 0.5 us with U1 driven up, then down, as in the
       limits deck: ``wake_tail``, ``wake_source``, ``wake_sink``,
       ``wake_pcas_v`` at 66 times up to 3 us

U2 and U3 are left out of the sleep deck because their floating inner nodes
made the sweep several times slower. The release deck integrates with Gear,
because under the trapezoidal rule the probe currents ring from step to step.

Testbenches
-----------

The tester model (tb/gable_tester.sv) answers trim_ctrl from tones of 20 mV
peak at the in pin. For the BW flag it finds the peak of bp over in by a
golden-section search and both -3 dB edges by regula falsi, about 25 tones.
For the phase flag it measures one tone at 1.6 MHz. Each tone settles for
2 us and is fitted over whole periods. Its handshake delays are random, log
uniform between one and a few thousand periods of the 50 MHz controller
clock, at any picosecond. ``flag`` wanders while ``flag_valid`` is low, is
set at least 2.2 clock periods before ``flag_valid`` rises, and is held while
``flag_valid`` is high for 1000 to 8000 clock periods, and for 2 ms on one
trial of each run.

The self-checking bench (tb/trim_tb.sv) checks every trial against the
small-signal response, with gm1 taken from the TA curve's describing function
at the tone's swing because the TA already compresses at 20 mV. It checks
the trial's code and measure line, the tester's reading, the flag, the
handshake rules, and the final codes against an exhaustive search over every
code. A trial within 0.5% of the bandwidth target or 0.1 degree of zero phase
is called a fault of the case, not of the controller. It prints one line,
``failures = N``.

``python3 -m gable.logic`` runs the bench on five parameter sets, the
controller's directed bench at four seeds and its reset test, two at a time
(56 s in the CI sign-off run of commit a6b304a, beside the other benches), and
prints the sum of their failed checks as ``failures`` and
``unknown_outputs`` for the ``logic`` bench. The five sets are made up:

.. list-table::
   :header-rows: 1

   * - Set
     - Part
     - r1_code
     - gm1_code
   * - ``tt``
     - typical
     - 6
     - 17
   * - ``rc_high_fast``
     - R1 and C high, strong TA
     - 0
     - 0
   * - ``rc_low_slow``
     - R1 and C low, weak TA
     - 15
     - 31
   * - ``r1_5``
     - R1 6% high
     - 5
     - 18
   * - ``ss_cold``
     - slow and cold, square-law TA
     - 2
     - 23

``trim_run`` in gable/logic.py runs tb/trim_run_tb.sv on one parameter file
and returns ``r1_code`` and ``gm1_code`` from the controller,
``model_f0_hz`` (the bp phase zero against in, taken with a 1 mV tone to
compare with an ac analysis) and ``model_q`` (that f0 over the -3 dB
bandwidth that the tester finds with the same tone).

The tone testbench (tb/tone_tb.sv) runs the model at fixed codes, given as
``+r1_code``, ``+gm1_code``, ``+peaks=N`` and ``+peak1_mv`` to ``+peakN_mv``
(up to 12). Through the tester model it finds the bp phase zero with a 1 mV
tone, as above, and then prints THD (harmonics 2 to 9) of bp and lp at each
amplitude at that f0, on a tone whose period is a whole number of model
steps. ``model_tones`` in
gable/tone.py runs it in about 1 s. The ``tone`` bench uses it for its
``model_thd_pct``, and ``make datasheet`` for the THD plot.

The wake testbench (tb/wake_tb.sv) holds pd high from time zero, calls
``set_asleep`` with the bpi and lpi that it is given, releases pd at
``+release_ns`` and writes time, lp, bpi and lpi every 5 ns to ``+table``
until ``+stop_ns``. It also takes ``+vcm``, ``+r1_code`` and ``+gm1_code``.
The ``wake`` bench (gable/wake.py) runs it from the same four states as the
transistor decks (bpi and lpi each at 0 V or vdd), released at 2 us and
recorded for 16 us after that, with the codes that the controller found on
the 27 C parameters and with parameters taken at the corner's temperature.
Each lp record goes through gable.measure.settle_time with the transistors'
2 mV band. The bench prints ``model_wake_<bpi>_<lpi>_us``, the slowest of
the four as ``model_wake_us``, and ``model_wake_error_pct`` = 100
(model_wake_us - wake_us) / wake_us, which the row model_wake holds within
20% either way at every corner. The four model runs take about 1 s, the block
decks at the corner's temperature about 70 s, and the whole bench 110 s at tt
and 140 to 175 s at the other corners, two corners at a time.

Agreement with the transistors
------------------------------

Every figure in this section comes from the CI sign-off run of commit
a6b304a, with the DDCCTA and the R1 ladder extracted and the bias cell and
top level schematic. At the codes that the model found, at 27 C, the model
and the transistors compare as follows (rows model_f0, model_thd and
model_wake; the Q error is printed by the ``trim`` bench and judged by no
row):

.. list-table::
   :header-rows: 1

   * - Corner
     - r1_code, gm1_code
     - f0 error (%)
     - Q error (%)
     - bp THD, transistors (%)
     - bp THD, model (%)
     - THD error (%)
     - Wake, transistors (us)
     - Wake, model (us)
     - Wake error (%)
   * - tt
     - 6, 14
     - 0.25
     - -0.66
     - 0.282
     - 0.246
     - -12.8
     - 1.775
     - 1.794
     - 1.1
   * - ss_cold
     - 2, 23
     - 0.36
     - -0.14
     - 0.438
     - 0.385
     - -12.2
     - 1.671
     - 1.628
     - -2.6
   * - ff_hot
     - 13, 9
     - 0.16
     - -0.78
     - 0.285
     - 0.237
     - -16.9
     - 1.796
     - 1.796
     - 0.0
   * - ff_hot_low
     - 13, 10
     - 0.19
     - -0.85
     - 0.350
     - 0.306
     - -12.6
     - 1.759
     - 1.709
     - -2.9
   * - fs_hot_low
     - 2, 20
     - 0.30
     - -0.21
     - 0.537
     - 0.552
     - 2.7
     - 1.710
     - 1.719
     - 0.5

The f0 error is the size of the difference at 27 C. THD is bp's at 100 mV
peak, each at its own f0 at the corner's temperature, with the model's
parameters extracted at that temperature. The wake times are the slowest of
the four start states of the wake bench. Start by start the model can be
further off: from bpi low and lpi high at ff_hot_low the transistors take
1.54 us and the model 1.18 us. Over the ten tt mismatch
samples the model's f0 differed from the transistors' by up to 3.0% in the
CI sign-off run of commit 51c1c59, because the block decks that give the
model its parameters draw their own mismatch, not that of the filter's
cells. The model is a typical part of the sample's corner rather than the
sample itself, which the pending list keeps open.

Without the second-order terms the model read 0.18% at tt and 0.13 to 0.17%
at fs_hot_low, where the transistors read 0.54% (design review of commit
fc68afb, extracted DDCCTA and ladder). It still reads 12 to 17%
low at four corners. The X follower's term is the first to look at: it is
fitted with pure tones, while in the filter bpi and lpi already carry
harmonics when they reach U1, and in and bpi differ by a few millivolts.

The linearity record compares both at 50 to 400 mV at tt and fs_hot_low
(``make linearity`` on commit 3fa6d00). From 50 to 200 mV the model's bp THD
lies within 19% of the transistors' at tt and within 25% at fs_hot_low, and
its lp THD within 13% at both. At 400 mV it reads about half of bp's THD
(1.46% against 2.90% at tt, 2.00% against 6.10% at fs_hot_low), because U1's
pairs and tails then leave the square-law region in which its second-order
terms were fitted, while lp still agrees within 4%.
