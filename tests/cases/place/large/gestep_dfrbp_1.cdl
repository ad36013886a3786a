* gestep_dfrbp_1: Q = D on the rising CLK edge, RESET_B low clears Q
.SUBCKT gestep_dfrbp_1 D CLK RESET_B Q Q_N VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
* clock inverters
MNC1 CLKN CLK VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPC1 CLKN CLK VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MNC2 CLKP CLKN VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPC2 CLKP CLKN VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
* master transmission gate, open while CLK is low
MNT1 M1 CLKN D VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT1 M1 CLKP D VDD sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
* master NAND with RESET_B
MNM1 M2 M1 XM VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNM2 XM RESET_B VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPM1 M2 M1 VDD VDD sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
MPM2 M2 RESET_B VDD VDD sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
* master feedback, clocked inverter on while CLK is high
MNF1 XMF M2 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNF2 M1 CLKP XMF VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPF1 YMF M2 VDD VDD sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
MPF2 M1 CLKN YMF VDD sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
* slave transmission gate, open while CLK is high
MNT2 S1 CLKP M2 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT2 S1 CLKN M2 VDD sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
* slave inverter
MNS S2 S1 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPS S2 S1 VDD VDD sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
* slave feedback, clocked NAND with RESET_B on while CLK is low
MNG1 S1 CLKN XS1 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNG2 XS1 S2 XS2 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNG3 XS2 RESET_B VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPG1 YS S2 VDD VDD sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
MPG2 YS RESET_B VDD VDD sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
MPG3 S1 CLKP YS VDD sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
* output inverters
MNQ Q S1 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPQ Q S1 VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MNQN Q_N S2 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPQN Q_N S2 VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
.ENDS
