Trim controller
===============

The trim controller (``trim_ctrl``) sets the R1 and gm1 codes of the filter
from the tester's answers. It is not built yet. This page holds the rules that
its RTL and its bench must follow, so that they are fixed before the first
line is written.

Search
------

After ``start`` the controller first approximates ``r1_code`` from the MSB
down, with ``measure_bw`` high, and then ``gm1_code`` from the MSB down, with
``measure_phase`` high. ``gm1_code`` stays at 16 during the R1 search. Each
trial sets its bit, asks the tester one question and keeps or clears the bit:

.. list-table::
   :header-rows: 1

   * - Search
     - Tester measures
     - ``flag`` high means
     - Bit on ``flag`` high
   * - R1, 4 trials
     - -3 dB bandwidth of bp over in
     - bandwidth above 1.6 MHz (R1 too small)
     - kept
   * - gm1, 5 trials
     - phase of bp over in at 1.6 MHz
     - bp leads in (f0 above 1.6 MHz)
     - cleared

The search on the transistors in the ``trim`` bench makes the same decisions,
so the codes it prints are the codes that the controller must reach.

Handshake
---------

Every trial is one complete four-phase handshake, and one answer decides
exactly one bit:

1. The controller drives the trial code and raises ``measure_bw`` or
   ``measure_phase``.
2. The tester settles its tone, measures, drives ``flag`` and then raises
   ``flag_valid``. ``flag`` must be stable for the whole time that
   ``flag_valid`` is high.
3. The controller samples ``flag``, updates the bit and lowers the measure
   line.
4. The tester lowers ``flag_valid``. Only then may the next trial start.

``flag`` and ``flag_valid`` come from the tester, asynchronous to ``clk``.
``flag_valid`` passes a two-flop synchroniser, and ``flag`` is sampled only
on the synchronised rising edge of ``flag_valid``, which it has preceded by at
least two clock periods. A ``flag_valid`` that is held high for many
milliseconds still decides one bit, because the controller waits for it to fall
before the next trial.

The controller's bench must drive the tester side with random delays of one to
several thousand clock periods, unrelated to ``clk``, and with long
``flag_valid`` pulses, and must check that a part needing r1_code 5 ends at 5.
A bench that answers with one-clock pulses does not test this handshake.

Tone amplitude
--------------

The tester's tone must be at most 20 mV peak at the in pin. The filter's
phase-zero falls with signal level, because the TA compresses. The ``trim``
bench records the shift at 100 mV peak as ``tone_shift_pct``. On the
schematic (``signoff sim`` runs of the ``trim`` bench at the three corners, on
the netlists of commit afb733e) it was -2.5% at tt and -1.4% to -3.6% over the
corners and their temperatures. The shift goes as the
square of the amplitude, so at 20 mV it is about 0.1%, small against the 4%
limit on f0. Trimmed with a 100 mV tone, the part would end about 2.5% high in
small-signal f0, and the gm1 code would move by a few steps.
