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
