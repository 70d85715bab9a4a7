.subckt rx_term PADP PADN INP INN VCC VSS
cpadp PADP VSS 200f
cpadn PADN VSS 200f
rtp PADP ctap 50
rtn PADN ctap 50
cct ctap VSS 10p
rwp PADP INP 1
rwn PADN INN 1
.ends rx_term
