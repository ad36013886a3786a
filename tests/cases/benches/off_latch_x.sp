* gestep_ls_wilson_1 stub: X holds 0.2 V or 2.9 V through its own feedback, so .op keeps the state it starts from
.subckt gestep_ls_wilson_1 A X VDDL VDD VSS
bhold drive vss v = 0.2 + 1.35 * (1 + tanh(20 * (v(x, vss) - 1.55)))
rhold drive x 1k
bmout mout vss v = v(vdd, vss) - v(x, vss)
rdiode diode vss 1g
rns ns vss 1g
.ends
