* gestep_tie: HI = 1, LO = 0
* Each output drives the other device's gate, so no gate sees a rail directly.
.SUBCKT gestep_tie HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN LO HI VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP HI LO VDD VDD sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
.ENDS
