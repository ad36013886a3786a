* gestep_ls_xlatch_1 supply current after A rises, while MPT restores the gate of MPL
* MOUT falls with A and pulls GH down through the gate-drain overlap of MPL, which then leaks more
* until MPT has brought GH back to VDD. The static bench sees only the settled state, so this one
* reads the current from VDD 1 us, 100 us and 1 ms after the edge. The inner nets start from the
* state of A = 0, since at -40 C the operating point does not converge from the default start.
.options method=gear gmin=1e-18 abstol=1e-16 reltol=1e-4 itl1=1000
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvss vss 0 0
va a 0 pwl(0 0 10n 0 10.1n {vddl})
xdut a x vddl vdd vss gestep_ls_xlatch_1
cload x vss 5f
.nodeset v(x)=0 v(xdut.MOUT)={vdd} v(xdut.MOUTB)=0 v(xdut.GH)={vdd}
.tran 1u 1.1m
.control
run
meas tran gh_before_v find v(xdut.GH) at=9n
meas tran gh_least_v min v(xdut.GH) from=10n to=1u
meas tran i_1us find i(vvdd) at=1.01u
meas tran i_100us find i(vvdd) at=100.01u
meas tran i_1ms find i(vvdd) at=1.00001m
let idd_1us_pa = -i_1us * 1e12
let idd_100us_pa = -i_100us * 1e12
let idd_1ms_pa = -i_1ms * 1e12
let dip = gh_before_v - gh_least_v
echo "gh_dip_v = $&dip"
echo "idd_1us_pa = $&idd_1us_pa"
echo "idd_100us_pa = $&idd_100us_pa"
echo "idd_1ms_pa = $&idd_1ms_pa"
quit
.endc
.end
