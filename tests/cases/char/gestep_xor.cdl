* an exclusive OR, whose arcs are not unate; only the function lines matter to the test
.SUBCKT gestep_xor A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
*.FUNCTION Y = A^B
.ENDS
