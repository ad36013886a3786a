* two-input NOR whose series pMOS are wider than a row, so each folds in two
.SUBCKT gestep_nor2fold_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MN2 Y B VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP1 X1 A VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP2 Y B X1 VDD sg13_hv_pmos w=2.96u l=0.45u
.ENDS
