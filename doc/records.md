# Recorded runs

Runs made outside CI, each with the command that made it. The sections up to Power-up in either supply order are schematic runs unless they name another view, and each later section names its view.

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

The row's figure at ss_cold is therefore an upper bound. The same extended run was not made at tt or ff_hot. This run was made on the first cut's buffer. With the buffer sized by the geometric program the row reads 12.0 nA at ss_cold, 11.3 nA at tt and 33.7 nA at ff_hot (CI run of 2026-12-25 on commit 218583d), and the extended run was not repeated.

## Wake and power-down benches with the sequencer under d_cosim

The wake and pd benches run every analog block as transistors and the sequencer as its synthesised gate-level netlist in Icarus, under ngspice's d_cosim. `make cosim` compiles the Yosys netlist with the kit's standard-cell Verilog models into `build/cosim/motmux_seq.vvp`. In the testbench rig, adc bridges read the sequencer's inputs from the real nets at half the logic supply, and dac bridges drive its outputs into kit buffers (sg13g2_buf_1) on VDD_SW. The level shifters therefore see the edges of a kit cell, and the outputs die with VDD_SW in power-down as they do with the kit-cell sequencer.

Each run was `signoff sim signoff/motmux.toml BENCH --corner CORNER -j 2 --out build/work/seq/final_BENCH_CORNER`, timed with `/usr/bin/time`. The kit-cell figures and run times are those of the first cut's clean-clone CI run, which ran the wake and pd benches with the kit-cell sequencer.

| Figure | tt | ss_cold | ff_hot | Kit-cell sequencer |
|---|---|---|---|---|
| wake_ns, worst window (ns) | 1228.6 | 1452.9 | 1087.3 | 1453 (ss_cold) |
| wake_high_ns, first release onto channel 0 (ns) | 1226.5 | 1452.9 | 1087.3 | |
| pulse_wake_ns, after the 30 ns pd pulse (ns) | 1228.6 | 1277.8 | 1048.7 | |
| wake_low_ns, from power-down onto channel 1 (ns) | 898.7 | 926.0 | 825.8 | |
| pulse_restart | 1 | 1 | 1 | 1 at every corner |
| ipd_na, power-down current (nA) | 17.55 | 54.77 | 30.66 | 17.5, 54.7, 30.7 |
| ready_low_in_pd | 1 | 1 | 1 | 1 at every corner |
| entry_disturb_mv (mV) | 117.0 | 89.7 | 142.5 | 90 to 143 |
| CPU time of the wake run (s) | 187 | 209 | 184 | about 20 min at tt, 45 min at ss_cold |
| CPU time of the pd run (s) | 103 | 112 | 101 | about 11 min at tt |

These runs used the buffer as it stood in that CI run, so that the two sequencers are compared on the same circuit. With the buffer resized from the device sizing report, the same six runs (`-j 1 --out build/work/seq/final2_BENCH_CORNER`) gave the figures below. Only the buffer differs between the two sets.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake_ns (ns) | 1309.2 | 1567.8 | 1145.3 |
| wake_high_ns (ns) | 1306.1 | 1567.8 | 1145.3 |
| pulse_wake_ns (ns) | 1309.2 | 1383.6 | 1103.2 |
| wake_low_ns (ns) | 912.6 | 941.6 | 845.1 |
| pulse_restart | 1 | 1 | 1 |
| ipd_na (nA) | 11.26 | 12.02 | 33.65 |
| ready_low_in_pd | 1 | 1 | 1 |
| entry_disturb_mv (mV) | 123.5 | 102.4 | 149.6 |
| CPU time of the wake run (s) | 201 | 225 | 191 |
| CPU time of the pd run (s) | 105 | 129 | 94 |

Every window of the wake bench now lasts at least 2100 ns, the 2000 ns limit and the 100 ns that the settling measure needs, and each is judged against its own target (2.7 V, 2.7 V and 0.3 V). The pd pulse sits between the clock edges at 2260 ns and 2322.5 ns, and the power-down before the last window lasts 200 ns instead of 400 ns. ready_low_in_pd now also needs ready high before power-down, so a dead ready fails it. In a tt run of the same bench with the inner nets saved, VDD_SW was below 10 mV 40 ns into power-down and the buffer's gate clamp within 2 mV of VDDA after 180 ns.

## Solver settings of the wake and pd benches

ngspice holds trtol at 1 whenever a deck has XSPICE devices (the log reads "Reducing trtol to 1 for xspice 'A' devices"), so `.option trtol=1` no longer changes anything in these two decks. Only the step cap was varied, at ss_cold, with the commands of the section above. Without an explicit cap ngspice takes tran's 1 ns step as the cap, and `set nostepsizelimit` removes it.

| Step cap | wake CPU (s) | wake_high_ns | pulse_wake_ns | wake_low_ns | pd CPU (s) | ipd_na | entry_disturb_mv |
|---|---|---|---|---|---|---|---|
| 0.5 ns, as before | 263.5 | 1452.9 | 1277.6 | 926.75 | 163.3 | 54.771 | 89.672 |
| 1 ns, tran's step | 226.7 | 1452.9 | 1277.8 | 926.03 | 136.9 | 54.772 | 89.672 |
| none | 204.4 | 1453.2 | 1275.1 | 924.62 | 122.4 | 54.772 | 89.672 |

Every run was clean. The wake bench keeps the 1 ns cap, because the settling measure reads the simulated points and without a cap its figures moved by up to 2.5 ns. The pd bench runs without a cap. The wake and pd benches then take 0.86 and 0.75 of the time that they take with the 0.5 ns cap.

## The pd pulse row against a sequencer that ignores pd

The pd_pulse row reads ready only after pd has fallen at 2306 ns. It needs ready above 0.5 V at 2250 ns, below 0.3 V over the whole span from 2330 ns to 2850 ns, and above 0.5 V again at 4400 ns. A restarted sequencer cannot raise ready again before about 3000 ns, since the two-stage synchroniser, the wake count of 8 and the ready register take twelve clock edges after the reset release.

Two copies of the project, made outside the checkout, were run through the wake bench at tt. In the first, the sequencer's reset ignores pd (reset_n = rst_n & por_n).

```
rsync -a --exclude build --exclude .git --exclude .venv ./ /tmp/seq/mutant_reset/
cd /tmp/seq/mutant_reset
sed -i 's/    assign reset_n = rst_n \& por_n \& ~pd;/    assign reset_n = rst_n \& por_n;/' rtl/motmux_seq.sv
make logic cosim
signoff sim signoff/motmux.toml wake --corner tt -j 2 --out build/work/seq/wake_tt
```

The row still passes (pulse_restart = 1, ready at most 0.46 uV from 2330 ns to 2850 ns). pwrctl pulls por_n low through XM20 as soon as pd_hv rises, so the sequencer restarts through its power-on reset. In the tt run with the inner nets saved, por_n crossed half VDD 2 ns after pd had.

The second copy also ties the sequencer's por_n pin to rst_n in the rig, so that por_n stays high through the pulse.

```
rsync -a --exclude build --exclude .git --exclude .venv ./ /tmp/seq/mutant_por/
cd /tmp/seq/mutant_por
sed -i 's/    assign reset_n = rst_n \& por_n \& ~pd;/    assign reset_n = rst_n \& por_n;/' rtl/motmux_seq.sv
sed -i 's/^Xseq clk rst_n por_n pd sel0/Xseq clk rst_n rst_n pd sel0/' bench/cosim_rig.sp
make logic cosim
signoff sim signoff/motmux.toml wake --corner tt -j 2 --out build/work/seq/wake_tt
```

The row is missed (pulse_restart = 0, ready reaches 1.2 V between 2330 ns and 2850 ns), and signoff exits with status 1. pulse_wake_ns falls to 179 ns and wake_low_ns to 501 ns, because the sequencer keeps its state through the pulse and the power-down. Note that the co-simulated netlist keeps its state while VDD_SW is down, where kit cells would lose theirs. The second copy therefore shows that the row catches a sequencer that is not restarted, not what kit cells without either reset would do.

## Block benches at the crossings

Each block's shortest benches were run once at the crossings that the independent supplies and the passives' own corners allow, with `make crossings`, which runs `signoff sim bench/crossings.toml ron lshift pwrctl startup stability offset bufthd --corner ss_cold_vdda_high,ff_hot_vdda_low,ss_cold_passives_bcs,ff_hot_passives_wcs -j 2 --out build/crossings`. The corners are defined in bench/crossings.toml, outside signoff/, so CI does not run them. The rows there hold each block to its budget in the architecture. bufthd takes two mismatch seeds, the fewest that signoff accepts for a mismatch row. The buffer and the bias run as the merged netlists of their extraction, named by the same `merged` entry of [vars] and `extracted` key on each [[cell]] as in signoff/motmux.toml, so the start-up, stability, offset and bufthd benches simulate what CI simulates. padprot, the tgate, lshift and pwrctl are schematics. In the second table each figure of the old run, made on the schematics of every block before the buffer and the bias were drawn (recorded in commit ff9444c), follows in parentheses.

The run of 2026-12-26 on commit 35f3025 took 3.3 minutes and 6.6 CPU-minutes. A run took 1 to 3 s for ron, startup, bufthd (each seed) and offset (each input), 12 to 13 s for lshift, 29 to 32 s for pwrctl and 29 to 75 s for stability.

| Corner | Process | Temperature | VDDA | VDD | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold_vdda_high | ss | -40 C | 3.6 V | 1.08 V | wcs |
| ff_hot_vdda_low | ff | 105 C | 3.0 V | 1.32 V | bcs |
| ss_cold_passives_bcs | ss | -40 C | 3.0 V | 1.08 V | bcs |
| ff_hot_passives_wcs | ff | 105 C | 3.6 V | 1.32 V | wcs |

