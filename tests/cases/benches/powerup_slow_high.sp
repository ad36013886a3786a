* gestep_ls_wilson_1 stub: a fast VDD ramp leaves a charge on PEAK that pulls X down for good
.subckt gestep_ls_wilson_1 A X VDDL VDD VSS
ckick vdd kick 1p
rkick kick vss 1meg
bcharge vss peak i = max(v(kick, vss) - v(peak, vss), 0) * 10m
cpeak peak vss 1n
rpeak peak vss 1e13
bout x vss v = 1.5 - 0.5 * v(peak, vss)
.ends
