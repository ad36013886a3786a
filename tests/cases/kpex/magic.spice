* gestep_buf_1 in the form that Magic writes through signoff extract, for the tests
.subckt gestep_buf_1 A X VDD VSS
X0 n A VSS VSS sg13_hv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.45u pre_layout=0
X1 n A VDD VDD sg13_hv_pmos w=1.48u l=0.45u pre_layout=0
X2 X n VSS VSS sg13_hv_nmos w=0.74u l=0.45u pre_layout=0
X3 X n VDD VDD sg13_hv_pmos w=1.48u l=0.45u pre_layout=0
Cw0 n VSS 4e-16
Cw1 A n 3e-16
Cw2 X n 1e-16
.ends
