* gestep_ls_wilson_1 stub without its VDDL port
.subckt gestep_ls_wilson_1 A X VDD VSS
bout x vss v = v(a, vss) > 0.6 ? v(vdd, vss) : 0
rmout mout vss 1g
.ends
