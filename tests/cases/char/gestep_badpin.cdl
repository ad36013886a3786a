* a function that names a pin the cell does not have
.SUBCKT gestep_badpin A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
*.FUNCTION Y = !(A&C)
MN1 Y A X1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN2 X1 B VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP1 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MP2 Y B VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
