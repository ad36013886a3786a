* the NMOS has no bulk net, so its model sits in the net list
.SUBCKT gestep_short_device A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS sg13_hv_nmos
MP Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
