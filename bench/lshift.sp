level shifter delays and static current

* supplies, with sense sources on each shifter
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
Xdut in pd_hv 0 out out_b vddl_dut vdda_dut 0 lshift

* load with one tgate, both ends at mid-supply, and the wiring
Vmid mid 0 {vdd/2}
Xload mid mid out out_b vdda 0 tgate
Cwire_out out 0 30f
Cwire_out_b out_b 0 30f

* park shifters with their input and logic supply at 0 V, as with VDD_SW off in power-down
* Both power up on a VDDA ramp, since a DC operating point left this latch at mid-level.
* The first is forced on by pd_hv at 1 us and must stay off until then. The second has
* its forcing input on its VDDA, as pwrctl's pd_hv rises with VDDA, and must come up on.
Vpark_analog vdda_ramp 0 pwl(0 0 100n {vdd})
Vsense_park vdda_ramp vdda_park 0
Vsense_park_up vdda_ramp vdda_park_up 0
Xpark 0 0 pd_hv park park_b 0 vdda_park 0 lshift
Xpark_up 0 0 vdda_ramp park_up park_up_b 0 vdda_park_up 0 lshift

* load each with the buffer's park switch and the wiring
XMpark mid park 0 0 sg13_hv_nmos w=2u l=0.45u
XMpark_up mid park_up 0 0 sg13_hv_nmos w=2u l=0.45u
Cwire_park park 0 30f
Cwire_park_b park_b 0 30f
Cwire_park_up park_up 0 30f
Cwire_park_up_b park_up_b 0 30f

.control
set num_threads=1
tran 10p 1650n 0 0.1n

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
let t_out_pd = vecmin(time*m + 1650n*(1-m))
let tpd_ns = 1e9*(t_out_pd - t_pd)

* check the park shifters' power-up states
meas tran park_before find v(park) at=990n
meas tran park_up_before find v(park_up) at=990n
let park_was_off = park_before lt ha
let park_up_on = park_up_before gt ha

* time the forced turn-on of the park shifter
meas tran t_park_on when v(park)=ha rise=1 td=1000n
let tforce_on_ns = 1e9*(t_park_on - t_pd)
let force_gap_ns = tforce_on_ns - tpd_ns

* take the worst static current of the on, off and forced states
* Each on state is held for 600 ns or more because the delay capacitor keeps drawing
* displacement current from VDDA for about 400 ns after turn-on.
let isupply = i(Vsense_analog) + i(Vsense_logic)
meas tran i_on avg isupply from=650n to=700n
meas tran i_off avg isupply from=850n to=900n
meas tran i_forced avg isupply from=1100n to=1150n
meas tran i_forced_on avg i(Vsense_park) from=1600n to=1650n
meas tran i_powered_on avg i(Vsense_park_up) from=1600n to=1650n
let istatic_na = 1e9*abs(i_on)
if abs(i_off) gt abs(i_on)
  let istatic_na = 1e9*abs(i_off)
end
if 1e9*abs(i_forced) gt istatic_na
  let istatic_na = 1e9*abs(i_forced)
end
if 1e9*abs(i_forced_on) gt istatic_na
  let istatic_na = 1e9*abs(i_forced_on)
end
if 1e9*abs(i_powered_on) gt istatic_na
  let istatic_na = 1e9*abs(i_powered_on)
end

echo "ton_ns = $&ton_ns"
echo "toff_ns = $&toff_ns"
echo "bbm_gap_ns = $&bbm_gap_ns"
echo "tpd_ns = $&tpd_ns"
echo "park_was_off = $&park_was_off"
echo "park_up_on = $&park_up_on"
echo "tforce_on_ns = $&tforce_on_ns"
echo "force_gap_ns = $&force_gap_ns"
echo "istatic_na = $&istatic_na"
.endc
.end
