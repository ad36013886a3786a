* an island device wider than one row would fold, which the island does not hold
.SUBCKT gestep_foldisland A X VDDL VDD VSS
*.PININFO A:I X:O VDDL:B VDD:B VSS:B
MN X A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP X A VDDL VDDL sg13_hv_pmos w=2.00u l=0.45u
.ENDS
