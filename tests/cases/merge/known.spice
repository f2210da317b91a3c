* amp, extracted by Magic
.subckt amp in out bias VDD VSS
X0 out in tail VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X1 out bias VDD VDD sg13_hv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.5u pre_layout=0
X2 tail in out VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X3 out in tail VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X4 VDD bias out VDD sg13_hv_pmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.5u pre_layout=0
X5 VSS VSS VSS VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.12n ps=0.4m w=2u l=1u pre_layout=0
X6 tail in out VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X7 out bias VDD VDD sg13_hv_pmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.5u pre_layout=0
X8 bias bias VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X9 out mid VSS rppd l=10u w=1u b=0
Cw0 out VSS 1.2345e-15
Cw1 in out 2e-17
Cw2 bias tail 3.25e-16
Rfloat0 mid 0 1e15
.ends amp
