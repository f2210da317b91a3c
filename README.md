# motmux

motmux is an eight-input buffered analog multiplexer hard macro for a microcontroller on IHP SG13G2. Each pad signal passes secondary protection and a transmission gate onto a common node, and a rail-to-rail unity-gain buffer drives the on-chip SAR ADC (5 pF). A wake-up sequencer in the 1.2 V domain releases the bias, counts a pin-set number of clock cycles, closes the selected switch and raises ready. The sequencer's supply is switched off in power-down. The switches and the buffer are sized from posynomial device models through a geometric program.

```
 in0 --[padprot]--[tgate0]--+
  :        :          :     +-- mux --[buffer]--+-- out (5 pF, SAR ADC)
 in7 --[padprot]--[tgate7]--+   park -^  ^      +-- inn (feedback)
                     ^ on, on_b          |
        [lshift x10: 8 channels, park, enable, break-before-make]
                     ^ sw[7:0], park, en          [bias] <-- en
 clk rst_n sel wake_cycles --> [motmux_seq on VDD_SW] --> [pwrctl: ready isolation] --> ready
 pd --> [pwrctl: pd shifter, VDD_SW switch, power-on reset] --> pd_hv (forces every lshift off)
```

## Results

Every figure below comes from the schematic, with each block's estimated wire loads, in the CI run of 2026-12-25 (`.ci/run` on a clean clone, which calls `signoff run signoff/motmux.toml`). No block is drawn yet. A figure is the worst over tt, ss_cold and ff_hot unless its row names one corner.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| THD at 10 kHz, 2.4 Vpp at mid-supply | -62 dBc (stretch -72 dBc) | -82.6 dBc | ss_cold |
| THD of the buffer and bias, 30 mismatch seeds, mean plus three sigma | -62 dBc | -66.6 dBc | ss_cold |
| Settling of a 0.3 V to 2.7 V channel change to 1 mV | 1000 ns | 545 ns | ss_cold |
| Crosstalk from the adjacent channel, 1 MHz, 2 Vpp | -66 dB | -84.3 dB | ss_cold |
| Wake-up from pd release to 1 mV | 2000 ns | 1453 ns | ss_cold |
| Power-down current, clock running | 200 nA | 54.7 nA | ss_cold |
| Active current | 500 uA | 222 uA | tt only |
| Offset, mean plus three sigma of 30 seeds at 0.3 V, 1.65 V and 2.7 V | 9 mV | 4.46 mV | tt only, 2.7 V |
| Channels within 9 mV of their input, whole circuit with its logic | 8 | 8 | every corner |
| Phase margin in unity gain with 5 pF, at three input levels | 60 deg | 67.8 deg | ff_hot |
| Bias start-up after power-down release | 500 ns | 85 ns | ss_cold |
| A 30 ns pd pulse restarts the sequencer | restart | restart | every corner |
| ready low through power-down | low | low | every corner |

The power-down current at ss_cold is still falling when the row reads it. Recorded runs (section Power-down current at ss_cold) shows it falling to 9 nA about 6 us into power-down.

The Verilog-A model and its agreement row, the sequencer's logic bench, reset test and OpenROAD flow, and the drawn buffer and bias are not built yet. CI prints them from `signoff/pending`, so the run ends in SIGNOFF OPEN.

The whole CI run took 49 minutes on 8 cores, which misses the 30 minutes that the specification aims at. The clocked top-level benches at ss_cold set that time, and the wake-up bench alone takes about 40 minutes there. The THD and crosstalk benches stop the clock once ready is high to keep their runs short.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| in0 to in7 | analog in | VDDA | channel inputs from the pad ring |
| out | analog out | VDDA | buffered output, high impedance in power-down |
| clk | in | VDD | 16 MHz clock |
| rst_n | in | VDD | asynchronous reset, active low |
| pd | in | VDD | power-down request, asynchronous, active high |
| sel0 to sel2 | in | VDD | channel select, sampled on the rising clock edge |
| wake_cycles0 to wake_cycles3 | in | VDD | clock cycles from bias release to switch close, tie to 8 |
| ready | out | VDD | high while a channel is connected, low in power-down |
| VDDA, VDD, VSS | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, one ground; hold pd high until both supplies are up |

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, Yosys, Python 3 with numpy and scipy, and `signoff`, the project's sign-off command, which is installed on the build machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`.

```
make demo    # the whole channel at typical, each channel's error against its input
make test    # logic netlist, Python tests, signoff on every configuration, the pending list
```

`make logic` synthesises `rtl/motmux_seq.sv` to kit cells and writes `circuit/motmux_seq.sp`. `make sizing` fits the device models and solves the geometric programs from the sweeps in `sizing/sweeps/`, writing `sizing/report.md`. `make sweeps` sweeps the kit's devices again.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit a block, the top level `motmux.sp` and the generated sequencer netlist |
| rtl/ | the sequencer in SystemVerilog |
| bench/ | ngspice testbenches, one per row of the specification, plus block benches |
| motmux/ | Python: `sizing` (sweep, fit, geometric program) and `measure` (THD, tone and settling from bench waveforms) |
| sizing/ | sweep files, the buffer's operating point and the sizing report |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and recorded runs |
| tests/ | pytest tests and the planted faults |
