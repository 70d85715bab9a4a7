.subckt edge_flag AP AN BP BN CKP CKN CLR FP FN VCC VDD VSS
* sampled xor sets the flag, clr high clears it
bx x VSS v = -tanh((v(AP)-v(AN))/0.02)*tanh((v(BP)-v(BN))/0.02)
bm VSS m i = 1m*(0.5-0.5*tanh((v(CKP)-v(CKN))/0.03))*(v(x)-v(m))
cm m VSS 1f
rm m VSS 1g
bf VSS f i = 1m*(0.5+0.5*tanh((v(CKP)-v(CKN))/0.03))*(0.5+0.5*tanh(10*v(m)))*(1-v(f)) - 1m*(0.5+0.5*tanh((v(CLR)-0.6)/0.05))*(v(f)+1)
cf f VSS 1f
rf f VSS 1g
bfp fp VSS v = v(VCC)-0.2+0.15*v(f)
bfn fn VSS v = v(VCC)-0.2-0.15*v(f)
rfp fp FP 50
rfn fn FN 50
.ends edge_flag
