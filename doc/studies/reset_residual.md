# Reset residual on C_SNS

This study checks whether C_SNS can be reset in the 5 ns that the architecture of the first release leaves after the 20 ns settling of each 25 ns read phase. The transistor-level OTA is not built yet, so the OTA is a behavioural transconductor and no PDK model is loaded. The figures hold for that model only, and the `cmstep` bench must confirm them on the real circuit.

## Set-up

The network is the reset configuration of the section "Specification and test conditions" of the architecture of the first release. A reset switch ties `out` to `inn`, and both ADC input nodes are held at vcm = 1.65 V by ideal sources. Each node has ccm = 1 pF to `out`, csns = 0.5 pF to `inn` and cnode = 1 pF to ground. The OTA then drives 2·ccm + 2·csns + C_in = 3.15 pF.

| Element | Value | Reason |
|---|---|---|
| Transconductance | 0.76 mS | input pair estimate at ss_hot |
| Output current | 100 µA·tanh(gm·vin/100 µA) | limited by a 100 µA tail |
| Output resistance | 416 kΩ to vcm | DC gain of 316 (50 dB) |
| Input capacitance | 0.15 pF from `inn` to ground | C_in of the architecture |
| Input offset | 2 mV | close to the 1σ offset budget |
| Reset switch | 100 Ω on, 1 TΩ off | |

The initial state assumes that the previous read phase corrected a full 0.15 V step and settled. `out` then sits 0.31 V below vcm (0.15 V divided by the coupling of 0.48), and C_SNS still holds what the previous reset stored, so with the nodes held at vcm, `inn` rests at the unity-gain level vcm + Vos·A/(1 + A) = vcm + 1.994 mV. The static error of the read phase, about 1 mV on `inn`, is left out. The model is symmetric, so `out` above vcm gives the same residual.

The deck holds one copy of the network for each reset time. In every copy the switch closes at 0.1 ns and opens after the reset time. The residual is read on `inn` 1 ns after the switch opens, where C_SNS holds it, and is taken against the level of a copy whose switch never opens. A further copy with gm = 0 shows the charge sharing alone. The transient runs with default options, a 5 ps step bound and one thread, in about a second.

## Results

Run the deck from the repository root.

```
ngspice -b doc/studies/reset_residual.sp
```

| Reset time | Residual on C_SNS (`residual_*`) | Common-mode error of the next read phase |
|---|---|---|
| 5 ns | 80.5 mV | 92.6 mV |
| 10 ns | 24.9 mV | 28.6 mV |
| 20 ns | 2.13 mV | 2.45 mV |
| 25 ns | 0.622 mV | 0.715 mV |
| 30 ns | 0.181 mV | 0.208 mV |
| 40 ns | 0.016 mV | 0.018 mV |

The residual falls under 0.75 mV after 24.2 ns (`reset_ns_band`), and the common-mode error after 24.8 ns (`reset_ns_band_cm`). The common-mode error is 1.15 times the residual. When the read phase returns `inn` to its stored level, the charge on `inn` moves the nodes by (2·csns + C_in)/(2·csns) = 1.15 times the change.

The printed figures agree with a hand calculation.

- When the switch closes, 2 pF at −0.3100 V share charge with 1.15 pF at +1.994 mV, which gives (2·(−0.3100) + 1.15·0.001994)/3.15 = −0.1961 V. The deck prints `charge_share_dv = -1.96106e-01`, so the residual starts at 0.198 V.
- With a tanh-limited output, sinh(gm·e/100 µA) decays as exp(−t/τ), where τ = 3.15 pF/0.76 mS = 4.14 ns, or 4.07 ns once the 100 Ω switch is counted. From 0.198 V this gives 78 mV at 5 ns and 24.1 ns to reach 0.75 mV, against 80.5 mV and 24.2 ns from the deck.
- The copy whose switch never opens settles at vcm + 1.994 mV (`veq_sim_dv`), which is Vos·A/(1 + A).

## Conclusion

The case holds, and it is worse than filed. The output current is near its 100 µA limit only while the error is above Ilim/gm = 0.13 V. Below that, the error settles with τ = C/gm of about 4 ns rather than at the slew rate. After 5 ns, 80 mV therefore stays on C_SNS (not 40 mV), even before any non-overlap time is taken out. This moves the next common mode by about 93 mV, which also fails the 10 mV final-value check of `cmstep`. A larger tail current cannot fix this, because the linear part alone takes τ·ln(198/0.75) = 22.6 ns. Only more gm in unity gain, less capacitance on `out` and `inn`, or a smaller starting error makes the reset shorter.

The reset therefore needs a slot of its own outside the 25 ns read phase. That slot must give at least 25 ns of closed switch (two 80 MHz clocks), plus the non-overlap on either side. From the full 0.31 V start, 25 ns leaves 0.62 mV on C_SNS (0.72 mV of common mode), which is inside the band with little margin. The timing of the first release has no such slot, because read phases follow every 25 ns. The design must create one, for example with a second OTA and sense network that takes turns with the first, or with a longer conversion period.

`cmstep` must simulate successive conversions with this switch timing. Each read phase gets its step at the start and is followed by a 25 ns reset with the nodes held at vcm. Each reset starts from the output level that the previous read phase left. The bench should report the residual on C_SNS at the end of each reset, which must be 0.75 mV or less, and `settle_ns` of the read phase that follows.
