* the NMOS line has lost its source, so three nets stand before the model
.SUBCKT gestep_missing_net A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
*.FUNCTION Y = !A
MN Y A VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
.ENDS
