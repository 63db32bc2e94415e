# Testbenches of the ICMFB OTA

The benches are not built yet. This page holds the rules that they must follow when they are written, so that a rule found before the bench exists is not lost. Each bench is a plain ngspice deck with a title line that instantiates `rx_icmfb` by name, takes every condition from the corner's parameters (`{vdd}`, `{vcm}`, `{cload}`, `{ccm}`, `{cnode}`, `{csns}`, `{vstep}`, `{iref}`), and prints its figures as `name = number`. Ideal sources and switches belong to the benches only.

## cmstep

The bench drives the read-phase network of the OTA: `out` drives each ADC input node through ccm, each node has cnode to ground and csns to `inn`, and `inp` is held at vcm. It measures `settle_ns`, the time after which the common mode of the two nodes stays within 0.5 % of vstep around its final value. It prints `settle_ns` only when that final value lies within 10 mV of vcm, so a loop that does not act gives no value and fails the `cm_settle` row.

C_SNS is reset in unity gain: a switch ties `out` to `inn` while the nodes are held at vcm. The reset must not be taken as finished at the start of a read phase, because a read phase that corrected a full vstep leaves `out` about 0.31 V from vcm, and the reset then starts from that level. A behavioural study (`doc/studies/reset_residual.md`) left 80 mV on C_SNS after the 5 ns that the 25 ns read phase leaves, and needed 24.2 ns of closed switch to bring the residual under 0.75 mV (0.5 % of vstep). The bench must therefore follow these rules.

| Rule | Value |
|---|---|
| Reset slot | outside the 25 ns read phase, with its duration stated in the deck |
| Reset duration | at least 25 ns of closed switch, plus the non-overlap on each side |
| Sequence | successive conversions, each read phase followed by a reset that starts from the output level that the read phase left |
| Figures | `settle_ns` of each read phase after the first, and `reset_residual_mv`, the error left on C_SNS at the end of each reset, which must be 0.75 mV or less |

The timing of the first release has no slot for such a reset, because read phases follow every 25 ns. Until the design gives one, this case stays open under the `rx_icmfb:spec:cm_settle` row of `signoff/pending`.
