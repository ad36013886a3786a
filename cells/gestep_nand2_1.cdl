* gestep_nand2_1: Y = !(A & B)
* The series nMOS are twice the inverter's width, so the pull-down matches gestep_inv_1.
.SUBCKT gestep_nand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
*.FUNCTION Y = !(A&B)
MN1 Y A X1 VSS sg13_hv_nmos w=1.48u l=0.45u ng=1 m=1
MN2 X1 B VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=1 m=1
MP1 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MP2 Y B VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
.ENDS
