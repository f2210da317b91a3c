level shifter delays and static current

* supplies, with sense sources on the shifter
Vanalog vdda 0 {vdd}
Vlogic vddl 0 {vdd_logic}
Vsense_analog vdda vdda_dut 0
Vsense_logic vddl vddl_dut 0

* drive in through a kit inverter, on at 50 ns, off at 700 ns, on at 900 ns
* force off with in high at 1 us
Vstimulus stimulus 0 pwl(0 {vdd_logic} 50n {vdd_logic} 50.2n 0 700n 0 700.2n {vdd_logic} 900n {vdd_logic} 900.2n 0)
Xdriver in stimulus vddl 0 sg13g2_inv_1
Vpower_down pd_hv 0 pwl(0 0 1000n 0 1002n {vdd})

* device under test
Xdut in pd_hv out out_b vddl_dut vdda_dut 0 lshift

* load with one tgate, both ends at mid-supply, and the wiring
Vmid mid 0 {vdd/2}
Xload mid mid out out_b vdda 0 tgate
Cwire_out out 0 30f
Cwire_out_b out_b 0 30f

.control
set num_threads=1
tran 10p 1150n 0 0.1n

* read the supplies
meas tran va find v(vdda) at=10n
meas tran vl find v(vddl) at=10n
let ha = va/2
let hl = vl/2

* time the turn-on
let m = (time gt 40n) * (time lt 700n) * (v(in) gt hl)
let t_in_on = vecmin(time*m + 50n*(1-m))
let m = (time gt t_in_on) * (time lt 700n) * (v(out) gt ha)
let t_out_on = vecmin(time*m + 700n*(1-m))
let ton_ns = 1e9*(t_out_on - t_in_on)

* time the turn-off
let m = (time gt 690n) * (time lt 900n) * (v(in) lt hl)
let t_in_off = vecmin(time*m + 700n*(1-m))
let m = (time gt t_in_off) * (time lt 900n) * (v(out) lt ha)
let t_out_off = vecmin(time*m + 900n*(1-m))
let toff_ns = 1e9*(t_out_off - t_in_off)
let bbm_gap_ns = ton_ns - toff_ns

* time the forced turn-off with in high
let m = (time gt 990n) * (v(pd_hv) gt ha)
let t_pd = vecmin(time*m + 1000n*(1-m))
let m = (time gt t_pd) * (v(out) lt ha)
let t_out_pd = vecmin(time*m + 1150n*(1-m))
let tpd_ns = 1e9*(t_out_pd - t_pd)

* take the worst static current of the on, off and forced states
* The on state is held for 650 ns because the delay capacitor keeps drawing
* displacement current from VDDA for about 400 ns after turn-on.
let isupply = i(Vsense_analog) + i(Vsense_logic)
meas tran i_on avg isupply from=650n to=700n
meas tran i_off avg isupply from=850n to=900n
meas tran i_forced avg isupply from=1100n to=1150n
let istatic_na = 1e9*abs(i_on)
if abs(i_off) gt abs(i_on)
  let istatic_na = 1e9*abs(i_off)
end
if 1e9*abs(i_forced) gt istatic_na
  let istatic_na = 1e9*abs(i_forced)
end

echo "ton_ns = $&ton_ns"
echo "toff_ns = $&toff_ns"
echo "bbm_gap_ns = $&bbm_gap_ns"
echo "tpd_ns = $&tpd_ns"
echo "istatic_na = $&istatic_na"
.endc
.end
