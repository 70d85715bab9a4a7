.subckt clk_buf INP INN OUTP OUTN VCC VDD VSS
b1 s VSS v = tanh((v(INP)-v(INN))/0.1)
r1 s n 100
c1 n VSS 50f
bop op VSS v = v(VCC)-0.2+0.15*v(n)
bon on VSS v = v(VCC)-0.2-0.15*v(n)
rop op OUTP 50
ron on OUTN 50
.ends clk_buf
