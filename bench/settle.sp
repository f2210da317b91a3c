motmux settling: channel change from 0.3 V to 2.7 V
.include harness.sp
.include seq_static.sp

* Factor with KLU. Under the global reltol the default Sparse 1.3 slews this step
* about 70 ns early at ss_cold, and at reltol=1e-6 both solvers agree with KLU.
.option klu

* ramp the supplies with pd high, so the run starts from an all-zero operating point
Vvdda VDDA 0 pwl(0 0 100n {vdd})
Vvdd VDD 0 pwl(0 0 100n {vdd_logic})
Vdrive VDRV 0 pwl(0 0 100n {vdd_logic})

* channel 0 low, channel 1 high, the rest at mid-supply
Vsrc0 src0 0 0.3
Vsrc1 src1 0 2.7
Vsrc2 src2 0 {vdd/2}
Vsrc3 src3 0 {vdd/2}
Vsrc4 src4 0 {vdd/2}
Vsrc5 src5 0 {vdd/2}
Vsrc6 src6 0 {vdd/2}
Vsrc7 src7 0 {vdd/2}

* release pd at 150 ns
Vpd pd_src 0 pwl(0 {vdd_logic} 150n {vdd_logic} 151n 0)

* The shifters are driven from kit cells instead of the sequencer. The steps follow
* the sequencer at tt with a 16 MHz clock: en on the rising edge at 385 ns, channel 0
* with park low eight edges later at 885 ns, and ready_core on the next edge. The
* change to channel 1 lands on the edge at 1572.5 ns, where the sequencer registers
* a select that moved at 1557 ns, and both switch lines move on that one edge.
* ready_core is low for that one clock cycle. The falling change back to channel 0
* lands on the edge at 2697.5 ns, after the rising window's 1100 ns.
Ven en_src 0 pwl(0 0 385n 0 386n {vdd_logic})
Vpark park_src 0 pwl(0 0 100n {vdd_logic} 885n {vdd_logic} 886n 0)
Vsw0 sw0_src 0 pwl(0 0 885n 0 886n {vdd_logic} 1572.5n {vdd_logic} 1573.5n 0 2697.5n 0 2698.5n {vdd_logic})
Vsw1 sw1_src 0 pwl(0 0 1572.5n 0 1573.5n {vdd_logic} 2697.5n {vdd_logic} 2698.5n 0)
Vsw2 sw2_src 0 0
Vsw3 sw3_src 0 0
Vsw4 sw4_src 0 0
Vsw5 sw5_src 0 0
Vsw6 sw6_src 0 0
Vsw7 sw7_src 0 0
Vready ready_src 0 pwl(0 0 947.5n 0 948.5n {vdd_logic} 1572.5n {vdd_logic} 1573.5n 0 1635n 0 1636n {vdd_logic}
+ 2697.5n {vdd_logic} 2698.5n 0 2760n 0 2761n {vdd_logic})

* hold the clock, reset and select inputs low
Vhold hold 0 0

Xrig src0 src1 src2 src3 src4 src5 src6 src7 hold hold pd_src hold hold hold
+ out ready VDDA VDD VDRV 0 rig

.control
set num_threads=1
save v(out) v(src1) v(sw1_src) v(xrig.xdut.xchannel.on0) v(xrig.xdut.xchannel.on1)
+ v(xrig.in0) v(xrig.in1) i(Vsrc0) i(Vsrc1) v(xrig.xdut.xchannel.mux) v(xrig.xdut.xchannel.xgate0.well)
+ @n.xrig.xdut.xchannel.xgate0.xmp1.nsg13_hv_pmos[ijs] @n.xrig.xdut.xchannel.xgate0.xmp1.nsg13_hv_pmos[ijd]
+ @n.xrig.xdut.xchannel.xgate0.xmp2.nsg13_hv_pmos[ijs] @n.xrig.xdut.xchannel.xgate0.xmp2.nsg13_hv_pmos[ijd]
* The rising window runs 1.1 us, room for a settling time at the 1000 ns limit and
* the measure's 100 ns hold. The falling change then runs 1 us.
tran 1n 3.7u

