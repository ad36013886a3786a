* gestep_ls_wilson_1 stub without the inner net MOUT that the decks' .nodeset names
.subckt gestep_ls_wilson_1 A X VDDL VDD VSS
vout x vss 0.05
.ends
