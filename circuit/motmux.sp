* motmux top level
.include channel.sp

* The sequencer is instantiated here and defined by the bench: the kit-cell netlist
* (motmux_seq.sp), its d_cosim wrapper, or a stand-in that holds its outputs, all
* under the name motmux_seq with the generated netlist's ports.
.subckt motmux in0 in1 in2 in3 in4 in5 in6 in7 out clk rst_n pd sel0 sel1 sel2
+ wake_cycles0 wake_cycles1 wake_cycles2 wake_cycles3 ready VDDA VDD VSS

* analog channel and power control
Xchannel in0 in1 in2 in3 in4 in5 in6 in7 out sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 park en
+ ready_core pd ready por_n VDD_SW VDDA VDD VSS channel

* sequencer on the switched supply
Xseq clk rst_n por_n pd sel0 sel1 sel2 wake_cycles0 wake_cycles1 wake_cycles2 wake_cycles3
+ en park sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 ready_core VDD_SW VSS motmux_seq

.ends motmux
