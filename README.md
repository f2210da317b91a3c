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

RESULTS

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
