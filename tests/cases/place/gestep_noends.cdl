* deliberately broken: no .ENDS
.SUBCKT gestep_noends A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
