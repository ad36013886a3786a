* two p devices on the VDDL body: the placer draws one island device
.SUBCKT gestep_twoisland A B X Y VDDL VDD VSS
*.PININFO A:I B:I X:O Y:O VDDL:B VDD:B VSS:B
MN1 X A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP1 X A VDDL VDDL sg13_hv_pmos w=0.74u l=0.45u
MN2 Y B VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP2 Y B VDDL VDDL sg13_hv_pmos w=0.74u l=0.45u
.ENDS
