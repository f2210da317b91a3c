motmux wake-up from power-down with the clock running, sequencer as its synthesised netlist under d_cosim
.include harness.sp
.include seq_cosim.sp

* KLU gave the same figures as the default solver at tt on the extracted buffer,
* in about 0.75 of the time
.option klu

* ramp the supplies with pd high, so the run starts from an all-zero operating point
Vvdda VDDA 0 pwl(0 0 100n {vdd})
Vvdd VDD 0 pwl(0 0 100n {vdd_logic})
Vdrive VDRV 0 pwl(0 0 100n {vdd_logic})

* channel 0 at the top of the range, channel 1 at the bottom
Vsrc0 src0 0 2.7
Vsrc1 src1 0 0.3
Vsrc2 src2 0 {vdd/2}
Vsrc3 src3 0 {vdd/2}
Vsrc4 src4 0 {vdd/2}
Vsrc5 src5 0 {vdd/2}
Vsrc6 src6 0 {vdd/2}
Vsrc7 src7 0 {vdd/2}

* wake at 150 ns, a 30 ns pd pulse between the clock edges at 2260 ns and 2322.5 ns,
* power-down from 4420 ns with channel 1 selected in it, wake again at 4620 ns
* Each wake window runs 2100 ns or more, the wake-up limit and the 100 ns that the settling
* measure needs, so a slow wake fails its window rather than being cut off. Power-down lasts
* 200 ns, since VDD_SW empties and the bias and buffer clamps settle within about 150 ns, and
* more time in it only adds steps.
Vclk clk_src 0 pulse(0 {vdd_logic} 10n 1n 1n 30.25n 62.5n)
Vrst rst_src 0 pwl(0 0 120n 0 121n {vdd_logic})
Vpd pd_src 0 pwl(0 {vdd_logic} 150n {vdd_logic} 151n 0 2275n 0 2276n {vdd_logic} 2305n {vdd_logic} 2306n 0
+ 4420n 0 4421n {vdd_logic} 4620n {vdd_logic} 4621n 0)
Vsel0 sel0_src 0 pwl(0 0 4519n 0 4520n {vdd_logic})
Vsel1 sel1_src 0 0
Vsel2 sel2_src 0 0

Xrig src0 src1 src2 src3 src4 src5 src6 src7 clk_src rst_src pd_src sel0_src sel1_src sel2_src
+ out ready VDDA VDD VDRV 0 rig

.csparam analog_half={vdd/2}

.control
set num_threads=1
save v(out) v(ready) v(xrig.pd) v(xrig.xdut.xchannel.on0) v(xrig.xdut.xchannel.park_hv)

* Let the step grow past the 1 ns print step, to keep CI within its budget. Against the
* 1 ns limit the wake windows came 3 to 9 ns earlier (under 0.7%) at the three corners,
* in two thirds of the time.
set nostepsizelimit

* ngspice cuts trtol to 1 for a deck with XSPICE devices unless xtrtol is set. At the
* default of 7 the worst window moved by 3.2 ns or less (0.2%) at tt, ss_cold and
* ff_hot, and each window by 8.4 ns or less (1%), in 0.6 of the time.
set xtrtol=7
tran 1n 6.73u

* mark each pd release
meas tran start_a when v(xrig.pd)=0.5 fall=1
meas tran pulse_s when v(xrig.pd)=0.5 rise=1 td=2000n
meas tran start_b when v(xrig.pd)=0.5 fall=1 td=2000n
meas tran sleep_s when v(xrig.pd)=0.5 rise=1 td=4000n
meas tran start_c when v(xrig.pd)=0.5 fall=1 td=4500n
echo "start_a = $&start_a" > wake.marks
echo "pulse_s = $&pulse_s" >> wake.marks
echo "start_b = $&start_b" >> wake.marks
echo "sleep_s = $&sleep_s" >> wake.marks
echo "start_c = $&start_c" >> wake.marks

* the short pulse must restart the sequencer
* ready is read only once pd is low again at 2306 ns, since the isolation gate holds it low
* while pd is high. A restarted sequencer keeps it low through the reset release, the
* synchroniser and the wake count, so it cannot raise ready again before about 3000 ns.
meas tran ready_before find v(ready) at=2250n
meas tran ready_restart max v(ready) from=2330n to=2850n
meas tran ready_again find v(ready) at=4400n
let pulse_restart = (ready_before gt 0.5) * (ready_restart lt 0.3) * (ready_again gt 0.5)
echo "pulse_restart = $&pulse_restart"

* gap from channel 0's switch opening to the park switch closing under the pulse
meas tran open_s when v(xrig.xdut.xchannel.on0)=analog_half fall=1 td=2200n
meas tran park_s when v(xrig.xdut.xchannel.park_hv)=analog_half rise=1 td=2200n
let pulse_gap_ns = 1e9 * (park_s - open_s)
echo "pulse_gap_ns = $&pulse_gap_ns"

set wr_singlescale
set wr_vecnames
wrdata wake.txt v(out)
.endc
.end
