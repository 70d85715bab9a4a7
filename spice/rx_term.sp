.subckt rx_term padp padn inp inn vcc vss

* pads and esd
xdhp vcc padp vss diodevdd_2kv
xdlp vcc padp vss diodevss_2kv
xcpp padp vss cap_cmim w=10u l=10u $ pad and diodes add up to 200 fF
xdhn vcc padn vss diodevdd_2kv
xdln vcc padn vss diodevss_2kv
xcpn padn vss cap_cmim w=10u l=10u

* pad to termination
rwrp padp inp r={2*res_rpara} tc1=3.53m
xwcp inp vss cparasitic c=4f
rwrn padn inn r={2*res_rpara} tc1=3.53m
xwcn inn vss cparasitic c=4f

* termination
xrtp inp tap vss rppd w=8u l=1.21u $ 48 ohm plus 2 ohm of wire, wide for 6 mA at 1.2 Vppd overdrive
xrtn inn tap vss rppd w=8u l=1.21u
xctap tap vss cap_cmim w=30u l=30u $ 1.35 pF common-mode return at the tap
.ends rx_term
