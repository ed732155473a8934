# gable-biquad

gable-biquad is a trimmed, power-gated bandpass biquad for the receive path of
an ultrasonic flow meter, built as a hard macro on SKY130. It is centred at
1.6 MHz with a Q of 1, takes its input through 1 kOhm at a 1.0 V common mode,
drives 2 pF on each of its bandpass and lowpass pins, and runs from 1.62 to
1.98 V over -40 to 125 C. Between bursts the meter pulls `pd` high, the macro
draws nanoamps, and on the schematic it is back within 2 mV of its lp level
less than 2 us after release (see Results).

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
| `ddccta` | spice/ddccta.spice | two nfet_01v8_lvt pairs, PMOS mirror, current-buffer compensation, class-A X and Z outputs with replica-biased cascodes, five-transistor TA, supply header |
| `bias` | spice/bias.spice | low-voltage cascode mirror, 5-bit tail DAC, follower tails, pd inverter, power-down switches, fast charge |
| `r1_ladder` | spice/r1_ladder.spice | 16 res_high_po units, lvt PMOS bypass switches at the vcm end |
| `gable_biquad` | spice/gable_biquad.spice | U1 to U3, ladder, C1 and C2 (16 MIM units each), bias, wire loads |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | signal, 1.0 V common mode, driven through 1 kOhm |
| vcm | input | 1.0 V reference, sinks and sources up to 20 uA of R1 current |
| iref | input | 10 uA sunk by the macro, constant over temperature |
| pd | input | high for power-down |
| r1_code0..3 | input | R1 trim, about 6.48 + 0.579 code kOhm at tt (ladder_block bench at tt, schematic) |
| gm1_code0..4 | input | gm1 tail, about 8.45 + 0.735 code uA at tt (bias_block bench at tt, schematic) |
| bp, lp | output | bandpass and lowpass, 2 pF each; float asleep |

The trim codes come from the tester through the trim controller, whose rules
(four-phase handshake, flag polarity, a tone of at most 20 mV peak) are in
doc/trim_controller.rst.

## Results

All figures below are from the schematic: the three cells simulated from their SPICE
netlists with estimated wire loads and no extracted layout. They are the spec table of the
`signoff run` made by CI on commit be82f68 (2026-12-24), which ended SIGNOFF OPEN. The
rows with no figure wait for the model and the trim controller (signoff/pending).
Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot
(ff, 1.98 V, 125 C, low R and C). Trimmed codes were r1 7 and gm1 9 at tt, r1 0 and
gm1 19 at ss_cold, r1 15 and gm1 1 at ff_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 after trim, at 27 C | at least 1.536, at most 1.664 | 1.5867 | MHz | ff_hot temp=27 | 1.5867 | 1.5921 | met on the schematic |
| Q after trim, at 27 C | at least 0.85, at most 1.15 | 0.9229 |  | ff_hot temp=27 | 0.9229 | 0.9915 | met on the schematic |
| Q after trim, at 27 C, fixed-seed mismatch | at least 0.85, at most 1.15 | 0.9755 |  | tt sample 8 | 0.9755 | 0.9944 | met on the schematic |
| f0 drift from -40 to 125 C at the 27 C trim | at most 15 | 14.157 | % | ff_hot | 10.304 | 14.157 | met on the schematic |
| f0 drift from -40 to 125 C, stretch | at most 8 | 14.157 | % | ff_hot | 10.304 | 14.157 | missed on the schematic (stretch) |
| Bandpass THD at f0, 100 mV peak input | at most 2 | 1.0379 | % | ff_hot | 0.3524 | 1.0379 | met on the schematic |
| Bandpass THD at f0, stretch | at most 1 | 1.0379 | % | ff_hot | 0.3524 | 1.0379 | missed on the schematic (stretch) |
| Power-down release until lowpass DC is within 2 mV of final | at most 5 | 1.8228 | us | ff_hot | 1.5916 | 1.8228 | met on the schematic |
| Supply current awake | at most 1000 | 693.17 | uA | tt | 693.17 | 693.17 | met on the schematic |
| Supply current in power-down | at most 2 | 0.014566 | uA | ff_hot | 0.014566 | 0.014566 | met on the schematic |
| Bandpass f0 at mid trim codes, typical corner | at least 1.44, at most 1.76 | 1.6876 | MHz | tt | 1.6876 | 1.6876 | met on the schematic |
| Bandpass gain at f0 over the larger of the gains at f0/10 and 10 f0, mid trim codes | at least 14 | 20.175 | dB | tt | 20.175 | 20.858 | met on the schematic |
| Phase margin of the gm1 DDCCTA X follower, loaded by R1 | at least 60 | 96.37 | deg | tt | 96.37 | 101.24 | met on the schematic |
| Phase margin of an output DDCCTA X follower, loaded by 2 pF | at least 60 | 65.96 | deg | tt | 65.96 | 71.51 | met on the schematic |
| Supply ramp end until lowpass DC is within 2 mV of final, power-down low | at most 10 | 1.5888 | us | ss_cold | 0.5013 | 1.5888 | met on the schematic |
| Model f0 against the transistors, at the codes that the model found | at most 2 |  | % |  |  |  | not measured |
| Self-checking trim controller bench, failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus, outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Trim controller through the stock flow, routing and DRC violations | at most 0 |  |  |  |  |  | not measured |
| Trim controller worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Trim controller worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |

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

`make crossings` runs the trim, wake and stability benches at the four
crossings that the locked corners leave out, and the trim bench's ten
fixed-seed mismatch samples at ff_hot_low and fs_hot_low. Its configuration,
benches/crossings.toml, includes the locked limits and adds these corners, each
with vcm at 1.0 V:

| Corner | Process | vdd | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_rc_high | ff | 1.98 V | 125 C | high |
| ss_hot_rc_high | ss | 1.62 V | 125 C | high |
| sf_hot_rc_low | sf | 1.98 V | 125 C | low |

Because it lives outside signoff/, CI never runs it. The cases run one after
another, two simulations at a time, and each leaves its log in build/crossings/.
build/crossings/summary.txt lists the figures of every run and sample with the
commit and date. A missed limit is only listed there, but a case that does not
run to the end, or prints a figure that cannot be read, is marked FAILED and
makes the target exit non-zero once the other cases are done.

## Open items

signoff/pending lists every row and part that is not met or not built yet: the
real-number model and its agreement row, the trim controller with its bench,
reset test and flow, the drawn gm1 DDCCTA and R1 ladder, and the planted faults
that wait for those parts. doc/design_review.rst keeps the review of the plan
and the run that covers each finding, and doc/failures.rst the design failures
met so far.
