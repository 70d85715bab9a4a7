.subckt sampler DP DN CKP CKN QP QN VCC VDD VSS
* master tracks while the clock is low, slave while it is high
bm VSS m i = 1m*(0.5-0.5*tanh((v(CKP)-v(CKN))/0.03))*(tanh((v(DP)-v(DN))/0.01)-v(m))
cm m VSS 1f
rm m VSS 1g
bs VSS s i = 1m*(0.5+0.5*tanh((v(CKP)-v(CKN))/0.03))*(tanh(5*v(m))-v(s))
cs s VSS 1f
rs s VSS 1g
bqp qp VSS v = v(VCC)-0.2+0.15*v(s)
bqn qn VSS v = v(VCC)-0.2-0.15*v(s)
rqp qp QP 50
rqn qn QN 50
.ends sampler
