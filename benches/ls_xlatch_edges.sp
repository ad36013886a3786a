* gestep_ls_xlatch_1 both edges into 5 fF: delay, output transition and energy per toggle
* A ramps between 0 V and VDDL in 100 ps and holds each level for 100 ns, as in the lowest-VDDL
* bench. Delays are taken at 50 % of each swing and transitions between 20 % and 80 % of VDD. X is
* looked for only after the edge of A that it follows, so a dip at low VDDL is not taken for it. The
* energy is drawn from VDD and VDDL over one full cycle of A, 5 ns to 205 ns, so it holds one rise and
* one fall of X, the charge of the 5 fF load and the leakage; the times that A spends high and low in
* that cycle are printed so that the leakage can be taken out.
.options method=gear
.csparam full={vdd}
.csparam low={vddl}
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvss vss 0 0
va a 0 pwl(0 0 10n 0 10.1n {vddl} 110n {vddl} 110.1n 0)
xdut a x vddl vdd vss gestep_ls_xlatch_1
cload x vss 5f
.tran 10p 210n
.control
run
meas tran trise trig v(a) val=$&low/2 rise=1 targ v(x) val=$&full/2 rise=1
meas tran tfall trig v(a) val=$&low/2 fall=1 targ v(x) val=$&full/2 fall=1 td=110n
meas tran srise trig v(x) val=0.2*$&full rise=1 targ v(x) val=0.8*$&full rise=1
meas tran sfall trig v(x) val=0.8*$&full fall=1 td=110n targ v(x) val=0.2*$&full fall=1 td=110n
meas tran qvdd integ i(vvdd) from=5n to=205n
meas tran qvddl integ i(vvddl) from=5n to=205n
meas tran aup when v(a)=$&low/2 rise=1
meas tran adown when v(a)=$&low/2 fall=1
let rise_delay_ps = trise * 1e12
let fall_delay_ps = tfall * 1e12
let rise_transition_ps = srise * 1e12
let fall_transition_ps = sfall * 1e12
let energy_fj = -(qvdd * $&full + qvddl * $&low) * 1e15
let a_high_ns = (adown - aup) * 1e9
let a_low_ns = 200 - a_high_ns
echo "rise_delay_ps = $&rise_delay_ps"
echo "fall_delay_ps = $&fall_delay_ps"
echo "rise_transition_ps = $&rise_transition_ps"
echo "fall_transition_ps = $&fall_transition_ps"
echo "energy_fj = $&energy_fj"
echo "a_high_ns = $&a_high_ns"
echo "a_low_ns = $&a_low_ns"
quit
.endc
.end
