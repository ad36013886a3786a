* gestep_tie: HI = 1, LO = 0
* A diode-connected pMOS holds the gate of the LO pull-down high, and LO holds the gate of the
* HI pull-up low, so both outputs come up with VDD and no output drives a gate back.
.SUBCKT gestep_tie HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
*.FUNCTION HI = 1
*.FUNCTION LO = 0
MPD GH GH VDD VDD sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
MN LO GH VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP HI LO VDD VDD sg13_hv_pmos w=0.74u l=0.45u ng=1 m=1
.ENDS
