* gestep_ls_wilson_1: X = A, A from the VDDL domain, Wilson current-mirror shifter
.SUBCKT gestep_ls_wilson_1 A X VDDL VDD VSS
*.PININFO A:I X:O VDDL:B VDD:B VSS:B
*.FUNCTION X = A
*.STAGE A rise: MOUT fall, X rise
*.STAGE A fall: AN rise, DIODE fall, MOUT rise, X fall
* input inverter, its pMOS in the VDDL well island
MNIN AN A VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPIN AN A VDDL VDDL sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
* MNB starts the mirror, MNA pulls the mirror output low
MNB DIODE AN NS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNA MOUT A VSS VSS sg13_hv_nmos w=2.96u l=0.60u ng=1 m=1
* Wilson mirror. MFB, gated from X, cuts the mirror current once X has fallen, and MPX then pulls
* DIODE back to VDD. MNB is off before MFB turns on again, so DIODE waits near VDD for the next fall
* however long A stays high. MPX is kept small: X's rise couples through its gate and lifts DIODE
* above VDD, which slows a fall soon after the rise.
MFB NS X VSS VSS sg13_hv_nmos w=0.74u l=0.50u ng=1 m=1
MPD DIODE DIODE VDD VDD sg13_hv_pmos w=0.30u l=0.60u ng=1 m=1
MPX DIODE X VDD VDD sg13_hv_pmos w=0.30u l=0.50u ng=1 m=1
MPM MOUT DIODE VDD VDD sg13_hv_pmos w=1.48u l=0.60u ng=1 m=1
* keeper restores MOUT to VDD while X is low; long so that MNA wins at the lowest VDDL
MPK MOUT X VDD VDD sg13_hv_pmos w=0.30u l=4.00u ng=1 m=1
* output inverter
MNO X MOUT VSS VSS sg13_hv_nmos w=0.74u l=0.60u ng=1 m=1
MPO X MOUT VDD VDD sg13_hv_pmos w=1.48u l=0.60u ng=1 m=1
.ENDS
