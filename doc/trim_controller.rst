Trim controller
===============

The trim controller (``trim_ctrl``, rtl/trim_ctrl.sv) sets the R1 and gm1
codes of the filter from the tester's answers. It is synthesisable
SystemVerilog on one clock, and this page holds the rules that its RTL and its
benches follow.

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
4. The tester lowers ``flag_valid``. The controller opens the next trial once
   the synchronised ``flag_valid`` has been low for 16 clocks in a row.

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

The 16 low clocks are there because of glitches. A low pulse on ``flag_valid``
shorter than 15 clock periods gives at most 15 low samples, so it never opens
a trial, and a pulse of 16 periods or more always does. At 20 MHz a 45 ns
glitch is caught by one clock edge at most. Without the low time, that one
sample would open the next trial while ``flag_valid`` is still high, and the
same answer would decide a second bit. The next measure line therefore rises
17 to 18 clock periods after ``flag_valid`` falls.

Time-out and status
-------------------

We count how long the controller waits on the tester, in clocks. The count
starts when the controller begins a wait (``start``, a measure line rising, or
a decision) and clears when the wait ends. If a wait lasts 2\ :sup:`19` =
524288 clocks, the search ends on that clock: ``error`` rises, ``busy`` falls,
the measure line falls and both codes return to mid scale (8 and 16), so the
part is left as if it was never trimmed. ``done`` stays low. This covers a
``flag_valid`` stuck high at ``start`` or after an answer, and one stuck low
during a trial. ``error`` holds until the next ``start``.

The count is 26.2 ms at the flow's 20 MHz and 10.5 ms at the 50 MHz of the
model benches. The longest legal waits of the tester are the 2 ms
``flag_valid`` pulses (40000 clocks at 20 MHz, 100000 at 50 MHz) and the
bandwidth trials on the model, whose answer came after at most 8947 clocks at
50 MHz (179 us) over the five parameter sets of the ``logic`` bench, in the
run of commit 7b0e920 given under Verification. The time-out is
therefore at least 5 times the longest wait on any bench clock. Note that the
time-out is set in clocks, so a slower clock makes it longer in time.

When the search ends normally, ``at_limit`` rises with ``done`` if either
code ended at an end of its range (``r1_code`` 0 or 15, ``gm1_code`` 0 or
31). The successive approximation never tries code 0 and cannot go past full
scale, so such a part may have no valid code. For example a part whose
bandwidth is above 1.6 MHz at every R1 code ends at ``r1_code`` 15, and one
that is below at every code ends at 0. The tester should treat ``at_limit`` as
a part to check or reject. ``at_limit`` clears at the next ``start``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - clock, 20 MHz in the flow
   * - ``rst_n``
     - input
     - asynchronous reset, active low
   * - ``start``
     - input
     - a rising edge starts a search, synchronous to ``clk``
   * - ``flag``, ``flag_valid``
     - input
     - the tester's answer and its strobe, asynchronous
   * - ``measure_bw``, ``measure_phase``
     - output
     - the question of the current trial
   * - ``r1_code[3:0]``, ``gm1_code[4:0]``
     - output
     - trim codes
   * - ``busy``
     - output
     - high from the clock after ``start`` until the last handshake is complete
   * - ``done``
     - output
     - high when the codes are final, until the next ``start``
   * - ``at_limit``
     - output
     - high with ``done`` when a code ended at 0 or full scale, until the next
       ``start``
   * - ``error``
     - output
     - high after a handshake time-out, with the codes at mid scale, until the
       next ``start``

Out of reset both codes sit at mid scale (``r1_code`` 8, ``gm1_code`` 16), so
an untrimmed part runs near its centre, and every other output is low. A
``start`` during a search is ignored. The search ends once ``flag_valid`` of
the ninth trial has been low for 16 clocks, and a whole search is nine
handshakes.

``flag`` passes two flops of its own beside the synchroniser of
``flag_valid``, so that no asynchronous edge reaches the decision logic.
Because the tester sets ``flag`` at least two clock periods before it raises
``flag_valid``, the synchronised copy has settled when the synchronised edge of
``flag_valid`` samples it.

Tone amplitude
--------------

