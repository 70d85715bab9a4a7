.subckt la inp inn outp outn c0 c1 c2 c3 c4 c5 nbias vcc vdd vss
xs1 inp inn o1p o1n nbias vcc vdd vss la_stage nx=8 rload=52 wload=4u mtail=24 rtail=116 rtop=4 $ 24 tail units, nx=8 pair for offset
xs2 o1p o1n o2p o2n nbias vcc vdd vss la_stage nx=8 rload=48 wload=4u mtail=24 rtail=140 rtop=18 $ 18 ohm top keeps stage 3 out of saturation
xs3 o2p o2n outp outn nbias vcc vdd vss la_stage nx=10 rload=38 wload=6u mtail=36 rtail=93 rtop=2 $ 36 units on 38 ohm drive the data line
xdac c0 c1 c2 c3 c4 c5 o1p o1n nbias vcc vdd vss offset_dac
.ends la