| Figure | Limit | ss_cold_vdda_high | ff_hot_vdda_low | ss_cold_passives_bcs | ff_hot_passives_wcs |
|---|---|---|---|---|---|
| Pad and open switch leakage (nA) | 5 | 0.00006 (0.00001) | 1.83 (0.68) | 0.000009 (0.000004) | 3.33 (0.94) |
| Switch on-resistance, worst (Ohm) | 400 | 242 (241) | 381 (379) | 285 (284) | 328 (326) |
| Shifter turn-on (ns) | 15 to 40 | 30.5 (30.2) | 26.3 (26.0) | 23.6 (23.3) | 32.7 (32.4) |
| Shifter turn-off (ns) | 5 | 3.45 (3.13) | 2.57 (2.23) | 3.25 (2.95) | 2.51 (2.20) |
| Break-before-make gap (ns) | 5 | 27.0 (27.0) | 23.8 (23.8) | 20.3 (20.3) | 30.2 (30.2) |
| Park shifter's turn-on when forced by pd_hv (ns) | | 30.6 | 26.7 | 23.9 | 33.0 |
| Gap from a shifter's forced turn-off to park's forced turn-on (ns) | | 27.6 | 23.5 | 20.6 | 30.1 |
| Reset release after VDD_SW is up (ns) | 100 | 108.1 (93.4) | 64.7 (62.7) | 77.9 (64.5) | 93.6 (92.6) |
| Power control in power-down (nA) | 10 | 0.001 (0.001) | 1.15 (1.15) | 0.0009 (0.001) | 1.59 (1.59) |
| Bias start-up (ns) | 500 | 98.3 (82.6) | 95.7 (52.2) | 87.7 (72.2) | 110.1 (89.6) |
| Bias recovery after the VDDA dip (ns) | 500 | 48 (30) | 24 (0) | 28 (8) | 48 (28) |
| Phase margin, worst level (deg) | 60 | 74.3 (74.4) | 70.4 (70.3) | 67.5 (67.6) | 76.4 (76.4) |
| gm flatness (%) | 15 in the plan | 8.6 (8.5) | 19.2 (20.4) | 12.8 (12.5) | 10.1 (10.6) |
| Offset of the matched buffer, worst input (mV) | 9 | 0.04 (0.04) | 0.16 (0.16) | 0.05 (0.05) | 0.16 (0.16) |
| Buffer THD, two seeds, worst (dBc) | -62 | -69.2 (-80.1) | -67.3 (-74.6) | -69.4 (-78.9) | -70.3 (-78.3) |

The reset release misses pwrctl's 100 ns budget at ss_cold_vdda_high with 108.1 ns, against 93.4 ns before. Its RC now starts at the level detector's trip, near the end of VDD_SW's rise (section Power-on reset on slow supply ramps, where the pwrctl bench gives 108.0 ns at ss_cold), and the release moved by 1 to 15 ns at the crossings. The miss is listed in signoff/pending. The leakage grew at the hot crossings and the worst on-resistance by up to 2 Ohm, because each tgate is now a T-switch (section Injection below ground on an off channel). The shifter's turn-on and turn-off grew by 0.3 ns, since the lshift bench now loads the shifter with the T-switch, and the gap did not move. The forced turn-on of the park shifter, new with the park change, comes 0.2 to 0.3 ns after the commanded one.

The bias start-up grew by 15 to 44 ns, the recovery after the dip by 18 to 24 ns and the buffer THD of the worse seed by 7 to 11 dB. The same benches on the schematics (`signoff sim bench/crossings.toml startup bufthd stability --schematic` at the four crossings) gave a start-up of 83.7, 50.4, 72.4 and 89.2 ns, a recovery of 30, 0, 8 and 26 ns and a worse seed of -78.2, -73.8, -76.4 and -78.1 dBc, within 2 ns, 2 ns and 2.5 dB of the old figures, so these three moves come with the extraction. The extracted bias carries 98 fF of wiring that its schematic leaves out (section Drawn buffer and bias). The first bufthd seed gives the same THD within 1.5 dB in both views, and the second is 6 to 12 dB worse on the extraction. The two netlists list the devices in different orders, so a seed need not draw the same mismatch for a device in both. Over ten seeds (`--samples 10` at ss_cold_vdda_high and ff_hot_vdda_low) the extraction gave a mean of -74.7 and -72.5 dBc and a worst of -69.0 and -67.3 dBc, and the schematics -76.9 and -76.0 dBc and -71.0 and -71.1 dBc, with a standard deviation of 3.1 to 3.9 dB in each. The extraction therefore costs 2 to 4 dB there, and the rest of the move in the two-seed figure is the draw. The phase margin moved by 0.1 deg and the offset by 0.01 mV at most, and the power-down current did not move. The gm flatness at ff_hot_vdda_low is 19.2% in both views now (19.25% on the schematic), so its fall from 20.4% is not the extraction's. The buffer's schematic has changed since the old run (each pair as two units, the long resistors as bars and no wire-load estimates), and the fall was not broken down further.

Every other row holds at every crossing. At ff_hot_vdda_low the pwrctl bench first stopped with 'timestep too small' at a clock edge of its stand-in flip-flops, and `.option trtol=1` in the deck cleared it (por_release_ns 62.7 ns with it, 62.8 ns with the step cap removed instead).

The gm flatness misses the plan's 15% at ff_hot_vdda_low. Above 2.3 V the pmos tail XMPTAIL has 0.27 V left across it (VDDA 3.0 V, tail_p 2.73 V at 2.7 V input), because XMSWREF's 1.41 V, XMSW's source-gate drop of 0.96 V and 0.36 V across XRSW stack under it. It leaves saturation, the nmos tail receives less current, and the GBW falls from 9.1 MHz at 2.1 V to 7.6 MHz at 2.7 V. No row is missed there (phase margin 70.3 deg, THD -74.6 dBc), so the case is listed in signoff/pending rather than mended.

One mend was tried on a copy: XMSW three times wider (30 um, three fingers), which lowers its source-gate drop. It brought the flatness at ff_hot_vdda_low to 12.2% and kept every corner's phase margin above 70 deg. It also moved the thd_mismatch row at ss_cold from -63.3 to -62.5 dBc, and one of the 450 offset runs stopped with 'timestep too small' at its initial point (ss_cold, 2.7 V, seed 1), so it was not taken. The commands were `signoff sim bench/crossings.toml stability --corner tt,ff_hot_vdda_low,ss_cold_vdda_high,ff_hot_passives_wcs` and `signoff sim signoff/motmux.toml stability bufthd offset startup --corner tt,ss_cold,ff_hot` on the copy.

The later attempts start from the buffer as it is drawn now. Without the first cut's wire loads the stability bench gives 19.2% at ff_hot_vdda_low on the schematic and on the extracted buffer alike (phase margin 70.6 and 70.4 deg), and the thd_mismatch row reads -64.55 dBc at ss_cold on the schematic and -64.71 dBc extracted. Each attempt was first run at the crossings with `signoff sim bench/crossings.toml stability --corner tt,ss_cold_vdda_high,ff_hot_vdda_low,ss_cold_passives_bcs,ff_hot_passives_wcs --schematic`. It was then run against the rows that it could cost with `signoff sim signoff/motmux.toml stability --corner tt,ss_cold,ff_hot --schematic`, `signoff sim signoff/motmux.toml bufthd --corner ss_cold --schematic` and `signoff sim signoff/motmux.toml offset --corner ff_hot --schematic`, each with `-j 2`.

The second attempt lowered XMPTAIL's own Veff. Its gate is XMPREF's, so every PMOS source on ibn (XMPREF, XMPTAIL, XMPSTACK, XMPCASN, XMPSW, XMPBOT and XMKEEP) was made wider by one factor, which keeps every current and lowers the current density. Twice the width gave 15.2% at ff_hot_vdda_low. Four times the width gave 13.5% and cost no row, but XMPTAIL still had only 0.24 V at 2.7 V input, and the seven sources' gate area grows from 113 to 452 um2. It was run on the schematic only and not taken. The seven sources are sized by the geometric program, so the form needs the program's constraints changed and the buffer drawn again, for a tail that still has only 0.24 V near 2.7 V.

The third attempt lowered the switch reference where it is high. XMSWREF is a narrow diode at a large Veff, and at ff and 105 C the bias current is 1.45 times nominal while the mobility falls, so its 1.27 V at tt becomes 1.40 V. A wider XMSWREF lowers it most where its Veff is largest. At 1 um, twice the width, switch_ref fell to 1.11, 1.10 and 1.16 V at tt, ss_cold and ff_hot_vdda_low, and the flatness to 12.1% at the crossing (0.7 um gave 13.6%, 0.8 um 12.8%). Every row held. But the hand-over moved down at tt and ss_cold too, to 1.13 to 1.91 V and 1.11 to 1.73 V against 1.28 to 2.07 V and 1.19 to 1.81 V, with the edges found as the program's targets define them. With those edges the geometric program asks for input pairs of W 91.68 um and L 2.885 um (NMOS) and W 105.38 um and L 1.665 um (PMOS), beyond the netlists' rounding, and at 0.8 um still for W 91.10 um. The hand-over off mid-supply raises the program's harmonics per volt of step, and its THD constraints at tt and ss_cold are tight, so this form was not taken either.

The third attempt's second form clamps switch_ref with two stacked NMOS diodes, XMCLAMP1 and XMCLAMP2 (2 um by 0.5 um each), from switch_ref to VSS. Their two thresholds, the upper one raised by body effect, fall at ff and at high temperature, where XMSWREF's voltage rises. The clamp takes 2.1 of XMPSW's 7.2 uA at ff_hot, 0.17 uA at tt and 1 nA at ss_cold (operating points at 1.5 V input, schematic).

| Corner | switch_ref before (V) | switch_ref with the clamp (V) | XMPTAIL at 2.7 V input, before (V) | With the clamp (V) |
|---|---|---|---|---|
| tt | 1.268 | 1.256 | 0.71 | 0.72 |
| ss_cold | 1.175 | 1.175 | 0.52 | 0.52 |
| ff_hot_vdda_low | 1.403 | 1.258 | 0.28 | 0.39 |

The hand-over moves at ff_hot alone, to 1.29 to 2.30 V from 1.44 to 2.46 V, and by 11 mV at tt. The program's edges were moved by those amounts (tt 1.28 to 2.07 V, ff_hot 1.29 to 2.31 V), and it gives the same sizes as before, with its ff_hot THD figure at -66.8 dBc against -66.3 dBc. The schematic runs of the attempts gave these figures.

| Figure (schematic) | Before | Sources four times wider | XMSWREF 1 um | Clamp |
|---|---|---|---|---|
| gm flatness at ff_hot_vdda_low (%) | 19.2 | 13.5 | 12.1 | 13.2 |
| gm flatness at ss_cold_vdda_high (%) | 8.7 | 8.7 | 8.6 | 8.7 |
| gm flatness at ss_cold_passives_bcs (%) | 12.8 | 12.6 | 12.6 | 12.8 |
| gm flatness at ff_hot_passives_wcs (%) | 10.1 | 10.3 | 9.7 | 10.0 |
| gm flatness at tt, ss_cold, ff_hot (%) | 8.6, 9.5, 12.7 | 8.6, 9.5, 12.9 | 8.2, 9.4, 12.3 | 8.6, 9.5, 12.5 |
| Phase margin at tt, ss_cold, ff_hot (deg) | 73.1, 73.9, 70.9 | 73.0, 73.8, 70.8 | 73.0, 73.8, 70.8 | 73.1, 73.9, 70.9 |
| Phase margin, worst crossing (deg) | 67.9 | 67.8 | 67.9 | 67.9 |
| thd_mismatch at ss_cold (dBc) | -64.55 | -64.49 | -64.50 | -65.43 |
| Offset at ff_hot, worst input (mV) | 8.57 | 8.55 | 8.57 | 8.26 |

