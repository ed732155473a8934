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

The model holds five nodes, integrated by RK4 at a fixed step:

.. code-block:: text

   d hp/dt  = 2 pi f_core (vcm + x_gain_dc (in - bpi + lpi - vcm) - hp)
   iz       = alpha (hp - vcm + (d hp/dt) / (2 pi f_zlead)) / R1(r1_code),  |iz| <= iz_max
   C1 d bpi/dt = iz - gz (bpi - vcm)
   ita      = tail(gm1_code) g(s (bpi - vcm)),  |ita| <= tail(gm1_code)
   C2 d lpi/dt = ita - go (lpi - vcm)
   d bp/dt  = 2 pi f_out (bpi + k2 (bpi - vcm)^2 - bp)
   d lp/dt  = 2 pi f_out (lpi + k2 (lpi - vcm)^2 - lp)

hp is U1's X node behind its loop pole, and the Z copy of its current
charges C1. The TA charges C2 with g, its DC transfer curve normalised to the
tail current, interpolated by a natural cubic spline. The curve was swept at
one code, so at every code its input axis is scaled by s, chosen so that the
slope at zero equals that code's gm1_s. This keeps the square-law shape of the
pair as the tail moves, and the small-signal gm is exactly gm1_s. bp and lp
are the followers, with their second-order term ahead of their pole.

The small-signal response is therefore

.. code-block:: text

   bp/in = Po Z P / (s C1 + gz + Z P (1 + gm1/(s C2 + go)))
   Z = alpha (1 + s/wz) / R1,  P = x_gain_dc / (1 + s/wc),  Po = 1 / (1 + s/wo)

which the self-checking bench uses as its reference.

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
     - TA input, v(bpi) - v(vcm), rising, spanning zero, at least 4 points
   * - ``ta_curve_i[0..N-1]``
     -
     - TA output current into C2 over its tail current, falling through zero
   * - ``c1_f``, ``c2_f``
     - F
     - C1 and C2 with every load on bpi and lpi
   * - ``alpha``
     -
     - Z over X current gain of U1
   * - ``f_zlead_hz``
     - Hz
     - zero of the Z copy
   * - ``x_gain_dc``
     -
     - DC gain of U1's X node from in - bpi + lpi
   * - ``f_core_hz``
     - Hz
     - pole of U1's X loop
   * - ``gz_s``, ``go_s``
     - S
     - output conductance of Z and of the TA
   * - ``f_out_hz``
     - Hz
     - pole of the output followers into their pin load
   * - ``k2_per_v``
     - 1/V
     - second-order term of the followers
   * - ``iz_max_a``
     - A
     - largest current of the Z branch
   * - ``t_gate_s``
     - s
     - time from the release of pd until the bias is up
   * - ``vcm_v``
     - V
     - level of every node at time zero

In the ``trim`` bench the file is written by gable/params.py from block decks
at the bench's corner. The sets in tests/cases (``model_params_*.txt``) are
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

With ``pd`` high every node holds its value and the model does not step, so
bp and lp keep their last values. On release the nodes hold for ``t_gate_s``,
and the filter then slews C2 at no more than the TA tail current and C1 at no
more than ``iz_max_a`` before its loop settles.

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

``python3 -m gable.logic`` runs the bench on five parameter sets, two at a
time, and the reset test, in about 25 s, and prints ``failures`` and
``unknown_outputs`` for the ``logic`` bench:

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
in about 9 s and returns ``r1_code`` and ``gm1_code`` from the controller,
``model_f0_hz`` (the bp phase zero against in, taken with a 1 mV tone to
compare with an ac analysis) and ``model_thd_pct`` (harmonics 2 to 9 of bp at
100 mV peak at that f0). Given ``thd_table``, it also writes the THD at 5 to
200 mV peak at that f0 as a table of ``amplitude_mv`` and ``thd_pct`` for the
datasheet, which adds about 2 s.

Agreement with the transistors
------------------------------

In the CI sign-off run of commit 51c1c59 the model's f0 at the codes it found
differs from the transistors' by 0.09 to 0.61% at the five corners (row
model_f0). Over the ten tt mismatch samples it differs by up to 3.0%, because
the block decks that give the model its parameters draw their own mismatch,
not that of the filter's cells, so the model is a typical part of the sample's
corner rather than the sample itself. Its THD at 100 mV is 0.17 to 0.24%
against 0.28 to 0.54% on the transistors, since the input pairs' and mirrors'
distortion is not modelled.
