power control timing and power-down current

* supplies, with sense sources on the block
Vanalog vdda 0 {vdd}
Vlogic vdd 0 {vdd_logic}
Vbench vbench 0 {vdd_logic}
Vsense_analog vdda vdda_dut 0
Vsense_logic vdd vdd_dut 0

* drive pd through a kit inverter on the bench supply
* wake at 200 ns, sleep at 700 ns, wake at 1000 ns, sleep at 2000 ns
* The 30 ns pulse at 1520 ns falls between the rising clock edges at 1510 and 1572.5 ns.
Vstimulus stimulus 0 pwl(0 0 200n 0 200.2n {vdd_logic} 700n {vdd_logic} 700.2n 0 1000n 0 1000.2n {vdd_logic} 1520n {vdd_logic} 1520.2n 0 1550n 0 1550.2n {vdd_logic} 2000n {vdd_logic} 2000.2n 0)
Xdriver pd stimulus vbench 0 sg13g2_inv_1

* device under test
Xdut pd ready_core ready pd_hv vdd_sw por_n vdd_dut vdda_dut 0 pwrctl

* stand in for the sequencer on VDD_SW: a clocked counter, its ready output, its
* average current and the rest of its reset pins
Vclock clock 0 pulse(0 {vdd_logic} 10n 0.5n 0.5n 30.75n 62.5n)
Xbit0 q0 q0_b clock q0_b por_n vdd_sw 0 sg13g2_dfrbp_1
Xbit1 q1 q1_b q0_b q1_b por_n vdd_sw 0 sg13g2_dfrbp_1
Xready ready_core por_n vdd_sw 0 sg13g2_buf_1
Rlogic vdd_sw 0 400k
Clogic vdd_sw 0 2p
Creset por_n 0 100f

* load pd_hv with ten shifters and its wiring, ready with its pin
Cpd_hv pd_hv 0 200f
Cready ready 0 20f

* Tighten the truncation error, because at ff, 105 C with VDDA 3.0 V the kit's
* MOS models otherwise stop with 'timestep too small' at a clock edge.
.option trtol=1

.control
set num_threads=1
tran 10p 3u 0 0.2n

* read the supplies
meas tran va find v(vdda) at=10n
meas tran vl find v(vdd) at=10n
let ha = va/2
let hl = vl/2

* time VDD_SW and the reset release after the first wake
* VDD_SW counts as up at 90% of VDD, por_n as released at half of VDD.
let m = (time gt 190n) * (v(pd) lt hl)
let t_wake = vecmin(time*m + 200n*(1-m))
let m = (time gt t_wake) * (time lt 700n) * (v(vdd_sw) gt 0.9*vl)
let t_up = vecmin(time*m + 700n*(1-m))
let vddsw_up_ns = 1e9*(t_up - t_wake)
let m = (time gt t_up) * (time lt 700n) * (v(por_n) gt hl)
let t_release = vecmin(time*m + 700n*(1-m))
let por_release_ns = 1e9*(t_release - t_up)

* time the reset assertion
let m = (time gt 690n) * (v(pd_hv) gt ha)
let t_sleep = vecmin(time*m + 700n*(1-m))
let m = (time gt t_sleep) * (time lt 1000n) * (v(por_n) lt hl)
let t_assert = vecmin(time*m + 1000n*(1-m))
let por_assert_ns = 1e9*(t_assert - t_sleep)

* measure how long a 30 ns pulse holds the reset
let m = (time gt 1500n) * (time lt 2000n) * (v(por_n) lt hl)
let t_low = vecmin(time*m + 2000n*(1-m))
let m = (time gt t_low) * (time lt 2000n) * (v(por_n) gt hl)
let t_high = vecmin(time*m + 2000n*(1-m))
let por_low_pulse_ns = 1e9*(t_high - t_low)

* take the power-down current at the end
meas tran i_analog avg i(Vsense_analog) from=2.5u to=3u
meas tran i_logic avg i(Vsense_logic) from=2.5u to=3u
let ipd_vdda_na = 1e9*abs(i_analog)
let ipd_vdd_na = 1e9*abs(i_logic)
let ipd_na = 1e9*abs(i_analog + i_logic)

echo "vddsw_up_ns = $&vddsw_up_ns"
echo "por_release_ns = $&por_release_ns"
echo "por_assert_ns = $&por_assert_ns"
echo "por_low_pulse_ns = $&por_low_pulse_ns"
echo "ipd_na = $&ipd_na"
echo "ipd_vdd_na = $&ipd_vdd_na"
echo "ipd_vdda_na = $&ipd_vdda_na"
.endc
.end
