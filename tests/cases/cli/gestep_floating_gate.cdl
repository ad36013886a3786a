* the NMOS gate sits on B, which is no port and no drain or source
.SUBCKT gestep_floating_gate A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
*.FUNCTION Y = !A
MN Y B VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
.ENDS
