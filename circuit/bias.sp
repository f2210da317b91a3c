* beta-multiplier bias
.subckt bias en en_b ibn ibp VDDA VSS

* beta multiplier
XM1 ngate ngate VSS VSS sg13_hv_nmos w=4u l=2u $ unit NMOS, 5 uA near Veff 0.15 V, L 2 um against Vds mismatch
XM2A pgate ngate source VSS sg13_hv_nmos w=4u l=2u $ one of four units beside XM1, so gm of XM1 is 1/R
XM2B pgate ngate source VSS sg13_hv_nmos w=4u l=2u $ one of four units beside XM1, so gm of XM1 is 1/R
XM2C pgate ngate source VSS sg13_hv_nmos w=4u l=2u $ one of four units beside XM1, so gm of XM1 is 1/R
XM2D pgate ngate source VSS sg13_hv_nmos w=4u l=2u $ one of four units beside XM1, so gm of XM1 is 1/R
* XR1 is drawn as four bars in series, 86 um in all, to fit under the XM1 and XM2 row
* The three extra pairs of bar ends add 210 Ohm (1%) to the single bar's 22.16 kOhm at tt.
XR1A source mid1 VSS rppd w=1u l=21.5u $ first quarter of the 22 kOhm that sets 5 uA at tt
XR1B mid1 mid2 VSS rppd w=1u l=21.5u $ second quarter of the 22 kOhm
XR1C mid2 mid3 VSS rppd w=1u l=21.5u $ third quarter of the 22 kOhm
XR1D mid3 VSS VSS rppd w=1u l=21.5u $ last quarter of the 22 kOhm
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
.ends bias
