# Closing the specification table

This record follows the sizing of the ICMFB OTA from the architecture's first estimate to the block that meets every binding row after extraction. Only the sizing targets in `specs/rx_icmfb.tcl` changed between attempts. The limits, the conditions and the benches stayed as they are locked or written.

## Attempts

| # | Sizing change | What it gave | Run |
|---|---|---|---|
| 1 | The architecture's first estimate: pair at L = 1.2 µm with W·L of 120 µm² or more, gm/ID 14, settling designed with 10 % margin | 0.49 pF of input capacitance, feedback factor 0.31, 1.04 mS needed, a 150 µA tail and 365 µA of supply current, over the 250 µA row | `tclsh ilot.tcl size ota` on those targets, before the pair was moved |
| 2 | Pair at L = 0.5 µm and at least 50 µm² (28 fingers), from the kit's mismatch (see "Input-pair mismatch") | 0.14 pF of input capacitance, a 100 µA tail, folding sources of 110 µA each (even finger counts), 253 µA of supply at ff_cold: the supply check fails by 3.4 µA | the same command |
| 3 | Settling designed with 5 % margin (19 ns) | a 95 µA tail, folding sources of 100 µA, 233 µA of supply, every sizer check met, but the offset budget from the new mismatch columns at 2.29 mV (1σ) against 2.2 mV | the same command |
| 4 | Folding sources at L = 2 µm (the PMOS tables gain that length), same unit current | gm/ID 4.4 for the folding sources, mismatch 2.12 mV (1σ), 107 of 107 sizer checks met | `make sizing` |

| 5 | The sizer's search over 80 candidates (pair length 0.5 or 0.8 µm, pair gm/ID 12 or 15, folding sources at 1.2 or 2 µm, unit current 2.5 or 5 µA, tail scaled by 1 to 1.2), every binding row judged at its worst corner with a 10 % design margin | no candidate meets every row (table below) | `tclsh ilot.tcl size ota` with `-margin 0.1` |
| 6 | The same search at margins of 8, 6, 5 and 4.5 % | none at 8, 6 or 5 %. At 4.5 % the search picks the design of attempt 4 again, which passes in full with 107 of 107 checks | the same command at each margin |

Attempt 4 is the committed design, and the search of attempt 6 chooses it from the grid. The specification keeps the 4.5 % margin. After its layout was drawn, the specification took the wiring that `signoff extract` finds on the folding nodes (83 fF), the mirror node (43 fF), the output (37 fF) and the inputs (44 fF). The sizes did not change, and the predicted phase margin fell from about 68° to 63.7° to 66.0°.

## What the search shows

With a 10 % margin the rows must reach 55 dB, 88 MHz, 66°, 18 ns and 225 µA. The search prints the best figure that any candidate reached for each row that fails somewhere.

| Row | Bound with 10 % margin | Best figure of any candidate |
|---|---|---|
| Phase margin | ≥ 66° | 66.8° |
| Common-mode settling | ≤ 18 ns | 15.4 ns |
| Supply current | ≤ 225 µA | 227.5 µA |
| Offset from mismatch (1σ) | ≤ 2.2 mV | 1.66 mV |

Each row can be met alone, but not together. The candidates that settle within 18 ns draw 237.5 µA or more, and those under 225 µA either settle too slowly or lose the phase margin to the wider folding sources that a 2.5 µA unit brings. At 5 % the design of attempt 4 (listed twice, because gm/ID 12 and 15 both give the least pair area at L = 0.5 µm) meets every row of the screen but the phase margin at ss_cold, where the screen with ideal bias predicts 62.996° against 63°. Solved in full with its bias stacks it gives 63.6°, so the screen's estimate is about 0.6° low for this design, and a screen that passed it would still leave the phase margin within 1 % of the 5 % bound.

## Result after extraction

These are the figures of `signoff run signoff/rx_icmfb.toml` on the extracted block, at its worst corner.

| Row | Limit | Worst | Corner | Margin |
|---|---|---|---|---|
| DC gain | ≥ 50 dB | 61.9 dB | ss_hot | 24 % |
| Unity-gain bandwidth | ≥ 80 MHz | 84.7 MHz | ss_hot | 5.9 % |
| Phase margin | ≥ 60° | 65.1° | ss_cold | 8.4 % |
| Common-mode step settled to 0.5 % | ≤ 20 ns | 17.7 ns | ss_hot | 11 % |
| Supply current, reference included | ≤ 250 µA | 232.0 µA | ff_cold | 7.2 % |
| Offset, mean ± 3σ of 40 samples | within ±10 mV | 6.53 mV | tt | 35 % |
| Input noise at 10 MHz (stretch) | ≤ 10 nV/√Hz | 10.86 nV/√Hz | ss_hot | missed |
| Area (stretch) | ≤ 2000 µm² | 7921 µm² | | missed |

