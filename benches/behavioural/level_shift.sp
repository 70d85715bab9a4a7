.subckt level_shift INP INN OUT VCC VDD VSS
b1 o VSS v = v(VDD)*(0.5+0.5*tanh((v(INP)-v(INN))/0.02))
r1 o OUT 200
c1 OUT VSS 20f
.ends level_shift
