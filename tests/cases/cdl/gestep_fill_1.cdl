* filler for the LEF tests
.SUBCKT gestep_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
