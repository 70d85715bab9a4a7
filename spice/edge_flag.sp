.subckt edge_flag AP AN BP BN CKP CKN CLR FP FN NBIAS VCC VDD VSS

* tails
xmtx tailx NBIAS VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4 $ 1.2 mA xor tail
xmtm tailm NBIAS VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4 $ 1.2 mA master tail
xmtg tailg NBIAS VSS VSS sg13_lv_nmos w=16u l=0.5u ng=2 $ 0.8 mA gate tail
xmts tails NBIAS VSS VSS sg13_lv_nmos w=16u l=0.5u ng=2 $ 0.8 mA flag tail

* level shift for b, the clock and the edge pulse
xqfb1 VCC BP bps VSS npn13G2 Nx=1 $ 0.3 mA follower, nx=1 is ample
xqfb2 VCC BN bns VSS npn13G2 Nx=1 $ 0.3 mA follower, nx=1 is ample
xqfc1 VCC CKP ckps VSS npn13G2 Nx=1 $ 0.4 mA follower drives four clock bases
xqfc2 VCC CKN ckns VSS npn13G2 Nx=1 $ 0.4 mA follower drives four clock bases
xqfe1 VCC ep eps VSS npn13G2 Nx=1 $ 0.3 mA follower, nx=1 is ample
xqfe2 VCC en ens VSS npn13G2 Nx=1 $ 0.3 mA follower, nx=1 is ample
xrfb1 bps VSS VSS rppd w=0.5u l=9.2u $ 0.3 mA follower
xrfb2 bns VSS VSS rppd w=0.5u l=9.2u $ 0.3 mA follower
xrfc1 ckps VSS VSS rppd w=0.5u l=6.8u $ 0.4 mA follower
xrfc2 ckns VSS VSS rppd w=0.5u l=6.8u $ 0.4 mA follower
xrfe1 eps VSS VSS rppd w=0.5u l=9.2u $ 0.3 mA follower
xrfe2 ens VSS VSS rppd w=0.5u l=9.2u $ 0.3 mA follower

* xor
xrcx VCC topx VSS rppd w=10u l=0.61u $ 30 mV common drop keeps vbc below 0.3 V
xrxp topx xp VSS rppd w=2u l=1u $ 240 mV swing
xrxn topx xn VSS rppd w=2u l=1u $ 240 mV swing
xqa1 xp AP b1 VSS npn13G2 Nx=1 $ 1.2 mA xor, nx=1 gives about 320 GHz ft
xqa2 xn AN b1 VSS npn13G2 Nx=1 $ 1.2 mA xor, nx=1 gives about 320 GHz ft
xqa3 xn AP b0 VSS npn13G2 Nx=1 $ 1.2 mA xor, nx=1 gives about 320 GHz ft
xqa4 xp AN b0 VSS npn13G2 Nx=1 $ 1.2 mA xor, nx=1 gives about 320 GHz ft
xqb1 b1 bps tailx VSS npn13G2 Nx=1 $ carries the whole 1.2 mA xor tail
xqb2 b0 bns tailx VSS npn13G2 Nx=1 $ carries the whole 1.2 mA xor tail

* master, transparent while the clock is low
xrcm VCC topm VSS rppd w=10u l=0.61u $ 30 mV common drop
xrmp topm mp VSS rppd w=2u l=0.8u $ 240 mV swing, keeps vbc of the gate pair low
xrmn topm mn VSS rppd w=2u l=0.8u $ 240 mV swing, keeps vbc of the gate pair low
xqmd1 mn xp trackm VSS npn13G2 Nx=1 $ 1.2 mA master, nx=1 gives about 320 GHz ft
xqmd2 mp xn trackm VSS npn13G2 Nx=1 $ 1.2 mA master, nx=1 gives about 320 GHz ft
xqmh1 mn mp holdm VSS npn13G2 Nx=1 $ 1.2 mA master, nx=1 gives about 320 GHz ft
xqmh2 mp mn holdm VSS npn13G2 Nx=1 $ 1.2 mA master, nx=1 gives about 320 GHz ft
xqmc1 trackm ckns tailm VSS npn13G2 Nx=1 $ carries the whole 1.2 mA master tail
xqmc2 holdm ckps tailm VSS npn13G2 Nx=1 $ carries the whole 1.2 mA master tail

* edge pulse, the held master output passed while the clock is high
xrcg VCC topg VSS rppd w=8u l=0.78u $ 30 mV common drop
xrgp topg ep VSS rppd w=2u l=1.2u $ 240 mV swing at 0.8 mA
xrgn topg en VSS rppd w=2u l=1.2u $ 240 mV swing at 0.8 mA
xqg1 en mp passg VSS npn13G2 Nx=1 $ 0.8 mA gate, smallest device
xqg2 ep mn passg VSS npn13G2 Nx=1 $ 0.8 mA gate, smallest device
xqg3 ep topg idleg VSS npn13G2 Nx=1 $ cascode keeps vce of the clock pair below 1.6 V
xqgc1 passg ckps tailg VSS npn13G2 Nx=1 $ carries the whole 0.8 mA gate tail
xqgc2 idleg ckns tailg VSS npn13G2 Nx=1 $ carries the whole 0.8 mA gate tail

