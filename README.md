# motmux

motmux is an eight-input buffered analog multiplexer hard macro for a microcontroller on IHP SG13G2. Each pad signal passes secondary protection and a T-switch (two transmission gates in series, with their midpoint clamped to VSS while off) onto a common node, and a rail-to-rail unity-gain buffer drives the on-chip SAR ADC (5 pF). A wake-up sequencer in the 1.2 V domain releases the bias, counts a pin-set number of clock cycles, closes the selected switch and raises ready. The sequencer's supply is switched off in power-down. The switches and the buffer are sized from posynomial device models through a geometric program.

The datasheet, `doc/datasheet.rst`, is the user guide. It gives the pins, the operating conditions, every electrical characteristic over the signed-off corners with the view that it comes from, and how to power up, wake, select a channel and power down the macro.

```
 in0 --[padprot]--[tgate0]--+
  :        :          :     +-- mux --[buffer]--+-- out (5 pF, SAR ADC)
 in7 --[padprot]--[tgate7]--+   park -^  ^      +-- inn (feedback)
                     ^ on, on_b          |
        [lshift x10: 8 channels, park, enable, break-before-make]
                     ^ sw[7:0], park, en          [bias] <-- en
 clk rst_n sel wake_cycles --> [motmux_seq on VDD_SW] --> [pwrctl: ready isolation] --> ready
 pd --> [pwrctl: pd shifter, VDD_SW switch, power-on reset] --> pd_hv (forces every lshift off but park, which it forces on)
```

## Results

Every figure below comes from a clean-clone CI run (`.ci/run` with the shared lock beside it, which runs `signoff run` on each configuration in `signoff/`). The extracted column is the run of 2026-12-26 on commit be14468, in which the buffer and the bias run as their extracted layouts, with the fingers of each drawn device merged, in every bench, every whole-circuit bench simulates `circuit/motmux.sp`, and the park switch holds the mux node at VSS through power-down. Recorded runs, section Bench times, compares each figure with the run of commit ac2f6b6 on the same machine. The schematic column is the run of 2026-12-26 on commit aa672fa, before the buffer and the bias were drawn, with the schematic's estimated wire loads. In the rows marked channel, the other blocks (padprot, tgate, lshift, pwrctl and the kit cells) stay schematic, so signoff reports those rows as met on the schematic. A figure is the worst over tt, ss_cold and ff_hot unless its row names one corner. The injection row (path) runs the selected channel's padprot and T-switch, seven off channels and the extracted buffer and bias, without the level shifters. The model rows come from the model bench, which fits the channel's Verilog-A model at each corner to the schematic padprot and tgate and the extracted buffer and bias. The last five rows come from the sequencer's RTL and synthesised netlist in Icarus and from its routed layout.

