* gestep_ls_wilson_1 stub: 30 pA from VDD and 5 pA from VDDL with A low, 12 pA with A high
.subckt gestep_ls_wilson_1 A X VDDL VDD VSS
bvdd vdd vss i = v(a, vss) > 0.5 * v(vddl, vss) ? 12p : 30p
bvddl vddl vss i = v(a, vss) > 0.5 * v(vddl, vss) ? 0 : 5p
bout x vss v = v(a, vss) > 0.5 * v(vddl, vss) ? v(vdd, vss) : 0
rmout mout vss 1g
.ends
