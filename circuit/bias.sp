* beta-multiplier bias
.subckt bias en en_b ibn ibp VDDA VSS

* beta multiplier
XM1 ngate ngate VSS VSS sg13_hv_nmos w=4u l=2u $ unit NMOS, 5 uA near Veff 0.15 V, L 2 um against Vds mismatch
XM2 pgate ngate source VSS sg13_hv_nmos w=16u l=2u ng=4 $ four units, so gm of XM1 is 1/R
XR1 source VSS VSS rppd w=1u l=86u $ 22 kOhm sets 5 uA at tt
XM3 pgate pgate VDDA VDDA sg13_hv_pmos w=4u l=2u $ mirror diode, Vsg 1.1 V at 5 uA
XM4 ngate pgate VDDA VDDA sg13_hv_pmos w=4u l=2u $ copies XM3 into XM1

* output mirrors
XM5 ibn ngate VSS VSS sg13_hv_nmos w=8u l=2u ng=2 $ twice XM1, sinks 10 uA
XM6 ibp pgate VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2 $ twice XM3, sources 10 uA

* power-down clamps
XM7 pgate en VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ ties the PMOS gates to VDDA
XM8 ngate en_b VSS VSS sg13_hv_nmos w=1u l=0.5u $ ties the NMOS gates to VSS

* start-up
* The kick node is charged in power-down and emptied by XM12 once current flows, so the
* start-up path carries no current in either steady state.
XM9 kick en VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ charges kick while en is low
XM10 pgate kick tail VSS sg13_hv_nmos w=0.5u l=4u $ long, limits the start-up spike to about 3.5 times the final current
XM11 tail en VSS VSS sg13_hv_nmos w=1u l=0.5u $ opens the start-up path in power-down
XM12 kick ngate VSS VSS sg13_hv_nmos w=4u l=2u $ copy of XM1, empties kick within a few ns
* wire load estimate
Cwire_ngate ngate VSS 5f $ NMOS gate line of the multiplier and its output mirror
Cwire_pgate pgate VSS 5f $ PMOS gate line of the multiplier and its output mirror
.ends bias