| Row | Limit | Schematic | Extracted | View | Worst at |
|---|---|---|---|---|---|
| THD at 10 kHz, 2.4 Vpp at mid-supply | -62 dBc (stretch -72 dBc) | -83.8 dBc | -83.8 dBc | channel | ff_hot |
| THD of the buffer and bias, 30 mismatch seeds, mean plus three sigma | -62 dBc | -63.3 dBc | -64.9 dBc | extracted | ss_cold |
| Settling of a 0.3 V to 2.7 V channel change to 1 mV | 1000 ns | 657 ns | 676 ns | channel | ss_cold |
| Crosstalk from the adjacent channel, 1 MHz, 2 Vpp | -66 dB | -84.3 dB | -84.3 dB | channel | ss_cold |
| Wake-up from pd release to 1 mV, each of three windows | 2000 ns | 1568 ns | 1596 ns | channel | ss_cold |
| Power-down current, clock running | 200 nA | 33.7 nA | 61.6 nA | channel | ff_hot |
| Current from VDD in power-down, kit-cell sequencer, clock running | 10 nA | not built | 0.78 nA | channel | ff_hot |
| Active current | 500 uA | 221 uA | 219 uA | channel | tt only |
| Offset, mean plus three sigma of 30 seeds at 0.3, 1.5, 1.65, 1.8 and 2.7 V | 9 mV | 7.63 mV | 6.69 mV | extracted | ff_hot, 2.7 V |
| Channels within 9 mV of their input, whole circuit with its logic | 8 | 8 | 8 | channel | every corner |
| Phase margin in unity gain with 5 pF, worst of 49 to 61 input levels | 60 deg | 70.6 deg | 70.7 deg | extracted | ff_hot |
| Input stage gm flatness, spread of the unity-gain frequency over the input range | 15% | not built | 12.6% | extracted | ff_hot |
| Bias start-up after power-down release | 500 ns | 87 ns | 102 ns | extracted | ss_cold |
| Bias recovery after a VDDA dip to 2.4 V while enabled | 500 ns | 22 ns | 40 ns | extracted | tt |
| A 30 ns pd pulse restarts the sequencer (wake bench, d_cosim) | restart | restart | restart | channel | every corner |
| A 30 ns pd pulse restarts the kit-cell sequencer (active bench) | restart | restart | restart | channel | tt only |
| ready low through power-down | low | low | low | channel | every corner |
| Gap from the channel switch opening to the park switch closing at pd entry | 10 ns | not built | 22.1 ns | channel | ff_hot |
| The same gap under a 30 ns pd pulse | 10 ns | not built | 22.1 ns | channel | ff_hot |
| Mux node through power-down, largest magnitude | 1 mV | not built | 0.74 mV | channel | ff_hot |
| Output shift with 1 mA drawn out of an unselected pad | 1 mV | not built | 0.001 mV | path | ff_hot |
| Model's THD against the transistors' THD, magnitude of the difference | 3 dB | not built | 0.30 dB | model | ff_hot |
| Model's switch on-resistance at mid-supply | 300 Ohm | not built | 232 Ohm | model | ss_cold |
| Model's switch on-resistance, worst over 0.3 V to VDDA-0.3 V | 340 Ohm | not built | 329 Ohm | model | ff_hot |
| Model's loop bandwidth, lowest over 0.3 V to VDDA-0.3 V | 5.9 MHz | not built | 6.23 MHz | model | ss_cold |
| Model's rising and falling slew rate, between 30% and 70% of a step from 0.3 V to VDDA-0.3 V | 3.2 V/us | not built | 3.47 and 4.20 V/us | model | ss_cold |
| Model's systematic offset at mid-supply | -1 to 1 mV | not built | 0.023 mV | model | ss_cold |
| Sequencer testbench failures, RTL and netlist | 0 | 0 | 0 | logic | |
| Unknown outputs after reset, RTL and netlist | 0 | 0 | 0 | logic | |
| Setup slack of the routed sequencer, 5% derate | 0 ns | 8.97 ns | 8.97 ns | routed | slow |
| Hold slack of the routed sequencer, 5% derate | 0 ns | 0.114 ns | 0.114 ns | routed | fast |
| Detailed-route violations of the sequencer | 0 | 0 | 0 | routed | |

The drawn blocks add these figures, from the same extracted run.

| Block | Area | Extracted wiring | Wire load in the schematic before |
|---|---|---|---|
| buffer | 49,787 um2 | 1,407 fF | 76 fF |
| bias | 1,511 um2 | 98 fF | 10 fF |

The rules bench finds no violation of LU.b or of the wide-metal spacing rules on either block. `signoff/buffer.toml` and `signoff/bias.toml` end in SIGNOFF PASS, with their stability row at 72.8, 73.5 and 70.7 deg and their start-up row at 97.7, 101.8 and 93.9 ns (tt, ss_cold, ff_hot) on the merged extracted netlists, in the same run of commit be14468.

Each settling window of the settling and wake-up rows must end within 9 mV of its selected input, and the crosstalk row needs ready high with the output within 9 mV of the selected input, so a channel that never connects fails these rows.

