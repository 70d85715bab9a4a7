.subckt phase_mux D0P D0N D1P D1N D2P D2N D3P D3N D4P D4N D5P D5N D6P D6N D7P D7N CK0P CK0N CK1P CK1N CK2P CK2N CK3P CK3N CK4P CK4N CK5P CK5N CK6P CK6N CK7P CK7N S0 S1 S2 S3 S4 S5 S6 S7 DOP DON COP CON VCC VDD VSS
bd d VSS v = tanh((v(S0)*(v(D0P)-v(D0N))+v(S1)*(v(D1P)-v(D1N))+v(S2)*(v(D2P)-v(D2N))+v(S3)*(v(D3P)-v(D3N))+v(S4)*(v(D4P)-v(D4N))+v(S5)*(v(D5P)-v(D5N))+v(S6)*(v(D6P)-v(D6N))+v(S7)*(v(D7P)-v(D7N)))/max(v(S0)+v(S1)+v(S2)+v(S3)+v(S4)+v(S5)+v(S6)+v(S7),0.1)/0.1)
bc c VSS v = tanh((v(S0)*(v(CK4P)-v(CK4N))+v(S1)*(v(CK5P)-v(CK5N))+v(S2)*(v(CK6P)-v(CK6N))+v(S3)*(v(CK7P)-v(CK7N))+v(S4)*(v(CK0P)-v(CK0N))+v(S5)*(v(CK1P)-v(CK1N))+v(S6)*(v(CK2P)-v(CK2N))+v(S7)*(v(CK3P)-v(CK3N)))/max(v(S0)+v(S1)+v(S2)+v(S3)+v(S4)+v(S5)+v(S6)+v(S7),0.1)/0.1)
bdp dp VSS v = v(VCC)-0.2+0.15*v(d)
bdn dn VSS v = v(VCC)-0.2-0.15*v(d)
bcp cp VSS v = v(VCC)-0.2+0.15*v(c)
bcn cn VSS v = v(VCC)-0.2-0.15*v(c)
rdp dp DOP 50
rdn dn DON 50
rcp cp COP 50
rcn cn CON 50
.ends phase_mux
