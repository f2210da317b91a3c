motmux wake-up from power-down with the clock running
.include harness.sp
.option trtol=1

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

* wake at 150 ns, a 30 ns pd pulse between clock edges at 2400 ns,
* power-down from 4500 ns with channel 1 selected, wake again at 4900 ns
Vclk clk_src 0 pulse(0 {vdd_logic} 10n 1n 1n 30.25n 62.5n)
Vrst rst_src 0 pwl(0 0 120n 0 121n {vdd_logic})
Vpd pd_src 0 pwl(0 {vdd_logic} 150n {vdd_logic} 151n 0 2400n 0 2401n {vdd_logic} 2430n {vdd_logic} 2431n 0
+ 4500n 0 4501n {vdd_logic} 4900n {vdd_logic} 4901n 0)
Vsel0 sel0_src 0 pwl(0 0 4619n 0 4620n {vdd_logic})
Vsel1 sel1_src 0 0
Vsel2 sel2_src 0 0

Xrig src0 src1 src2 src3 src4 src5 src6 src7 clk_src rst_src pd_src sel0_src sel1_src sel2_src
+ out ready VDDA VDD VDRV 0 rig

.control
set num_threads=1
save v(out) v(ready) v(xrig.pd)
* The kit's MOS models stop with 'timestep too small' at clock edges unless the
* step is held to 0.5 ns and the truncation error is tightened (.option trtol=1).
tran 1n 7u 0 0.5n

* mark each pd release
meas tran start_a when v(xrig.pd)=0.5 fall=1
meas tran pulse_s when v(xrig.pd)=0.5 rise=1 td=2000n
meas tran start_b when v(xrig.pd)=0.5 fall=1 td=2000n
meas tran sleep_s when v(xrig.pd)=0.5 rise=1 td=4000n
meas tran start_c when v(xrig.pd)=0.5 fall=1 td=4600n
echo "start_a = $&start_a" > wake.marks
echo "pulse_s = $&pulse_s" >> wake.marks
echo "start_b = $&start_b" >> wake.marks
echo "sleep_s = $&sleep_s" >> wake.marks
echo "start_c = $&start_c" >> wake.marks

* the short pulse must restart the sequencer, so ready drops
meas tran ready_before find v(ready) at=2390n
meas tran ready_after min v(ready) from=2430n to=2800n
let pulse_restart = (ready_before gt 0.5) * (ready_after lt 0.3)
echo "pulse_restart = $&pulse_restart"

set wr_singlescale
set wr_vecnames
wrdata wake.txt v(out)
.endc
.end
