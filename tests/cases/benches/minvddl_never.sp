* gestep_ls_wilson_1 stub: X stays low whatever A does
.subckt gestep_ls_wilson_1 A X VDDL VDD VSS
rout x vss 1k
ra a vss 1g
.ends
