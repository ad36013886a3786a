* three-input NAND, a series stack of three
.SUBCKT gestep_nand3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN1 Y A X1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN2 X1 B X2 VSS sg13_hv_nmos w=1.48u l=0.45u
MN3 X2 C VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP1 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MP2 Y B VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MP3 Y C VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
