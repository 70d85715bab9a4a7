.subckt demux2 DP DN CKP CKN EP EN LP LN NBIAS VCC VDD VSS


* clock followers
xqfp VCC CKP ckp_ef VSS npn13G2 Nx=1 $ 0.45 mA drives five clock pairs
xqfn VCC CKN ckn_ef VSS npn13G2 Nx=1 $ 0.45 mA drives five clock pairs
xrfp ckp_ef VSS VSS rppd w=1u l=12.8u $ 3.4 kohm, 0.45 mA at typ; a resistor, since an nmos sink here stood at the emitter while nbias was low
xrfn ckn_ef VSS VSS rppd w=1u l=12.8u $ 3.4 kohm, 0.45 mA at typ

* early master, transparent while the clock is low
xrem1 VCC em_p VSS rppd w=2u l=1.35u $ 275 mV swing at 1.13 mA at typ
xrem2 VCC em_n VSS rppd w=2u l=1.35u $ 275 mV swing at 1.13 mA at typ
xqem1 em_n DP em_d VSS npn13G2 Nx=1 $ 1.13 mA is near peak ft at nx=1
xqem2 em_p DN em_d VSS npn13G2 Nx=1 $ 1.13 mA is near peak ft at nx=1
xqem3 em_n em_p em_h VSS npn13G2 Nx=1 $ matches the data pair
xqem4 em_p em_n em_h VSS npn13G2 Nx=1 $ matches the data pair
xqem5 em_d ckn_ef em_t VSS npn13G2 Nx=1 $ matches the data pair
xqem6 em_h ckp_ef em_t VSS npn13G2 Nx=1 $ matches the data pair
xmem em_t NBIAS VSS VSS sg13_lv_nmos w=22.6u l=0.5u ng=4 $ 1.13 mA

* early slave, transparent while the clock is high
xres1 VCC EP VSS rppd w=2u l=1.35u $ 275 mV swing at 1.13 mA at typ
xres2 VCC EN VSS rppd w=2u l=1.35u $ 275 mV swing at 1.13 mA at typ
xqes1 EN em_p es_d VSS npn13G2 Nx=1 $ 1.13 mA is near peak ft at nx=1
xqes2 EP em_n es_d VSS npn13G2 Nx=1 $ 1.13 mA is near peak ft at nx=1
xqes3 EN EP es_h VSS npn13G2 Nx=1 $ matches the data pair
xqes4 EP EN es_h VSS npn13G2 Nx=1 $ matches the data pair
xqes5 es_d ckp_ef es_t VSS npn13G2 Nx=1 $ matches the data pair
xqes6 es_h ckn_ef es_t VSS npn13G2 Nx=1 $ matches the data pair
xmes es_t NBIAS VSS VSS sg13_lv_nmos w=22.6u l=0.5u ng=4 $ 1.13 mA

* late master, transparent while the clock is high
xrlm1 VCC lm_p VSS rppd w=2u l=1.35u $ 275 mV swing at 1.13 mA at typ
xrlm2 VCC lm_n VSS rppd w=2u l=1.35u $ 275 mV swing at 1.13 mA at typ
xqlm1 lm_n DP lm_d VSS npn13G2 Nx=1 $ 1.13 mA is near peak ft at nx=1
xqlm2 lm_p DN lm_d VSS npn13G2 Nx=1 $ 1.13 mA is near peak ft at nx=1
xqlm3 lm_n lm_p lm_h VSS npn13G2 Nx=1 $ matches the data pair
xqlm4 lm_p lm_n lm_h VSS npn13G2 Nx=1 $ matches the data pair
xqlm5 lm_d ckp_ef lm_t VSS npn13G2 Nx=1 $ matches the data pair
xqlm6 lm_h ckn_ef lm_t VSS npn13G2 Nx=1 $ matches the data pair
xmlm lm_t NBIAS VSS VSS sg13_lv_nmos w=22.6u l=0.5u ng=4 $ 1.13 mA

* late slave, transparent while the clock is low
xrls1 VCC ls_p VSS rppd w=2u l=1.35u $ 275 mV swing at 1.13 mA at typ
xrls2 VCC ls_n VSS rppd w=2u l=1.35u $ 275 mV swing at 1.13 mA at typ
xqls1 ls_n lm_p ls_d VSS npn13G2 Nx=1 $ 1.13 mA is near peak ft at nx=1
xqls2 ls_p lm_n ls_d VSS npn13G2 Nx=1 $ 1.13 mA is near peak ft at nx=1
xqls3 ls_n ls_p ls_h VSS npn13G2 Nx=1 $ matches the data pair
xqls4 ls_p ls_n ls_h VSS npn13G2 Nx=1 $ matches the data pair
xqls5 ls_d ckn_ef ls_t VSS npn13G2 Nx=1 $ matches the data pair
xqls6 ls_h ckp_ef ls_t VSS npn13G2 Nx=1 $ matches the data pair
xmls ls_t NBIAS VSS VSS sg13_lv_nmos w=22.6u l=0.5u ng=4 $ 1.13 mA

* late retime, transparent while the clock is high
xrlr1 VCC LP VSS rppd w=2u l=1.35u $ 275 mV swing at 1.13 mA at typ
xrlr2 VCC LN VSS rppd w=2u l=1.35u $ 275 mV swing at 1.13 mA at typ
xqlr1 LN ls_p lr_d VSS npn13G2 Nx=1 $ 1.13 mA is near peak ft at nx=1
xqlr2 LP ls_n lr_d VSS npn13G2 Nx=1 $ 1.13 mA is near peak ft at nx=1
xqlr3 LN LP lr_h VSS npn13G2 Nx=1 $ matches the data pair
xqlr4 LP LN lr_h VSS npn13G2 Nx=1 $ matches the data pair
xqlr5 lr_d ckp_ef lr_t VSS npn13G2 Nx=1 $ matches the data pair
xqlr6 lr_h ckn_ef lr_t VSS npn13G2 Nx=1 $ matches the data pair
xmlr lr_t NBIAS VSS VSS sg13_lv_nmos w=22.6u l=0.5u ng=4 $ 1.13 mA

.ends demux2
