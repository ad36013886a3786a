* a function line for an input pin
.SUBCKT gestep_notoutput A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
*.FUNCTION A = !Y
*.FUNCTION Y = !A
MN Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