The clamp's two devices change the order of every mismatch draw, so its 30-seed figures are new samples rather than the old seeds moved. With the clamp placed at the end of the buffer's netlist, which keeps the old order, the schematic gives -64.55 dBc at ss_cold, the same as without it to 0.001 dB, -64.42 and -65.24 dBc at tt and ff_hot against -64.40 and -64.71 dBc (`bufthd --corner tt,ff_hot`), and 8.57 mV of offset at ff_hot as before.

The layout draws the two devices in the NMOS row beside XMSWREF, and the buffer grows from 202.2 by 246.2 um to 202.2 by 247.2 um (49,989 um2). After `make build/layout/buffer.gds`, `signoff extract signoff/buffer.toml buffer` matches it to the schematic, `signoff run signoff/buffer.toml --only drc,lvs` passes both checks, and the rules bench finds no violation. The same benches were then run on the extracted buffer, without `--schematic`.

| Figure (extracted) | Before | Clamp |
|---|---|---|
| gm flatness at ff_hot_vdda_low (%) | 19.2 | 13.2 |
| gm flatness at ss_cold_vdda_high (%) | 8.6 | 8.6 |
| gm flatness at ss_cold_passives_bcs (%) | 12.8 | 12.8 |
| gm flatness at ff_hot_passives_wcs (%) | 10.1 | 9.9 |
| gm flatness at tt, ss_cold, ff_hot (%) | 8.6, 9.5, 12.6 | 8.6, 9.5, 12.4 |
| Phase margin at tt, ss_cold, ff_hot (deg) | 72.8, 73.5, 70.7 | 72.8, 73.5, 70.6 |
| Phase margin, worst crossing (deg) | 67.5 | 67.5 |
| thd_mismatch at ss_cold, 30 seeds (dBc) | -64.71 | -62.27 |
| thd_mismatch at ss_cold, 100 seeds (dBc) | -65.15 | -64.23 |
| thd_mismatch at tt and ff_hot, 30 seeds (dBc) | not run | -63.33, -65.26 |
| Offset at ff_hot, worst input (mV) | 6.27 | 6.68 |

On the netlists that CI signs off, in which `layout/merge.py` writes one device for each drawn device of Magic's netlist, the same clamp moved the 30-seed thd_mismatch row to -60.76 dBc at ss_cold and -61.95 dBc at tt, against the -62 dBc limit, and -63.67 dBc at ff_hot (`signoff sim signoff/motmux.toml bufthd --corner ss_cold,tt,ff_hot -j 2` on commit a33687a with the clamp merged in). Without the clamp the same netlists give -64.85 dBc at ss_cold. The clamp carries 1 nA at ss_cold, so the change is in which draws each device takes, since the two new devices reorder Magic's netlist and every seed draws afresh. A row once met must not be missed, however, and the margin that the row keeps is what it is, so the clamp was not taken. The case stays in signoff/pending with its three recorded attempts. The best figure at ff_hot_vdda_low is 12.1% (XMSWREF 1 um, which moves the geometric program's sizes beyond the netlists' rounding), and the buffer as drawn gives 19.2%.

## Offset with 300 samples

The offset bench was run with 300 mismatch samples at ff_hot, the corner where the 30-sample row is worst, at each of the row's inputs, with `make offset300` (schematic). The mean and sigma below are those of the 300 samples.

| Input (V) | Mean (mV) | Sigma (mV) | Mean plus three sigma (mV) |
|---|---|---|---|
| 0.3 | 0.11 | 2.25 | 6.86 |
| 1.5 | 0.09 | 2.25 | 6.85 |
| 1.65 | 0.09 | 2.21 | 6.72 |
| 1.8 | 0.09 | 2.15 | 6.54 |
| 2.7 | 0.26 | 2.34 | 7.28 |

The 30-sample row at ff_hot gave 7.63 mV at 2.7 V in the CI run on commit 218583d, within the 1 mV that 30 samples allow for three sigma.

## Bench times

The clean-clone CI run of 2026-12-26 on commit be14468 (`.ci/run` with an empty HOME, nothing else running) took 77.6 CPU-minutes and 14.5 minutes on 8 cores. The clean-clone run of commit ac2f6b6 on the same machine, earlier that day and also with nothing else running, took 111.0 CPU-minutes and 19.9 minutes, so the later run took 0.699 of its CPU time. Both ran every row at every corner, level, window and sample. The table gives each bench's wall time at each corner in both runs, summed over a mismatch bench's samples and taken from each run's deck and log file times. The three configurations run side by side, so the first wave of benches (thd, xtalk and settle, with the buffer's and bias's own benches) ran with more processes than cores in both runs, which lengthens their wall times beside the CPU time they use.

| Configuration | Bench | Runs per corner | tt before / after (s) | ss_cold before / after (s) | ff_hot before / after (s) |
|---|---|---|---|---|---|
| motmux | function | 1 | 578 / 537 | 553 / 543 | 551 / 538 |
| motmux | active | 1 | 575 / 491 | not run | not run |
| motmux | pdcells | 1 | not built / 56 | not built / 53 | not built / 57 |
| motmux | wake | 1 | 300 / 151 | 301 / 142 | 300 / 141 |
| motmux | pd | 1 | 169 / 74 | 172 / 78 | 200 / 80 |
| motmux | thd | 1 | 75 / 72 | 87 / 72 | 76 / 79 |
| motmux | xtalk | 1 | 78 / 61 | 70 / 71 | 61 / 43 |
| motmux | settle | 1 | 72 / 63 | 61 / 70 | 66 / 74 |
| motmux | stability | 1 | 85 / 37 | 87 / 30 | 94 / 37 |
| motmux | startup | 1 | 3 / 2 | 3 / 3 | 3 / 2 |
| motmux | offset | 150 | 273 / 137 | 273 / 135 | 220 / 109 |
| motmux | bufthd | 30 | 184 / 71 | 181 / 72 | 194 / 67 |
| motmux | model | 1 | 33 / 20 | 34 / 21 | 38 / 19 |
| motmux | injection | 1 | 3 / 2 | 4 / 2 | 3 / 1 |
| motmux | logic | 1 | 145 / 85 | | |
| motmux | flow | 1 | 56 / 63 | | |
| motmux | rules | 1 | 1 / 0 | | |
| buffer | stability | 1 | 122 / 62 | 142 / 55 | 143 / 62 |
| bias | startup | 1 | 4 / 3 | 4 / 3 | 5 / 3 |

The faults check took 177 s before and 47 s after, since the sequencer's testbench now stops a run at its hundredth failure. The cut comes from these changes, each tried against its bench's figures in the sections named.
- The drawn buffer and bias run as merged netlists, 54 and 15 devices in place of Magic's 185 and 23 fingers (section Merged extraction of the drawn blocks). This halves the buffer and bias benches and shortens every channel bench.
- The wake and pd benches run at ngspice's default truncation tolerance, which its XSPICE devices otherwise cut to 1 (section Solver trials on the function and active benches).
- The function and active benches let the step grow to 5 ns and start measuring 250 ns sooner, and the buffer THD bench factors with KLU.
- The logic bench runs its RTL and netlist views side by side.
The new pdcells bench adds about 55 s a corner, and the settle bench's falling change about a fifth of that bench.

Each figure of the README's results table in both runs follows, as the worst over tt, ss_cold and ff_hot unless the row names a corner. The simulations are deterministic, so a figure that moved did so for the reason given, not by chance. The mismatch rows draw anew, because each merged device takes one draw where each of Magic's fingers took its own, so their figures differ by the spread of a 30-sample estimate (about 1 mV and 1 dB).

| Row | Before (ac2f6b6) | After (be14468) | Why it moved |
|---|---|---|---|
| THD, dBc | -83.8 | -83.8 | |
| THD with 30 mismatch seeds, dBc | -64.7 | -64.9 | new draws |
| Settling, ns | 675.0 | 675.8 | the measure now takes the sample after the last excursion, and the window ends at the falling change |
| Crosstalk, dB | -84.3 | -84.3 | |
| Wake-up, ns | 1592 | 1596 | the default truncation tolerance and the measure's sample |
| Power-down current, nA | 62.5 | 61.6 | the parked mux node |
| Active current, uA | 218.6 | 218.55 | the window starts 250 ns sooner |
| Offset with 30 mismatch seeds, mV | 6.27 | 6.69 | new draws |
| Channels within 9 mV | 8 | 8 | |
| Phase margin, deg | 70.70 | 70.70 | |
| Bias start-up, ns | 102.0 | 101.8 | the merged bias, within the bench's 2 ns step |
| Bias recovery, ns | 40 | 40 | |
| pd pulse restart, both benches | restart | restart | |
| ready low in power-down | low | low | |
| Output shift from injection, mV | -0.0010 | -0.0010 | |
| Model's THD against the transistors', dB | 0.299 | 0.299 | |
| Model's on-resistance, mid-supply and worst, Ohm | 232.3, 328.5 | 232.3, 328.5 | |
| Model's lowest bandwidth, MHz | 6.234 | 6.234 | |
| Model's slew rising and falling, V/us | 3.469, 4.198 | 3.469, 4.198 | |
| Model's systematic offset, mV | 0.023 | 0.023 | |
| Sequencer failures, unknown outputs, route violations | 0, 0, 0 | 0, 0, 0 | |
| Setup and hold slack, ns | 8.97, 0.114 | 8.97, 0.114 | |
| gm flatness, % | not a row (12.59 printed) | 12.59 | |
| Current from VDD in power-down, kit-cell sequencer, nA | not built | 0.78 | |
| Park gap at pd entry and under a pd pulse, ns | not built | 22.07, 22.07 | |
| Mux node through power-down, mV | floats | 0.74 | |

Earlier runs follow.

The clean-clone CI run of 2026-12-26 on commit 3012162 (`.ci/run`, 113.9 CPU-minutes, 20.3 minutes on 8 cores, nothing else running) ran the three configurations side by side, each bench once at each corner, one ngspice process on one core per run. The buffer and the bias ran as their extracted layouts. The times below are the wall time of each run, from its deck's and log's file times, summed over a mismatch bench's samples. Up to three configurations started runs at once on the eight cores, so the table sums to 118 minutes, a little more than the run's 113.9 CPU-minutes. The runs under the planted faults are not included.

