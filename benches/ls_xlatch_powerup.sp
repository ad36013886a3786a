* gestep_ls_xlatch_1 with VDDL and A at 0 V while VDD ramps from 0 V in 1 us and in 1 ms
* Each ramp has its own cell and supply. The run lasts 10 s, as the Wilson's does, so that a state
* that leakage restores only slowly would show; the figure is the higher X at the end.
.options method=gear gmin=1e-18 abstol=1e-16 reltol=1e-4
vvss vss 0 0
vvddl vddl 0 0
va a 0 0

vvddf vddf 0 pwl(0 0 1u {vdd})
xfast a xf vddl vddf vss gestep_ls_xlatch_1
cfast xf vss 5f

vvdds vdds 0 pwl(0 0 1m {vdd})
xslow a xs vddl vdds vss gestep_ls_xlatch_1
cslow xs vss 5f

.tran 5m 10
.control
run
meas tran x_fast_peak_v max v(xf)
meas tran x_slow_peak_v max v(xs)
meas tran x_fast_end_v find v(xf) at=10
meas tran x_slow_end_v find v(xs) at=10
let most = x_fast_end_v
if x_slow_end_v > x_fast_end_v
  let most = x_slow_end_v
end
echo "x_end_v = $&most"
quit
.endc
.end
