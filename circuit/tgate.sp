* tgate
.subckt tgate in mux on on_b VDDA VSS

* input switch
XMN1 in on mid VSS sg13_hv_nmos w=10.8u l=0.45u ng=4 $ sized 10.84 um for a path Ron of 340 Ohm at ff_hot near 0.5 V and at ss_cold with the PMOS, L minimum
XMP1 in on_b mid well sg13_hv_pmos w=55.2u l=0.4u ng=12 $ sized 55.06 um for a path Ron of 340 Ohm at ss_cold near 1.7 V, L minimum

* output switch
XMN2 mid on mux VSS sg13_hv_nmos w=10.8u l=0.45u ng=4 $ same size as XMN1
XMP2 mid on_b mux well sg13_hv_pmos w=55.2u l=0.4u ng=12 $ same size as XMP1

* midpoint clamp
* The clamp holds the midpoint at VSS while the switch is off, so an input driven below
* VSS turns on the input switch alone and the output switch keeps its gate at its source.
XMC mid hold VSS VSS sg13_hv_nmos w=15u l=0.45u ng=4 $ sized 14.92 um to carry 1 mA of injection within 0.1 V at ff_hot, L minimum

* clamp driver
* The clamp takes its gate from a local inverter of on rather than from on_b. Its weak
* pull-up turns the clamp on only after the switches have opened, because a clamp that
* closed with on_b pulled the mux node 130 mV toward VSS at a turn-off at ss_cold.
XMHN hold on VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 $ smallest swept device, turns the clamp off as the switches close
XMHP hold on VDDA VDDA sg13_hv_pmos w=0.5u l=4u $ weak pull-up, the clamp closes a few ns after the switches open

* well switch
XMWI well on_b in well sg13_hv_pmos w=2u l=0.4u ng=2 $ smallest swept device, the well only follows the input
XMWV well on VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=2 $ smallest swept device, holds the well at 2.4 kOhm at ss_cold

* wire load estimate
Cwmux mux VSS 10f $ share of the mux bus
Cwin in VSS 8f $ input line from padprot
Cwinmux in mux 1f $ input line passing the mux bus
Cwmid mid VSS 4f $ midpoint between the switches and the clamp
Cwhold hold VSS 2f $ clamp gate, inside the cell
Cwwell well VSS 48f $ n-well of both switch PMOS to substrate, four times the single switch's
.ends tgate