| Configuration | Bench | Runs per corner | tt (s) | ss_cold (s) | ff_hot (s) |
|---|---|---|---|---|---|
| motmux | function | 1 | 544 | 528 | 529 |
| motmux | active | 1 | 539 | not run | not run |
| motmux | wake | 1 | 320 | 311 | 304 |
| motmux | pd | 1 | 180 | 165 | 168 |
| motmux | thd | 1 | 95 | 85 | 92 |
| motmux | xtalk | 1 | 68 | 77 | 64 |
| motmux | settle | 1 | 60 | 65 | 75 |
| motmux | stability | 1 | 87 | 92 | 96 |
| motmux | startup | 1 | 3 | 3 | 3 |
| motmux | offset | 150 | 453 | 441 | 392 |
| motmux | bufthd | 30 | 174 | 187 | 176 |
| motmux | logic | 1 | 142 | | |
| motmux | flow | 1 | 51 | | |
| buffer | stability | 1 | 164 | 169 | 170 |
| bias | startup | 1 | 7 | 6 | 7 |

The run of commit 7f1cef4 (116.3 CPU-minutes, 19.9 minutes) gave each of these times within 15% and added the model bench, at 33, 39 and 34 s (tt, ss_cold, ff_hot), and its planted fault, at 30 to 31 s a corner. The run of commit 925d049 (119.1 CPU-minutes, 20.9 minutes, nothing else running) has the T-switch, pwrctl's level detector, the injection bench and the uncapped offset and wake benches. Its times were:

| Configuration | Bench | Runs per corner | tt (s) | ss_cold (s) | ff_hot (s) |
|---|---|---|---|---|---|
| motmux | function | 1 | 607 | 611 | 587 |
| motmux | active | 1 | 577 | not run | not run |
| motmux | wake | 1 | 326 | 311 | 319 |
| motmux | pd | 1 | 194 | 174 | 190 |
| motmux | thd | 1 | 91 | 109 | 97 |
| motmux | xtalk | 1 | 84 | 91 | 85 |
| motmux | settle | 1 | 70 | 80 | 69 |
| motmux | stability | 1 | 94 | 98 | 109 |
| motmux | offset | 150 | 292 | 279 | 293 |
| motmux | bufthd | 30 | 195 | 206 | 197 |
| motmux | model | 1 | 38 | 37 | 38 |
| motmux | injection | 1 | 2 | 4 | 4 |

The runs of commits 07b8284 (118.7 CPU-minutes) and e424e39 (126.1 CPU-minutes) had other ngspice runs beside them on the machine, and their benches ran 10% to 40% longer. The logic and flow benches run once, with no corner. The rules bench takes under a second. The faults check took 154 s, most of it the logic bench under its planted fault.

Before the blocks were drawn, the clean-clone CI run of 2026-12-25 on commit 218583d took 59.4 CPU-minutes and 10.2 minutes, with function at about 360 s a corner and wake at 180 to 227 s. The first cut's run took 280 CPU-minutes, with function at 30 minutes and wake at 45 minutes at ss_cold alone.

## Power-up in either supply order

The powerup bench runs the whole circuit with its kit-cell sequencer through eight cases at each corner: VDDA before VDD and VDD before VDDA, ramps of 1 us and 100 us, and pd held high from the start (as the README asks) or low from the start. The second supply starts 500 ns after the first is up. VDRV, and with it every control, rises with VDD. rst_n is released throughout, so only the macro's own power-on reset clears the sequencer, and the inputs are grounded through their 1 kOhm sources. The clock is held low through the ramps and runs for twenty cycles from 200 ns after both supplies are up.

Each case is a run of its own. The deck takes the case as three parameters (vdd_first, ramp and pd_high), and `make powerup` sets them with signoff's `--at`, which runs every combination at each corner as a separate ngspice process, three at a time.

A switch counts as closed while its gate is above half VDDA and VDDA is above 0.7 V. The bench counts the closed channel switches (on0 to on7) and the park switch (park_hv) apart. With pd high, a case passes (stays_off) when en, en_hv and ready never rise, no channel switch closes and park is closed at the end. With pd low, it passes (wakes) when ready stays low until the clock runs and then rises with channel 0 the only switch closed and park open. In no case may two channel switches, or a channel switch and park, be closed at once. The peak currents are taken over the ramps, before the clock starts. The power-on reset is read as in the porramp bench, so por_n counts as low below 30% of VDD_SW and as released above half of it. The bench prints whether por_n was low as VDD_SW first passed 0.8 V and VDD_SW at its first release after that. It prints neither where VDD_SW stays below 0.8 V.

The run of 2026-12-26 on commit 35f3025 was `make powerup`, which runs `signoff sim signoff/motmux.toml powerup --corner ss_cold,ff_hot --at vdd_first=0,1 --at ramp=1u,100u --at pd_high=1,0 -j 3 --out build/powerup`. The buffer and the bias ran as their extracted layouts with the fingers of each device merged, and the other blocks as schematics, with each tgate a T-switch, pwrctl's level detector and the park shifter forced on by pd_hv. The sixteen runs took 102.4 minutes on the machine and 291 CPU-minutes in all, with other ngspice runs beside them for part of the time. The CPU column gives each run's own time, read from /proc every 2 s while it ran.

| Case | Corner | Channel switches closed at most | Park | VDDA peak (uA) | VDD peak (uA) | Outcome | Reset release at VDD_SW (V) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| VDDA first, 1 us, pd high | ss_cold | 0 | closed at the end | 88.9 | 0.28 | stays off | VDD_SW stays below 2.0 mV | 1128 |
| VDDA first, 1 us, pd high | ff_hot | 0 | closed at the end | 51.7 | 0.30 | stays off | VDD_SW stays below 2.4 mV | 385 |
| VDDA first, 100 us, pd high | ss_cold | 0 | closed at the end | 8.06 | 0.003 | stays off | VDD_SW stays below 1.7 mV | 1885 |
| VDDA first, 100 us, pd high | ff_hot | 0 | closed at the end | 0.94 | 0.004 | stays off | VDD_SW stays below 2.4 mV | 726 |
| VDD first, 1 us, pd high | ss_cold | 0 | closed at the end | 55.9 | 4.86 | stays off | VDD_SW reaches 0.24 V | 1162 |
| VDD first, 1 us, pd high | ff_hot | 0 | closed at the end | 48.2 | 77.2 | stays off | 1.032, asserted again by pd | 405 |
| VDD first, 100 us, pd high | ss_cold | 0 | closed at the end | 2.44 | 4.91 | stays off | VDD_SW reaches 0.72 V | 1805 |
| VDD first, 100 us, pd high | ff_hot | 0 | closed at the end | 0.85 | 79.0 | stays off | 0.897, asserted again by pd | 719 |
| VDDA first, 1 us, pd low | ss_cold | 1 | open at the end | 1072 | 285 | wakes, ready 690 ns after the clock starts | 1.059 | 1322 |
| VDDA first, 1 us, pd low | ff_hot | 1 | open at the end | 1680 | 324 | wakes, ready 689 ns after the clock starts | 1.026 | 486 |
| VDDA first, 100 us, pd low | ss_cold | 1 | open at the end | 876 | 99.5 | wakes, ready 690 ns after the clock starts | 0.891 | 2142 |
| VDDA first, 100 us, pd low | ff_hot | 1 | open at the end | 1541 | 128 | wakes, ready 689 ns after the clock starts | 0.896 | 759 |
| VDD first, 1 us, pd low | ss_cold | 1 | open at the end | 58.7 | 535 | wakes, ready 690 ns after the clock starts | 1.077 | 1228 |
| VDD first, 1 us, pd low | ff_hot | 1 | open at the end | 47.6 | 77.3 | wakes, ready 689 ns after the clock starts | 1.032 | 492 |
| VDD first, 100 us, pd low | ss_cold | 1 | open at the end | 2.43 | 21.4 | wakes, ready 690 ns after the clock starts | 1.066 | 2067 |
| VDD first, 100 us, pd low | ff_hot | 1 | open at the end | 0.84 | 35.1 | wakes, ready 689 ns after the clock starts | 0.897 | 743 |

Every case passed. No case closed two channel switches at once or a channel switch together with park, and with pd high no channel switch closed at all. In every case park closes as VDDA rises, at 0.70 to 1.28 V of VDDA, held by pd_hv or by the sequencer's park output. Before the park change it stayed open with pd high, so the old table counted 0 switches there and 1 (park or channel 0) with pd low. With pd low park opens 28.5 ns (ss_cold) and 23.1 ns (ff_hot) before channel 0 closes.

With VDD first over 100 us at ff_hot and pd low, por_n was low as VDD_SW passed 0.8 V and was released at 0.897 V, 68.4 us into the ramp, where the level detector trips. In the run before the detector, VDD_SW followed VDD from about 0.5 V there and por_n followed VDD_SW, so the reset never asserted. That case is now closed. por_n was low at 0.8 V in every case in which VDD_SW passed it. On the 100 us ramps the release comes at the detector's trip (0.89 to 0.90 V), and on the 1 us ramps at 1.03 to 1.08 V, after the trip and the RC's delay of about 100 ns. The exception is VDD first at ss_cold. Without VDDA, pd_hv sits near 0.4 V there, so the switch to VDD_SW barely conducts and VDD_SW rises only to 0.24 V (1 us) or 0.72 V (100 us). With pd low VDD_SW then reaches the trip once VDDA lets the pd latch pull pd_hv to 0 V, and por_n is released at 1.077 V and 1.066 V. With pd high and VDD first at ff_hot, por_n is released while VDDA is still off and asserted again as pd_hv rises with VDDA (at 0.70 V and 0.64 V of VDDA). The sequencer is held in reset by pd itself throughout.

The largest currents still flow with pd low and VDDA up first, when VDD's rise flips the pd latch. VDDA then supplies up to 1.7 mA while pd_hv falls through mid-level, and VDD up to 324 uA, which with VDD_SW still at 0 V can only pass through XM13 into XM14. With VDD first and pd low at ss_cold, VDD's 535 uA charges VDD_SW's capacitor once VDDA lets pd_hv fall to 0 V.

