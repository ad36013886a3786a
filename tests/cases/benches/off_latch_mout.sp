* gestep_ls_wilson_1 stub: MOUT holds 0.1 V or 3.2 V and X follows it, so X ends higher from X = 0
.subckt gestep_ls_wilson_1 A X VDDL VDD VSS
bhold drive vss v = 0.1 + 1.55 * (1 + tanh(20 * (v(mout, vss) - 1.65)))
rhold drive mout 1k
bout x vss v = 0.4 + 0.5 * v(mout, vss)
rdiode diode vss 1g
rns ns vss 1g
.ends
