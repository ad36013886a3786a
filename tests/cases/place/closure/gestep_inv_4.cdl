* four times the inverter, so nMOS and pMOS fold into two and four fingers
.SUBCKT gestep_inv_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=2.96u l=0.45u
MP Y A VDD VDD sg13_hv_pmos w=5.92u l=0.45u
.ENDS