Against the run before the T-switch, the level detector and the park change (recorded in commit f09db9e, schematic), ready came at the same time after the clock starts (690 and 689 ns), and these currents moved:
- With pd low and VDDA first, the VDDA peak comes where it came before, but it is 5% to 9% lower (1072 against 1171 uA at ss_cold and 1680 against 1813 uA at ff_hot on the 1 us ramps). The VDD peaks of these cases moved by about 1% at most. The drop was not broken down.
- With VDD first, and with VDDA first and pd high at ff_hot, the VDDA peaks are higher (on the 1 us ramps 55.9 against 42.9 uA, 48.2 against 29.9 uA, 58.7 against 45.5 uA, 47.6 against 38.6 uA and 51.7 against 44.0 uA, and on the 100 us ramps 2.44 against 0.57 uA, 0.85 against 0.36 uA, 2.43 against 1.79 uA, 0.84 against 0.66 uA and 0.94 against 0.45 uA). All but one now come as park_hv rises through mid-level while the park shifter's latch turns on, forced by pd_hv or commanded by the sequencer. The exception, 58.7 against 45.5 uA with VDD first and pd low at ss_cold, comes as VDD_SW charges and the shifters' inputs rise. The old run did not record when its peaks came, so the rise was not split between the park shifter's new forcing input, the T-switch's clamp drivers on VDDA and the extracted buffer and bias.
- With VDD first over 100 us and pd low, the VDD peak rose from 2.06 to 21.4 uA at ss_cold and from 1.17 to 35.1 uA at ff_hot. It now comes at the level detector's trip (VDD_SW at 0.93 and 0.89 V), where det_hold rises and XM44 starts charging XC2 through XR1. With VDD first over 100 us and pd high at ss_cold, the detector's divider draws its current from VDD_SW at 0.72 V, below the trip, and the VDD peak rose from 2.06 to 4.91 uA.
- The other peaks are within 5% of the old ones, or differ only in the old figure's last digit, and come where they came before, including the 79.0 uA (79.5 uA before) through XM13 and XM14 while pd_hv rises through mid-level behind a slow VDDA with VDD first and pd high at ff_hot.

The old run took 8930 s of CPU at ss_cold and 3630 s at ff_hot, each corner as one ngspice process. The eight runs of a corner now take 12,739 s at ss_cold and 4,715 s at ff_hot in all, 1.43 and 1.30 times as much. The extracted buffer and bias, the T-switch's five devices a channel and the detector lengthen every whole-circuit bench (section Bench times), and three runs shared the machine with others for part of the time. The longest run, VDDA first over 100 us with pd low at ss_cold, took 2142 s.

Two cases were also run at tt while the bench was checked, with `signoff sim signoff/motmux.toml powerup --corner tt --at vdd_first=0 --at ramp=1u --at pd_high=1 -j 1` (VDDA first over 1 us with pd high, 394 s of CPU) and the same with vdd_first=1 and pd_high=0 (VDD first over 1 us with pd low, 478 s). In both, every channel gate rose to 0.41 to 0.42 V while VDDA passed 0.65 to 0.71 V, before pd_hv or the sequencer had set the shifters, and fell back as their latches settled. The gates lay above half VDDA for 18 to 20 ns, 3 to 4 ns of it with VDDA above 0.7 V, so the bench counted eight channel switches closed and judged both cases failed (stays_off and wakes read 0). Park stayed open meanwhile. The gates stayed 0.28 V below the switch NMOS's threshold, with every input at 0 V, and no case at ss_cold or ff_hot showed them above half VDDA with VDDA above 0.7 V. Apart from that both cases ran as at the other corners, with park closed at the end with pd high, and with pd low ready 689 ns after the clock starts and the reset released at VDD_SW 1.19 V. These two cases are listed in signoff/pending.

The first run of this bench capped the step at a two-thousandth of the ramp (50 ns for the 100 us ramps) and had no guard source. It stopped with 'timestep too small' in three cases, so signoff voided it. These were VDDA first, 100 us, pd low at ff_hot (155.6 us, just after the pd latch flipped) and at ss_cold (179.9 us), and VDD first, 100 us, pd low at ss_cold (200.8 us, 0.1 us after the clock started). The failing case, run by hand from the deck that signoff wrote, passed the latch's flip with a 10 ns cap but stopped again at a clock edge at ff_hot. With the guard source that cuts the step near 0.5 ns once the clock runs, it ran through at ss_cold. The bench was then run again in full.

## Power-on reset on slow supply ramps

The porramp bench runs pwrctl with the pwrctl bench's stand-in for the sequencer (two kit flip-flops, a kit buffer, 400 kOhm and 2 pF on VDD_SW) through four cases with pd held low by a source: VDD first over 1 us and over 100 us with VDDA at 0 V, VDDA rising over the same time 500 ns after VDD is up, and VDDA first with VDD following 500 ns later over 1 us and over 100 us. The clock is held low. por_n counts as low below 30% of VDD_SW and as released above half of VDD_SW. The bench prints the lowest VDD_SW from which por_n stayed low until VDD_SW passed 0.8 V (it looks no lower than 0.1 V, and prints -1 if por_n was not low at 0.8 V), whether por_n was low at 0.8 V, VDD_SW at the release, and the release less the moment VDD_SW reached 90% of VDD's final value. It has no row, so CI does not run it.

The runs were `signoff sim signoff/motmux.toml porramp --corner tt -j 1 --out build/work/por/ramp_after_tt`, then ss_cold and ff_hot, one corner at a time (schematic). Each took 227 to 242 s. The same commands with `--out build/work/por/ramp_before_tt` and so on, on the pwrctl of commit e90c4b6, gave the before figures.

| Case | Corner | por_n low at 0.8 V, before | after | Release at VDD_SW (V), before | after | Release less VDD_SW at 90% (ns), after |
|---|---|---|---|---|---|---|
| VDD first, 1 us | tt | yes | yes | 1.084 | 1.174 | 71 |
| VDD first, 1 us | ss_cold | yes | yes | 1.070 | 1.068 | 232 |
| VDD first, 1 us | ff_hot | yes | yes | 0.828 | 1.036 | -106 |
| VDD first, 100 us | tt | no | yes | 0.800 | 0.930 | -11,781 |
| VDD first, 100 us | ss_cold | yes | yes | 0.951 | 1.038 | 282 |
| VDD first, 100 us | ff_hot | no | yes | 0.800 | 0.896 | -21,636 |
| VDDA first, 1 us | tt | yes | yes | 0.938 | 1.068 | -9 |
| VDDA first, 1 us | ss_cold | yes | yes | 1.025 | 1.069 | 89 |
| VDDA first, 1 us | ff_hot | yes | yes | 0.843 | 1.029 | -115 |
| VDDA first, 100 us | tt | no | yes | 0.800 | 0.917 | -13,290 |
| VDDA first, 100 us | ss_cold | yes | yes | 0.852 | 0.891 | -7,164 |
| VDDA first, 100 us | ff_hot | no | yes | 0.800 | 0.895 | -21,730 |

After the change por_n was low from 0.1 V up to 0.8 V in every case, and it did not go low again after its release. Before it, por_n followed VDD_SW on the 100 us ramps at tt and ff_hot, with VDD first and with VDDA first, so it was already high at 0.8 V and the before column of the release shows 0.8 V. On the 100 us ramps por_n now releases at 0.89 to 0.93 V, where the detector trips, since the RC's delay of about 100 ns adds almost nothing on such a ramp. The exception is ss_cold with VDD first. There VDD_SW lags VDD by as much as 0.7 V through the switch, whose gate sits at 0 V without VDDA, and it rose from 0.90 V to 1.03 V within 0.3 us as the detector tripped and stopped drawing current, so por_n released at 1.04 V, after VDD_SW had reached 90%. In the other 100 us cases the release comes 7 to 22 us before VDD_SW reaches 90% of VDD, because the trip has to stay below the lowest VDD of 1.08 V. Both stand-in flip-flops read low at the release in every case, before and after, so that figure does not tell the two apart.

The pwrctl bench (`signoff sim signoff/motmux.toml pwrctl --corner tt -j 1`, then ss_cold and ff_hot, schematic) gave these figures before and after.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| vddsw_up_ns | 11.5 | 11.4 | 25.0 | 24.9 | 7.35 | 7.42 |
| por_release_ns, from VDD_SW at 90% | 77.3 | 82.7 | 93.2 | 108.0 | 62.8 | 64.6 |
| por_assert_ns | 2.38 | 2.38 | 2.73 | 2.74 | 2.29 | 2.29 |
| por_low_pulse_ns, 30 ns pd pulse | 115.9 | 120.9 | 144.5 | 158.3 | 97.5 | 99.1 |
| ipd_na, power-down | 0.011 | 0.011 | 0.0010 | 0.0009 | 1.591 | 1.592 |

The release now waits for the trip, near the end of VDD_SW's rise, so it is 1.8 to 14.8 ns later than before, although XR1 is 7% shorter. The wake bench at ss_cold (`signoff sim signoff/motmux.toml wake --corner ss_cold -j 1 --out build/work/por/wake`) gave 1595.1 ns for the wake-up row and 1 for pulse_restart, and the pd bench at ff_hot (`... pd --corner ff_hot ...`) gave 38.36 nA for pd_current and 1 for ready_isolation. The active bench at tt gave 218.6 uA for active_current and 1 for pulse_restart, and the function bench at tt 8 channels. These four benches ran with the buffer and the bias extracted and were not run on the unchanged pwrctl in this work. The README gives 1595 ns, 38.4 nA and 219 uA.

Four hand runs, whose decks were not kept, support these figures (schematic). The detector's devices alone, with VDD_SW ramped over 100 us from a source, tripped at 0.914, 0.887 and 0.895 V (tt, ss_cold, ff_hot). With the kit's mismatch models, 40 seeds at each corner gave a mean and standard deviation of 0.909 and 0.022 V at tt, 0.883 and 0.021 V at ss_cold, and 0.890 and 0.022 V at ff_hot, with the lowest trip at 0.843 V and the highest at 0.950 V. pwrctl alone, awake with no load, drew 11.54 nA from VDD at ff_hot against 9.58 nA before (0.26 against 0.07 nA at tt), and the same from VDDA as before. VDD first over 1 ms, with the step capped at 20 ns and VDDA at 0 V, por_n was low at 0.8 V and released at 0.919, 1.026 and 0.893 V (tt, ss_cold, ff_hot).

## Sequencer testbench, reset test and flow

The logic bench of the CI run of 2026-12-26 on commit aa672fa (`python3 -m motmux.logic`, which `make tb` runs outside signoff) ran the testbench for 16,000 clock cycles with seed 1 on the RTL and on the synthesised netlist. Both views gave the same stimulus: 159 pd pulses shorter than a clock period, 127 power-downs, 519 channel changes and 78 rst_n pulses. The switch command was timed against en 207 times, with every wake_cycles value from 0 to 15 among them, and 182 wake-ups followed a pd. There were no failures in 1,932,914 compared samples on each view. The slowest wake-up with the count of 8, from pd falling to the output within 1 mV of its input in the channel model, took 1026.5 ns. This is a figure of the behavioural model, and the wakeup row gives the transistors' figure. The reset test found no unknown or high-impedance output in 34,440 samples (rst_n, por_n and pd alone, on both views).

The planted fault raises ready on the same edge as the switch command. In the same CI run's faults check it gave 143,212 failures over both views, most of them "ready with no switch closed" during the shifter's turn-on delay. Before the ready register checked the decode against sel, the RTL failed the same check at every channel change (Design failures, section Sequencer).

