motmux power-down current with the clock running, sequencer as its synthesised netlist under d_cosim
.include harness.sp
.include seq_cosim.sp

* KLU gave the same figures as the default solver at tt on the extracted buffer,
* in about 0.75 of the time
.option klu

* ramp the supplies with pd high, so the run starts from an all-zero operating point
Vvdda VDDA 0 pwl(0 0 100n {vdd})
Vvdd VDD 0 pwl(0 0 100n {vdd_logic})
Vdrive VDRV 0 pwl(0 0 100n {vdd_logic})

* channel 0 at 2.7 V for the entry, then every input at mid-supply
Vsrc0 src0 0 pwl(0 2.7 2000n 2.7 2100n {vdd/2})
Vsrc1 src1 0 {vdd/2}
Vsrc2 src2 0 {vdd/2}
Vsrc3 src3 0 {vdd/2}
Vsrc4 src4 0 {vdd/2}
Vsrc5 src5 0 {vdd/2}
Vsrc6 src6 0 {vdd/2}
Vsrc7 src7 0 {vdd/2}

* wake on channel 0, enter power-down mid-cycle at 1600 ns
Vclk clk_src 0 pulse(0 {vdd_logic} 10n 1n 1n 30.25n 62.5n)
Vrst rst_src 0 pwl(0 0 120n 0 121n {vdd_logic})
Vpd pd_src 0 pwl(0 {vdd_logic} 150n {vdd_logic} 151n 0 1600n 0 1601n {vdd_logic})
Vsel0 sel0_src 0 0
Vsel1 sel1_src 0 0
Vsel2 sel2_src 0 0

Xrig src0 src1 src2 src3 src4 src5 src6 src7 clk_src rst_src pd_src sel0_src sel1_src sel2_src
+ out ready VDDA VDD VDRV 0 rig

.csparam analog_half={vdd/2}

.control
set num_threads=1
save v(out) v(ready) v(xrig.in0) i(Vvdda) i(Vvdd) i(Vsrc0)
save v(xrig.xdut.xchannel.on0) v(xrig.xdut.xchannel.park_hv) v(xrig.xdut.xchannel.mux)
* The step is left uncapped, since against a 0.5 ns cap no figure moved by more than
* 0.01 nA or 0.01 mV at ss_cold.
set nostepsizelimit

* ngspice cuts trtol to 1 for a deck with XSPICE devices unless xtrtol is set. At the
* default of 7 the power-down current moved by 0.02 nA or less, the entry gap by 0.02 ns
* and the parked mux node by 0.01 mV at tt, ss_cold and ff_hot, in 0.65 of the time.
set xtrtol=7
tran 1n 4.52u

* disturbance of the selected input as the channel opens and the mux parks
meas tran ready_on find v(ready) at=1590n
meas tran input_low min v(xrig.in0) from=1600n to=1950n
meas tran input_high max v(xrig.in0) from=1600n to=1950n
let entry_disturb = 1000 * max(2.7 - input_low, input_high - 2.7)
echo "entry_disturb_mv = $&entry_disturb"

* gap from channel 0's switch opening to the park switch closing
* Channel 0 is the only switch closed at entry, so its gate is the last to fall.
meas tran open_s when v(xrig.xdut.xchannel.on0)=analog_half fall=1 td=1550n
meas tran park_s when v(xrig.xdut.xchannel.park_hv)=analog_half rise=1 td=1550n
let entry_gap_ns = 1e9 * (park_s - open_s)
echo "entry_gap_ns = $&entry_gap_ns"

* mux node held by the park switch, from 50 ns after it closes to the end
let held = time gt (park_s + 50n)
let mux_pd_mv = 1000 * vecmax(abs(v(xrig.xdut.xchannel.mux)) * held)
echo "mux_pd_mv = $&mux_pd_mv"

* net charge that the selected source delivers through the same window
meas tran entry_charge integ i(Vsrc0) from=1600n to=1950n
let entry_charge_pc = -1e12 * entry_charge
echo "entry_charge_pc = $&entry_charge_pc"

* average over sixteen clock cycles, two microseconds into power-down
meas tran vdda_avg avg i(Vvdda) from=3510n to=4510n
meas tran vdd_avg avg i(Vvdd) from=3510n to=4510n
meas tran ready_off max v(ready) from=1700n to=4510n
let ipd_vdda = -1e9 * vdda_avg
let ipd_vdd = -1e9 * vdd_avg
let ipd = ipd_vdda + ipd_vdd
let ready_low = (ready_on gt 0.5) * (ready_off lt 0.3)
echo "ready_was_high = $&ready_on"
echo "ready_low_in_pd = $&ready_low"
echo "ipd_vdda_na = $&ipd_vdda"
echo "ipd_vdd_na = $&ipd_vdd"
echo "ipd_na = $&ipd"
.endc
.end
