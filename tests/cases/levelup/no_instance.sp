* an inverter only, no shifter
vvdd vdd 0 {vdd}
va a 0 0
xinv a y vdd vss gestep_inv_1
.control
op
echo "y_v = $&v(y)"
quit
.endc
.end
