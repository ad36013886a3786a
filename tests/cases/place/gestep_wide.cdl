* an inverter whose nMOS is wider than one row and folds in two
.SUBCKT gestep_wide A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=2u l=0.45u
MP Y A VDD VDD sg13_hv_pmos w=1u l=0.45u
.ENDS
