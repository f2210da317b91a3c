* channel rig with kit-cell controls
.include sg13g2_stdcell.spice
.include ../circuit/channel.sp

.subckt channel_rig src0 src1 src2 src3 src4 src5 src6 src7 pd_src en_src park_src
+ sw0_src sw1_src sw2_src sw3_src sw4_src sw5_src sw6_src sw7_src ready_src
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

* drive pd through a kit buffer, as in the whole-circuit harness
Xpd pd pd_src VDRV VSS sg13g2_buf_1

* drive the sequencer's outputs from kit cells on the switched supply
* The cells sit on VDD_SW, so their outputs collapse in power-down as the sequencer's
* flip-flops do.
Xen en en_src VDD_SW VSS sg13g2_buf_1
Xpark park park_src VDD_SW VSS sg13g2_buf_1
Xsw0 sw0 sw0_src VDD_SW VSS sg13g2_buf_1
Xsw1 sw1 sw1_src VDD_SW VSS sg13g2_buf_1
Xsw2 sw2 sw2_src VDD_SW VSS sg13g2_buf_1
Xsw3 sw3 sw3_src VDD_SW VSS sg13g2_buf_1
Xsw4 sw4 sw4_src VDD_SW VSS sg13g2_buf_1
Xsw5 sw5 sw5_src VDD_SW VSS sg13g2_buf_1
Xsw6 sw6 sw6_src VDD_SW VSS sg13g2_buf_1
Xsw7 sw7 sw7_src VDD_SW VSS sg13g2_buf_1
Xready_core ready_core ready_src VDD_SW VSS sg13g2_buf_1

Xchannel in0 in1 in2 in3 in4 in5 in6 in7 out sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 park en
+ ready_core pd ready por_n VDD_SW VDDA VDD VSS channel

* load por_n with the sequencer's reset gate
Xreset_gate reset_b VDD_SW por_n VDD_SW VSS sg13g2_nand2_1

* load out with the ADC and ready with an always-on input
Cload out VSS 5p
Xlisten ready_b ready VDRV VSS sg13g2_inv_1

.ends channel_rig
