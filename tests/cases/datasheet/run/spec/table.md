| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT after the trim search | at least 1.182, at most 1.218 | 1.184 | V | ss_cold iload=1m vdd=1.5 | 1.184 | 1.215 | met on the schematic |
| smallest trim step | at least 4 | 4.5 | mV | ss_cold iload=1m | 4.5 | 5.1 | met on the schematic |
| largest trim step | at most 7 | 6.6 | mV | ff_hot iload=1m | 5.9 | 6.6 | met on the schematic |
| load-step undershoot | at most 80 | 129.1 | mV | ff_hot vdd=1.5 | 115.2 | 129.1 | missed on the schematic (stretch) |
| VOUT at the mid-scale code | no limit | 1.21 | V | ff_hot iload=1m vdd=1.5 | 1.19 | 1.21 | measured on the schematic (stretch) |
| model: VOUT after trim minus 1.2 V | at least -18, at most 18 |  | mV |  |  |  | not measured |
| comparator offset | at most 2.5 | 1.11 | mV | tt vdd=1.5, sigma of 30 samples | 1.11 | 1.11 | met on the schematic |
| ripple in the hold | at most 5 | 244.3 | mV | ss_cold vdd=1.5 | 50.2 | 244.3 | missed on the schematic |
