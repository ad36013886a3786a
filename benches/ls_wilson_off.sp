* gestep_ls_wilson_1 with VDD on and VDDL and A at 0 V: X by .op from both output states
* One cell starts from X = 0 and one from X = 1, so a second DC state with X high would show.
* gmin sits far below the off-state leakage, which is near 10 fA at ss and -40 C. At -40 C DIODE and
* NS are held only by femtoamperes, so every inner net gets a starting value, and abstol is 10 aA: from
* the default start Newton fails in some mismatch samples, and ngspice's fallback, a transient start,
* stops short of the DC state.
.options gmin=1e-18 abstol=1e-17 itl1=1000
vvss vss 0 0
vvddl vddl 0 0
va a 0 0

vvdd0 vdd0 0 {vdd}
xdut0 a x0 vddl vdd0 vss gestep_ls_wilson_1

vvdd1 vdd1 0 {vdd}
xdut1 a x1 vddl vdd1 vss gestep_ls_wilson_1

.nodeset v(x0)=0 v(xdut0.MOUT)={vdd} v(xdut0.DIODE)={vdd} v(xdut0.NS)=0
+ v(x1)={vdd} v(xdut1.MOUT)=0 v(xdut1.DIODE)={vdd} v(xdut1.NS)=0
.control
op
let most = v(x0)
if v(x1) > v(x0)
  let most = v(x1)
end
let idd0 = -i(vvdd0) * 1e12
let idd1 = -i(vvdd1) * 1e12
echo "x_from_low_v = $&v(x0)"
echo "x_from_high_v = $&v(x1)"
echo "idd_from_low_pa = $&idd0"
echo "idd_from_high_pa = $&idd1"
echo "x_max_v = $&most"
quit
.endc
.end