All three configurations end in SIGNOFF PASS. `signoff/pending`, which CI prints, lists four open items, none of them a row that a configuration judges. The gm flatness at one supply crossing is 19.2% at ff, 105 C with VDDA 3.0 V against the plan's 15% (extracted buffer and bias), with four recorded attempts. The power-on reset's release misses pwrctl's 100 ns budget at ss, -40 C with 108 ns (schematic pwrctl). Both come from `make crossings` on commit 35f3025, in Recorded runs, section Block benches at the crossings. The power-up bench at tt counts the channel gates' brief rise to 0.42 V as closed switches (Recorded runs, section Power-up in either supply order, commit 35f3025, extracted buffer and bias, the rest schematic). The sixteen-input variant is not built yet.

### How the benches run the sequencer

Every whole-circuit bench simulates `circuit/motmux.sp` through the one rig in `bench/harness.sp`. The top level instantiates the sequencer as the subcircuit motmux_seq, which the bench supplies in one of three forms with the same ports.

| Bench | motmux_seq |
|---|---|
| function, active, pdcells, powerup | `circuit/motmux_seq.sp`, the synthesised netlist as kit-cell transistors |
| wake, pd | `bench/seq_cosim.sp`, the same netlist in Icarus under ngspice's d_cosim, its outputs through kit buffers on VDD_SW |
| thd, xtalk, settle | `bench/seq_static.sp`, kit buffers on VDD_SW that the bench drives in the sequencer's order, since the clock is stopped once ready is high |
| logic | RTL and synthesised netlist in Icarus, around a behavioural model of the channel |
| flow | synthesised netlist, placed and routed by the stock OpenROAD flow |

Under d_cosim and in the stand-in, the sequencer's flip-flops draw no supply current. The pdcells bench therefore holds the current from VDD in power-down with the kit-cell sequencer and the clock running, which fails if the sequencer is powered in power-down.

### The sequencer's own checks

The logic bench (`python3 -m motmux.logic`) runs `tb/motmux_seq_tb.sv` in Icarus on the RTL and on the synthesised netlist with the kit's cell models, 16,000 clock cycles each with seed 1. The testbench wraps the sequencer in a model of the channel. Each level shifter turns on after a delay drawn from 15 to 40 ns and off after 1 to 5 ns, and pd forces every one off but the park shifter, which it forces on after its turn-on delay. The bias is ready 500 ns after en, and the output follows the selected input through time constants of 10 ns and 20 ns, slewing at 12 V/us. pwrctl's power-on reset pulls por_n low 2 ns after pd rises and releases it 30 to 100 ns after pd falls. The stimulus mixes pd pulses shorter than a clock period, power-downs of 0.2 to 3 us with a new wake_cycles (8 in half of them), channel changes and rst_n pulses. Every asynchronous edge lies at least 2 ns from a rising clock edge, because the zero-delay models cannot show which edge a metastable synchroniser would take.

Every 0.5 ns the testbench checks the following, and counts each failing check as a failure:
- at most one switch is commanded and at most one is closed
- park is commanded and closed only while no switch is
- ready is high only while a switch is closed, and low throughout power-down
- the switch is commanded wake_cycles clock cycles after en (one cycle for a wake_cycles of 0)
- every pd pulse clears the sequencer and is followed by a new wake-up
- every output equals a reference model that counts the clock edges since the last reset release, sampled at least 2 ns from a clock edge or an asynchronous input change

The reset test (`tb/motmux_seq_reset_tb.sv`) starts with every reset input unknown, asserts rst_n, por_n or pd alone, and over 2,000 cycles of random stimulus counts every output bit that is unknown or high-impedance, twice in each clock cycle. It runs for each reset on both views.

The flow bench (`python3 -m motmux.flow`) gives the stock flow the netlist that ngspice simulates through SYNTH_NETLIST_FILES, so both come from one synthesis. It times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate, and reads each corner's worst slack from the finish stage and the violations from detailed routing. rst_n, por_n and pd reach only the registers' asynchronous clears. The SDC bounds them at 10 ns in place of a recovery check, because every register but the first synchroniser stage reloads its reset value for two edges after a release. In the clean-clone CI runs of commits aa672fa, 3012162 and f1f3621 the worst setup path of the routed sequencer is that bound, from por_n (8.97 ns of slack), and the worst clocked path, from wake_cycles1, has 48.1 ns, as the finish stage's report gives them.

