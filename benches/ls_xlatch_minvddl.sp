* gestep_ls_xlatch_1 lowest VDDL at which X follows A both ways
* A rises at 10 ns and falls 100 ns later. X must be above 90 % of VDD 100 ns after the rise and
* below 10 % of VDD 100 ns after the fall, and cross VDD/2 exactly once in each half, so an output
* that rises, dips and rises again counts as a failure. The search halves the interval from 0.2 V to the
* corner's VDDL down to 10 mV. A cell that fails at the corner's own VDDL, or passes at 0.2 V, prints
* an error line and no figure, so the row fails.
.param vtest={vddl}
.param half=100n
.csparam top={vddl}
.csparam after_rise={10n+half}
.csparam after_fall={10n+2*half}
.csparam full={vdd}
vvdd vdd 0 {vdd}
vvss vss 0 0
vvddl vddl 0 {vtest}
va a 0 pwl(0 0 10n 0 10.1n {vtest} {10n+half} {vtest} {10.1n+half} 0)
xdut a x vddl vdd vss gestep_ls_xlatch_1
cload x vss 5f
.options method=gear
.tran 100p {10n+2*half}
.control
run
meas tran xhi find v(x) at=$&after_rise
meas tran xlo find v(x) at=$&after_fall
let n = length(time)
let above = v(x) gt $&full / 2
let change = above[1,n-1] - above[0,n-2]
let late = time[1,n-1] gt $&after_rise
let ups = mean((change gt 0) and (late eq 0)) * (n - 1) + mean((change gt 0) and late) * (n - 1)
let downs = mean((change lt 0) and (late eq 0)) * (n - 1) + mean((change lt 0) and late) * (n - 1)
let clean = (mean((change gt 0) and (late eq 0)) * (n - 1) eq 1) & (mean((change lt 0) and late) * (n - 1) eq 1) & (ups + downs eq 2)
if (xhi < 0.9 * $&full) | (xlo > 0.1 * $&full) | (clean eq 0)
  echo "error: X does not follow A at the corner's own VDDL"
  quit
end
set hi = $&top
set lo = 0.2
alterparam vtest = $lo
reset
run
meas tran xhi find v(x) at=$&after_rise
meas tran xlo find v(x) at=$&after_fall
let n = length(time)
let above = v(x) gt $&full / 2
let change = above[1,n-1] - above[0,n-2]
let late = time[1,n-1] gt $&after_rise
let ups = mean((change gt 0) and (late eq 0)) * (n - 1) + mean((change gt 0) and late) * (n - 1)
let downs = mean((change lt 0) and (late eq 0)) * (n - 1) + mean((change lt 0) and late) * (n - 1)
let clean = (mean((change gt 0) and (late eq 0)) * (n - 1) eq 1) & (mean((change lt 0) and late) * (n - 1) eq 1) & (ups + downs eq 2)
if (xhi > 0.9 * $&full) & (xlo < 0.1 * $&full) & (clean eq 1)
  echo "error: X follows A even at 0.2 V, the bottom of the search"
  quit
end
while $hi - $lo > 0.01
  let mid = ($hi + $lo) / 2
  set mid = $&mid
  alterparam vtest = $mid
  reset
  run
  meas tran xhi find v(x) at=$&after_rise
  meas tran xlo find v(x) at=$&after_fall
  let n = length(time)
  let above = v(x) gt $&full / 2
  let change = above[1,n-1] - above[0,n-2]
  let late = time[1,n-1] gt $&after_rise
  let ups = mean((change gt 0) and (late eq 0)) * (n - 1) + mean((change gt 0) and late) * (n - 1)
  let downs = mean((change lt 0) and (late eq 0)) * (n - 1) + mean((change lt 0) and late) * (n - 1)
  let clean = (mean((change gt 0) and (late eq 0)) * (n - 1) eq 1) & (mean((change lt 0) and late) * (n - 1) eq 1) & (ups + downs eq 2)
  if (xhi > 0.9 * $&full) & (xlo < 0.1 * $&full) & (clean eq 1)
    set hi = $mid
  else
    set lo = $mid
  end
end
echo "vddl_min_v = $hi"
quit
.endc
.end
