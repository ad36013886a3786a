* gestep_ls_wilson_1 stub: X follows A only while VDDL is above the parameter threshold, else stays low
* A counts as high only up to 50 mV over VDDL, so a deck that kept A at the corner's VDDL would fail.
.subckt gestep_ls_wilson_1 A X VDDL VDD VSS
bout drive vss v = (v(vddl, vss) > threshold) && (v(a, vss) > 0.5 * v(vddl, vss)) && (v(a, vss) < v(vddl, vss) + 0.05) ? v(vdd, vss) : 0
rout drive x 1k
.ends
