* padprot
.subckt padprot pad core VDDA VSS

* series resistor
XR1 pad core VSS rppd w=2u l=3.6u $ 500 Ohm at typ, 2 um wide for pulse current

* clamps
XMN core VSS VSS VSS sg13_hv_nmos w=20u l=0.6u ng=4 $ grounded gate, L 0.6 um keeps leakage near 0.3 nA at ff_hot
XMP core VDDA VDDA VDDA sg13_hv_pmos w=20u l=0.6u ng=4 $ grounded gate, L 0.6 um keeps leakage near 0.5 nA at ff_hot

* wire load estimate
Cwcore core VSS 20f $ core-side line to the tgate
Cwpad pad VSS 30f $ pad-side line from the pad ring
.ends padprot
