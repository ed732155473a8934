# gable-biquad

gable-biquad is a trimmed, power-gated bandpass biquad for the receive path of
an ultrasonic flow meter, built as a hard macro on SKY130. It is centred at
1.6 MHz with a Q of 1, takes its input through 1 kOhm at a 1.0 V common mode,
drives 2 pF on each of its bandpass and lowpass pins, and runs from 1.62 to
1.98 V over -40 to 125 C. Between bursts the meter pulls `pd` high, the macro
draws nanoamps, and it is back within 2 mV of its lp level about 2 us
after release (see Results). Asleep bp and lp are not held. 40 us into a
sleep bp is at 1.22 to 1.44 V and lp 3 to 27 mV below it over the five
corners, and at 125 C both fall far lower over a sleep of milliseconds. The
reference path is open asleep, so at most 1.2 pA flows into iref (transistors,
extracted macro: the supply bench in the CI sign-off run of commit 87c8dfc).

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
   bp -------->| tin    TA | o: -gm1 (bp - vcm) ---- lpi --[ Rz ]--[ C2 ]--- vss
               +-----------+
                 tail1 <-- gm1 DAC, gm1_code[4:0]

  bpi --> U2 (unity follower) --> bp pin, 2 pF
  lpi --> U3 (unity follower) --> lp pin, 2 pF

  bias: iref (10 uA) -> cascode mirror -> nbias, tail1, tail2, tail3
        pd -> pdb; asleep every cell's supply header and the bias are off
