.subckt la inp inn outp outn c0 c1 c2 c3 c4 c5 nbias vcc vdd vss
xs1 inp inn o1p o1n nbias vcas vcc vdd vss la_stage nx=12 rload=52 wload=4u mtail=26 rtail=25 rtop=4 $ nx=12 pair for offset, and 0.7 of the thermal resistance of nx=8 for the tail after a long run
xs2 o1p o1n o2p o2n nbias vcas vcc vdd vss la_stage nx=8 rload=48 wload=4u mtail=26 rtail=40 rtop=18 $ 18 ohm top keeps stage 3 out of saturation
xs3 o2p o2n outp outn nbias vcas vcc vdd vss la_stage nx=10 rload=38 wload=6u mtail=39 rtail=35 rtop=2 $ 39 units on 38 ohm drive the data line
xdac c0 c1 c2 c3 c4 c5 o1p o1n nbias vcc vdd vss offset_dac

* cascode base
* the tails take 26 and 39 units where 24 and 36 did before the cascodes, because their drains sit near 0.45 V against the bias replica's 0.68 V
xrct vcc vcas vss rppd w=2u l=8.6u $ 1.15 kohm over 1.35 kohm puts vcas at 0.54 vcc, 1 ma so the base currents droop it by 20 mV
xrcb vcas vss vss rppd w=2u l=10.1u
xcct vcc vcas cap_cmim w=10u l=10u $ the caps split the supply ramp near the divider ratio, so vcas needs no settling
xccb vcas vss cap_cmim w=11.3u l=11.3u
.ends la
