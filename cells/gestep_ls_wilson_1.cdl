* gestep_ls_wilson_1: X = A, A from the VDDL domain, Wilson current-mirror shifter
.SUBCKT gestep_ls_wilson_1 A X VDDL VDD VSS
*.PININFO A:I X:O VDDL:B VDD:B VSS:B
*.FUNCTION X = A
*.STAGE A rise: MOUT fall, X rise
*.STAGE A fall: AN rise, FBN fall, MOUT rise, X fall
* input inverter, its pMOS in the VDDL well island
MNIN AN A VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPIN AN A VDDL VDDL sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
* pull-downs: MNB starts the mirror, MNA pulls the mirror output low
MNB FBN AN VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNA MOUT A VSS VSS sg13_hv_nmos w=2.96u l=0.60u ng=1 m=1
* Wilson mirror. MFB is gated from X through XR, so the mirror current runs until X has
* fallen; gated from MOUT itself it stopped with MOUT near 1.4 V, below the output's trip point.
MPD DIODE DIODE VDD VDD sg13_hv_pmos w=0.30u l=0.60u ng=1 m=1
MFB FBN XR DIODE VDD sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
MPM MOUT DIODE VDD VDD sg13_hv_pmos w=1.48u l=0.60u ng=1 m=1
* keeper restores MOUT to VDD while X is low; long so that MNA wins at the lowest VDDL
MPK MOUT X VDD VDD sg13_hv_pmos w=0.30u l=6.00u ng=1 m=1
* output inverter
MNO X MOUT VSS VSS sg13_hv_nmos w=0.74u l=0.60u ng=1 m=1
MPO X MOUT VDD VDD sg13_hv_pmos w=1.48u l=0.60u ng=1 m=1
* feedback inverter, long for low leakage
MNR XR X VSS VSS sg13_hv_nmos w=0.30u l=1.00u ng=1 m=1
MPR XR X VDD VDD sg13_hv_pmos w=0.30u l=1.00u ng=1 m=1
.ENDS
