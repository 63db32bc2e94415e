# Temperature error of the sensor over mismatch

The stretch row `trim_error_mismatch` of `probe_tsense` asks that the largest error after the one-point trim, from 0 to 70 °C, stay at or under 0.5 °C as mean plus three sigma of 20 mismatch samples at tt. The sized sensor misses it at 4.45 °C (`signoff run signoff/probe_tsense.toml`, tree of commit d250f3e). This record gives three attempts at the cause, each a hand edit of the sensor's schematic netlist, judged by `signoff sim signoff/probe_tsense.toml sweep --corner tt` with its 20 samples. None of the edits is committed.

## Attempts

| # | Change to the schematic | σ of ΔVBE at 0 °C | Error, mean + 3σ | Error at tt without mismatch |
|---|---|---|---|---|
| 0 | none, the sized design (mirror units of one 4 by 2 µm finger, PNPs 1 and 8 units) | 1.76 mV | 4.45 °C | 0.054 °C |
| 1 | every mirror device at L = 8 µm instead of 2 µm, same fingers | 0.66 mV | 1.51 °C | 0.057 °C |
| 2 | as 1, with four times the fingers in every mirror device | 0.62 mV | 1.38 °C | 0.055 °C |
| 3 | as 2, with the PNPs at 4 and 32 units instead of 1 and 8 | 0.46 mV | 1.06 °C | 0.118 °C |

The nodeset of `vbp` in the sweep deck was moved with each change to the mirror's new VSG. Attempt 3 kept α and A of the sized design, so its error without mismatch rose, and a refit would lower it again.

## What the attempts show

The sized design's spread comes mostly from the mirror. Its two core devices run in weak inversion at gm/ID 12, where a threshold mismatch of a few mV moves their currents apart by several per cent, and ΔVBE = kT/q·ln(8·I1/I2) takes that as a gain error that the trim of VBE does not reach. Long mirror devices (attempt 1) cut the spread of ΔVBE by 2.7 times and the error by 2.9 times. Four times the mirror's area (attempt 2) gained little more, so the mirror no longer dominates there. Four times the PNP units (attempt 3) took ΔVBE to 0.46 mV and the error to 1.06 °C. The kit's PNP mismatch (1.66 % in IS for one unit, and the same factor on its XTI) is the likely remainder, together with VBE errors that are not in proportion to absolute temperature and so escape the trim. These attempts did not separate the two.

The row is not shown out of reach. Its best committed figure is 4.45 °C, and the best figure of these uncommitted edits 1.06 °C. The next step is to let the sizer draw the mirror from long devices and more PNP units, and refit α and A on them.
