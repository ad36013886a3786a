* gestep_ls_wilson_1 stub: X settles at 50 mV from either start
.subckt gestep_ls_wilson_1 A X VDDL VDD VSS
vout x vss 0.05
rmout mout vss 1g
rdiode diode vss 1g
rns ns vss 1g
.ends
