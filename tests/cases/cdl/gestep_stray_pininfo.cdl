* PININFO names a pin that the subcircuit does not have
.SUBCKT gestep_stray_pininfo A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
*.PININFO B:I
MN Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
