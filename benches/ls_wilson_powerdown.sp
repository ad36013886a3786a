* gestep_ls_wilson_1 from X = 1, VDDL and A fall to 0 V in 1 us at 10 us
* A is driven from VDDL, so it falls with it. Only leakage restores X = 0 once VDDL is off, which
* takes about 1 s at -40 C, so the run lasts 10 s and also reports when X fell below 0.3 V.
.options method=gear gmin=1e-18 abstol=1e-16 reltol=1e-4
vvdd vdd 0 {vdd}
vvss vss 0 0
vvddl vddl 0 pwl(0 {vddl} 10u {vddl} 11u 0)
ea a 0 vddl 0 1
xdut a x vddl vdd vss gestep_ls_wilson_1
cload x vss 5f
.tran 5m 10
.control
run
meas tran x_before_v find v(x) at=9u
meas tran x_end_v find v(x) at=10
meas tran restored_s when v(x)=0.3 fall=1
quit
.endc
.end
