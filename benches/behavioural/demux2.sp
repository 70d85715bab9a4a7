.subckt demux2 DP DN CKP CKN EP EN LP LN VCC VDD VSS
* early bit taken on the rising edge, late bit on the falling edge, both released on the next rising edge
xe1 DP DN CKP CKN e1p e1n VCC VDD VSS sampler
xl1 DP DN CKN CKP l1p l1n VCC VDD VSS sampler
xe e1p e1n CKP CKN EP EN VCC VDD VSS sampler
xl l1p l1n CKP CKN LP LN VCC VDD VSS sampler
.ends demux2
