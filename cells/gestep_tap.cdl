* gestep_tap: ties NWell to VDD and the substrate to VSS
.SUBCKT gestep_tap VDD VSS
*.PININFO VDD:B VSS:B
*.TIES VDD VSS
.ENDS
