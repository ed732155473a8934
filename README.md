# gable-biquad

gable-biquad is a trimmed, power-gated bandpass biquad for the receive path of
an ultrasonic flow meter, built as a hard macro on SKY130. It is centred at
1.6 MHz with a Q of 1, takes its input through 1 kOhm at a 1.0 V common mode,
drives 2 pF on each of its bandpass and lowpass pins, and runs from 1.62 to
1.98 V over -40 to 125 C. Between bursts the meter pulls `pd` high, the macro
draws nanoamps, and on the schematic it is back within 2 mV of its lp level
less than 2 us after release.

The filter is the DDCCTA universal biquad: three differential-difference
current conveyors with transconductance amplifiers (DDCCTA), a grounded
resistor R1 and two grounded MIM capacitors. A 4-bit R1 ladder sets the
bandwidth and a 5-bit DAC on the TA tail of U1 sets gm1, and so f0. Everything
in the signal path is transistor-level SPICE on the kit's devices.

## Block diagram

```
               +-----------+ x: hp = in - bpi + lpi
   in -------->| y1        |------+---[ R1 ladder ]--- vcm
  bpi -------->| y2   U1   |      |   r1_code[3:0]
  lpi -------->| y3        |<-----+ xs
  vcm -------->| ref       | z: Iz = Ix ------+---- bpi ---[ C1 ]--- vss
               |        TA | o: -gm1 (bpi - vcm) ---- lpi ---[ C2 ]--- vss
               +-----------+
                 tail1 <-- gm1 DAC, gm1_code[4:0]

  bpi --> U2 (unity follower) --> bp pin, 2 pF
  lpi --> U3 (unity follower) --> lp pin, 2 pF

  bias: iref (10 uA) -> cascode mirror -> nbias, tail1, tail2, tail3
        pd -> pdb; asleep every cell's supply header and the bias are off
```

With X1 = in - bpi + lpi, the Z current (X1 - vcm)/R1 integrates on C1, and
the TA integrates -gm1 (bpi - vcm) on C2. So w0 = sqrt(gm1/(R1 C1 C2)),
BW = 1/(R1 C1) and Q = sqrt(gm1 R1 C1/C2). f0 is the frequency at which
v(bp)/v(in) crosses 0 degrees at the pins.

| Block | File | Contents |
|---|---|---|
| `ddccta` | spice/ddccta.spice | two nfet_01v8_lvt pairs, PMOS mirror, class-A X and Z outputs (cascoded), five-transistor TA, supply header |
| `bias` | spice/bias.spice | low-voltage cascode mirror, 5-bit tail DAC, follower tails, pd inverter, power-down switches, fast charge |
| `r1_ladder` | spice/r1_ladder.spice | 22 res_high_po units, PMOS bypass switches at the vcm end |
| `gable_biquad` | spice/gable_biquad.spice | U1 to U3, ladder, C1 and C2 (16 MIM units each), bias, wire loads |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | signal, 1.0 V common mode, driven through 1 kOhm |
| vcm | input | 1.0 V reference, sinks and sources up to 20 uA of R1 current |
| iref | input | 10 uA sunk by the macro, constant over temperature |
| pd | input | high for power-down |
| r1_code0..3 | input | R1 trim, R1 = Rc (0.8 + 0.4 code/15), Rc about 10.4 kOhm |
| gm1_code0..4 | input | gm1 tail, I = I_nom (0.5 + code/31), I_nom about 23 uA |
| bp, lp | output | bandpass and lowpass, 2 pF each; float asleep |

The trim codes come from the tester through the trim controller, whose rules
(four-phase handshake, flag polarity, a tone of at most 20 mV peak) are in
doc/trim_controller.rst.

## Results

RESULTS_TABLE

## Running it

Needed tools: `signoff` (the project's sign-off command), ngspice 45 and the
sky130A kit under `$PDK_ROOT`, python3 with venv, and make. `signoff` is the
only judge of the design. A run is signed off only when the last line that
`signoff run` prints is `SIGNOFF PASS`; `SIGNOFF OPEN` means that every failing
item is on the list in signoff/pending.

Run the trimmed filter at tt and print its figures (trim codes, f0, Q, drift,
THD):

    make trim CORNER=tt

Run the tests:

    make test

`make BENCH CORNER=C` runs any one bench (trim, ac, wake, supply, startup,
stability, ddccta_block, bias_block, ladder_block) at tt, ss_cold or ff_hot,
and `make signoff` runs the whole sign-off. CI (.ci/run) runs the tests and
then `signoff run` on each configuration in signoff/.

## Open items

signoff/pending lists every row and part that is not met or not built yet: the
real-number model and its agreement row, the trim controller with its bench,
reset test and flow, the drawn gm1 DDCCTA and R1 ladder, and the planted faults
that wait for those parts. doc/design_review.rst keeps the review of the plan
and the run that covers each finding, and doc/failures.rst the design failures
met so far.
