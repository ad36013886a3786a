* gestep_ls_wilson_1 in both input states, for the LevelUp deck rewriting
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
va0 a0 0 0
va1 a1 0 {vddl}
xlow a0 x0 vddl vdd vss gestep_ls_wilson_1
XHIGH  a1 x1 vddl vdd vss   gestep_ls_wilson_1
.nodeset v(x0)=0 v(xlow.MOUT)={vdd} v(xlow.AN)={vddl}
+ v(x1)={vdd} v(xhigh.mout)=0 v(xhigh.FBN)=0
.control
op
echo "x0_v = $&v(x0)"
echo "x1_v = $&v(x1)"
quit
.endc
.end
