.. list-table::
   :header-rows: 1
   :widths: 34 7 7 7 6 14 10 11

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Status
     - From
   * - f0 after trim, at 27 C, both supply ends
     - 1.581
     - 1.585
     - 1.601
     - MHz
     - at least 1.536, at most 1.664
     - met
     - extracted cells
   * - Q after trim, at 27 C, both supply ends
     - 0.9451
     - 0.9592
     - 0.9785
     -
     - at least 0.85, at most 1.15
     - met
     - extracted cells
   * - Q after trim, at 27 C, fixed-seed mismatch
     - 0.9373
     - 0.9656
     - 0.9944
     -
     - at least 0.85, at most 1.15
     - met
     - extracted cells
   * - f0 drift from -40 to 125 C at the 27 C trim
     - 11.13
     - 11.13
     - 13.18
     - %
     - at most 15
     - met
     - extracted cells
   * - f0 drift from -40 to 125 C, stretch
     - 11.13
     - 11.13
     - 13.18
     - %
     - at most 8
     - missed (stretch goal)
     - extracted cells
   * - Bandpass THD at f0, 100 mV peak input
     - 0.2810
     - 0.2810
     - 0.5367
     - %
     - at most 2
     - met
     - extracted cells
   * - Bandpass THD at f0, 100 mV peak input, fixed-seed mismatch
     - 0.2521
     - 0.2796
     - 0.3084
     - %
     - at most 2
     - met
     - extracted cells
   * - Bandpass THD at f0, stretch
     - 0.2810
     - 0.2810
     - 0.5367
     - %
     - at most 1
     - met (stretch goal)
     - extracted cells
   * - Power-down release until lowpass DC is within 2 mV of final
     - 1.682
     - 1.774
     - 1.798
     - us
     - at most 5
     - met
     - extracted cells
   * - Supply current awake
     - 761.5
     - 761.5
     - 761.5
     - uA
     - at most 1000
     - met
     - extracted cells
   * - Supply current in power-down
     - 0.02246
     -
     - 0.02246
     - uA
     - at most 2
     - met
     - extracted cells
   * - Bandpass f0 at mid trim codes, typical corner
     - 1.553
     - 1.553
     - 1.553
     - MHz
     - at least 1.44, at most 1.76
     - met
     - extracted cells
   * - Bandpass gain at f0 over the larger of the gains at f0/10 and 10 f0, mid trim codes
     - 19.30
     - 19.78
     - 20.51
     - dB
     - at least 14
     - met
     - extracted cells
   * - Phase margin of the gm1 DDCCTA X follower, loaded by R1
     - 88.30
     - 90.02
     - 92.40
     - deg
     - at least 60
     - met
     - extracted cells
   * - Phase margin of an output DDCCTA X follower, loaded by 2 pF
     - 65.88
     - 72.18
     - 78.76
     - deg
     - at least 60
     - met
     - extracted cells
   * - Supply ramp end until lowpass DC is within 2 mV of final, power-down low
     - 0.7573
     - 1.139
     - 1.882
     - us
     - at most 10
     - met
     - extracted cells
   * - Model f0 against the transistors, at the codes that the model found
     - 0.08600
     - 0.2520
     - 0.6130
     - %
     - at most 2
     - met
     - model against extracted cells
   * - Self-checking trim controller bench, failed checks
     - 0
     - 0
     - 0
     -
     - at most 0
     - met
     - RTL
   * - Reset test in Icarus, outputs unknown after reset
     - 0
     - 0
     - 0
     -
     - at most 0
     - met
     - RTL
   * - Trim controller through the stock flow, routing and DRC violations
     - 0
     - 0
     - 0
     -
     - at most 0
     - met
     - trim controller layout
   * - Trim controller worst setup slack, slow and fast corners, 5% derate
     - 9.399
     - 9.399
     - 9.399
     - ns
     - at least 0
     - met
     - trim controller layout
   * - Trim controller worst hold slack, slow and fast corners, 5% derate
     - 0.1622
     - 0.1622
     - 0.1622
     - ns
     - at least 0
     - met
     - trim controller layout
   * - Gain margin of the gm1 DDCCTA X follower, loaded by R1
     - 16.74
     - 16.95
     - 17.37
     - dB
     - at least 10
     - met
     - extracted cells
   * - Gain margin of an output DDCCTA X follower, loaded by 2 pF
     - 15.63
     - 16.37
     - 17.39
     - dB
     - at least 10
     - met
     - extracted cells