* start at the edge that moves the switch lines, and aim at the selected source
meas tran start_s when v(sw1_src)=0.5 rise=1
meas tran target_s find v(src1) at=1557n
meas tran fall_s when v(sw1_src)=0.5 fall=1
echo "start_s = $&start_s" > settle.marks
echo "target_s = $&target_s" >> settle.marks
echo "fall_s = $&fall_s" >> settle.marks

* break-before-make gap between the two switches
meas tran open_s when v(xrig.xdut.xchannel.on0)=1.5 fall=1 td=1557n
meas tran close_s when v(xrig.xdut.xchannel.on1)=1.5 rise=1 td=1557n
let bbm_gap = (close_s - open_s) * 1e9
echo "bbm_gap_ns = $&bbm_gap"

* disturbance of both inputs and the charge that each source delivers over the change
meas tran new_low min v(xrig.in1) from=1557n to=2572n
meas tran old_low min v(xrig.in0) from=1557n to=2572n
meas tran old_high max v(xrig.in0) from=1557n to=2572n
meas tran new_charge integ i(Vsrc1) from=1557n to=2572n
meas tran old_charge integ i(Vsrc0) from=1557n to=2572n
let change_new_disturb_mv = 1000 * (2.7 - new_low)
let change_old_disturb_mv = 1000 * max(0.3 - old_low, old_high - 0.3)
let change_new_charge_pc = -1e12 * new_charge
let change_old_charge_pc = -1e12 * old_charge
echo "change_new_disturb_mv = $&change_new_disturb_mv"
echo "change_old_disturb_mv = $&change_old_disturb_mv"
echo "change_new_charge_pc = $&change_new_charge_pc"
echo "change_old_charge_pc = $&change_old_charge_pc"

* the same on the falling change back to channel 0
meas tran fall_new_high max v(xrig.in0) from=2682n to=3697n
meas tran fall_old_low min v(xrig.in1) from=2682n to=3697n
meas tran fall_old_high max v(xrig.in1) from=2682n to=3697n
meas tran fall_new_charge integ i(Vsrc0) from=2682n to=3697n
meas tran fall_old_charge integ i(Vsrc1) from=2682n to=3697n
let fall_new_disturb_mv = 1000 * (fall_new_high - 0.3)
let fall_old_disturb_mv = 1000 * max(2.7 - fall_old_low, fall_old_high - 2.7)
let fall_new_charge_pc = -1e12 * fall_new_charge
let fall_old_charge_pc = -1e12 * fall_old_charge
echo "fall_new_disturb_mv = $&fall_new_disturb_mv"
echo "fall_old_disturb_mv = $&fall_old_disturb_mv"
echo "fall_new_charge_pc = $&fall_new_charge_pc"
echo "fall_old_charge_pc = $&fall_old_charge_pc"

* forward bias of the new channel's switch PMOS junctions on the falling change
* The mux node is still high when the new well leaves VDDA for the low input. PSP's
* junction currents are positive when forward-biased.
let mux_over_well = v(xrig.xdut.xchannel.mux) - v(xrig.xdut.xchannel.xgate0.well)
meas tran forward_v max mux_over_well from=2682n to=3697n
meas tran junction_1s max @n.xrig.xdut.xchannel.xgate0.xmp1.nsg13_hv_pmos[ijs] from=2682n to=3697n
meas tran junction_1d max @n.xrig.xdut.xchannel.xgate0.xmp1.nsg13_hv_pmos[ijd] from=2682n to=3697n
meas tran junction_2s max @n.xrig.xdut.xchannel.xgate0.xmp2.nsg13_hv_pmos[ijs] from=2682n to=3697n
meas tran junction_2d max @n.xrig.xdut.xchannel.xgate0.xmp2.nsg13_hv_pmos[ijd] from=2682n to=3697n
let fall_junction_forward_mv = 1000 * forward_v
let fall_junction_peak_na = 1e9 * max(max(junction_1s, junction_1d), max(junction_2s, junction_2d))
echo "fall_junction_forward_mv = $&fall_junction_forward_mv"
echo "fall_junction_peak_na = $&fall_junction_peak_na"

set wr_singlescale
set wr_vecnames
wrdata settle.txt v(out)
.endc
.end
