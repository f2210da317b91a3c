motmux power-down current with the kit-cell sequencer and the clock running
.include harness.sp
.include ../circuit/motmux_seq.sp

* VDD_SW never rises here, so the function bench's tightened truncation error is not needed
.option klu

* ramp the supplies with pd high and keep it high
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

* clock running, reset released, select on channel 5
Vclk clk_src 0 pulse(0 {vdd_logic} 10n 1n 1n 30.25n 62.5n)
Vrst rst_src 0 pwl(0 0 120n 0 121n {vdd_logic})
Vpd pd_src 0 {vdd_logic}
Vsel0 sel0_src 0 {vdd_logic}
Vsel1 sel1_src 0 0
Vsel2 sel2_src 0 {vdd_logic}

Xrig src0 src1 src2 src3 src4 src5 src6 src7 clk_src rst_src pd_src sel0_src sel1_src sel2_src
+ out ready VDDA VDD VDRV 0 rig

.control
set num_threads=1
save i(Vvdda) i(Vvdd) v(xrig.xdut.vdd_sw)
set nostepsizelimit
tran 1n 0.81u

* average over eight clock cycles
meas tran vdda_avg avg i(Vvdda) from=310n to=810n
meas tran vdd_avg avg i(Vvdd) from=310n to=810n
meas tran vdd_sw_max max v(xrig.xdut.vdd_sw) from=310n to=810n
let ipd_vdda = -1e9 * vdda_avg
let ipd_vdd = -1e9 * vdd_avg
let ipd = ipd_vdda + ipd_vdd
let vdd_sw_mv = 1000 * vdd_sw_max
echo "vdd_sw_max_mv = $&vdd_sw_mv"
echo "ipd_vdda_na = $&ipd_vdda"
echo "ipd_vdd_na = $&ipd_vdd"
echo "ipd_na = $&ipd"
.endc
.end
