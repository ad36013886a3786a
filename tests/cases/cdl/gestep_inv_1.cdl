* gestep_inv_1 for the LEF tests, with a continued device line
.subckt gestep_inv_1 A Y VDD VSS
*.PININFO A:I Y:O
*.PININFO VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=740n l=0.45u
+ ng=1 m=1
MP Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
.ends
