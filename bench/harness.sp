* bench rig around motmux
.include sg13g2_stdcell.spice
.include ../circuit/motmux.sp

.subckt rig src0 src1 src2 src3 src4 src5 src6 src7 clk_src rst_src pd_src sel0_src sel1_src sel2_src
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
+ wake_cycles0 wake_cycles1 wake_cycles2 wake_cycles3 ready VDDA VDD VSS motmux

* load out with the ADC and ready with an always-on input
Cload out VSS 5p
Xlisten ready_b ready VDRV VSS sg13g2_inv_1

.ends rig