The flow bench of the same CI run (`python3 -m motmux.flow`, or `make flow`) routed the netlist with 69 cell instances from the synthesis into a core of 110 um by 110 um, which came to 104 cells after the flow's buffering, fill not counted, and 0 violations after the second detailed-route pass.

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow, 1.08 V, 125 C | 8.97 | 0.304 |
| fast, 1.32 V, -40 C | 9.60 | 0.114 |

Both corners carry the SDC's 5% derate. The setup figures are set by the 10 ns bound on the asynchronous clears, and the worst clocked setup path has 48.1 ns of slack. doc/sequencer_layout.png shows the routed block, drawn by doc/layout_png.py from the GDS of the flow bench in the clean-clone CI run of commit 3012162, which routed the same netlist.


## Bench cost on the extracted buffer

The first clean-clone CI run with the drawn buffer and bias (commit 373d3d9) took 145.2 CPU-minutes and 22.1 minutes on 8 cores, against the budget of 120 CPU-minutes. Magic's netlist of the buffer holds 185 MOS devices, 545 capacitors and 19 resistor bars, against the schematic's 54 MOS instances with 173 fingers in all. Each finger comes out as a device of its own, and the dummies stay in, so every bench that contains the buffer evaluates more than three times as many devices. Each deck of that run was copied with its `.spiceinit` and rerun by hand with ngspice at tt unless named otherwise, seven at a time on the 8 cores. The CPU time of one run was 18.9 s for bufthd, 3.8 s for offset, 112 s for stability, 325 s for wake and 171 s for pd.

The following changes were then compared on those copies, and each was taken because its figures did not move.

| Bench | Change | Before | After |
|---|---|---|---|
| bufthd | step cap 20 ns to 80 ns | -68.2251 dBc (ss_cold sample 22, the worst), -83.0266 dBc (tt sample 1) | -68.2253 dBc, -83.0269 dBc |
| offset | 10 us to 5 us, averaged over the last 2 us | 3.3634, -0.253, -1.427 mV (ff_hot 0.3 V sample 9, ss_cold 2.7 V sample 5, tt 1.65 V sample 3) | 3.3635, -0.253, -1.427 mV |
| stability | KLU | 72.7888 deg, gbw 7.31 to 7.79 MHz | the same to the last digit printed |
| wake | KLU | wake_ns 1332.72 | 1332.70 |
| pd | KLU | ipd_na 21.9417 | 21.9416 |

With the T-switch and pwrctl's level detector (commit e424e39) CI took 126.1 CPU-minutes, because the wake and pd benches ran about 20% longer. The wake bench's decks of that run were then rerun by hand without ngspice's default limit of the step to the 1 ns print step. Each run took two thirds of the CPU time (274 to 287 s against 412 to 422 s of wall time in CI), and every window came a few nanoseconds earlier, so the wake bench now runs that way. An earlier comparison, before these changes, had kept the limit because the settling figures moved by up to 2.5 ns at ss_cold.

| Corner | Window | With the 1 ns limit (ns) | Without (ns) |
|---|---|---|---|
| tt | wake_high_ns | 1326.87 | 1321.99 |
| tt | pulse_wake_ns | 1332.67 | 1329.97 |
| tt | wake_low_ns | 914.70 | 909.25 |
| ss_cold | wake_high_ns | 1595.07 | 1592.30 |
| ss_cold | pulse_wake_ns | 1417.68 | 1408.52 |
| ss_cold | wake_low_ns | 940.04 | 933.01 |
| ff_hot | wake_high_ns | 1161.71 | 1156.02 |
| ff_hot | pulse_wake_ns | 1120.87 | 1118.93 |
| ff_hot | wake_low_ns | 847.71 | 844.16 |

pulse_restart stayed 1 at every corner. Uncapping the step of the function and active benches, or dropping their trtol=1, was also tried on copies of the same run. Every copy stopped early, with 'timestep too small' or before 1.55 us without a message, so both benches keep their settings.

Once the model bench had been added (commit 7f1cef4, 116.3 CPU-minutes), the offset bench's decks of that run were compared in the same way, one at a time. With KLU and without ngspice's default limit of the step to the print step (`set nostepsizelimit`), the offsets of ff_hot 0.3 V sample 9, ss_cold 2.7 V sample 5, tt 1.65 V sample 3, ss_cold 1.65 V sample 26 and ff_hot 2.7 V sample 1 stayed at 3.3635, -0.253, -1.427, -1.149 and -1.936 mV, and a run's CPU time fell from 2.4 to 2.7 s to 1.35 to 1.6 s. The offset bench now runs that way.

With the 80 ns cap a bufthd run took 6.4 to 6.7 s, and with KLU the wake run took 245 s and the pd run 126 s, measured with fewer runs beside them.

The offset bench now ramps its supply and input from zero with the bias disabled and enables it at 1.5 us. From DC supplies, one extracted mismatch sample (ss_cold, 1.65 V, sample 26) found an operating point that drew 3 A from VDDA, and its transient stopped at the first step.

## Drawn buffer and bias

The clean-clone CI runs of 2026-12-26 on commits 3012162 and f1f3621 signed off both drawn blocks with the same figures. `signoff run signoff/buffer.toml` and `signoff run signoff/bias.toml` passed the kit's DRC deck, LVS and extraction, and each ended in SIGNOFF PASS.

