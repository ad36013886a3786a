* tap cell for the LEF tests
.SUBCKT gestep_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