All six binding rows are met. Three of them hold less than the 10 % margin that was the goal: the UGB, the phase margin and the supply current.

## Why 10 % on every row is out of reach here

The UGB and the settling rows want more tail current, and the supply row wants less. At 85 °C the pair's gm/ID can't exceed about 15.5, so gm grows only with current. A 10 % margin on the UGB at ss_hot needs about 4 % more gm, which takes a 100 µA tail. The folding sources must then carry 110 µA each, because every matched pair has an even finger count and each source must carry more than the tail at every corner, and the supply current rises to about 253 µA (attempt 2), over the row. The phase margin gives up about 0.5° for each 10 fF on the folding nodes, and the two rows of folding sources and the two rows of cascodes put 83 fF there. A layout that shares rings between rows and moves the spine channel inside would shorten them, which is where the next gain lies.

## The second chip's block

`lrx_icmfb` reads through a 40 MHz boxcar clock, so it has 40 ns to settle, and it drives 2 pF with 200 µA at most and a tighter offset row (±8 mV, budgeted at 1.8 mV, 1σ). Its hot corners stop at 70 °C. Only the sizing targets and the search grid of `specs/lrx_icmfb.tcl` changed between these attempts, and the tool did not change.

| # | Sizing change | What it gave | Run |
|---|---|---|---|
| L1 | The receive chip's targets and wiring, a 10 % design margin, 144 candidates (pair length 0.5, 0.8 or 1.2 µm, least pair W·L 50, 80 or 120 µm²) | none passes the screen: a pair small enough for the supply row misses the 1.8 mV offset budget (1.86 mV at best) | `tclsh ilot.tcl size ota -spec specs/lrx_icmfb.tcl …` |
| L1b | Least pair W·L of 80 to 200 µm² at L = 0.5 or 0.8 µm (160 candidates) | one candidate passes the screen (a 75 µA tail and a 100-finger pair), and in full it reaches 59.9 dB of gain against 60.5 dB | the same command |
| L2 | NMOS cascodes at L = 0.8 µm instead of 0.5 µm | the gain rises to 62.5 dB, but in full the settling (36.4 ns against 36 ns) and the supply current (180.6 µA against 180 µA) fail | the same command |
| L3 | A 9 % design margin | the search picks a 75 µA tail, an 80-finger pair at L = 0.5 µm (160 µm²) and folding sources of 32 fingers of 2.5 µA at L = 2 µm, which passes in full | the same command |
| L4 | The wiring that `signoff extract` finds in the drawn block (133 fF on each folding node, 88 fF on each input, 42 fF on the mirror node, 37 fF on `out`), and finer tail steps of 2 % | the same design at 9 %. At 9.5 % its settling (36.26 ns) misses 36.2 ns, and at 10 % the settling and the supply current both miss | `make sizing` and the same command at each margin |

The specification keeps the 9 % margin. After extraction the block meets every binding row (`signoff run signoff/lrx_icmfb.toml`):

| Row | Limit | Worst | Corner | Margin |
|---|---|---|---|---|
| DC gain | ≥ 55 dB | 64.0 dB | ss_hot | 16 % |
| Unity-gain bandwidth | ≥ 35 MHz | 36.66 MHz | ss_hot | 4.7 % |
| Phase margin | ≥ 60° | 71.1° | ss_cold | 19 % |
| Common-mode step settled to 0.5 % | ≤ 40 ns | 37.5 ns | ss_hot | 6.2 % |
| Supply current, reference included | ≤ 200 µA | 180.6 µA | ff_cold | 9.7 % |
| Offset, mean ± 3σ of 40 samples | within ±8 mV | 5.33 mV | tt | 33 % |
| Input noise at 10 MHz (stretch) | ≤ 12 nV/√Hz | 10.97 nV/√Hz | ss_hot | met |
| Area (stretch) | ≤ 2500 µm² | 10768 µm² | | missed |

The UGB and the settling hold less than the 9 % that the sizer designed for, because the sizer reads this block's UGB about 6 % high: 41.73 MHz without wiring at ss_hot against 39.12 MHz on the schematic, and 38.93 MHz with wiring against 36.66 MHz after extraction. The receive chip's UGB reads only 3.4 % high on the schematic. The error is not a missing load. With 3 pF instead of 2 pF on `out`, the schematic's `ac` bench at tt (`tclsh ilot.tcl bench … -corners tt -benches ac -schematic` with a copy of the limits file) gives 31.60 MHz against 44.55 MHz, a ratio of 1.410, and the sizer's UGB without wiring gives 33.59 against 47.66 MHz, a ratio of 1.419. The two agree, so the sizer's loop reads about 6 % too much transconductance at the crossing for this block whatever the load, and the cause is still to be found in its loop model. Until then the settling and supply rows pull against each other as they do on the receive chip, and a 10 % margin on every row is out of reach in this grid.
