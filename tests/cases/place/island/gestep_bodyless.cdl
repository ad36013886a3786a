* an island device with neither end on its body net
.SUBCKT gestep_bodyless A B X VDDL VDD VSS
*.PININFO A:I B:I X:O VDDL:B VDD:B VSS:B
MN X A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP X A B VDDL sg13_hv_pmos w=0.74u l=0.45u
MP2 B A VDD VDD sg13_hv_pmos w=0.74u l=0.45u
.ENDS
