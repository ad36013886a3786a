* two n devices of unequal width, which can share no diffusion, so Activ ends between them
.SUBCKT gestep_twostacks A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MN2 Z B VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP1 Y A VDD VDD sg13_hv_pmos w=0.74u l=0.45u
MP2 Z B VDD VDD sg13_hv_pmos w=0.74u l=0.60u
.ENDS
