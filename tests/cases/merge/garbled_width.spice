* bad, extracted by Magic
.subckt bad a b g VSS
X0 a g b VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X1 a g b VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2x l=1u pre_layout=0
Cw0 a VSS 1e-15
.ends bad
