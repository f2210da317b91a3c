* bench rig around motmux with the sequencer under d_cosim
.include ../circuit/channel.sp

* sequencer as its synthesised netlist in Icarus
.subckt seq_cosim clk rst_n por_n pd sel0 sel1 sel2 wake_cycles0 wake_cycles1 wake_cycles2 wake_cycles3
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
.ends seq_cosim

* top level with the co-simulated sequencer
.subckt motmux_cosim in0 in1 in2 in3 in4 in5 in6 in7 out clk rst_n pd sel0 sel1 sel2
+ wake_cycles0 wake_cycles1 wake_cycles2 wake_cycles3 ready VDDA VDD VSS
Xchannel in0 in1 in2 in3 in4 in5 in6 in7 out sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 park en
+ ready_core pd ready por_n VDD_SW VDDA VDD VSS channel
Xseq clk rst_n por_n pd sel0 sel1 sel2 wake_cycles0 wake_cycles1 wake_cycles2 wake_cycles3
+ en park sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 ready_core VDD_SW VSS seq_cosim
.ends motmux_cosim

.subckt cosim_rig src0 src1 src2 src3 src4 src5 src6 src7 clk_src rst_src pd_src sel0_src sel1_src sel2_src
+ out ready VDDA VDD VDRV VSS

* sources of 1 kOhm
Rsrc0 src0 in0 1k
Rsrc1 src1 in1 1k
Rsrc2 src2 in2 1k
Rsrc3 src3 in3 1k
Rsrc4 src4 in4 1k
Rsrc5 src5 in5 1k
Rsrc6 src6 in6 1k
Rsrc7 src7 in7 1k

* drive the clock and controls through kit buffers
Xclk clk clk_src VDRV VSS sg13g2_buf_2
Xrst rst_n rst_src VDRV VSS sg13g2_buf_1
Xpd pd pd_src VDRV VSS sg13g2_buf_1
Xsel0 sel0 sel0_src VDRV VSS sg13g2_buf_1
Xsel1 sel1 sel1_src VDRV VSS sg13g2_buf_1
Xsel2 sel2 sel2_src VDRV VSS sg13g2_buf_1

* tie the wake count to its default of 8
Xwake0 wake_cycles0 VSS VDRV VSS sg13g2_buf_1
Xwake1 wake_cycles1 VSS VDRV VSS sg13g2_buf_1
Xwake2 wake_cycles2 VSS VDRV VSS sg13g2_buf_1
Xwake3 wake_cycles3 VDRV VDRV VSS sg13g2_buf_1

Xdut in0 in1 in2 in3 in4 in5 in6 in7 out clk rst_n pd sel0 sel1 sel2
+ wake_cycles0 wake_cycles1 wake_cycles2 wake_cycles3 ready VDDA VDD VSS motmux_cosim

* load out with the ADC and ready with an always-on input
Cload out VSS 5p
Xlisten ready_b ready VDRV VSS sg13g2_inv_1

.ends cosim_rig
