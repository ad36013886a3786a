* level shifter outline for the LEF tests; only its ports matter here
.SUBCKT gestep_shifter A X VDDL VDD VSS
*.PININFO A:I X:O VDDL:B VDD:B VSS:B
MN1 AN A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP1 AN A VDDL VDDL sg13_hv_pmos w=0.74u l=0.45u
MN2 X AN VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP2 X AN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
