| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PTAT core current 20 us after a 0 to vdd supply ramp of 10 us, at 0 and 70 C | at least 1 | 1.1813 | uA | ss temp=0 | 1.1813 | 2.0452 | met on the schematic |
| largest temperature error from 0 to 70 C after a one-point trim at 35 C | at most 0.5 | 0.06501 | C | ss | 0.054327 | 0.06501 | met on the schematic (stretch) |
| the same error over mismatch samples, mean plus three sigma | at most 0.5 | 2.539 | C | tt, 3sigma of 20 samples | -0.53897 | 2.539 | missed on the schematic (stretch) |
| largest current from the supply from 0 to 70 C | at most 10 | 7.0342 | uA | ff | 5.1001 | 7.0342 | met on the schematic (stretch) |
