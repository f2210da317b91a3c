motmux function: wake, then select each channel in turn
.include harness.sp
.include ../circuit/motmux_seq.sp

* The kit's MOS models stop with 'timestep too small' at ss_cold, on the first clock
* edges while VDD_SW rises and on select edges, unless the truncation error is
* tightened (trtol=1). KLU factors the whole circuit's matrix over 30 times faster
* than the default Sparse 1.3. The step may grow to 5 ns between edges, against the
* 1 ns print step, which at ss_cold moved no channel's error by more than 4 uV in
* 0.92 of the time.
.option trtol=1 klu

* ramp the supplies with pd high, so the run starts from an all-zero operating point
Vvdda VDDA 0 pwl(0 0 100n {vdd})
Vvdd VDD 0 pwl(0 0 100n {vdd_logic})
Vdrive VDRV 0 pwl(0 0 100n {vdd_logic})

* channel inputs spread over 0.3 to 2.7 V
Vsrc0 src0 0 0.3
Vsrc1 src1 0 0.642857
Vsrc2 src2 0 0.985714
Vsrc3 src3 0 1.328571
Vsrc4 src4 0 1.671429
Vsrc5 src5 0 2.014286
Vsrc6 src6 0 2.357143
Vsrc7 src7 0 2.7

* clock, reset and power-down; sel moves mid-cycle, one channel every 250 ns from 1307 ns
* Channel 0 is within 1 mV of its input about 1.1 us into the run at ss_cold, so the
* first select follows at 1307 ns.
* A dwell of four clock periods leaves about 200 ns from the break-before-make gap
* to the sample, enough for an adjacent step of 0.34 V to settle well within 9 mV at
* ss_cold. Whole periods keep every select change at one clock phase.
Vclk clk_src 0 pulse(0 {vdd_logic} 10n 1n 1n 30.25n 62.5n)
Vrst rst_src 0 pwl(0 0 120n 0 121n {vdd_logic})
Vpd pd_src 0 pwl(0 {vdd_logic} 150n {vdd_logic} 151n 0)
Vsel0 sel0_src 0 pwl(0 0 1307n 0 1308n {vdd_logic} 1557n {vdd_logic} 1558n 0 1807n 0 1808n {vdd_logic}
+ 2057n {vdd_logic} 2058n 0 2307n 0 2308n {vdd_logic} 2557n {vdd_logic} 2558n 0 2807n 0 2808n {vdd_logic})
Vsel1 sel1_src 0 pwl(0 0 1557n 0 1558n {vdd_logic} 2057n {vdd_logic} 2058n 0 2557n 0 2558n {vdd_logic})
Vsel2 sel2_src 0 pwl(0 0 2057n 0 2058n {vdd_logic})

Xrig src0 src1 src2 src3 src4 src5 src6 src7 clk_src rst_src pd_src sel0_src sel1_src sel2_src
+ out ready VDDA VDD VDRV 0 rig

.control
set num_threads=1
save v(out) v(ready)
tran 1n 3.06u 0 5n

* sample each channel just before the next select
meas tran out0 find v(out) at=1.30u
meas tran out1 find v(out) at=1.55u
meas tran out2 find v(out) at=1.80u
meas tran out3 find v(out) at=2.05u
meas tran out4 find v(out) at=2.30u
meas tran out5 find v(out) at=2.55u
meas tran out6 find v(out) at=2.80u
meas tran out7 find v(out) at=3.05u
meas tran ready_at_end find v(ready) at=3.05u

let error0 = 1000 * (out0 - 0.3)
let error1 = 1000 * (out1 - 0.642857)
let error2 = 1000 * (out2 - 0.985714)
let error3 = 1000 * (out3 - 1.328571)
let error4 = 1000 * (out4 - 1.671429)
let error5 = 1000 * (out5 - 2.014286)
let error6 = 1000 * (out6 - 2.357143)
let error7 = 1000 * (out7 - 2.7)

* count channels within 9 mV of their input
let channels = (abs(error0) lt 9) + (abs(error1) lt 9) + (abs(error2) lt 9) + (abs(error3) lt 9)
let channels = channels + (abs(error4) lt 9) + (abs(error5) lt 9) + (abs(error6) lt 9) + (abs(error7) lt 9)
let ready_high = ready_at_end gt 0.6
let channels = channels * ready_high

echo "channel0_error_mv = $&error0"
echo "channel1_error_mv = $&error1"
echo "channel2_error_mv = $&error2"
echo "channel3_error_mv = $&error3"
echo "channel4_error_mv = $&error4"
echo "channel5_error_mv = $&error5"
echo "channel6_error_mv = $&error6"
echo "channel7_error_mv = $&error7"
echo "ready_high = $&ready_high"
echo "channels_ok = $&channels"
.endc
.end
