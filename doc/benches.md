# Testbenches of the ICMFB OTA

Four testbenches measure the rows of `rx_icmfb`: `ac`, `cmstep`, `noise` and `offset`. They are being built in this release, and this page gives the rules that they follow. Each bench is a plain ngspice deck with a title line that instantiates `rx_icmfb` by name and takes every condition from the corner's parameters (`{vdd}`, `{vcm}`, `{cload}`, `{ccm}`, `{cnode}`, `{csns}`, `{vstep}`, `{iref}`), so you can't change a condition in a bench. Ideal sources and switches belong to the benches only, never to the block.

| Bench | Figure | Row | Limit | What the bench drives |
|---|---|---|---|---|
| `ac` | `gain_db` | `dc_gain` | ≥ 50 dB | unity feedback broken by a loop-gain probe, cload on `out` |
| `ac` | `ugb_mhz` | `ugb` | ≥ 80 MHz | as above |
| `ac` | `pm_deg` | `phase_margin` | ≥ 60° | as above |
| `ac` | `idd_ua` | `supply_current` | ≤ 250 µA | operating point of the same deck, reference current included |
| `cmstep` | `settle_ns` | `cm_settle` | ≤ 20 ns | the two-channel read network below |
| `noise` | `vn_nv` | `input_noise` (stretch) | ≤ 10 nV/√Hz | input-referred density at 10 MHz, cload on `out` |
| `offset` | `vos_mv` | `offset` | within ±10 mV | one mismatch sample at tt a run, judged as mean ± 3σ of 40 samples |

A bench prints each figure as `name = number`. A run that crashes, prints no value where one is due, or prints a value that can't be parsed is an error and never a pass. Every run has its own folder and one thread, and the `offset` runs take fixed seeds, so the same seed gives the same sample.

## ac, noise and offset

The `ac` bench closes the OTA in unity feedback with cload on `out` and `inp` at vcm, and breaks the loop with a probe that leaves the operating point in place. The loop gain at low frequency gives `gain_db`, its unity crossing gives `ugb_mhz`, and the phase there gives `pm_deg`. The operating point of the same deck gives `idd_ua`, the current from the supply with the `iref` that `ibias` sinks counted in.

The `noise` bench prints the input-referred noise density at 10 MHz with cload on `out`. The row is a stretch row, so it is printed and gates nothing.

The `offset` bench runs one mismatch sample of the block at tt and prints its input offset. Sign-off draws 40 samples and judges their mean ± 3σ against ±10 mV.

## cmstep

The bench drives the read network of the ADC with two channels, A and B. Each channel has two ADC input nodes with cnode to ground, ccm from each node to the channel's C_CM plate and csns from each node to the channel's C_SNS plate. A channel reaches the block through its own read switches (C_CM plate to `out`, C_SNS plate to `inn`), so only the channel that is read loads the loop, and `inp` is held at vcm.

The bench holds the two reads that the loop can meet.

- The first read starts from the reset state with channel A's nodes vstep above vcm, and A is read for ten settling allowances.
- The second read follows a cut-off read. Channel A is read for one settling allowance, the reset slot fills the rest of the conversion period, and channel B, with its nodes vstep below vcm, is read from one conversion period after A's read started. B therefore starts from an `out` that was just held at vcm.

The schedule follows the `timing` line of the specification, which the sizer copies into the sizing file as a top-level key:

```
timing {clock 80e6 clocks_per_conversion 2 settle 20e-9 accuracy 0.005}
```

The clock is in Hz, `settle` is the settling allowance S in seconds and `accuracy` is a fraction of vstep. The conversion period T is `clocks_per_conversion` divided by `clock`. The sizing reader refuses a timing that lacks a key or holds another, a value that is not a positive finite decimal number, a `clocks_per_conversion` that is not a whole number, a `settle` that is not shorter than T less 1 ns, and an `accuracy` of 0.5 or more. `emit xschem` fails when the sizing file holds no `timing` and the benches are to be written. Every time is kept to whole picoseconds, and each control turns through an edge of ±10 ps, so the first read and the reset slot must each be longer than 0.02 ns.

The table gives the switch times of the receive chip (T = 25 ns, S = 20 ns), counted from the start of the transient.

| Time | Event | Derived as | Receive chip |
|---|---|---|---|
| `reset` | the opening reset of both copies ends | fixed | 4.5 ns |
| `start` | both copies read channel A | `reset` + 0.5 ns | 5 ns |
| `cut` | copy 2 opens A's C_CM read switch | `start` + S | 25 ns |
| `tie_on` | copy 2 ties `inn`, `out` and A's nodes to vcm, with A's C_SNS still on `inn` | `cut` + 0.5 ns | 25.5 ns |
| `tie_off` | the ties, A's C_SNS read switch and B's preset open | `second` − 0.5 ns | 29.5 ns |
| `second` | copy 2 reads channel B | `start` + T | 30 ns |
| `end1` | read 1 is judged | `start` + H, where H is 5 S or 200 ns, whichever is longer | 205 ns |
| `end2` | read 2 is judged | `second` + H | 230 ns |
| `stop` | the transient ends | `end2` + 1 ns | 231 ns |

The comment at the head of the control text in `bench_cmstep.spice` gives the same times for the build at hand.

In the reset state, C_CM and C_SNS are empty and `inn` and `out` are at vcm. C_SNS is reset from vcm by switches and never through the OTA, because a unity-gain reset leaves about 0.1 V on C_SNS in the 5 ns between the receive chip's cut and its second read. Each channel's C_CM is emptied in the channel's phase S_i, with both plates at vcm, so every read starts with an empty C_CM. Without that reset C_CM would keep the charge of every read, and reads of one sign would walk `out` away from vcm by about vstep a read. The S_i reset of a channel must not overlap the reset of its C_SNS. Every switch is 500 Ω with no charge injection. The charge that the ADC's own switches inject into `inn` is the ADC's budget (under about 1.2 fC, which moves `inn` by 1 mV), not this block's.

Each read is judged against the common mode of its nodes at the end of its own hold H, five settling allowances or 200 ns, whichever is longer. A read cut off at S would be judged against its own value at S, so it could never take longer than S and could never fail. For each read the bench finds the time after which the common mode stays within `accuracy` times vstep of that final value (0.75 mV for the receive chip), and `settle_ns` is the longer of the two.

`settle_ns` is printed only when both final values lie within 15 mV of vcm. The final common mode sits (2·csns + C_in)/(2·csns) times the OTA's input error from vcm, about 1.13 times for the 0.13 pF of the sized block. That error is the offset plus the static error of 50 dB of gain, so 15 mV leaves room for a die that meets the `offset` row. A loop that does not act leaves the common mode a whole vstep (150 mV) away, so it prints no `settle_ns` and fails `cm_settle`. The window is a constant of the benches (`window` in `topologies/folded_cascode/benches.tcl`) and is set from the receive chip's offset row, so a block with another offset row needs its own window.

The bench prints no residual of the reset. Through ideal 500 Ω switches that residual is tens of microvolts whatever the OTA does, so a row on it could never fail on the OTA. The study of the reset of C_SNS from vcm shows it once (`ngspice -b doc/studies/reset_residual.sp`), and the study of repeated reads shows the walk of `out` without the S_i reset (`ngspice -b doc/studies/repeated_reads.sp`).
