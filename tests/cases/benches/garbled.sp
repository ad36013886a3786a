* gestep_ls_wilson_1 stub whose output expression is cut short
.subckt gestep_ls_wilson_1 A X VDDL VDD VSS
bout x vss v = v(a, vss) > 0.5 * (v(vddl, vss ? v(vdd, vss) :
rmout mout vss 1g
.ends
