* gestep_ls_xlatch_1 settled supply current in both input states, by .op
* One cell for each state, each with its own supplies. The state is set by .nodeset, so .op
* settles on the state that the input selects rather than the first it finds. GH and MOUTB carry
* only femtoamperes at -40 C, so the inner nets get starting values too; without them Newton fails
* at ss and -40 C and ngspice's transient fallback stops short of the DC state.
.options gmin=1e-18 abstol=1e-16
vvss vss 0 0

vvdd0 vdd0 0 {vdd}
vvddl0 vddl0 0 {vddl}
va0 a0 0 0
xdut0 a0 x0 vddl0 vdd0 vss gestep_ls_xlatch_1

vvdd1 vdd1 0 {vdd}
vvddl1 vddl1 0 {vddl}
va1 a1 0 {vddl}
xdut1 a1 x1 vddl1 vdd1 vss gestep_ls_xlatch_1

.nodeset v(x0)=0 v(xdut0.MOUT)={vdd} v(xdut0.MOUTB)=0 v(xdut0.GH)={vdd}
+ v(x1)={vdd} v(xdut1.MOUT)=0 v(xdut1.MOUTB)={vdd} v(xdut1.GH)={vdd}
.control
op
let idd0 = -i(vvdd0) * 1e12
let iddl0 = -i(vvddl0) * 1e12
let idd1 = -i(vvdd1) * 1e12
let iddl1 = -i(vvddl1) * 1e12
let total0 = idd0 + iddl0
let total1 = idd1 + iddl1
let most = total0
if total1 > total0
  let most = total1
end
echo "x_a0_v = $&v(x0)"
echo "x_a1_v = $&v(x1)"
echo "idd_a0_pa = $&idd0"
echo "iddl_a0_pa = $&iddl0"
echo "idd_a1_pa = $&idd1"
echo "iddl_a1_pa = $&iddl1"
echo "idd_max_pa = $&most"
quit
.endc
.end