### CI's cost

The clean-clone CI run of 2026-12-26 on commit be14468 took 77.6 CPU-minutes and 14.5 minutes on 8 cores, as `.ci/run` prints at its end, with nothing else running on the machine. The clean-clone run of commit ac2f6b6, the last before the cut, took 111.0 CPU-minutes and 19.9 minutes on the same machine, so the cut run took 0.699 of its CPU time. Runs of one commit differ between machines (ac2f6b6's run took 119.1 and 100.2 CPU-minutes on two others), so a cut is judged against a run on the same machine. Both runs ran every row at every corner, level, window and sample.

Most of the cut comes from the merged netlists of the buffer and the bias, which halve the buffer's own benches and shorten every channel bench. The wake and pd benches run at ngspice's default truncation tolerance instead of the tighter one that its XSPICE devices impose, the function and active benches let their step grow to 5 ns and start measuring 250 ns sooner, and the logic bench runs its two views side by side. The function bench still takes about 540 s a corner and the active bench 490 s, since both run the sequencer as kit-cell transistors. The run's wall time is set by the function bench, which starts after the rows ahead of it in the locked limits. CI must stay within 120 CPU-minutes and 30 minutes on 8 cores, because a CI machine may have only two cores and CI stops at 120 minutes. Each bench's time at each corner, before and after the cut, is in Recorded runs, section Bench times.

## Drawn blocks

The buffer and the bias are drawn by `layout/buffer.py` and `layout/bias.py` from the kit's PCells (nmosHV, pmosHV, rppd, cmim, ptap1, ntap1), and each script places every wire and via itself. `make layout` writes `build/layout/buffer.gds` and `build/layout/bias.gds`, extracts each with `signoff extract`, and merges the fingers of each drawn device in Magic's netlist with `layout/merge.py` into `build/layout/buffer.spice` and `build/layout/bias.spice`. Magic extracts each finger as a device of its own (185 MOS in the buffer and 23 in the bias, against 54 and 15 in the schematics), which ngspice pays for in every bench. The merged netlist has the schematic's devices, each written as m copies of one finger with the fingers' mean junction areas, and every capacitance of Magic's netlist. A device written as one wide transistor with ng fingers carries the same current but splits its bulk capacitance between drain and source differently from the drawn fingers, by up to 22% of the largest entry for a unit of the output stage (Recorded runs, section Merged extraction of the drawn blocks, a direct comparison of the kit's devices in ngspice). signoff signs off on the merged netlists (`extracted` in each configuration), which must match the schematic and keep Magic's capacitance. `-D merged=` on `signoff run` or `signoff sim` takes Magic's own netlist instead. Every channel and whole-circuit bench of `signoff/motmux.toml` simulates their extracted netlists, and `signoff/buffer.toml` and `signoff/bias.toml` sign off their DRC, LVS, extraction and their own rows (stability and start-up) at tt, ss_cold and ff_hot.

The bias has three rows. The beta multiplier's pair is drawn as a dummy, XM2A, XM2B, XM1, XM2C, XM2D and a dummy, with XR1's four series bars directly below it. The mirror NMOS and the start-up devices form a second NMOS row, and the PMOS mirrors and clamps a row in one NWell. A ptap ring surrounds the NMOS group and an ntap ring the PMOS group.

The buffer has six rows. From the bottom they hold the NMOS input pair (dummy, XMN1_1, XMN2_1, XMN2_2, XMN1_2, dummy), the summing sinks in the same ABBA order with dummies beside the other NMOS, the resistors (XRB1 and XRB2, and XRT1 and XRT2, each pair between dummies), the summing mirror in ABBA with dummies beside the PMOS on VDDA, the PMOS input pair in ABBA with dummies in its own tail_p well beside the current switch in its own well, and the two Miller capacitors side by side with the output NMOS. Every group has its own ring. Inside each device the wiring is on Metal1 and Metal2. Metal3 stubs run to one Metal4 track per net in each channel between the rows, and Metal3 risers in the side margins join the channels. The two halves of a matched pair get tracks of equal length and risers side by side. The input pairs, the summing sinks and the summing mirror are two units a side in the schematic too, each its own instance, so that every unit takes its own mismatch draw.

