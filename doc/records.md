# Recorded runs

Runs made outside CI, each with the command that made it. Every figure here is from the schematic.

## Sequencer leakage

The synthesised sequencer (62 kit cells, 17 flip-flops) was simulated alone on a powered 1.32 V supply, static after reset, and its supply current averaged from 1 us to 2 us of a transient. The run was `signoff sim signoff/motmux.toml seqleak --corner ff_hot`, with tt and ss_cold for comparison.

| Corner | Leakage (nA) |
|---|---|
| ff_hot (ff, 105 C, 1.32 V) | 991 |
| tt (27 C, 1.2 V) | 10.3 |
| ss_cold (ss, -40 C, 1.08 V) | 0.54 |

An always-on sequencer would therefore use five times the whole macro's 200 nA power-down limit at ff_hot on its own. This is why the sequencer sits on VDD_SW, which pwrctl switches off in power-down.

## Level-shifter supply crossings

The level shifter was simulated alone, driven by a kit inverter and loaded with one transmission gate, at the two supply crossings where the latch is hardest to flip or to release. The runs were `signoff sim signoff/motmux.toml lshift --corner ss_cold --at vdd=3.6 --at vdd_logic=1.08` and `signoff sim signoff/motmux.toml lshift --corner ff_hot --at vdd=3.0 --at vdd_logic=1.32` (schematic).

| Crossing | Turn-on (ns) | Turn-off (ns) | Break-before-make gap (ns) | Static current, forced off (nA) |
|---|---|---|---|---|
| ss, -40 C, VDDA 3.6 V, VDD 1.08 V | 30.2 | 3.1 | 27.0 | 0.83 |
| ff, 105 C, VDDA 3.0 V, VDD 1.32 V | 26.0 | 2.2 | 23.8 | 10.8 |
