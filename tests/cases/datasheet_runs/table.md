| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure, worst from 0.3 to 1.5 GHz | at most 4.5 | 3.7 | dB | ss_hot | 3.1 | 3.7 | met on the schematic |
| Noise figure at 1 GHz in every mismatch sample | at most 4.5 | 3.15 | dB | tt sample 2 | 3.05 | 3.15 | met on the schematic |
| Residual of the matching device's drain noise, mean and 3 sigma | no limit | -18 | dB | tt, 3sigma of 3 samples | -18 | -16 | measured on the schematic (stretch) |
| Stretch goal: noise figure at 1 GHz, typical | at most 3 | 3.02 | dB | tt | 3.02 | 3.02 | missed on the schematic (stretch) |
| Voltage gain from the pad to the output | at least 13 | 14.1 | dB | ss_hot | 14.1 | 15.4 | met on the schematic |
| Input reflection at the pad | at most -8 | -11.5 | dB | ss_hot | -12.4 | -11.5 | met on the schematic |
| Stretch goal: input reflection at the pad | at most -10 | -11.5 | dB | ss_hot | -12.4 | -11.5 | met on the schematic (stretch) |
| Rollett K | at least 1 | 1.19 |  | ss_hot | 1.19 | 1.21 | met on the schematic |
| Edwards-Sinsky mu | at least 1 | 1.042 |  | ss_hot | 1.042 | 1.05 | met on the schematic |
| Settling after the pd release | at most 2000 | 866 | ns | ss_hot | 722 | 866 | met on the schematic |
| Model gain error at 1 GHz | at most 0.5 |  | dB |  |  |  | not measured |
| Supply current with pd high | at most 10 | 0.0846 | uA | ss_hot | 0.0192 | 0.0846 | met on the schematic |
