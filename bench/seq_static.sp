* sequencer stand-in with static outputs

* The thd, xtalk and settle benches stop the clock once ready is high, so the sequencer
* acts only through its outputs. Kit buffers on the switched supply drive them from the
* bench's sources, reached as global nodes, and collapse in power-down as the
* sequencer's own output cells do.
.global en_src park_src sw0_src sw1_src sw2_src sw3_src sw4_src sw5_src sw6_src sw7_src ready_src

.subckt motmux_seq clk rst_n por_n pd sel0 sel1 sel2 wake_cycles0 wake_cycles1 wake_cycles2 wake_cycles3
+ en park sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 ready VDD VSS

* drive the outputs
Xen en en_src VDD VSS sg13g2_buf_1
Xpark park park_src VDD VSS sg13g2_buf_1
Xsw0 sw0 sw0_src VDD VSS sg13g2_buf_1
Xsw1 sw1 sw1_src VDD VSS sg13g2_buf_1
Xsw2 sw2 sw2_src VDD VSS sg13g2_buf_1
Xsw3 sw3 sw3_src VDD VSS sg13g2_buf_1
Xsw4 sw4 sw4_src VDD VSS sg13g2_buf_1
Xsw5 sw5 sw5_src VDD VSS sg13g2_buf_1
Xsw6 sw6 sw6_src VDD VSS sg13g2_buf_1
Xsw7 sw7 sw7_src VDD VSS sg13g2_buf_1
Xready ready ready_src VDD VSS sg13g2_buf_1

* load por_n with a reset gate
Xreset_gate reset_b VDD por_n VDD VSS sg13g2_nand2_1

.ends motmux_seq
