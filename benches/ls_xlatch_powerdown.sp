* gestep_ls_xlatch_1 from X = 1, VDDL and A fall to 0 V in 1 us at 10 us
* A is driven from VDDL, so it falls with it. Only the leakage of MPL restores X = 0 once VDDL is
* off, which takes about 3 s at -40 C, so the run lasts 10 s and also reports when X fell below
* 0.3 V. The inner nets start from the state that A selects, and Newton may take 1,000 steps,
* since at -40 C the operating point does not converge from the default start or within 100.
.options method=gear gmin=1e-18 abstol=1e-16 reltol=1e-4 itl1=1000
vvdd vdd 0 {vdd}
vvss vss 0 0
vvddl vddl 0 pwl(0 {vddl} 10u {vddl} 11u 0)
ea a 0 vddl 0 1
xdut a x vddl vdd vss gestep_ls_xlatch_1
cload x vss 5f
.nodeset v(x)={vdd} v(xdut.MOUT)=0 v(xdut.MOUTB)={vdd} v(xdut.GH)={vdd}
.tran 5m 10
.control
run
meas tran x_before_v find v(x) at=9u
meas tran x_end_v find v(x) at=10
meas tran restored_s when v(x)=0.3 fall=1
quit
.endc
.end
