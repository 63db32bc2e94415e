# Reset of C_SNS from vcm

C_SNS is reset from vcm by switches, not through the OTA. When a read ends, the read switches open and the channel's C_CM leaves `out`. After 0.5 ns of non-overlap, switches tie `inn`, `out` and both ADC input nodes of the channel to vcm for 4 ns, and 0.5 ns later the other channel's read begins. The reset then depends on the switches and the capacitors alone. This study measures what that reset leaves on C_SNS and compares it with the unity-gain reset of the first release, which tied `out` to `inn` in the same 5 ns slot.

The OTA is behavioural and no PDK model is loaded, so the figures hold for this model only. The `cmstep` bench, which is being built in this release, runs the same sequence on the sized block.

## Set-up

The deck holds three copies of the circuit. Each has its own behavioural OTA with `inp` at vcm.

| Element | Value |
|---|---|
| OTA | 0.76 mS, output current 100 µA·tanh(gm·vin/100 µA), 416 kΩ to vcm (50 dB) |
| OTA input offset | 2 mV |
| C_in on `inn` | 0.13 pF, the sized block's input capacitance at ss_hot |
| Each ADC input node | cnode = 1 pF to ground, ccm = 1 pF to the channel's C_CM plate, csns = 0.5 pF to the channel's C_SNS plate |
| Every switch | 500 Ω on, 1 TΩ off, 10 ps edges, no charge injection |
| Conditions | vcm = 1.65 V, vstep = 0.15 V |

Each channel's C_CM plate reaches `out`, and its C_SNS plate reaches `inn`, through the channel's read switches. Because C_SNS must stay on `inn` while `inn` is tied to vcm, the C_SNS read switch of a channel opens only at the end of its reset. The timing of the reset from vcm is given below.

| Interval | Closed switches |
|---|---|
| 0 to 20 ns | A's read switches (C_CM to `out`, C_SNS to `inn`) |
| 20 to 20.5 ns | A's C_SNS read switch |
| 20.5 to 24.5 ns | A's C_SNS read switch, and `inn`, `out` and A's two nodes to vcm |
| 24.5 to 25 ns | none |
| 25 to 225 ns | B's read switches |

Both channels start in the reset state. C_CM and C_SNS are empty, channel A's nodes sit vstep above vcm and channel B's vstep below, and `inn` is at vcm. The behavioural OTA has no output capacitance, so `out` follows a C_CM plate as soon as its read switch closes, and its level while no switch holds it means nothing.

The two unity-gain copies run the scheme of the first release. That scheme never emptied C_CM, so the read starts with `out` at vcm and C_CM holding the step, and C_SNS holds the unity-gain level vcm − veq, where veq = vcm + Vos·A/(1 + A). After the read, a switch ties `out` to `inn` while A's nodes are tied to vcm and C_CM stays on `out`. One copy closes that switch from 20.5 to 24.5 ns, the same 4 ns as the reset from vcm. The other closes it for the whole slot from 20 to 25 ns, as the first study of this reset did.

Every figure is read once all the switches of the reset are open, where the charge on the floating plates no longer changes. The reset from vcm is judged against a C_SNS that holds nothing and an `inn` at vcm. The unity-gain resets are judged against the level that an ideal unity-gain reset stores. Read B is judged against its own common mode at 225 ns, and `read_b_settle_ns` is the time after 25 ns from which the common mode stays within 0.75 mV (0.5 % of vstep) of it.

## Running

Run the deck from the repository root. The transient takes about 2 s on one thread.

```
ngspice -b doc/studies/reset_residual.sp
```

## Results

The reset from vcm starts from the state that read A leaves at 20.4 ns.

| Figure | Value |
|---|---|
| `out_after_read_mv`, `out` at the end of read A | −143.9 mV |
| `inn_start_uv`, `inn` at the start of the reset | 2672 µV |
| `nodes_start_uv`, common mode of A's nodes | 3019 µV |
| `sns_start_uv`, voltage on C_SNS | 347 µV |
| `residual_inn_uv`, left on `inn` | −35.0 µV |
| `residual_nodes_uv`, left on A's nodes | 25.9 µV |
| `residual_sns_uv`, left on C_SNS | 94.3 µV |
| `read_b_settle_ns`, read B within 0.75 mV of its final value | 16.67 ns |
| `read_b_final_mv`, final common mode of read B | 1.716 mV |
| `read_b_out_mv`, `out` at the end of read B | 153.5 mV |

The unity-gain read ends with `out` at −297.4 mV (`unity_out_read_mv`).