| Figure (extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Buffer phase margin, worst of 49 to 61 levels (deg) | 72.79 | 73.50 | 70.70 |
| Bias start-up (ns) | 98.37 | 102.01 | 94.35 |

The bias start-up on its schematic, with XR1 as four bars and without wire loads, took 81.2, 86.8 and 71.3 ns (`signoff sim signoff/bias.toml startup --schematic --corner tt,ss_cold,ff_hot`). The extracted bias has 98 fF of wiring against the 10 fF that its schematic carried.

The rules bench of `signoff/motmux.toml` (`python3 layout/rules.py build/layout/buffer.gds build/layout/bias.gds`) found no violation of any of its twelve rules on either block. On an earlier GDS of each block, measured by hand with the same distance code, the farthest N+ area from a tie lay 7.03 um away in the buffer and 13.18 um in the bias. On small test layouts the script is stricter than the deck in two places. The deck's LU.b flags an N+ area only when no tie is within 20 um of its nearest part, so an area whose far edge lies 20.5 um away passes there. Its wide-metal checks miss two wide lines that face each other (Metal1 0.31 um and 0.31 um at 0.21 um, Metal3 0.4 um and 0.4 um at 0.23 um).

The faults checks of the run on commit f1f3621 caught all three planted faults. Without the ptap ring of the output NMOS group, the rules bench of `signoff/motmux.toml` counted 2 LU.b violations (XMNO's N+ lies 101 to 105 um from the nearest tie). With XM10's gate on ngate in both the layout and the schematic, the bias of `signoff/bias.toml` never started and the start-up row read 1998.8 ns at every corner. The run on commit 3012162 also planted the bias fault in `signoff/motmux.toml`, with the same figure; that entry was then dropped, because it repeated the one in the bias's own configuration.

## Channel model against the transistors

The model bench ran at each corner in the clean-clone CI run of 2026-12-26 on commit 7f1cef4. padprot and the tgate are schematics there, and the buffer and the bias are their extracted layouts. The THD figures are from the transistors and from the model fitted to them in the same run. The other figures are the model's fitted parameters.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| THD on the transistors (dBc) | -85.93 | -84.54 | -83.82 |
| THD on the model (dBc) | -86.07 | -84.63 | -84.13 |
| Difference (dB) | 0.14 | 0.09 | 0.31 |
| Switch on-resistance at mid-supply (Ohm) | 208.1 | 233.6 | 195.9 |
| Switch on-resistance, worst over the range (Ohm) | 301.4 | 278.9 | 327.2 |
| Worst residual of the on-resistance fit (Ohm) | 4.7 | 11.2 | 4.4 |
| padprot's resistance (Ohm) | 500.2 | 544.1 | 457.7 |
| Mux node capacitance at mid-supply (fF) | 751.9 | 759.4 | 727.1 |
| Systematic offset at mid-supply (mV) | 0.016 | 0.023 | 0.010 |
| Gain error (ppm) | 79.6 | 57.2 | 122.2 |
| Worst residual of the DC error fit (uV) | 7.5 | 5.1 | 18.5 |
| Loop bandwidth, lowest and highest over the range (MHz) | 7.33, 8.15 | 6.23, 7.01 | 8.44, 9.82 |
| Worst residual of the bandwidth fit (MHz) | 0.14 | 0.13 | 0.12 |
| Slew rate, rising and falling (V/us) | 5.00, 5.96 | 3.47, 4.20 | 7.63, 8.81 |

The transistors' THD in the model bench is within 0.01 dB of the thd row's at tt (-85.92 dBc), which runs the whole channel rig with its level shifters and kit cells. The on-resistance fit has its largest residual at ss_cold. Under the planted fault (the switch NMOS at half width), the same run gave a worst on-resistance of 621.5, 571.2 and 680.6 Ohm at tt, ss_cold and ff_hot, and model_ron_max failed at every corner.

## Long spectra of the model

`make spectra` was run on commit 899672e, with the T-switch. It ran the model bench at each corner through `signoff sim`, with padprot and the tgate as schematics and the buffer and the bias extracted, and then the fitted model alone on a sine at mid-supply through 1 kOhm into 5 pF. Each THD figure takes harmonics 2 to 9 over 16 coherent periods after 10 us, and the harmonics come from 64 periods. Every figure in this section is from the model. At 2.8 Vpp the peak passes the fitted range (0.3 V to VDDA-0.3 V) at tt and ss_cold, where the model's polynomials continue along their edge tangents, so those two figures are extrapolations.

THD in dBc at 2.4 Vpp against frequency:

| Corner | 1 kHz | 2 kHz | 5 kHz | 10 kHz | 20 kHz | 50 kHz | 100 kHz |
|---|---|---|---|---|---|---|---|
| tt | -96.3 | -95.2 | -91.2 | -86.2 | -80.5 | -72.6 | -66.8 |
| ss_cold | -99.5 | -96.8 | -90.4 | -84.7 | -78.8 | -70.9 | -65.1 |
| ff_hot | -87.8 | -87.6 | -86.6 | -84.1 | -79.8 | -72.5 | -66.6 |

THD in dBc at 10 kHz against amplitude:

| Corner | 0.5 Vpp | 1 Vpp | 1.5 Vpp | 2 Vpp | 2.4 Vpp | 2.8 Vpp |
|---|---|---|---|---|---|---|
| tt | -92.5 | -87.2 | -85.8 | -85.9 | -86.2 | -86.6 (extrapolated) |
| ss_cold | -93.4 | -85.7 | -84.3 | -84.4 | -84.7 | -85.1 (extrapolated) |
| ff_hot | -87.0 | -83.1 | -82.8 | -83.6 | -84.1 | -84.4 |

Harmonics in dBc at 10 kHz and 2.4 Vpp:

| Corner | H2 | H3 | H4 | H5 | H6 | H7 | H8 | H9 | H10 | H11 | H12 | H13 | H14 | H15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -99.7 | -89.8 | -104.3 | -92.3 | -98.8 | -94.9 | -100.9 | -101.0 | -115.5 | -117.8 | -126.9 | -129.2 | -130.1 | -136.3 |
| ss_cold | -89.4 | -91.8 | -101.7 | -91.6 | -116.2 | -93.6 | -104.7 | -94.9 | -107.6 | -101.0 | -134.5 | -122.4 | -141.9 | -125.9 |
| ff_hot | -91.0 | -88.2 | -90.8 | -96.3 | -93.8 | -112.9 | -103.2 | -125.6 | -131.8 | -132.8 | -131.7 | -132.8 | -152.0 | -144.6 |

From 10 kHz down to 5 kHz the THD at tt and ss_cold falls by 5 to 6 dB, which is the loop's lag, and it levels off near 1 kHz, where the static DC error remains. At ff_hot the DC error holds the THD near -87 dBc up to 5 kHz. Above 20 kHz every corner rises by about 6 dB an octave, because the distortion of the level-dependent lag grows with frequency. The 64-period spectrum gives the same THD at 10 kHz as the 16-period run and as the model bench's single period, to 0.01 dB, because the model makes no noise. `doc/model_thd.png` and `doc/model_spectrum.png` show these figures, drawn by `doc/spectra_png.py`.


## Injection below ground on an off channel

The injection bench (bench injection of `signoff/motmux.toml`) selects channel 0 at mid-supply through 1 kOhm, padprot and its tgate, with the buffer and the bias driving 5 pF. The seven other channels are off, each behind padprot and a 1 kOhm source at mid-supply. The bench solves two operating points. In the first, channel 1 sits at mid-supply like the others. In the second, channel 1's source is lifted and 1 mA is drawn out of its pad, because a pin-injection test forces the current into the pin. The bench prints the output's shift between the two points (inject_shift_mv), channel 1's core node behind padprot's resistor (inject_core_v), and the rise in the selected source's current (inject_leak_ua). In DC the selected source feeds every current that leaves the mux node, so that rise is the current that the off switch draws. The project's injection row holds inject_shift_mv within 1 mV at every corner.

Each run was `signoff sim signoff/motmux.toml BENCH --corner CORNER -j 1 --out build/work/inj/RUN`, one at a time, with padprot and the tgate as schematics and the buffer and the bias extracted. The injection bench takes about 6 s a corner. The designs compared are:

| Design | tgate |
|---|---|
| Before | one transmission gate (XMN 5.42 um, XMP 27.3 um), as in commit e90c4b6 |
| Attempt 1 | T-switch of two switches (NMOS 10.8 um, PMOS 55.2 um each) with a 15 um midpoint clamp NMOS gated by on_b |
| Attempt 2 | the same T-switch with the clamp's gate driven by a local inverter of on (XMHN 2/0.45 um, XMHP 0.5/4 um) |

| Figure | Design | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output shift, inject_shift_mv (mV) | Before | -405.66 | -468.84 | -328.64 |
| Output shift, inject_shift_mv (mV) | Attempt 1 | -2.7e-6 | -1.5e-9 | -1.0e-3 |
| Output shift, inject_shift_mv (mV) | Attempt 2 | -2.7e-6 | -1.4e-9 | -1.0e-3 |
| Off core node, inject_core_v (V) | Before | -0.924 | -0.946 | -0.880 |
| Off core node, inject_core_v (V) | Attempts 1 and 2 | -0.885 | -0.903 | -0.843 |
| Current from the mux node, inject_leak_ua (uA) | Before | 234.88 | 260.10 | 197.13 |
| Current from the mux node, inject_leak_ua (uA) | Attempt 1 | 1.6e-6 | 9.3e-10 | 6.1e-4 |
| Current from the mux node, inject_leak_ua (uA) | Attempt 2 | 1.6e-6 | 5.4e-10 | 6.1e-4 |
| Injected pad (V) | Before | -1.424 | -1.490 | -1.338 |
| Injected pad (V) | Attempts 1 and 2 | -1.385 | -1.447 | -1.301 |
| Worst switch on-resistance, ron_max_ohm (Ohm) | Before | 302.83 | 283.61 | 326.32 |
| Worst switch on-resistance, ron_max_ohm (Ohm) | Attempts 1 and 2 | 303.92 | 284.60 | 327.50 |
| Worst path on-resistance with padprot, ron_path_max_ohm (Ohm) | Before | 803.04 | 827.67 | 783.96 |
| Worst path on-resistance with padprot, ron_path_max_ohm (Ohm) | Attempts 1 and 2 | 804.13 | 828.66 | 785.15 |
| Off capacitance on mux, coff_ff (fF) | Before | 23.10 | 23.44 | 22.79 |
| Off capacitance on mux, coff_ff (fF) | Attempts 1 and 2 | 33.34 | 33.88 | 32.86 |
| Off leakage from VDDA, ileak_na (nA) | Before | 0.0055 | 3.5e-6 | 0.942 |
| Off leakage from VDDA, ileak_na (nA) | Attempt 1 | 0.0300 | 5.7e-6 | 3.157 |
| Off leakage from VDDA, ileak_na (nA) | Attempt 2 | 0.0302 | 9.1e-6 | 3.326 |
| Crosstalk, xtalk_db (dB) | Before | | -84.311 | |
| Crosstalk, xtalk_db (dB) | Attempts 1 and 2 | | -84.314 | |
| Settling 0.3 V to 2.7 V, settle_ns (ns) | Before | | 679.55 | |
| Settling 0.3 V to 2.7 V, settle_ns (ns) | Attempt 1 | | 708.22 | |
| Settling 0.3 V to 2.7 V, settle_ns (ns) | Attempt 2 | | 674.39 | |

Before the fix, the off core node sits at -0.88 to -0.95 V, lower than the -0.5 to -0.65 V that the design review estimated in item D8, and the shift is four to nineteen times the review's 25 to 75 mV. A copy of the tt deck with 0 V sources in series with padprot's clamp NMOS and the off switch NMOS, run by hand in ngspice, showed that the grounded-gate clamp carries only 0.713 mA of the 1 mA at -0.92 V. The off switch NMOS, with 0.92 V from gate to source and its source junction forward-biased, carries the other 0.287 mA, of which 0.235 mA comes from the mux node. That current through the selected path's 1 kOhm, 500 Ohm and switch pulls the mux node from 1.65 V to 1.24 V.

The T-switch removes the shift. The input switch still conducts into the core node, but the clamp holds the midpoint at -32 to -35 mV (copies of the three decks run by hand with the midpoint printed), so the output switch stays far below its threshold and draws 0.6 nA at most (ff_hot). The larger switches keep the worst on-resistance within 1.2 Ohm of the single gate's at each corner. The off capacitance on mux grows by 10 fF a channel, and the leakage from VDDA at ff_hot grows from 0.94 nA to 3.3 nA. Copies of the ff_hot ron deck run by hand with one device scaled to nothing put 0.17 nA of it in the clamp driver's NMOS and 0.28 nA in the clamp, and the rest was not broken down. The crosstalk moves by 0.003 dB.

Attempt 1 slowed the settling by 29 ns. A copy of its ss_cold settle deck, run by hand with the mux node, the midpoints and the gate lines saved, showed that as channel 0 opened, on0 and off0 crossed in about 1 ns while the clamp closed with off0. The clamp and the still-conducting output switch pulled the mux node from 0.300 V to 0.17 V within that nanosecond, and the output slewed down to 0.213 V before channel 1 closed 28 ns later. In attempt 2 the clamp's weak pull-up closes the clamp about 2.5 ns after on0 falls. The same hand run showed no pull toward VSS, and the mux node rose to 0.351 V as the switches opened.

Attempt 2 was also run through the benches below. The function bench at tt found channels_ok 8, with every channel within 0.07 mV of its input, in 548 s. The model bench fits the schematic padprot and tgate and the extracted buffer and bias as described in Channel model against the transistors.

| Figure (attempt 2) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Model's worst switch on-resistance, model.ron_max_ohm (Ohm) | 302.53 | 279.80 | 328.52 |
| Model's switch on-resistance at mid-supply, model.ron_mid_ohm (Ohm) | 206.94 | 232.30 | 194.68 |
| Mux node capacitance at mid-supply, model.cmux_mid_ff (fF) | 1061.3 | 1066.4 | 1040.7 |
| THD on the transistors in the model bench (dBc) | -86.03 | -84.61 | -83.84 |
| Model's THD difference, model.thd_delta_db (dB) | 0.146 | 0.113 | 0.299 |
| Worst on-resistance under the half-width NMOS fault (Ohm) | 623.89 | not run | 683.47 |

The mux node's capacitance grows by 307 to 314 fF at each corner against the CI run of commit 7f1cef4 (751.9 fF at tt). The growth was not broken down by device. The selected T-switch's two conducting switches have four times the gate area of the single gate, and each off output switch adds 10 fF. The thd bench at ff_hot gave -83.839 dBc. The pd bench at ff_hot gave ipd_na 62.53 nA and entry_disturb_mv 257.6 mV, against 38.36 nA and 140.5 mV for a copy of the same deck with the single gate's tgate, run by hand. entry_disturb_mv is the selected pad's excursion as its channel opens at power-down entry. A copy of the ss_cold settle deck with the step reversed (2.7 V to 0.3 V), run by hand and measured with `python3 -m motmux.measure settle`, settled in 633.39 ns against 625.35 ns with the single gate.

## Sequencer powered in power-down

Run on 2026-12-26 on commit de7b199 (transistors, buffer and bias extracted, sequencer as kit cells). The pdcells bench holds pd high from power-up with the clock running and the kit-cell sequencer on `circuit/motmux.sp`, and averages each supply's current over eight clock cycles from 310 ns. Its row, pd_current_logic, holds the current from VDD to the 10 nA that the power-down budget gives VDD.

| Corner | VDD (nA) | VDDA (nA) | VDD_SW, highest (mV) |
|---|---|---|---|
| tt | 0.0141 | 119 | 2.16 |
| ss_cold | 0.0226 | 70.6 | 1.71 |
| ff_hot | 0.784 | 233 | 2.45 |

The VDDA figure is not the power-down current. It is still falling 1 us after the supplies ramp (81, 40, 23 and 16 nA over successive microseconds at tt in a 4 us run), and the pd_current row reads it 1.9 us after entry in the pd bench. The VDD figure is settled from 310 ns on (0.790 and 0.784 nA over four and eight cycles at ff_hot), and matches the pd bench's 0.769 nA from VDD at ff_hot.

A copy of the project with the sequencer's supply pin on VDD instead of VDD_SW (`Xseq ... ready_core VDD VSS motmux_seq` in `circuit/motmux.sp`) drew 4420 nA from VDD at tt in the same bench (`signoff sim signoff/motmux.toml pdcells --corner tt` in that copy), so it fails pd_current_logic, and pd_current too. Before the top level was made the only one, that copy passed every row, because the pd and wake benches ran their own top level and the d_cosim sequencer draws no supply current.

A first version of the bench averaged 1 us to 2 us with trtol=1 and took 207 s at tt. Without trtol=1, which VDD_SW never rising does not need, and over eight cycles, it takes about 60 s a corner.

## Falling channel change in the settle bench

Run on 2026-12-26 on commit 8348b17 (transistors, buffer and bias extracted as Magic's netlist). After the rising change from channel 0 (0.3 V) to channel 1 (2.7 V) at 1572.5 ns, the settle bench changes back to channel 0 on the clock edge at 2697.5 ns and runs 1 us more. The settling row still reads the rising change, now in a window that ends at the falling change.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Settling of the rising change (ns) | 488.8 | 675.15 | 340.41 |
| Same on commit ac2f6b6, one print step earlier by the old measure (ns) | 487.44 | 674.97 | 339.42 |
| Rise of channel 0's pad after 1 kOhm (mV) | 692.9 | 621.4 | 758.6 |
| Charge into channel 0's source (pC) | 1.40 | 1.29 | 1.46 |
| Kick on channel 1's pad (mV) | 209.5 | 165.5 | 255.6 |
| Mux node above channel 0's well, highest (mV) | below 0 | 91 | -0.30 |

The review expected the new channel's PMOS junction toward the mux node to be forward-biased for a few nanoseconds at a falling change. The well of channel 0 leaves VDDA through XMWI as on_b falls, while the old channel's opening switch has kicked the mux node up by about 0.3 V. At ss_cold the mux node stood 91 mV above the new well for a few nanoseconds, 2.729 us into the run. No corner came near conduction. PSP's junction currents of both switch PMOS of channel 0 stayed below 1 fA at ss_cold and at -23 fA (reverse) at ff_hot over the falling change, read with `@n.xrig.xdut.xchannel.xgate0.xmp2.nsg13_hv_pmos[ijs]` and its siblings on copies of the decks. At tt the largest forward junction current of the run, 22 nA, flows at 30 ns, while the supplies ramp. The settle bench prints the forward bias and the peak junction current on every run.

## Merged extraction of the drawn blocks

Run on 2026-12-26 from the merge branch, based on commit 4cd6760 (extracted). `layout/merge.py` merges the fingers of each drawn device in Magic's netlist. It groups fingers of one model, L and finger width with the same terminals, drops devices with all four terminals on one net (12 in the buffer, 6 in the bias), and counts the drawn devices of a group from its end diffusions (0.34 um long, against 0.38 um shared between two fingers). The buffer's 185 MOS become 54 and the bias's 23 become 15, the schematics' counts, with 1406.89 fF and 97.77 fF of wiring kept. Each device is written as m copies of one finger. A single device with the summed width and ng fingers carried the same current, but its bulk capacitance split between drain and source differed from the drawn fingers by up to 22% of the largest entry for a unit of the output stage, in a direct comparison of the kit's devices in ngspice.

Each bench below ran at tt before (Magic's netlist, with `-D merged=`) and after, two ngspice processes at a time.

| Command | Before | After | Time before (s) | Time after (s) |
|---|---|---|---|---|
| `signoff sim signoff/motmux.toml stability --corner tt` | 72.789 deg, GBW 7.3115, 7.7945 and 7.2625 MHz, gm flatness 8.5899% | the same | 86.1 | 43.0 |
| `... startup --corner tt` | 98.366 ns | 97.726 ns | 4.6 | 3.4 |
| `... model --corner tt` | slew 4.99814 and 5.95568 V/us | 4.99813 and 5.95567 V/us, every other figure the same | 34.9 | 22.8 |
| `... settle --corner tt` | 487.44 ns, 2.6968 pC | 487.12 ns, 2.7038 pC | 54.6 | 35.1 |
| `... offset --corner tt -j 1`, 30 samples | 5.99 mV | 6.33 mV | 280.4 | 127.7 |
| `... bufthd --corner tt -j 1`, 30 samples | -65.55 dBc | -65.83 dBc | 202.1 | 81.7 |
| `signoff sim signoff/buffer.toml stability --corner tt` | as in motmux.toml | the same | 92.5 | 39.1 |

The start-up figure is the last step outside the 5% band, so it moves with the 2 ns step cap. At a 0.2 ns cap both netlists gave 99.90 ns. The mismatch samples differ because each of Magic's fingers took its own draw, and each merged device takes one, so the 30-sample rows agree within their own spread. On the merged netlists at the rows' worst corners, thd_mismatch gave -64.85 dBc at ss_cold (-64.7 dBc before) and the offset 6.69 mV at ff_hot, 2.7 V (6.27 mV before).

The stability bench of `signoff/buffer.toml` took 123 to 143 s a corner in the run of commit ac2f6b6, against 85 to 94 s in `signoff/motmux.toml`, from identical decks, netlists and options. Its three runs start with the first wave of all three configurations, about eleven ngspice processes on the eight cores, while motmux's run later with about seven. Run side by side on a quiet machine the two took 93.4 and 94.3 s.

The buffer THD bench (30 runs a corner) gave the same THD to the last digit printed at every ss_cold sample with KLU, in 0.74 of the CPU time (61 s against 83 s for the 30 samples).

## Park switch through power-down

Run on 2026-12-26 from the park branch, based on commit 4cd6760 (transistors, buffer and bias extracted as Magic's netlist, sequencer under d_cosim in pd and wake). pd_hv now forces the park shifter on through its delayed rising edge (XM21 in `circuit/lshift.sp`) and the channel and enable shifters off. Each run was `signoff sim signoff/motmux.toml BENCH --corner C -j 1`.

| Figure | Before, tt / ss_cold / ff_hot | After, tt / ss_cold / ff_hot |
|---|---|---|
| Power-down current (nA) | 24.27 / 27.80 / 62.53 | 19.01 / 15.11 / 61.61 |
| Entry gap, selected switch open to park closed (ns) | park stays open | 24.38 / 27.28 / 22.08 |
| Mux node through power-down, largest magnitude (mV) | floats, 1.91 V at the end at ff_hot | 0.348 / 0.036 / 0.751 |
| Wake-up (ns) | 1330.0 / 1603.6 / 1161.8 | 1328.5 / 1600.2 / 1162.0 |
| Gap under the 30 ns pd pulse (ns) | park stays open | 24.38 / 27.28 / 22.08 |
| Park shifter forced on after pd (ns) | | 28.0 / 31.8 / 25.3 |
| Shifter static current (nA) | 1.06 / 0.82 / 10.93 | 1.06 / 0.82 / 10.99 |

The active bench gave 218.6 uA and a restart, and the function bench 8 channels at tt, before and after. On main's pd deck at ff_hot, rerun with the mux node saved, the node rose to 3.05 V at entry and was 1.91 V at the end with park_hv at 0 V throughout. After the change, with the buffer and bias as merged netlists (commit 6c23ab1), the pd bench at ff_hot gave 61.61 nA, a 22.07 ns gap and 0.749 mV.

## Solver trials on the function and active benches

Run on 2026-12-26 on copies of decks that signoff wrote, by hand with ngspice, one process each. The function bench at ss_cold on commit ac2f6b6 (Magic's netlist of the buffer) took 594 s with 20,112 time points, 5,086 of them rejected, and 68,051 iterations. Loading the devices took 523 s of it, so the time follows the device count and the number of iterations. On the merged netlists it took 68,254 iterations and 466 s of device loading.

| Change to the function bench at ss_cold | Outcome |
|---|---|
| reltol=1e-3, with or without trtol=1 | stopped with 'timestep too small' at 635 ns (xrig.xclk.net1) |
| trtol=2 | stopped at 729 ns (xrig.in0) |
| trtol=3 | ran through, 8 channels, same errors |
| trtol=1.5 | ran through, 8 % fewer iterations |
| chgtol=1e-13 | stopped at 278 ns (xrig.in0) |
| step cap 2 ns instead of the 1 ns print step | ran through, 4 % fewer iterations, channel errors within 1 uV |
| step cap 5 ns | ran through, 5.6 % fewer iterations and 0.92 of the time, channel errors within 4 uV |
| no trtol=1, at tt | stopped at 885 ns (xrig.in0) |
| no trtol=1, at ff_hot | ran through |

No trtol=1 in the active bench at tt stopped it at 3.26 us (xrig.xclk.net1). Since a tolerance that runs through at one setting stops at a nearby one, both benches keep trtol=1 at every corner. They take the 5 ns step cap, and the function bench's first select moves from 1557 ns to 1307 ns and the active bench's window and pd pulse 250 ns earlier, which cuts time before the first sample in which nothing is measured.

ngspice cuts trtol to 1 in any deck with XSPICE devices, which the wake and pd benches have for d_cosim, unless the variable xtrtol is set. Both benches were run on commit 6c23ab1 as signoff wrote them and on a copy with `set xtrtol=7` (`signoff sim signoff/motmux.toml wake pd --corner C`, one process each, merged netlists of the buffer and bias).

| Figure | tt, trtol 1 / 7 | ss_cold, trtol 1 / 7 | ff_hot, trtol 1 / 7 |
|---|---|---|---|
| wake_high_ns | 1328.0 / 1326.1 | 1599.4 / 1596.2 | 1161.2 / 1162.8 |
| pulse_wake_ns | 1330.0 / 1329.3 | 1417.8 / 1415.7 | 1124.9 / 1118.4 |
| wake_low_ns | 917.03 / 915.76 | 944.62 / 940.25 | 851.33 / 842.95 |
| pulse_gap_ns | 24.383 / 24.376 | 27.279 / 27.271 | 22.074 / 22.075 |
| Wake CPU time (s) | 230 / 132 | 221 / 128 | 211 / 140 |
| ipd_na | 19.015 / 19.032 | 15.107 / 15.120 | 61.607 / 61.608 |
| entry_gap_ns | 24.383 / 24.375 | 27.280 / 27.263 | 22.074 / 22.071 |
| mux_pd_mv | 0.3498 / 0.3479 | 0.0366 / 0.0357 | 0.749 / 0.740 |
| entry_disturb_mv | 210.73 / 210.17 | 171.77 / 171.68 | 257.57 / 257.47 |
| pd CPU time (s) | 137 / 85 | 124 / 81 | 123 / 90 |

The worst wake window moved by 3.2 ns or less and each window by 8.4 ns or less (1%). Every pd figure moved by under 0.3% but the parked mux node, which moved by 0.01 mV or less. Both benches now set xtrtol=7.
