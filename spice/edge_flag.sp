.subckt edge_flag AP AN BP BN CKP CKN CLR FP FN VCC VDD VSS

* bias
xrref VDD nbias VSS rppd w=0.5u l=9.8u $ 100 uA reference
xmref nbias nbias VSS VSS sg13_lv_nmos w=2u l=0.5u $ 50 uA/um sets every tail density
xmtx tailx nbias VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4 $ 1.2 mA xor tail
xmtm tailm nbias VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4 $ 1.2 mA master tail
xmts tails nbias VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4 $ 1.2 mA flag tail
xrd1 VCC vref VSS rppd w=0.5u l=2.93u $ threshold at mid swing of mp and fp
xrd2 vref vcas VSS rppd w=0.5u l=2.35u $ 2.2 V cascode base
xrd3 vcas vclr VSS rppd w=0.5u l=12.33u $ 1.55 V clear base
xrd4 vclr VSS VSS rppd w=0.5u l=29.8u $ 100 uA divider
xcref VCC vref cap_cmim w=12u l=12u $ holds vref when the or-stage emitters fall each clock

* level shift for b and the clock
xqfb1 VCC BP bps VSS npn13G2 Nx=1 $ 0.4 mA follower, nx=1 is ample
xqfb2 VCC BN bns VSS npn13G2 Nx=1 $ 0.4 mA follower, nx=1 is ample
xqfc1 VCC CKP ckps VSS npn13G2 Nx=1 $ 0.4 mA follower drives four clock bases
xqfc2 VCC CKN ckns VSS npn13G2 Nx=1 $ 0.4 mA follower drives four clock bases
xrfb1 bps VSS VSS rppd w=0.5u l=6.8u $ 0.4 mA follower
xrfb2 bns VSS VSS rppd w=0.5u l=6.8u $ 0.4 mA follower
xrfc1 ckps VSS VSS rppd w=0.5u l=6.8u $ 0.4 mA follower
xrfc2 ckns VSS VSS rppd w=0.5u l=6.8u $ 0.4 mA follower

* xor
xrcx VCC topx VSS rppd w=10u l=0.61u $ 30 mV common drop keeps vbc below 0.3 V
xrxp topx xp VSS rppd w=2u l=1.2u $ 250 mV swing
xrxn topx xn VSS rppd w=2u l=1.2u $ 250 mV swing
xqa1 xp AP b1 VSS npn13G2 Nx=1 $ 1.2 mA xor, nx=1 gives about 320 GHz ft
xqa2 xn AN b1 VSS npn13G2 Nx=1 $ 1.2 mA xor, nx=1 gives about 320 GHz ft
xqa3 xn AP b0 VSS npn13G2 Nx=1 $ 1.2 mA xor, nx=1 gives about 320 GHz ft
xqa4 xp AN b0 VSS npn13G2 Nx=1 $ 1.2 mA xor, nx=1 gives about 320 GHz ft
xqb1 b1 bps tailx VSS npn13G2 Nx=1 $ carries the whole 1.2 mA xor tail
xqb2 b0 bns tailx VSS npn13G2 Nx=1 $ carries the whole 1.2 mA xor tail

* master, transparent while the clock is low
xrcm VCC topm VSS rppd w=10u l=0.61u $ 30 mV common drop
xrmp topm mp VSS rppd w=2u l=1.2u $ 250 mV swing
xrmn topm mn VSS rppd w=2u l=1.2u $ 250 mV swing
xqmd1 mn xp trackm VSS npn13G2 Nx=1 $ 1.2 mA master, nx=1 gives about 320 GHz ft
xqmd2 mp xn trackm VSS npn13G2 Nx=1 $ 1.2 mA master, nx=1 gives about 320 GHz ft
xqmh1 mn mp holdm VSS npn13G2 Nx=1 $ 1.2 mA master, nx=1 gives about 320 GHz ft
xqmh2 mp mn holdm VSS npn13G2 Nx=1 $ 1.2 mA master, nx=1 gives about 320 GHz ft
xqmc1 trackm ckns tailm VSS npn13G2 Nx=1 $ carries the whole 1.2 mA master tail
xqmc2 holdm ckps tailm VSS npn13G2 Nx=1 $ carries the whole 1.2 mA master tail

* sticky flag, loads mp or fp while the clock is high
* fp feeds back beside mp and keeps a set flag set until clr steers the tail to the clear branch
xrcs VCC tops VSS rppd w=8u l=0.78u $ 50 mV common drop
xrsp tops FP VSS rppd w=2u l=1.12u $ 260 mV swing into the level shifter
xrsn tops FN VSS rppd w=2u l=1.12u $ 260 mV swing into the level shifter
xqor1 FN mp orset VSS npn13G2 Nx=2 $ low re keeps the single-ended threshold sharp
xqor2 FN FP orset VSS npn13G2 Nx=2 $ low re keeps the single-ended threshold sharp
xqor3 FP vref orset VSS npn13G2 Nx=2 $ low re keeps the single-ended threshold sharp
xqsh1 FN FP holds VSS npn13G2 Nx=1 $ 1.2 mA hold pair, nx=1 gives about 320 GHz ft
xqsh2 FP FN holds VSS npn13G2 Nx=1 $ 1.2 mA hold pair, nx=1 gives about 320 GHz ft
xqsc1 orset ckps flagtail VSS npn13G2 Nx=1 $ carries the whole 1.2 mA flag tail
xqsc2 holds ckns flagtail VSS npn13G2 Nx=1 $ carries the whole 1.2 mA flag tail

* clear steering
* the clear switch is driven one inverter later than the flag switch, so the two overlap when clr falls and the held state is never left without current
xmip1 clrb CLR VDD VDD sg13_lv_pmos w=8u l=0.13u $ sized for the 12 um switch gate
xmin1 clrb CLR VSS VSS sg13_lv_nmos w=4u l=0.13u $ sized for the 12 um switch gate
xmip2 clrd clrb VDD VDD sg13_lv_pmos w=8u l=0.13u $ sized for the 12 um switch gate
xmin2 clrd clrb VSS VSS sg13_lv_nmos w=4u l=0.13u $ sized for the 12 um switch gate
xmon flagtail clrb tails VSS sg13_lv_nmos w=12u l=0.13u $ low drop switch
xmcl clrtail clrd tails VSS sg13_lv_nmos w=12u l=0.13u $ low drop switch
xqcl clrcas vclr clrtail VSS npn13G2 Nx=1 $ 1.2 mA clear current, equal to the flag tail
xqcc FP vcas clrcas VSS npn13G2 Nx=1 $ cascode keeps vce of both below 1.6 V

* the bleed holds the flag clock pair's emitters near their working level while the switch is open, to avoid a charge surge into fp when clr falls
xrbf flagtail VSS VSS rppd w=0.5u l=9u $ 150 uA bleed
.ends edge_flag
