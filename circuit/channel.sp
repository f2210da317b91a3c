* motmux analog channel
.subckt channel in0 in1 in2 in3 in4 in5 in6 in7 out sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 park en
+ ready_core pd ready por_n VDD_SW VDDA VDD VSS

* pad protection
Xpad0 in0 core0 VDDA VSS padprot
Xpad1 in1 core1 VDDA VSS padprot
Xpad2 in2 core2 VDDA VSS padprot
Xpad3 in3 core3 VDDA VSS padprot
Xpad4 in4 core4 VDDA VSS padprot
Xpad5 in5 core5 VDDA VSS padprot
Xpad6 in6 core6 VDDA VSS padprot
Xpad7 in7 core7 VDDA VSS padprot

* channel switches
Xgate0 core0 mux on0 off0 VDDA VSS tgate
Xgate1 core1 mux on1 off1 VDDA VSS tgate
Xgate2 core2 mux on2 off2 VDDA VSS tgate
Xgate3 core3 mux on3 off3 VDDA VSS tgate
Xgate4 core4 mux on4 off4 VDDA VSS tgate
Xgate5 core5 mux on5 off5 VDDA VSS tgate
Xgate6 core6 mux on6 off6 VDDA VSS tgate
Xgate7 core7 mux on7 off7 VDDA VSS tgate

* break-before-make shifters
Xshift0 sw0 pd_hv VSS on0 off0 VDD_SW VDDA VSS lshift
Xshift1 sw1 pd_hv VSS on1 off1 VDD_SW VDDA VSS lshift
Xshift2 sw2 pd_hv VSS on2 off2 VDD_SW VDDA VSS lshift
Xshift3 sw3 pd_hv VSS on3 off3 VDD_SW VDDA VSS lshift
Xshift4 sw4 pd_hv VSS on4 off4 VDD_SW VDDA VSS lshift
Xshift5 sw5 pd_hv VSS on5 off5 VDD_SW VDDA VSS lshift
Xshift6 sw6 pd_hv VSS on6 off6 VDD_SW VDDA VSS lshift
Xshift7 sw7 pd_hv VSS on7 off7 VDD_SW VDDA VSS lshift
Xshiften en pd_hv VSS en_hv en_b_hv VDD_SW VDDA VSS lshift

* park shifter, forced on in power-down
* pd_hv closes the park switch only through the shifter's delayed rising edge, so on entry
* and under a short pd pulse it closes after every channel switch has opened.
Xshiftpark park VSS pd_hv park_hv unpark_hv VDD_SW VDDA VSS lshift

* power control and ready isolation
Xpower pd ready_core ready pd_hv VDD_SW por_n VDD VDDA VSS pwrctl

* bias and buffer
Xbias en_hv en_b_hv ibn ibp VDDA VSS bias
Xbuffer mux out out en_hv en_b_hv park_hv ibn ibp VDDA VSS buffer

* wire load estimate
Cwire_mux mux VSS 40f $ 250 um Metal2 trunk past eight switches and the buffer input
Cwire_out out VSS 30f $ 150 um output line to the pin
Cwire_couple01 core0 core1 4f $ adjacent input lines, 80 um side by side at minimum space
Cwire_couple12 core1 core2 4f
Cwire_couple23 core2 core3 4f
Cwire_couple34 core3 core4 4f
Cwire_couple45 core4 core5 4f
Cwire_couple56 core5 core6 4f
Cwire_couple67 core6 core7 4f
Cwire_tap0 core0 mux 1f $ each input line crossing the mux trunk
Cwire_tap1 core1 mux 1f
Cwire_tap2 core2 mux 1f
Cwire_tap3 core3 mux 1f
Cwire_tap4 core4 mux 1f
Cwire_tap5 core5 mux 1f
Cwire_tap6 core6 mux 1f
Cwire_tap7 core7 mux 1f
Cwire_sw0 sw0 VSS 15f $ select lines from the sequencer to the shifters
Cwire_sw1 sw1 VSS 15f
Cwire_sw2 sw2 VSS 15f
Cwire_sw3 sw3 VSS 15f
Cwire_sw4 sw4 VSS 15f
Cwire_sw5 sw5 VSS 15f
Cwire_sw6 sw6 VSS 15f
Cwire_sw7 sw7 VSS 15f
Cwire_en en_hv VSS 20f $ enable line to bias and buffer
Cwire_pd pd_hv VSS 60f $ power-down line along ten shifters
Cwire_ibn ibn VSS 20f $ bias line from the bias to the buffer
Cwire_ibp ibp VSS 20f $ bias line from the bias to the buffer

.ends channel
