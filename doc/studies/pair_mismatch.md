# Input-pair mismatch

This study sets the least area of the ICMFB OTA's input pair from the kit's own mismatch models. The architecture's first estimate asked for a W·L of 120 µm² or more. At L = 1.2 µm that pair loads `inn` with about 0.49 pF, which lowers the read network's feedback factor from 0.43 to 0.31 and needs a 150 µA tail for the settling row, over the supply row. The question is how small the pair may be for the offset budget of 2.2 mV (1σ) for the pair and every source it sees.

## Set-up

The script writes one deck with 40 pairs of each size, each device its own instance, so the `tt_mm` models draw every device afresh within one model load. The seed is 11. Every device has its gate at 0.8 V, its drain at 1.2 V, and its source and body at ground, which puts the 5 V nfet in moderate inversion. The offset of a pair is the difference of the two drain currents divided by their mean gm, and the table gives its standard deviation over the 40 pairs.

Run it from the repository root. It writes its deck into `build/studies/pair_mismatch/` and takes about 16 s.

```
tclsh doc/studies/pair_mismatch.tcl
```

## Results

| W (µm) | L (µm) | W·L (µm²) | σ of the pair's offset (mV) | A_VT (mV·µm) |
|---|---|---|---|---|
| 4 | 0.5 | 2.0 | 7.77 | 7.8 |
| 4 | 1.2 | 4.8 | 5.46 | 8.5 |
| 112 | 0.5 | 56.0 | 1.61 | 8.5 |
| 112 | 1.2 | 134.4 | 1.08 | 8.9 |

A_VT is σ·√(W·L/2), the mismatch of one device scaled to 1 µm². It lies between 7.8 and 8.9 mV·µm, so the pair's offset follows the area as Pelgrom's law expects. A sigma from 40 samples is itself uncertain by about 11 % (1σ).

The pair that the sizer draws (28 fingers of 4 µm at L = 0.5 µm, W·L = 56 µm²) gives 1.61 mV. That leaves about 1.5 mV (1σ) of the 2.2 mV budget for the folding sources and the mirror, referred to the input by their gm over the pair's. The specification therefore sets the pair's least area to 50 µm². The offset row itself is measured over 40 samples of the whole block in a later release, and the sizer's budget from the mismatch columns of the tables comes with it.
