*********************************************************
*** written for the tests in the form that klayout-pex 0.6.12 writes
*********************************************************

.SUBCKT gestep_buf_1 VDD A X VSS
X$1 \$3 A.P0.GatPoly VSS.P0.nSD VSS sg13_hv_nmos w=7.4e-07 l=4.5e-07 as=2.516e-13
+ ad=2.516e-13 ps=2.16e-06 pd=2.16e-06
X$2 VDD.P0.pSD A.P1.GatPoly \$3 VDD sg13_hv_pmos w=7.4e-07 l=4.5e-07
X$3 \$3.P0.pSD A.P1.GatPoly VDD VDD sg13_hv_pmos w=7.4e-07 l=4.5e-07
X$4 X \$3.P0.GatPoly VSS VSS sg13_hv_nmos w=7.4e-07 l=4.5e-07
X$5 X \$3.P1.GatPoly VDD VDD sg13_hv_pmos w=1.48e-06 l=4.5e-07
Cext_1 \$3 VSS 0.5f
Cext_2 A.P0.GatPoly \$3.P0.pSD 0.25f
Cext_3 VSS.P0.nSD VSS 0.1f
Cext_4 A VDD 1e-16
Cext_5 X.$1.Metal1 \$3.P1.GatPoly 2e-16
.ENDS gestep_buf_1
