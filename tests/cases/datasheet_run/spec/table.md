| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 after trim | at least 1.536, at most 1.664 | 1.58 | MHz | tt temp=27 vdd=1.98 | 1.58 | 1.62 | met on the schematic |
| f0 drift, stretch | at most 8 | 13.2 | % | fs_hot_low | 11.1 | 13.2 | missed on the schematic (stretch) |
| Supply current in power-down | at most 2 | 0.03 | uA | ff_hot | 0.03 | 0.03 | met on the schematic |
| Model f0 against the transistors | at most 2 |  | % |  |  |  | not measured |
