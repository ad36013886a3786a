* buffer: an inverter driving a folded inverter of twice the width
.SUBCKT gestep_buf_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 XB A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 XB A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN1 X XB VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP1 X XB VDD VDD sg13_hv_pmos w=2.96u l=0.45u
.ENDS
