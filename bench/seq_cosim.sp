* sequencer under d_cosim

* run the synthesised netlist in Icarus
.subckt motmux_seq clk rst_n por_n pd sel0 sel1 sel2 wake_cycles0 wake_cycles1 wake_cycles2 wake_cycles3
+ en park sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 ready VDD VSS

* read the inputs at half the logic supply
Aread [clk rst_n por_n pd sel0 sel1 sel2 wake_cycles0 wake_cycles1 wake_cycles2 wake_cycles3]
+ [d_clk d_rst_n d_por_n d_pd d_sel0 d_sel1 d_sel2 d_wake0 d_wake1 d_wake2 d_wake3] seq_read
.model seq_read adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=10p fall_delay=10p

* run the gate-level netlist
* Icarus passes a vector port most significant bit first, so sel, wake_cycles and sw are
* listed from their top bit down. The output delay and the bridges' edges stand in for the
* flip-flops' clock-to-output time of about 0.3 ns.
Aseq [d_clk d_rst_n d_por_n d_pd d_sel2 d_sel1 d_sel0 d_wake3 d_wake2 d_wake1 d_wake0]
+ [d_en d_park d_sw7 d_sw6 d_sw5 d_sw4 d_sw3 d_sw2 d_sw1 d_sw0 d_ready] seq_netlist
.model seq_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/motmux_seq.vvp"] delay=0.2n

* drive the outputs through kit buffers on the switched supply
* The buffers go dead with VDD_SW in power-down, as the sequencer's own output cells do.
Awrite [d_en d_park d_sw0 d_sw1 d_sw2 d_sw3 d_sw4 d_sw5 d_sw6 d_sw7 d_ready]
+ [en_a park_a sw0_a sw1_a sw2_a sw3_a sw4_a sw5_a sw6_a sw7_a ready_a] seq_write
.model seq_write dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=0.1n t_fall=0.1n
Xen en en_a VDD VSS sg13g2_buf_1
Xpark park park_a VDD VSS sg13g2_buf_1
Xsw0 sw0 sw0_a VDD VSS sg13g2_buf_1
Xsw1 sw1 sw1_a VDD VSS sg13g2_buf_1
Xsw2 sw2 sw2_a VDD VSS sg13g2_buf_1
Xsw3 sw3 sw3_a VDD VSS sg13g2_buf_1
Xsw4 sw4 sw4_a VDD VSS sg13g2_buf_1
Xsw5 sw5 sw5_a VDD VSS sg13g2_buf_1
Xsw6 sw6 sw6_a VDD VSS sg13g2_buf_1
Xsw7 sw7 sw7_a VDD VSS sg13g2_buf_1
Xready ready ready_a VDD VSS sg13g2_buf_1
.ends motmux_seq