| Figure | 4 ns closed | 5 ns closed |
|---|---|---|
| Left on `inn` (`unity4_inn_mv`, `unity5_inn_mv`) | −85.4 mV | −72.2 mV |
| Left on C_SNS (`unity4_sns_mv`, `unity5_sns_mv`) | 107.4 mV | 92.5 mV |
| Error of the next final common mode (`unity4_cm_mv`, `unity5_cm_mv`) | 118.5 mV | 101.9 mV |

In the same 4 ns, the reset from vcm leaves 94 µV on C_SNS where the unity-gain reset leaves 107 mV, which is about 1100 times less. The error of the next common mode is the charge that the reset leaves on C_SNS and C_in, divided by 2·csns, so it is `unity4_sns_mv` − (C_in/2·csns)·`unity4_inn_mv`.

## Hand check

The start of the reset follows from the charge on `inn`. C_SNS and C_in were empty before read A, so when the read ends, 2·csns·(V_node − V_inn) = C_in·(V_inn − vcm). With `inn` 2.672 mV above vcm, C_SNS holds 0.13 × 2.672 = 0.347 mV, as printed.

A first estimate takes one R·C product per node. `inn` has 2·csns + C_in = 1.13 pF behind 500 Ω, which gives τ = 0.565 ns, and 4 ns is 7.1 time constants (a factor of 8.4·10⁻⁴). That leaves 2.2 µV of the 2.672 mV on `inn`. Each node has cnode + csns = 1.5 pF behind 500 Ω, which gives τ = 0.75 ns and a factor of 4.8·10⁻³, so 14.6 µV of the 3.019 mV remain. The deck leaves more, because C_SNS sits between the nodes and `inn` and reaches vcm only through the read switch and the `inn` switch in series. Its charge and the node voltage therefore decay together, as two coupled modes.

The coupled network is small enough to solve by hand. Both halves are merged, so the nodes have C_N = 2 pF to ground and R_N = 250 Ω to vcm, and C_SNS is C_S = 1 pF. C_in is left out, which places the C_SNS plate behind R_S = 1 kΩ (its own pole with C_in is near 33 ps). With N the node error and V the voltage on C_S, in nanoseconds:

- dN/dt = −N/(R_N·C_N) − (N − V)/(R_S·C_N) = −2.5·N + 0.5·V
- dV/dt = (N − V)/(R_S·C_S) = N − V

The eigenvalues solve λ² + 3.5·λ + 2 = 0, so λ = −0.719 and −2.781 per ns (τ = 1.39 ns and 0.36 ns). The slow mode has N = 0.281·V and the fast mode N = −1.781·V. The start (N, V) = (3.019, 0.347) mV splits into 1.765 mV of slow mode and −1.417 mV of fast mode, both counted on V. After 4 ns the slow mode keeps e^−2.877 = 0.0563 and the fast mode 1.5·10⁻⁵.

| Residual | Hand calculation | Deck |
|---|---|---|
| On C_SNS, V | 99 µV | 94.3 µV |
| On the nodes, N | 28 µV | 25.9 µV |
| On `inn`, (N − V)/2 | −36 µV | −35.0 µV |

The hand calculation leaves out C_in and the switch edges, and it agrees with the deck within 8 %.

The final common mode of read B follows from charge on its nodes, because B starts with C_CM and C_SNS empty. Let d be the OTA's input error at the end of the read, so `inn` sits d above vcm and, from the charge on `inn`, B's nodes (2·csns + C_in)/(2·csns)·d = 1.13·d above vcm. Each node has moved by 1.13·d + vstep, and its charge is unchanged, so cnode·(1.13·d + vstep) + ccm·(1.13·d − ΔV_out) + csns·0.13·d = 0, which gives ΔV_out = vstep + 2.325·d. The OTA holds d = Vos − ΔV_out/A with A = 316.2. Together these give d = 1.515 mV, ΔV_out = 153.5 mV and a final common mode of 1.13·d = 1.711 mV. The deck prints 153.5 mV (`read_b_out_mv`) and 1.716 mV.

## What it means for the bench

The reset from vcm leaves tens of microvolts, which is more than a single R·C product suggests but still about eight times under the 0.75 mV band of `cm_settle`. It does not depend on the OTA at all, so a row that reads it can't fail on the OTA, and the benches carry no such row. The charge that real switches inject is not modelled here, and it is the ADC's budget.

Read B settles in 16.7 ns from an `out` that was held at vcm, and its common mode ends 1.13 times the OTA's input error away from vcm. With the OTA's offset in that error, the final common mode moves with the offset, which the `offset` row bounds and the 15 mV final-value check of `cmstep` allows for.

The unity-gain reset leaves about 0.1 V on C_SNS in either slot, so the next common mode starts about 0.1 V away from vcm, and it must not return to the benches.
