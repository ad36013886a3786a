* the PMOS width is garbled
.SUBCKT gestep_bad_param A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP Y A VDD VDD sg13_hv_pmos w=1.4.8u l=0.45u
.ENDS
