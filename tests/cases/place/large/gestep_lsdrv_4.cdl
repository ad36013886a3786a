* gestep_lsdrv_4: X = A, A from the VDDL domain, Wilson shifter with a break-before-make push-pull output
.SUBCKT gestep_lsdrv_4 A X VDDL VDD VSS
*.PININFO A:I X:O VDDL:B VDD:B VSS:B
* Wilson input stage of gestep_ls_wilson_1
MNIN AN A VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPIN AN A VDDL VDDL sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
MNB FBN AN VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=1 m=1
MNA MOUT A VSS VSS sg13_hv_nmos w=2.96u l=0.60u ng=1 m=1
MPD DIODE DIODE VDD VDD sg13_hv_pmos w=0.30u l=0.60u ng=1 m=1
MFB FBN XR DIODE VDD sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
MPM MOUT DIODE VDD VDD sg13_hv_pmos w=0.74u l=0.60u ng=1 m=1
MPK MOUT SHIFTED VDD VDD sg13_hv_pmos w=0.30u l=6.00u ng=1 m=1
MNO SHIFTED MOUT VSS VSS sg13_hv_nmos w=0.74u l=0.60u ng=1 m=1
MPO SHIFTED MOUT VDD VDD sg13_hv_pmos w=1.48u l=0.60u ng=1 m=1
MNR XR SHIFTED VSS VSS sg13_hv_nmos w=0.30u l=1.00u ng=1 m=1
MPR XR SHIFTED VDD VDD sg13_hv_pmos w=0.30u l=1.00u ng=1 m=1
* pre-driver
MNP1 PREN SHIFTED VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPP1 PREN SHIFTED VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MNP2 PRE PREN VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=1 m=1
MPP2 PRE PREN VDD VDD sg13_hv_pmos w=2.96u l=0.45u ng=1 m=1
* pull-up gate, NAND of PRE and NGATEN
MNPG1 PGATE PRE XPG VSS sg13_hv_nmos w=1.48u l=0.45u ng=1 m=1
MNPG2 XPG NGATEN VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=1 m=1
MPPG1 PGATE PRE VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MPPG2 PGATE NGATEN VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
* pull-down gate, NOR of PRE and PGATEN
MNNG1 NGATE PRE VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=1 m=1
MNNG2 NGATE PGATEN VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=1 m=1
MPNG1 XNG PRE VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MPNG2 NGATE PGATEN XNG VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
* Gate sense inverters. PGATEN trips high and NGATEN low, so each gating gate
* waits until the other output device is nearly off.
MNSP PGATEN PGATE VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MPSP PGATEN PGATE VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MNSN NGATEN NGATE VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPSN NGATEN NGATE VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
* push-pull output
MNDRV X NGATE VSS VSS sg13_hv_nmos w=2.96u l=0.45u ng=1 m=1
MPDRV X PGATE VDD VDD sg13_hv_pmos w=5.92u l=0.45u ng=1 m=1
.ENDS
