* tgate
.subckt tgate in mux on on_b VDDA VSS

* switch pair
XMN in on mux VSS sg13_hv_nmos w=5.42u l=0.45u ng=2 $ sized 5.42 um for Ron 340 Ohm at ss_cold with the PMOS, L minimum
XMP in on_b mux well sg13_hv_pmos w=27.3u l=0.4u ng=6 $ sized 27.26 um for Ron 340 Ohm at ss_cold near 1.75 V, L minimum

* well switch
XMWI well on_b in well sg13_hv_pmos w=2u l=0.4u ng=2 $ smallest swept device, the well only follows the input
XMWV well on VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=2 $ smallest swept device, holds the well at 2.4 kOhm at ss_cold

* wire load estimate
Cwmux mux VSS 10f $ share of the mux bus
Cwin in VSS 8f $ input line from padprot
Cwinmux in mux 1f $ input line passing the mux bus
Cwwell well VSS 12f $ n-well of the switch PMOS to substrate
.ends tgate
