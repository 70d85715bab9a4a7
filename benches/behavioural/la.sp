.subckt la INP INN OUTP OUTN C0 C1 C2 C3 C4 C5 VCC VDD VSS
* three limiting stages of 10 dB, 16 GHz each
b1 s1 VSS v = 0.4*tanh((v(INP)-v(INN))*3.2/0.4)
r1 s1 n1 100
c1 n1 VSS 100f
b2 s2 VSS v = 0.4*tanh(v(n1)*3.2/0.4)
r2 s2 n2 100
c2 n2 VSS 100f
b3 s3 VSS v = 0.4*tanh(v(n2)*3.2/0.4)
r3 s3 n3 100
c3 n3 VSS 100f
bop op VSS v = v(VCC)-0.2+0.5*v(n3)
bon on VSS v = v(VCC)-0.2-0.5*v(n3)
rop op OUTP 50
ron on OUTN 50
rin INP INN 100k
.ends la
