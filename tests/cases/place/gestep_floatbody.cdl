* an nMOS with its body on a signal net
.SUBCKT gestep_floatbody A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS Y sg13_hv_nmos w=0.74u l=0.45u
MP Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