`layout/rules.py` measures two of the kit's rules on each drawn GDS, besides the kit's DRC deck that signoff runs. LU.b requires every part of an N+ active area in the substrate (outside NWell and PWell.block) to lie within 20 um of a substrate tie, which is P+ active in the substrate. The spacing rules ask for 0.22 um on Metal1 beside a line wider than 0.3 um and 0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um, where the wide part runs beside the other edge for more than 1 um. They ask for 0.6 um on Metal1 to Metal5 where the width and the run both exceed 10 um, and 5 um on TopMetal2 beside a line wider than 5 um over more than 50 um. The script runs as the rules bench of `signoff/motmux.toml`, which holds each rule on each block to no violation. Note that it is stricter than the kit's deck in two places. The deck's LU.b flags an N+ area only when no tie is within 20 um of its nearest part, and its wide-metal rules miss two wide lines that face each other.

| Picture | Generator |
|---|---|
| `doc/buffer_layout.png`, `doc/bias_layout.png` | `doc/layout_png.py` from `build/layout/*.gds` |
| `doc/sequencer_layout.png` | `doc/layout_png.py` from the flow's GDS (`make sequencer_layout`) |
| `doc/model_thd.png`, `doc/model_spectrum.png` | `doc/spectra_png.py` from the model's long spectra (`make spectra`) |
| `doc/settling.png`, `doc/offset.png`, `doc/characteristics.rst` | `doc/datasheet_png.py` and `doc/datasheet_tables.py` from the last signoff run (`make datasheet RUN=...`) |

## Channel model

`model/motmux.va` models one selected channel in Verilog-A, and `make model` compiles it with OpenVAF into `build/model/motmux.osdi`. It follows the signal path:
- The source drives padprot's series resistance and the switch's on-resistance, which is a polynomial in the mean of the switch's two terminal voltages. A tanh of the control voltage on port on opens and closes the path.
- The mux node holds a capacitance that is a polynomial in its voltage, and its charge is that polynomial's integral.
- The buffer aims at the mux voltage plus the offset, the gain error and a DC error polynomial of powers 2 to 8.
- The output follows that target through a first-order loop whose bandwidth is a polynomial of degree 10 in the mux voltage. A tanh limits the loop's rate to the rising or the falling slew rate, because OpenVAF has no slew or transition filter.

Outside 0.3 V to VDDA-0.3 V each polynomial goes on along its tangent at the edge, so the model stays finite there but was not fitted there. Every parameter is an instance parameter, set on the instance line.

The model bench (`python3 -m motmux.model`, bench model of `signoff/motmux.toml`) fits the parameters at each corner from that corner's simulation of the blocks and carries nothing from one run to the next. It simulates the selected channel with the other seven channels off, and prints which view of each block it ran. padprot and the tgate are schematics, and the buffer and the bias are extracted.

| Run | What the bench takes from it |
|---|---|
| DC sweep of the input from 0.3 V to VDDA-0.3 V in 25 mV steps | the buffer's DC error (degree 8), padprot's resistance (mean) and the switch's on-resistance (degree 6), the last two from a copy of the path that carries 10 uA |
| AC at 21 input levels, 1 kHz to 1 MHz | the mux node's capacitance (degree 4) from the input's pole, and the loop bandwidth (degree 10) from out against mux, each from a one-pole fit |
| Step from 0.3 V to VDDA-0.3 V and back | the rising and falling slew rates, between 30% and 70% of the step |
| THD stimulus (10 kHz, 2.4 Vpp at mid-supply, 1 kOhm, 5 pF) on the transistors and on the fitted model | harmonics 2 to 9 over one period after 10 us of settling |