```

With X1 = in - bpi + lpi, the Z current (X1 - vcm)/R1 integrates on C1, and
the TA integrates -gm1 (bp - vcm) on C2. The TA senses bp behind the U2
follower, so that U2's offset sits inside the TA's loop and bp rests at vcm
within the TA's own offset, and Rz (0.9 kOhm of poly) in series with C2
cancels the lag that U2 adds to that loop. So w0 = sqrt(gm1/(R1 C1 C2)),
BW = 1/(R1 C1) and Q = sqrt(gm1 R1 C1/C2). f0 is the frequency at which
v(bp)/v(in) crosses 0 degrees at the pins.

| Block | File | Contents |
|---|---|---|
| `ddccta` | spice/ddccta.spice | two nfet_01v8_lvt pairs, PMOS mirror, current-buffer compensation, class-A X and Z outputs with replica-biased cascodes, TA with long pairs, a cascoded load and its own inverting input pin, supply header |
| `bias` | spice/bias.spice | low-voltage cascode mirror, 5-bit tail DAC, follower tails, pd inverter, power-down switches that open the reference path, fast charge |
| `r1_ladder` | spice/r1_ladder.spice | 16 res_high_po units, lvt PMOS bypass switches at the vcm end |
| `cap_array` | spice/cap_array.spice | C1 and C2, 16 MIM units of 17.13 x 17.13 um each, in one common-centroid array |
| `gable_biquad` | spice/gable_biquad.spice | U1 to U3, ladder, Rz, the capacitor array, bias |
| `trim_ctrl` | rtl/trim_ctrl.sv | successive approximation of r1_code and gm1_code on the tester's flags, four-phase handshake with a minimum low time of flag_valid, a time-out and a range-end status |
| `gable_biquad_model` | model/gable_biquad_model.sv | real-number model with the trim pins, sleep and wake, and second-order distortion, parameters from block decks |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | signal, 1.0 V common mode, driven through 1 kOhm |
| vcm | input | 1.0 V reference, sinks and sources up to 20 uA of R1 current |
| iref | input | 10 uA sunk by the macro, constant over temperature; open asleep |
| pd | input | high for power-down |
| r1_code0..3 | input | R1 trim, about 6.48 + 0.579 code kOhm at tt (signoff sim run of ladder_block at tt on commit 8e30af0, extracted ladder) |
| gm1_code0..4 | input | gm1 tail, about 8.45 + 0.735 code uA at tt (signoff sim run of bias_block at tt on commit 8e30af0, schematic bias cell) |
| bp, lp | output | bandpass and lowpass, 2 pF each; asleep they are not held: they start near 1.2 to 1.45 V and, at 125 C, fall far lower within milliseconds |

The trim codes come from the tester through the trim controller, whose rules
(four-phase handshake, flag polarity, a tone of at most 20 mV peak) are in
doc/trim_controller.rst.

## Results

The figures below are the spec table of the `signoff run` that CI made on commit
87c8dfc (2026-12-25) in a clean clone, which took 20 min 52 s on an 8-core
machine. The models configuration ended SIGNOFF OPEN, because two own rows
are missed and stay on the pending list (bp THD at 200 mV at 1.62 V and
125 C, and the model's THD at ff_hot), and the macro and the four drawn cells
ended SIGNOFF PASS. Every filter bench simulates the netlist that Magic
extracted from the drawn macro (capacitance only), with all its cells and
the wiring between them, which signoff labels "met" without "on the
schematic". The block decks that give the real-number model its parameters
simulate the cells' own extracted netlists. The logic and flow rows come from
Icarus and the OpenROAD flow. The trim controller found these codes (r1, gm1)
on the real-number model at 27 C, and the transistor figures are taken at
them:

| Corner | Process, vdd, temperature, R and C | 1.62 V | 1.98 V |
|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 7, 16 | 7, 15 |
| ss_cold | ss, 1.62 V, -40 C, high | 3, 23 | 3, 21 |
| ff_hot | ff, 1.98 V, 125 C, low | 13, 10 | 13, 9 |
| ff_hot_low | ff, 1.62 V, 125 C, low | 13, 10 | 13, 9 |
| fs_hot_low | fs, 1.62 V, 125 C, high | 3, 22 | 3, 20 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 after trim, at 27 C, both supply ends | at least 1.536, at most 1.664 | 1.6171 | MHz | tt temp=27 vdd=1.98 | 1.6008 | 1.6171 | met |
| Q after trim, at 27 C, both supply ends | at least 0.85, at most 1.15 | 1.033 |  | ff_hot temp=27 vdd=1.98 | 0.9739 | 1.033 | met |
| Q after trim, at 27 C, fixed-seed mismatch | at least 0.85, at most 1.15 | 1.041 |  | tt sample 9 | 0.9721 | 1.041 | met |
| f0 drift from -40 to 125 C at the 27 C trim | at most 15 | 13.834 | % | fs_hot_low | 12.19 | 13.834 | met |
| f0 drift from -40 to 125 C, stretch | at most 8 | 13.834 | % | fs_hot_low | 12.19 | 13.834 | missed (stretch) |
| Bandpass THD at f0, 100 mV peak input | at most 2 | 0.4774 | % | fs_hot_low | 0.2737 | 0.4774 | met |
| Bandpass THD at f0, 100 mV peak input, fixed-seed mismatch | at most 2 | 0.2981 | % | tt sample 5 | 0.2442 | 0.2981 | met |
| Bandpass THD at f0, stretch | at most 1 | 0.4774 | % | fs_hot_low | 0.2737 | 0.4774 | met (stretch) |
| Power-down release until lowpass DC is within 2 mV of final | at most 5 | 2.0482 | us | ff_hot | 1.5757 | 2.0482 | met |
| Supply current awake | at most 1000 | 936.07 | uA | tt | 936.07 | 936.07 | met |
| Supply current in power-down | at most 2 | 0.038447 | uA | ff_hot | 0.038447 | 0.038447 | met |
| Bandpass f0 at mid trim codes, typical corner | at least 1.44, at most 1.76 | 1.588 | MHz | tt | 1.588 | 1.588 | met |
| Bandpass gain at f0 over the larger of the gains at f0/10 and 10 f0, mid trim codes | at least 14 | 16.147 | dB | ss_cold | 16.147 | 18.176 | met |
| Phase margin of the gm1 DDCCTA X follower, loaded by R1 | at least 60 | 88.03 | deg | ff_hot_low | 88.03 | 92.68 | met |
| Phase margin of an output DDCCTA X follower, loaded by 2 pF | at least 60 | 69.75 | deg | ff_hot_low | 69.75 | 79.65 | met |
| Supply ramp end until lowpass DC is within 2 mV of final, power-down low | at most 10 | 1.7533 | us | ss_cold | 0.752 | 1.7533 | met |
| Model f0 against the transistors, at the codes that the model found | at most 2 | 1.244 | % | ff_hot temp=27 | 0.914 | 1.244 | met |
| Self-checking trim controller bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim controller through the stock flow, routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim controller worst setup slack, slow and fast corners, 5% derate | at least 0 | 9.3926 | ns | tt | 9.3926 | 9.3926 | met |
| Trim controller worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1544 | ns | tt | 0.1544 | 0.1544 | met |
| Gain margin of the gm1 DDCCTA X follower, loaded by R1 | at least 10 | 12.58 | dB | tt | 12.58 | 12.98 | met |
| Gain margin of an output DDCCTA X follower, loaded by 2 pF | at least 10 | 11.42 | dB | ff_hot | 11.42 | 12.23 | met |
| Output noise density at bp, 1.6 MHz, mid trim codes | no limit | 172.38 | nV/rtHz | tt | 161.87 | 188.75 | measured (stretch) |
| Output noise at bp from 0.8 to 3.2 MHz, mid trim codes | no limit | 215.93 | uV rms | tt | 200.78 | 247.46 | measured (stretch) |
| Trim controller worst register-to-register setup slack, slow and fast corners, 5% derate | at least 0 | 44.09 | ns | tt | 44.09 | 44.09 | met |
| Model wake-up time against the transistors | at least -20, at most 20 | 9.994 | % | fs_hot_low | -5.409 | 9.994 | met |
| Model bandpass THD against the transistors, 100 mV peak at f0 | at least -30, at most 30 | -39.35 | % | ff_hot | -39.35 | -2.38 | missed |
| Current into or out of iref asleep, fed from a kit PMOS mirror on vdd | at least -0.05, at most 0.05 | 1.2104e-06 | uA | fs_hot_low | -3.5232e-10 | 1.2104e-06 | met |
| Bandpass THD at f0, 200 mV peak, trimmed codes | at most 1 | 1.3018 | % | fs_hot_low | 0.6792 | 1.3018 | missed |
| Bandpass output offset from vcm, fixed-seed mismatch | at least -10, at most 10 | 3.8768 | mV | tt sample 6 | -2.4862 | 3.8768 | met |
| Bandpass gain at 16 kHz over the peak, mid trim codes | at most -37 | -37.046 | dB | fs_hot_low | -39.744 | -37.046 | met |

The model rows are judged at the five corners: f0 within 0.91 to 1.24%, bp
THD at 100 mV 18% to 2% below the transistors at four corners and 39% below
at ff_hot (pending), and the wake-up time within -5.4 to +10.0%. The model
leaves out the wiring between the cells. Over the ten tt mismatch samples
the model's f0 differs from the transistors' by 0.62 to 5.33%, because the
block decks that give the model its parameters draw their own mismatch, not
that of the filter's cells, so f0 after trim spreads from 1.526 to
1.689 MHz there. No row judges that yet (see Open items). The noise rows have
no limit and gate nothing.

The own rows hold the gain margin of each X loop at 10 dB or more, the trim
controller's register-to-register setup slack at zero or more, the model's
wake-up time and THD within 20% and 30% of the transistors', and the four
rows that the review of the signed-off filter asked for: the current into
iref asleep (at most 1.2 pA against 0.05 uA), bp THD at 200 mV (0.68 to
1.30% against 1%, missed at ff_hot_low and fs_hot_low), the bp offset over
the ten tt samples (-2.49 to +3.88 mV against 10 mV) and the stopband floor
(-37.05 dB at worst, at fs_hot_low, against -37 dB). The macro and the drawn
cells pass their own sign-off in the same CI run:

| Cell | Size | DRC (Magic, KLayout) | LVS | Row on the extracted netlist, five corners |
|---|---|---|---|---|
| gable_biquad | 330.6 x 241.7 um | clean | match | untrimmed f0 at mid codes, 1.156 to 1.690 MHz (1.10 to 1.80), LEF checked |
| ddccta | 69.3 x 79.0 um | clean | match | Iz/Ix at 1.6 MHz 1.020 to 1.040 (limit 0.95 to 1.06) |
| r1_ladder | 112.1 x 26.6 um | clean | match | code 15 over code 0, 2.33 to 2.37 (at least 1.67) |
| bias | 87.1 x 61.1 um | clean | match | worst gm1 DAC step over the mean step, 0.9988 to 0.9995 (0.5 to 1.5) |
| cap_array | 191.3 x 122.8 um | clean | match | C1 over C2, 1.0005 to 1.0007 (0.99 to 1.01), bpi to lpc coupling under 0.001 fF (at most 5 fF) |

The planted faults are caught in that run: the nbias pull-down driven from
`pdb` (bandpass_tt reads 0.0027 MHz) and the gm1 DAC MSB drained to vss
(bandpass_tt reads 1.204 MHz, because the mid code 16 then gives the tail of
code 0), both drawn into the bias cell and the macro as well as the
schematic, two pair drains swapped in the DDCCTA's layout script and U2's
input drawn onto the lpi track in the macro (both LVS), and the trim
controller's flag sense inverted (797 failed checks in the logic bench).

The crossings that the five corners leave out, and the mismatch samples at
ff_hot_low and fs_hot_low, are recorded in doc/crossings.rst (a `make
crossings` run of commit 1f00102, with the DDCCTA and ladder extracted and
the bias cell, capacitors and top level on the schematic). Every locked row
there holds except the 8% drift stretch goal. bp THD at 200 mV reads above 1%
at ss_cold_rc_low (1.007%) and over the samples at ff_hot_low and fs_hot_low,
and f0 after trim over the samples spreads as at tt, for the reason given
above. It has not been rerun on the drawn macro.

## Layout

The drawn cells and the macro are built by short klayout.db scripts (`make
layout`, GDS in build/layout) and pictured by `make pictures`.

![gm1 DDCCTA](doc/layout_ddccta.png)

The DDCCTA has its supply header and MIM Cc at the top, then the output and
mirror PMOS row, the cascode row, the NMOS cascodes and buffers, and at the
bottom the common-centroid rows of both input pairs inside a p-tap guard ring,
their tails, and the TA pair with its cascoded load. The X and Z branches are
interleaved finger by finger in every row they use, and the A and D buffer
stacks are interleaved. Every matched array ends in two dummy fingers on its
own diffusion, because extraction does not show the kit's length-of-diffusion
stress. A substrate ring and a well ring carry the supplies, with via arrays
at both ends of every supply track sized for twice the cell's current at the
via ratings of the kit's technology LEF.

![R1 ladder](doc/layout_r1_ladder.png)

The ladder's 16 res_high_po units sit in one row with a dummy at each end, and
the lvt bypass switches sit at the b end in one n-well tied to b. Its t0 and b
tracks are wide, so that little wiring resistance adds to bit 0's 29 ohm
switches.

![Bias cell](doc/layout_bias.png)

The bias cell holds the gm1 DAC's 112 units (w=0.5, l=4) in one array of
seven rows of 16. Each bit's units are placed point-symmetrically about the
array's centre, with bit 0's pair on the centre itself, and the diode units
are spread over every row. Every row ends in a dummy finger on the same
diffusion, and only diode and fixed units sit at the row ends, so what is
left of the end effect moves every code alike and not the steps. A p-tap
strip runs under each row, because the rows are longer than the latch-up rule
allows between taps. Above the array sit Rref and Rncas under one RPM box, the
bit switches, the nbias mirror with the follower tails (AABBBBAA, two dummies
at each end), the cascodes and the power-down devices, and at the top the
n-well row with the lvt PMOS DAC feed (AABBBBAA), the reference switch, the pd
inverter and the fast-charge load.

![C1 and C2](doc/layout_cap_array.png)

C1 and C2 take whole columns of a 4 x 8 array of MIM units in the order
A B B A A B B A, so that both centroids fall on the array's centre, inside a
ring of dummy units. The bottom plates form one met3 plate on vss. Each unit's
top plate is contacted through via3 by a 2 um met4 strap over that unit alone,
the feeds run in the gaps between the dummies to buses beyond the plate, and
vss met4 shields run between the C1 and C2 columns. Magic counts met4 over a
MIM as wiring to its bottom plate, so the straps are kept narrow. The array
still adds about 140 fF to each capacitor, so the units are 17.13 um square
and C1 and C2 extract at 9.69 pF (cap_ratio bench at tt, extracted array,
`signoff sim` on commit c05a567).

![gable-biquad macro](doc/layout_gable_biquad.png)

The macro is 330.6 x 241.7 um. U2, U1 and U3 sit in a row at the top with the
bias cell to their right, and the capacitor array and the R1 ladder sit below.
The array is mirrored so that bpi faces up. Every wire between the cells runs
in the channel between the two rows, one met3 track a net, and met4 stubs drop
onto via stacks on the cells' own metal. bpi, lpi and hp stay in the channel
under U1 with vcm between bpi and lpi, and the control lines leave by the
other edges, so none runs beside an integrator. Rz stands in the gap between
the array and the ladder, and lpc reaches it along a lane under the array. A
met4 ring (vss outside, vdd inside, 3 um each) feeds every cell through
straps whose widths and via arrays carry twice the cell's current at the
ratings of the kit's technology LEF. signoff/macro.toml signs the macro off on
its own, `make lef` writes its LEF abstract to build/lef, and
xschem/gable_biquad.sym is its symbol.

| Pins | Edge | Metal |
|---|---|---|
| vdd, vss | top | met3 tab, met4 ring |
| in, vcm, bp | left | met3 |
| lp | right | met3 |
| pd, iref | top | met3 |
| gm1_code0..4 | right | met1 |
| r1_code0..3 | bottom | met2 |

The macro comes in these views:

| View | File | Made by |
|---|---|---|
| GDS | build/layout/gable_biquad.gds | `make layout` |
| LEF abstract | build/lef/gable_biquad.lef | `make lef` (Magic's `lef write` on the GDS) |
| Symbol | xschem/gable_biquad.sym | committed, pins in the order of the subcircuit |
| SPICE netlist | spice/gable_biquad.spice with spice/ddccta.spice, bias.spice, r1_ladder.spice and cap_array.spice | committed |
| Extracted netlist | build/extracted/gable_biquad.spice | `signoff extract signoff/macro.toml gable_biquad` after `make layout` |
| Real-number model | model/gable_biquad_model.sv, with its parameters at a corner in build/signoff/gable_biquad.sim.trim/spec/trim/C/model/model_params.txt | `make trim CORNER=C` |

## Running it

Needed tools: `signoff` (the project's sign-off command), ngspice 45, Magic,
Netgen and KLayout with the sky130A kit under `$PDK_ROOT`, a Python with the
klayout module in `$PYTHON_EXE` (CI installs it from PyPI where it is missing),
Icarus Verilog (iverilog and vvp), Yosys and OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, python3 with venv, and make. `signoff` is the
only judge of the design. A run is signed off only when the last line that
`signoff run` prints is `SIGNOFF PASS`; `SIGNOFF OPEN` means that every failing
item is on the list in signoff/pending.

Run the trimmed filter at tt and print its figures (trim codes, f0 and Q at
both supply ends, drift, and the model's f0 and Q beside them), then its THD at
f0 on the transistors and on the model:

    make trim CORNER=tt
    make tone CORNER=tt

Each runs the one corner without mismatch samples, prints its figures and
rows, and exits 0 on a healthy design (a missed stretch goal is printed but
fails nothing). On an idle 8-core machine `make trim CORNER=tt` took 75 s and
`make tone CORNER=tt` 78 s on commit a6b304a. `make trim CORNER=tt SAMPLES=10`
adds the ten fixed-seed mismatch samples.

Run the tests:

    make test

The trim bench extracts the real-number model's parameters from block decks at
its corner, runs the trim controller against the model in Icarus, and
simulates the transistor filter at the codes it finds. `make trim_transistors
CORNER=C` runs the first cut's successive approximation on the transistors
instead, for comparison. The tone bench finds the same codes, runs a 100 mV
tone at the transistors' f0 at the corner's temperature, and compares the
model's THD with it. The wake bench releases the transistors and the model
from four sleep states and compares their wake-up times. `make linearity`
runs 50 to 400 mV tones on both at tt and fs_hot_low and writes
doc/linearity.rst, outside CI. `make logic` runs every controller bench (the
self-checking bench on the model, the directed bench at four seeds and the
reset test), `make flow` takes it through the OpenROAD flow, `make directed`
runs the directed bench at one seed, and
`make datasheet RUN=...` regenerates the datasheet's plots and tables from a
sign-off run. The model is described in doc/model.rst and the controller in
doc/trim_controller.rst.

`make BENCH CORNER=C` runs any one bench (trim, tone, ac, wake, supply, startup,
stability, ddccta_block, bias_block, ladder_block, noise) at any of the five corners,
and `make signoff` runs the whole sign-off. CI (.ci/run) builds the layouts
and the macro's LEF, runs the tests and then `signoff run` on each configuration in signoff/.

`make crossings` runs the trim, tone, wake and stability benches at the four
crossings that the locked corners leave out, and the trim and tone benches' ten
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

signoff/pending lists what is not met or not built yet. The review of the
signed-off filter found faults that are now mended, each with a row that
measures it (doc/design_review.rst), except these, which are on the list: bp
THD at 200 mV stays above 1% at 1.62 V and 125 C after three attempts, the
model's THD reads 40% low at ff_hot after the repairs, bp swings to about
1.94 V right after release at ff_hot, and the model takes typical parameters
over the mismatch samples. doc/datasheet.rst is
the datasheet, doc/design_review.rst keeps the reviews of the plan, of the
first cut and of the signed-off filter with the run that covers each finding,
and doc/failures.rst the
design failures met so far.
