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

Out of reset both codes sit at mid scale (``r1_code`` 8, ``gm1_code`` 16), so
an untrimmed part runs near its centre, and every other output is low. A
``start`` during a search is ignored. The search ends once ``flag_valid`` of
the ninth trial has fallen, and a whole search is nine handshakes.

``flag`` passes two flops of its own beside the synchroniser of
``flag_valid``, so that no asynchronous edge reaches the decision logic.
Because the tester sets ``flag`` at least two clock periods before it raises
``flag_valid``, the synchronised copy has settled when the synchronised edge of
``flag_valid`` samples it.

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

Verification
------------

Beside the self-checking ``logic`` bench, the controller has these checks:

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Result
   * - Reset test in Icarus: every input unknown before and during reset,
       idle inputs at release, output bits that are X or Z afterwards
     - ``python3 -m gable.reset``
     - ``unknown_outputs = 0``
   * - Directed testbench with a scripted tester (random delays of one to
       4000 periods, two ``flag_valid`` pulses of 2 ms, a second ``start``
       during a search, and parts that need the code pairs (5, 11), (0, 31),
       (15, 0), (10, 20) and one random pair)
     - ``iverilog -g2012 -o build/tb/directed tb/trim_ctrl_directed_tb.sv
       rtl/trim_ctrl.sv`` and ``vvp -n build/tb/directed +seed=1``
     - ``errors = 0``, for seeds 1 to 5
   * - Stock OpenROAD flow on sky130hd
     - ``python3 -m gable.flow``
     - ``violations = 0``, ``setup_slack_ns = 9.3992``,
       ``hold_slack_ns = 0.1622``

The reset test and the flow fail, and print no figure, when a tool is missing
or a report cannot be read.

The flow runs the controller through the stock ORFS makefile in build/flow,
with the design settings in flow/config.mk and the constraints in
flow/trim_ctrl.sdc. It times a slow (ss_100C_1v60) and a fast (ff_n40C_1v95)
corner in one session with a 5% derate, early and late, and repairs timing
after the clock tree against the constraints read again. ``violations`` adds
the markers left by detailed routing, the nets that break the antenna rule
and the markers of the kit's KLayout DRC deck on the final GDS. The slacks
are the flow's own worst figures over both corners. The setup figure is the
10 ns bound on the two asynchronous inputs, and the worst register path
keeps about 36 ns. The die is 70 by 70 um, its cells fill 48% of the core,
and a run takes about 70 s on three cores. The flow's LVS target fails as
installed and is not used.
