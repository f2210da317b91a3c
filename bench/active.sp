motmux active supply current and pd pulse restart
.include harness.sp
.include ../circuit/motmux_seq.sp

* The kit's MOS models stop with 'timestep too small' on clock edges while VDD_SW
* rises, unless the truncation error is tightened (trtol=1). Without it this deck
* stopped at tt too, at 3.26 us after the pd pulse. KLU factors the whole circuit's
* matrix over 30 times faster than the default Sparse 1.3. The step may grow to 5 ns
* between edges, as in the function bench.
.option trtol=1 klu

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

* wake on channel 0 with the clock running, then a 30 ns pd pulse at 2275 ns,
* between the rising clock edges at 2260 and 2322.5 ns
Vclk clk_src 0 pulse(0 {vdd_logic} 10n 1n 1n 30.25n 62.5n)
Vrst rst_src 0 pwl(0 0 120n 0 121n {vdd_logic})
Vpd pd_src 0 pwl(0 {vdd_logic} 150n {vdd_logic} 151n 0 2275n 0 2276n {vdd_logic} 2305n {vdd_logic} 2306n 0)
Vsel0 sel0_src 0 0
Vsel1 sel1_src 0 0
Vsel2 sel2_src 0 0

Xrig src0 src1 src2 src3 src4 src5 src6 src7 clk_src rst_src pd_src sel0_src sel1_src sel2_src
+ out ready VDDA VDD VDRV 0 rig

.control
set num_threads=1
save v(ready) v(xrig.pd) i(Vvdda) i(Vvdd)
tran 1n 3.30u 0 5n

* average over sixteen clock cycles, 300 ns after ready rises at tt
meas tran ready_on find v(ready) at=1250n
meas tran vdda_avg avg i(Vvdda) from=1260n to=2260n
meas tran vdd_avg avg i(Vvdd) from=1260n to=2260n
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
  echo "active: ready is low at 1250 ns, so the channel never connected"
end

* check the restart
* ready must be high before the pulse and again at the end. The reset release, the
* synchroniser and the wake count take about 830 ns from the fall of pd at tt, so
* ready must also stay low for the first 500 ns of them.
meas tran pulse_fall when v(xrig.pd)=0.6 fall=1 td=2270n
let restart_end = pulse_fall + 500n
meas tran ready_before find v(ready) at=2270n
meas tran ready_restart max v(ready) from=$&pulse_fall to=$&restart_end
meas tran ready_back min v(ready) from=3250n to=3300n
let pulse_restart = (ready_before gt 0.6) * (ready_restart lt 0.3) * (ready_back gt 0.6)
echo "pulse_restart = $&pulse_restart"
.endc
.end
