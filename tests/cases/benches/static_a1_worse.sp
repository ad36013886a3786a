* gestep_ls_wilson_1 stub: 8 pA with A low, 40 pA from VDD and 7 pA from VDDL with A high
.subckt gestep_ls_wilson_1 A X VDDL VDD VSS
bvdd vdd vss i = v(a, vss) > 0.5 * v(vddl, vss) ? 40p : 8p
bvddl vddl vss i = v(a, vss) > 0.5 * v(vddl, vss) ? 7p : 0
bout x vss v = v(a, vss) > 0.5 * v(vddl, vss) ? v(vdd, vss) : 0
rmout mout vss 1g
.ends