The tester's tone must be at most 20 mV peak at the in pin. The filter's
phase-zero falls with signal level, because the TA compresses. The ``tone``
bench records the shift at 100 mV peak as ``tone_shift_pct``. In the CI
sign-off run of commit a6b304a (DDCCTA and ladder extracted) it was -2.2% at
tt and -1.4% to -2.3% over the five corners at their temperatures. The shift
goes as the square of the amplitude, so at 20 mV it is below 0.1%, small
against the 4% limit on f0. Trimmed with a 100 mV tone, the part would end
about 2% high in small-signal f0, and the gm1 code would move by a few
steps.

Verification
------------

``python3 -m gable.logic`` runs every bench of the controller and prints
``failures``, the failed checks of all of them added up, and
``unknown_outputs`` from the reset test. Each failed check prints a FAIL line.
The benches are bounded by clock counts and simulated time, and every random
delay comes from a fixed seed. On commit 7b0e920 (``signoff sim`` of the
``logic`` bench at tt) the whole run took 39 s on two cores, with these
results:

.. list-table::
   :header-rows: 1

   * - Bench
     - What it checks
     - Failures
   * - tb/trim_tb.sv on the model, one run for each of the five parameter sets
       in tests/cases
     - every trial code and each answer against the model's transfer
       function, the final codes against an exhaustive search, the handshake
       order, ``at_limit`` (set for the sets that need 0, 0 and 15, 31) and
       ``error`` low
     - 0 in each
   * - tb/trim_ctrl_directed_tb.sv with a scripted tester, seeds 1 to 4
     - random delays of one to 4000 periods, 2 ms ``flag_valid`` pulses, a
       second ``start`` during a search, parts that need (5, 11), (0, 31),
       (15, 0), (10, 20) and random codes, a part beyond each end of each
       range (``at_limit`` set, codes at the end), low pulses of 45 ns to 14.9
       periods on a high ``flag_valid``, ``flag`` moving from one period after
       ``flag_valid`` rises, the next trial 16 to 20 periods after
       ``flag_valid`` falls, an answer 50 clocks inside the time-out,
       ``flag_valid`` stuck low in a trial, stuck high after an answer and
       stuck high at ``start`` (``error`` exactly 524288 periods after the wait
       began, codes at mid scale, a clean search after the next ``start``), and
       a reset before and after the answer of a trial
     - 0 for each seed
   * - tb/trim_ctrl_reset_tb.sv, the reset test
     - every input unknown before and during reset, idle inputs at release,
       outputs at their reset values in reset, at release and 8 clocks later,
       and output bits that are X or Z
     - 0, and ``unknown_outputs = 0``

With the inverted flag sense of tests/faults/trim_ctrl_flag_inverted.patch
applied to a clone of commit 7b0e920, the same command counted 798 failures
(53 on the model and 745 in the directed bench). The directed bench
can also be run alone with ``make directed SEED=3``.

The flow runs the controller through the stock ORFS makefile in build/flow,
with the design settings in flow/config.mk and the constraints in
flow/trim_ctrl.sdc. It times a slow (ss_100C_1v60) and a fast (ff_n40C_1v95)
corner in one session with a 5% derate, early and late, and repairs timing
after the clock tree against the constraints read again. These are the
figures of ``python3 -m gable.flow`` on commit 7b0e920 (run by ``signoff sim``
of the ``flow`` bench at tt):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``violations``
     - 0
   * - ``setup_slack_ns``
     - 9.3926
   * - ``reg_setup_slack_ns``
     - 44.09
   * - ``hold_slack_ns``
     - 0.1544

``violations`` adds the markers left by detailed routing, the nets that break
the antenna rule and the markers of the kit's KLayout DRC deck on the final
GDS. The slacks are the flow's own worst figures over both corners. The setup
figure is the 10 ns bound on the two asynchronous inputs.
``reg_setup_slack_ns`` is read from the section "report_checks -path_delay max
reg to reg" of the final report (6_finish.rpt), which prints it to 10 ps. Its
worst path runs from the time-out counter to ``r1_code`` at the slow corner.
The die is 85 by 85 um, the synthesised cells fill 48% of the core (57% with
the buffers that the flow adds), and the run took 82 s on three cores. The
flow's LVS target fails as installed and is not used. The reset test and the
flow fail, and print no figure, when a tool is missing or a report cannot be
read.
