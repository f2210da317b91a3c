* break-before-make level shifter
.subckt lshift in force_off force_on out out_b VDDL VDDA VSS

* invert the input on VDDL
XM1 in_b in VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ inverter of the kit's inv_1 size, VDDL is off in power-down
XM2 in_b in VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u $ inv_1 size

* invert force_off
XM3 force_off_b force_off VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ drives only XM6
XM4 force_off_b force_off VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ twice XM3 for a balanced edge

* latch
* The latch is skewed to power up with y low: XM7 and XM10 outweigh XM8 and XM9.
* XM7 and XM8 are long so that a 1.08 V input flips them at VDDA 3.6 V and -40 C.
XM5 x in x_tail VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ 0.24 V overdrive at ss_cold, wide against XM7
XM6 x_tail force_off_b VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ cuts XM5 while force_off is high, full gate drive
XM7 x y VDDA VDDA sg13_hv_pmos w=0.5u l=2u $ weak pull-up, XM5 overrides it
XM8 y x VDDA VDDA sg13_hv_pmos w=0.5u l=4u $ weaker still, so turn-off is fast
XM9 x y VSS VSS sg13_hv_nmos w=0.5u l=4u $ holds x low while on
XM10 y x VSS VSS sg13_hv_nmos w=0.5u l=1u $ holds y low while off and when VDDL is down
XM11 y in_b VSS VSS sg13_hv_nmos w=2u l=0.45u $ turn-off pull-down, beats XM8 at once
XM12 y force_off VSS VSS sg13_hv_nmos w=1u l=0.45u $ forces the off state

* force the on state
* XM21 sets the latch from the x side, so y rises through XM8 and the output through the
* delayed edge, as on a commanded turn-on. It sits on x, away from the turn-off path of y.
XM21 x force_on VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ smallest device and still far stronger than XM7, off and only a drain junction on x where force_on is VSS

* delay the rising edge only
XM13 delay y VDDA VDDA sg13_hv_pmos w=4u l=0.4u $ charges XC1 within 1 ns on turn-off
XM14 delay_tail y VSS VSS sg13_hv_nmos w=1u l=0.45u $ a few kOhm, small beside XR1
XR1 delay delay_tail VSS rppd w=0.5u l=100u $ 52 kOhm, RC about 25 ns with XC1
XC1 delay VDDA cap_cmim w=18u l=18u $ 0.49 pF, tied to VDDA so delay follows a rising supply

* output buffers
XM15 sharp delay VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ small first stage, sees the slow ramp
XM16 sharp delay VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ twice XM15, threshold near half VDDA
XM17 out_b sharp VSS VSS sg13_hv_nmos w=2u l=0.45u $ pulls out_b low, the delayed turn-on edge of the two switch PMOS (110 um)
XM18 out_b sharp VDDA VDDA sg13_hv_pmos w=4u l=0.4u $ pulls out_b high, the fast turn-off edge of the same 110 um (3.5 ns at ss_cold), twice XM17 for hole mobility
XM19 out out_b VSS VSS sg13_hv_nmos w=2u l=0.45u $ drives the two switch NMOS, a well switch and the clamp driver
XM20 out out_b VDDA VDDA sg13_hv_pmos w=4u l=0.4u $ twice XM19 for hole mobility
* wire load estimate
Cwire_x x VSS 2f $ latch node, a few um inside the cell
Cwire_y y VSS 2f $ latch node, a few um inside the cell
Cwire_delay delay VSS 3f $ resistor end to capacitor and inverter
.ends lshift
