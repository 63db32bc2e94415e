# Repeated reads of one channel

Each channel's C_CM is emptied in the channel's phase S_i, with both plates at vcm, together with C_INT and C_DMY. The read switch of a channel opens before `out` is tied to vcm, so without that reset C_CM floats from one read to the next and keeps the charge that every read puts on it. This study reads one channel ten times in a row, with and without the S_i reset, and shows where `out` ends each read.

The OTA is behavioural and no PDK model is loaded, so the figures hold for this model only.

## Set-up

The OTA, the channel and the switches are those of the study of the reset of C_SNS from vcm: 0.76 mS, 100 µA·tanh(gm·vin/100 µA), 50 dB, C_in = 0.13 pF, cnode = ccm = 1 pF, csns = 0.5 pF, and 500 Ω switches without charge injection. One channel is read every 25 ns.

| Interval in each 25 ns period | Closed switches |
|---|---|
| 0 to 20 ns | read switches (C_CM to `out`, C_SNS to `inn`) |
| 20 to 20.5 ns | C_SNS read switch |
| 20.5 to 24.5 ns | C_SNS read switch, and `inn`, `out` and both nodes to vcm, and with the S_i reset also the C_CM plate to vcm |
| 24.5 to 25 ns | none |

The integration of each period is modelled as a step of the ground plate of cnode at 24.75 ns. The nodes and the free plates of C_CM and C_SNS all float at that moment, so each node moves by exactly the step. The first read starts in the reset state, with C_CM and C_SNS empty and `inn` at vcm.

| Case | Step at each read | OTA input offset | S_i reset of C_CM |
|---|---|---|---|
| `stepfloat` | +vstep = +0.15 V | 0 | no |
| `stepclear` | +vstep = +0.15 V | 0 | yes |
| `offsetfloat` | none | 3 mV | no |
| `offsetclear` | none | 3 mV | yes |

`out_CASE_K` is `out` at 19.9 ns of read K, 0.1 ns before C_CM leaves it. `cm_CASE_K_mv` is the common mode of the nodes at the same moment, less vcm. `sns_CASE_K_mv` is the voltage on C_SNS 0.1 ns before the reset after read K opens.

## Running

Run the deck from the repository root. The transient takes about 3 s on one thread.

```
ngspice -b doc/studies/repeated_reads.sp
```

## Results

`out` at the end of each read, in volts:

| Read | `stepfloat` | `stepclear` | `offsetfloat` | `offsetclear` |
|---|---|---|---|---|
| 1 | 1.5015 | 1.5015 | 1.6569 | 1.6569 |
| 2 | 1.3535 | 1.5033 | 1.6606 | 1.6570 |
| 3 | 1.2060 | 1.5042 | 1.6642 | 1.6570 |
| 4 | 1.0591 | 1.5044 | 1.6678 | 1.6570 |
| 5 | 0.9128 | 1.5044 | 1.6714 | 1.6570 |
| 6 | 0.7670 | 1.5044 | 1.6750 | 1.6570 |
| 7 | 0.6218 | 1.5044 | 1.6785 | 1.6570 |
| 8 | 0.4771 | 1.5044 | 1.6821 | 1.6570 |
| 9 | 0.3330 | 1.5044 | 1.6856 | 1.6570 |
| 10 | 0.1894 | 1.5044 | 1.6891 | 1.6570 |

Common mode at the end of a read, and the voltage that the reset leaves on C_SNS, in millivolts:

| Case | Read 1 | Read 2 | Read 10 | C_SNS after reset 1 | C_SNS after reset 9 |
|---|---|---|---|---|---|
| `stepfloat` | 0.789 | 1.343 | 5.653 | 0.026 | 0.179 |
| `stepclear` | 0.789 | 10.744 | 12.429 | 10.105 | 11.825 |
| `offsetfloat` | 3.360 | 3.457 | 3.361 | 0.113 | 0.119 |
| `offsetclear` | 3.360 | 3.272 | 3.253 | −0.088 | −0.108 |

Without the S_i reset, `out` walks down by 143.6 to 148.0 mV a read with steps of one sign, and is 1.46 V below vcm after ten reads. A 3 mV offset alone walks it up by 3.51 to 3.72 mV a read. With the S_i reset, `out` holds within 3 mV of its first level on every read.

## Hand check

Let d be the OTA's input error at the end of a read. From the charge on `inn`, the nodes end (2·csns + C_in)/(2·csns)·d = 1.13·d from vcm. In the first read the node moves by 1.13·d − vstep and the C_CM plate, which started at the node's level, moves by ΔV_out − vstep. The charge on the node is unchanged, so cnode·(1.13·d − vstep) + ccm·(1.13·d − ΔV_out) + csns·0.13·d = 0, which gives ΔV_out = −vstep + 2.325·d.

- With the step and no offset, d = −ΔV_out/A with A = 316.2, so ΔV_out = −0.15 V/(1 + 2.325/316.2) = −148.9 mV and `out` ends at 1.5011 V, with the common mode 1.13 × 0.471 = 0.532 mV from vcm. The deck prints 1.5015 V and 0.789 mV at 19.9 ns, within the 0.75 mV band that the read has reached by then.
- With the offset and no step, d = Vos − ΔV_out/A and ΔV_out = 2.325·d, so d = 3 mV/(1 + 2.325/316.2) = 2.978 mV and `out` ends 6.92 mV above vcm, at 1.6569 V, with the common mode 1.13·d = 3.37 mV from vcm. The deck prints 1.6569 V and 3.360 mV.
- Without the S_i reset, C_CM carries ccm·(ΔV_out,k − 1.13·d_k) from read k into read k + 1, and the same balance gives ΔV_out,k+1 − ΔV_out,k = −vstep + 2.325·d_k+1 − 1.13·d_k. From read 1 to read 2, with d_1 = 0.471 mV and d_2 = 0.940 mV, that is −148.4 mV, and the deck moves −148.0 mV. With the offset it is 1.195 × 2.978 mV = 3.56 mV a read, and the deck moves 3.51 to 3.72 mV.

## What it means for the bench

The S_i reset stops the walk, so every read starts with `out` at vcm and an empty C_CM, and the benches must build each channel with it.

In this deck the S_i reset shares the 4 ns slot with the reset of C_SNS, because one channel read every 25 ns has no other time for it. The C_CM plate then swings about 0.15 V back to vcm while C_SNS is being reset, the swing couples into the nodes through ccm, and 4 ns with 500 Ω switches leaves about 11.8 mV on C_SNS. The reads after the first therefore end 10.7 to 12.4 mV above vcm instead of 0.79 mV. The S_i reset of a channel must not overlap the reset of its C_SNS. In the two-channel sequence a channel can take its S_i reset outside its reset slot, while the other channel is read. Each judged read of `cmstep` starts from an empty C_CM, so the bench does not meet this case.
