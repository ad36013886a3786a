* gestep_ls_xlatch_1: X = A, A from the VDDL domain, cross-coupled half latch
.SUBCKT gestep_ls_xlatch_1 A X VDDL VDD VSS
*.PININFO A:I X:O VDDL:B VDD:B VSS:B
*.FUNCTION X = A
*.STAGE A rise: MOUT fall, X rise
*.STAGE A fall: AN rise, MOUTB fall, MOUT rise, X fall
* input inverter, its pMOS in the VDDL well island
MNIN AN A VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPIN AN A VDDL VDDL sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
* pull-downs, 0.60 um long for less leakage
MNA MOUT A VSS VSS sg13_hv_nmos w=2.22u l=0.60u ng=1 m=1
MNB MOUTB AN VSS VSS sg13_hv_nmos w=1.48u l=0.60u ng=1 m=1
* cross-coupled pair, narrow and long so that the pull-downs win at the lowest VDDL
MPA MOUT MOUTB VDD VDD sg13_hv_pmos w=0.30u l=3.50u ng=1 m=1
MPB MOUTB MOUT VDD VDD sg13_hv_pmos w=0.30u l=3.50u ng=1 m=1
* leakage bias: MPL is always off, and its leakage into MOUT outweighs MNA's at every corner, so
* with VDDL off the latch has one DC state, MOUT high and X low. MPT holds its gate GH at VDD.
MPT GH GH VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
MPL MOUT GH VDD VDD sg13_hv_pmos w=2.96u l=0.45u ng=1 m=1
* keeper: once X is low it takes MOUT the rest of the way to VDD
MPK MOUT X VDD VDD sg13_hv_pmos w=0.30u l=6.00u ng=1 m=1
* output inverter
MNO X MOUT VSS VSS sg13_hv_nmos w=0.74u l=0.60u ng=1 m=1
MPO X MOUT VDD VDD sg13_hv_pmos w=1.48u l=0.60u ng=1 m=1
.ENDS
