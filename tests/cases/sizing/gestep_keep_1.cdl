* gestep_keep_1: X = A, two inverters and a keeper on N gated from X, for the sizing tests
.SUBCKT gestep_keep_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
*.STAGE A rise: N fall, X rise
*.STAGE A fall: N rise, X fall
MN1 N A VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP1 N A VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN2 X N VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP2 X N VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MPK N X VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
.ENDS
