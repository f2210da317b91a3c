motmux settling: channel change from 0.3 V to 2.7 V
.include harness.sp
.option trtol=1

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

* wake on channel 0, then select channel 1 mid-cycle at 1557 ns
Vclk clk_src 0 pulse(0 {vdd_logic} 10n 1n 1n 30.25n 62.5n)
Vrst rst_src 0 pwl(0 0 120n 0 121n {vdd_logic})
Vpd pd_src 0 pwl(0 {vdd_logic} 150n {vdd_logic} 151n 0)
Vsel0 sel0_src 0 pwl(0 0 1557n 0 1558n {vdd_logic})
Vsel1 sel1_src 0 0
Vsel2 sel2_src 0 0

Xrig src0 src1 src2 src3 src4 src5 src6 src7 clk_src rst_src pd_src sel0_src sel1_src sel2_src
+ out ready VDDA VDD VDRV 0 rig

.control
set num_threads=1
save v(out) v(xrig.clk) v(xrig.xdut.on0) v(xrig.xdut.on1)
* The kit's MOS models stop with 'timestep too small' at clock edges unless the
* step is held to 0.5 ns and the truncation error is tightened (.option trtol=1).
tran 1n 4.1u 0 0.5n

* start at the clock edge that registers the new select
meas tran start_s when v(xrig.clk)=0.5 rise=1 td=1557n
echo "start_s = $&start_s" > settle.marks

* break-before-make gap between the two switches
meas tran open_s when v(xrig.xdut.on0)=1.5 fall=1 td=1557n
meas tran close_s when v(xrig.xdut.on1)=1.5 rise=1 td=1557n
let bbm_gap = (close_s - open_s) * 1e9
echo "bbm_gap_ns = $&bbm_gap"

set wr_singlescale
set wr_vecnames
wrdata settle.txt v(out)
.endc
.end
