* Y = !((A1 & A2) | B)
.SUBCKT gestep_aoi21_1 A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
MN1 Y A1 X1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN2 X1 A2 VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN3 Y B VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP1 X2 A1 VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MP2 X2 A2 VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MP3 Y B X2 VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
