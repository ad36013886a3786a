* gestep_ls_wilson_1 stub: X follows A above VDDL = threshold, and below VDDL = glitch it dips low
* for 2 ns from 20 ns after the rise of A, so its end levels are right while it crosses VDD/2 three times.
.subckt gestep_ls_wilson_1 A X VDDL VDD VSS
bout drive vss v = (v(vddl, vss) > threshold) && (v(a, vss) > 0.5 * v(vddl, vss)) && !((v(vddl, vss) < glitch) && (time > 30n) && (time < 32n)) ? v(vdd, vss) : 0
rout drive x 1k
.ends
