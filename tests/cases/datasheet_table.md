| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC error after calibration (transistors, extracted arrays) | at most 2 | 0.82944 | LSB | ff | 0.30695 | 0.82944 | met on the schematic |
| DNL after calibration (model) | at most 0.7 | 0.6049 | LSB | ff sample 2 | 0.4075 | 0.6049 | met on the schematic |
| smallest preamplifier gain over input common mode 0.4 to 0.9 V (schematic) | at least 6 | 4.4812 | | ff temp=85 | 4.4812 | 7.8381 | missed on the schematic |
| clock cycles from reset release to the first corrected code (logic bench) | at most 160 | 154 |  | tt | 154 | 154 | met |