It prints model.thd_delta_db, the magnitude of the difference between the two THD figures, which the specification's model_agreement row holds within 3 dB. The project's own rows hold the fitted on-resistance, bandwidth, slew and offset to the ranges that the datasheet states, section Channel model, with the reason for each.

The planted fault `tests/faults/tgate_half_nmos.patch` draws both switch NMOS at half their width. The tgate stays a schematic, so the patch alone reaches the model bench, and model_ron_max must fail.

`make spectra` runs the model bench at each corner and then the fitted model alone on many coherent periods. It gives THD against frequency (1 kHz to 100 kHz at 2.4 Vpp) and against amplitude (0.5 Vpp to 2.8 Vpp at 10 kHz) over 16 periods, and the harmonics at 10 kHz and 2.4 Vpp over 64 periods. Its results are in Recorded runs, section Long spectra of the model. `doc/spectra_png.py` draws them into `doc/model_thd.png` and `doc/model_spectrum.png`, and it needs matplotlib (`make spectra PLOT_PYTHON=...`).

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| in0 to in7 | analog in | VDDA | channel inputs from the pad ring |
| out | analog out | VDDA | buffered output, high impedance in power-down |
| clk | in | VDD | 16 MHz clock |
| rst_n | in | VDD | asynchronous reset, active low |
| pd | in | VDD | power-down request, asynchronous, active high |
| sel0 to sel2 | in | VDD | channel select, sampled on the rising clock edge |
| wake_cycles0 to wake_cycles3 | in | VDD | clock cycles from bias release to switch close, tie to 8 (0 counts as 1) |
| ready | out | VDD | high while a channel is connected, low for one clock cycle at a channel change and throughout power-down |
| VDDA, VDD, VSS | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, one ground; hold pd high until both supplies are up |

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice with its Icarus co-simulation library, OpenVAF, Icarus Verilog, Yosys, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, scipy and the klayout package, and `signoff`, the project's sign-off command, which is installed on the build machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`.

```
make demo    # the whole channel at typical, each channel's error against its input
make test    # logic netlist, layouts, model, Python tests, signoff on every configuration side by side, the pending list
```

Five longer runs are kept outside CI, and their results are in Recorded runs. `make crossings` runs each block's shortest benches at the crossings of the supply and passive corners, `make offset300` runs the offset bench with 300 samples, `make powerup` ramps the supplies in both orders (each of its sixteen cases a run of its own, three at a time), `signoff sim signoff/motmux.toml porramp --corner C` ramps VDD slowly with pd low, and `make spectra` runs the model's long spectra.

`make logic` synthesises `rtl/motmux_seq.sv` to kit cells and writes `circuit/motmux_seq.sp`. `make tb` runs the sequencer's testbench and reset test in Icarus on its RTL and on that netlist, and `make flow` places and routes the same netlist with the stock OpenROAD flow (`make sequencer_layout` then draws `doc/sequencer_layout.png`). `make sizing` fits the device models and solves the geometric programs from the sweeps in `sizing/sweeps/`, writing `sizing/report.md`. `make sweeps` sweeps the kit's devices again.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit a block, the top level `motmux.sp` and the generated sequencer netlist |
| layout/ | the buffer's and the bias's layout scripts, the script that merges the fingers of Magic's netlist, and the rule script |
| model/ | the channel's Verilog-A model |
| rtl/ | the sequencer in SystemVerilog |
| tb/ | the sequencer's self-checking testbench and reset test |
| flow/ | the sequencer's OpenROAD configuration and constraints |
| bench/ | ngspice testbenches, one per row of the specification, plus block benches, the rig around the top level and the three forms of the sequencer |
| motmux/ | Python: `sizing` (sweep, fit, geometric program), `measure` (THD, tone and settling from bench waveforms), `logic` and `flow` (the sequencer's command benches), `model`, `modelfit` and `spectra` (the model bench, its fits and the long spectra) |
| sizing/ | sweep files, the buffer's operating point and the sizing report |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, recorded runs, and the scripts that draw the pictures and the datasheet's table |
| tests/ | pytest tests and the planted faults |
