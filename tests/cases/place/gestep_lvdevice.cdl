* an inverter with a thin-oxide nMOS, which the template does not place
.SUBCKT gestep_lvdevice A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
