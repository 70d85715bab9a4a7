.subckt la_stage inp inn outp outn nbias vcas vcc vdd vss nx=8 rload=48 wload=4u mtail=24 rtail=40 wtail=8u rtop=2
* resistor lengths from ohms: rppd 260 ohm/sq plus 70 ohm um of heads, rsil 7 ohm/sq plus 9 ohm um
.param lload={(rload*wload*1e6-70)/260*1e-6}
.param ltail={(rtail*wtail*1e6-70)/260*1e-6}
.param ltop={(rtop*10-9)/7*1e-6}

* pair
xq1 outn inp tail vss npn13G2 Nx={nx} $ large nx keeps re well below 1/gm
xq2 outp inn tail vss npn13G2 Nx={nx}

* loads
xrtop vcc top vss rsil w=10u l={ltop} $ lowers this stage's high level so the next pair keeps vbc under 0.3 V
xrlp top outp vss rppd w={wload} l={lload}
xrln top outn vss rppd w={wload} l={lload}

* tail
xrtail tail sink vss rppd w={wtail} l={ltail} $ brings the emitter node down to the cascode base
xqc sink vcas foot vss npn13G2 Nx={nx} $ stands the emitter node while nbias is low, so the nmos drain stays near vcas - vbe
xmtail foot nbias vss vss sg13_lv_nmos w=4u l=0.5u m={mtail} $ 200 ua a unit
.ends la_stage
