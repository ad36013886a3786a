* gestep_ls_xlatch_1: X = A, A from the VDDL domain, cross-coupled half latch
.SUBCKT gestep_ls_xlatch_1 A X VDDL VDD VSS
*.PININFO A:I X:O VDDL:B VDD:B VSS:B
* input inverter, its pMOS in the VDDL well island
MNIN AN A VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPIN AN A VDDL VDDL sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
* pull-downs, MNA at the 0.60 um of gestep_ls_wilson_1 for less leakage from MOUT with VDDL off
MNA MOUT A VSS VSS sg13_hv_nmos w=2.96u l=0.60u ng=1 m=1
MNB MOUTB AN VSS VSS sg13_hv_nmos w=2.96u l=0.45u ng=1 m=1
* cross-coupled pair, narrow and long so that the pull-downs win
MPA MOUT MOUTB VDD VDD sg13_hv_pmos w=0.30u l=3.00u ng=1 m=1
MPB MOUTB MOUT VDD VDD sg13_hv_pmos w=0.30u l=3.00u ng=1 m=1
* output inverter
MNO X MOUT VSS VSS sg13_hv_nmos w=0.74u l=0.60u ng=1 m=1
MPO X MOUT VDD VDD sg13_hv_pmos w=1.48u l=0.60u ng=1 m=1
.ENDS
