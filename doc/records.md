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

## Power-down current at ss_cold

At ss_cold the pd row reads 54.7 nA, above its tt (17.5 nA) and ff_hot (30.7 nA) figures. The current is still falling when the row's window closes. The pd bench's ss_cold deck, as written by `signoff run`, was extended to 9 us and run in ngspice directly, averaging the VDDA current over each microsecond (schematic).

| Window after pd rises at 1.6 us (us) | VDDA current (nA) |
|---|---|
| 0.9 to 1.9 | 104.0 |
| 1.9 to 2.9 (the row's window) | 54.7 |
| 2.9 to 3.9 | 36.4 |
| 3.9 to 4.9 | 26.3 |
| 4.9 to 5.9 | 17.0 |
| 5.9 to 6.9 | 9.0 |

The row's figure at ss_cold is therefore an upper bound. The same extended run was not made at tt or ff_hot.
