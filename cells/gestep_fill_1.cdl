* gestep_fill_1: one site of filler
.SUBCKT gestep_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
