motmux active supply current
.include harness.sp
.option trtol=1

* ramp the supplies with pd high, so the run starts from an all-zero operating point
Vvdda VDDA 0 pwl(0 0 100n {vdd})
Vvdd VDD 0 pwl(0 0 100n {vdd_logic})
Vdrive VDRV 0 pwl(0 0 100n {vdd_logic})

* every input at mid-supply
Vsrc0 src0 0 {vdd/2}
Vsrc1 src1 0 {vdd/2}
Vsrc2 src2 0 {vdd/2}
Vsrc3 src3 0 {vdd/2}
Vsrc4 src4 0 {vdd/2}
Vsrc5 src5 0 {vdd/2}
Vsrc6 src6 0 {vdd/2}
Vsrc7 src7 0 {vdd/2}

* wake on channel 0 with the clock running
Vclk clk_src 0 pulse(0 {vdd_logic} 10n 1n 1n 30.25n 62.5n)
Vrst rst_src 0 pwl(0 0 120n 0 121n {vdd_logic})
Vpd pd_src 0 pwl(0 {vdd_logic} 150n {vdd_logic} 151n 0)
Vsel0 sel0_src 0 0
Vsel1 sel1_src 0 0
Vsel2 sel2_src 0 0

Xrig src0 src1 src2 src3 src4 src5 src6 src7 clk_src rst_src pd_src sel0_src sel1_src sel2_src
+ out ready VDDA VDD VDRV 0 rig

.control
set num_threads=1
save v(ready) i(Vvdda) i(Vvdd)
* The kit's MOS models stop with 'timestep too small' at clock edges unless the
* step is held to 0.5 ns and the truncation error is tightened (.option trtol=1).
tran 1n 2.52u 0 0.5n

* average over sixteen clock cycles once ready
meas tran ready_on find v(ready) at=1500n
meas tran vdda_avg avg i(Vvdda) from=1510n to=2510n
meas tran vdd_avg avg i(Vvdd) from=1510n to=2510n
let iactive_vdda = -1e6 * vdda_avg
let iactive_vdd = -1e6 * vdd_avg
echo "ready_was_high = $&ready_on"
echo "iactive_vdda_ua = $&iactive_vdda"
echo "iactive_vdd_ua = $&iactive_vdd"

* count the current only with the channel connected
if ready_on gt 0.5
  let iactive = iactive_vdda + iactive_vdd
  echo "iactive_ua = $&iactive"
else
  echo "active: ready is low at 1500 ns, so the channel never connected"
end
.endc
.end