* sticky flag
* the edge pair sets through a cascode and otherwise feeds the hold pair, so set and hold are both differential decisions
xrcs VCC tops VSS rppd w=8u l=0.78u $ 30 mV common drop
xrsp tops FP VSS rppd w=2u l=1.4u $ 200 mV swing at 0.8 mA
xrsn tops FN VSS rppd w=2u l=1.4u $ 200 mV swing at 0.8 mA
xqsh1 FN FP holds VSS npn13G2 Nx=1 $ 0.8 mA hold pair, smallest device
xqsh2 FP FN holds VSS npn13G2 Nx=1 $ 0.8 mA hold pair, smallest device
xqss FN tops setc VSS npn13G2 Nx=1 $ cascode keeps vce of the edge pairs below 1.6 V
xqsc FP tops clrc VSS npn13G2 Nx=1 $ cascode keeps vce of the edge pairs below 1.6 V
xqse1 setc eps flagtail VSS npn13G2 Nx=1 $ 0.8 mA edge pair, smallest device
xqse2 holds ens flagtail VSS npn13G2 Nx=1 $ 0.8 mA edge pair, smallest device
xqce1 setc eps clrtail VSS npn13G2 Nx=1 $ an edge during the clear pulse still sets
xqce2 clrc ens clrtail VSS npn13G2 Nx=1 $ 0.8 mA clear pair, smallest device
xmon flagtail run tails VSS sg13_lv_nmos w=8u l=0.13u $ holds the tail's drain near 0.4 V, small gate kick
xmcl clrtail clear tails VSS sg13_lv_nmos w=8u l=0.13u $ holds the tail's drain near 0.4 V, small gate kick

* the bleed holds the edge pair's emitters near their working level during the clear pulse, to avoid a charge surge into the hold pair when the switch closes
* the clear pair's emitters get only a trickle, because its current clears the flag, but enough to keep the switch's drain from floating up to the bases
xmbc clrtail NBIAS VSS VSS sg13_lv_nmos w=1u l=0.5u $ 50 uA trickle, 12 mV on fp
xrbf flagtail VSS VSS rppd w=0.5u l=24u $ about 60 uA bleed

* clear pulse from the rising edge of clr
* only the first 140 to 340 ps of clr clears, so an edge sampled later in the pulse leaves the flag set
xmd1p clrd1 CLR VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ small first stage, its soft edge keeps clrd2 within the rails
xmd1n clrd1 CLR VSS VSS sg13_lv_nmos w=0.25u l=0.13u $ small first stage, its soft edge keeps clrd2 within the rails
xmd2p clrd2 clrd1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ delay stage sets the pulse width
xmd2n clrd2 clrd1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ delay stage sets the pulse width
xmd3p clrd3 clrd2 VDD VDD sg13_lv_pmos w=3u l=0.13u $ delay stage, holds the nand input against its kick
xmd3n clrd3 clrd2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ delay stage, holds the nand input against its kick
xmp1a pulseb CLR VDD VDD sg13_lv_pmos w=2u l=0.13u $ pulse nand
xmp1b pulseb clrd3 VDD VDD sg13_lv_pmos w=2u l=0.13u $ pulse nand
xmn1a pulseb CLR pn1 VSS sg13_lv_nmos w=2u l=0.13u $ pulse nand, moderate fall
xmn1b pn1 clrd3 VSS VSS sg13_lv_nmos w=2u l=0.13u $ pulse nand, moderate fall

* switch drives
* each drive waits for the other switch to be on before it turns its own off, so the two overlap at both ends of the pulse and the tail is never left open
xmp2 pulse pulseb VDD VDD sg13_lv_pmos w=3u l=0.13u $ drives the run nand
xmn2 pulse pulseb VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ drives the run nand
xmp3a clear pulseb VDD VDD sg13_lv_pmos w=3u l=0.13u $ fast rise, the cap takes the kick
xmp3b clear run VDD VDD sg13_lv_pmos w=3u l=0.13u $ fast rise, the cap takes the kick
xmn3a clear pulseb pn3 VSS sg13_lv_nmos w=4u l=0.13u $ stacked fall, ends the clear soon after the run switch is back
xmn3b pn3 run VSS VSS sg13_lv_nmos w=4u l=0.13u $ stacked fall, ends the clear soon after the run switch is back
xmp4a run pulse VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ slow rise limits the kick into the other drive
xmp4b run clear VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ slow rise limits the kick into the other drive
xmn4a run pulse pn4 VSS sg13_lv_nmos w=3u l=0.13u $ stacked fall, waits for the clear switch
xmn4b pn4 clear VSS VSS sg13_lv_nmos w=3u l=0.13u $ stacked fall, waits for the clear switch

* the switch gates are kicked through the switches and the drives, so capacitors steady them
xcrun run VSS cap_cmim w=3.7u l=3.7u $ 20 fF halves the kick above vdd
xcclr clear VSS cap_cmim w=2.6u l=2.6u $ 10 fF keeps the dip below ground small

* both inputs of this nand rest low, so a keeper holds its stack node, which coupling would otherwise leave below ground
xmk4 pn4 VDD VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ weak keeper
.ends edge_flag
