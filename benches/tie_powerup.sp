* gestep_tie power-up: VDD ramps in 1 ms while each output is loaded toward the wrong rail
vvdd vdd 0 pwl(0 0 1m {vdd} 2m {vdd})
vvss vss 0 0
xdut hi lo vdd vss gestep_tie
* 20 fF is about ten inputs of gestep_inv_1
chi hi vss 20f
clo lo vdd 20f
.tran 1u 2m
.meas tran hi_v find v(hi) at=2m
.meas tran lo_v find v(lo) at=2m
.meas tran hi_frac param='hi_v/vdd'
.meas tran lo_frac param='lo_v/vdd'
.end
