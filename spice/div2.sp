.subckt div2 CKP CKN RSTN QP QN NBIAS VCC VDD VSS

xrcas1 VCC vcas VSS rppd w=0.5u l=29.5u $ 50 uA divider puts vcas at 0.69 vcc, so in reset xqrk keeps vce under 1.6 V and the switch drain stays under 1.32 V
xrcas2 vcas VSS VSS rppd w=0.5u l=65.5u $ 50 uA divider puts vcas at 0.69 vcc
xccas1 VCC vcas cap_cmim w=6.8u l=6.8u $ 70 fF over 30 fF split the supply ramp near 0.69, so xqrk's emitter follows vcas up with vcc
xccas2 vcas VSS cap_cmim w=4.5u l=4.5u

* clock followers
* the clock pairs take their bases 0.1 V below the follower emitters to let the reset device outvote a high clock
xqfp VCC CKP ckp_ef VSS npn13G2 Nx=1 $ 0.45 mA drives two clock pairs
xqfn VCC CKN ckn_ef VSS npn13G2 Nx=1 $ 0.45 mA drives two clock pairs
xrfp1 ckp_ef ckp_lo VSS rppd w=1u l=0.6u $ 0.1 V clock shift
xrfn1 ckn_ef ckn_lo VSS rppd w=1u l=0.6u $ 0.1 V clock shift
xrfp2 ckp_lo VSS VSS rppd w=1u l=11.9u $ 3.2 kohm, 0.45 mA at typ; a resistor, since an nmos sink here stood at the emitter while nbias was low
xrfn2 ckn_lo VSS VSS rppd w=1u l=11.9u $ 3.2 kohm, 0.45 mA at typ

* reset level shift
* rst_y sits at vcc while RSTN is low and 0.55 V below it otherwise
xrrst VCC rst_y VSS rppd w=1u l=4.5u $ 0.55 V drop out of reset
xqrk rst_y vcas rst_k VSS npn13G2 Nx=1 $ cascode keeps the switch drain near 1 V in reset
xmrsw rst_k RSTN rst_s VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ 50 mV at 0.45 mA
xmrst rst_s NBIAS VSS VSS sg13_lv_nmos w=9u l=0.5u ng=2 $ 0.45 mA
xqrf VCC rst_y rst_ef VSS npn13G2 Nx=1 $ 0.45 mA drives two reset devices
xrrf rst_ef VSS VSS rppd w=1u l=14.3u $ 3.8 kohm, 0.45 mA in reset and 0.3 mA out of it

* master, transparent while the clock is low
* reset pulls mp and QP low, and the first output edge after release follows a rising clock
xrm1 VCC mp VSS rppd w=2u l=1.41u $ 275 mV swing at 1.13 mA at typ
xrm2 VCC mn VSS rppd w=2u l=1.41u $ 275 mV swing at 1.13 mA at typ
xqm1 mn QN m_d VSS npn13G2 Nx=1 $ 1.13 mA is near peak ft at nx=1
xqm2 mp QP m_d VSS npn13G2 Nx=1 $ 1.13 mA is near peak ft at nx=1
xqm3 mn mp m_h VSS npn13G2 Nx=1 $ matches the data pair
xqm4 mp mn m_h VSS npn13G2 Nx=1 $ matches the data pair
xqm5 m_d ckn_lo m_t VSS npn13G2 Nx=1 $ matches the data pair
xqm6 m_h ckp_lo m_t VSS npn13G2 Nx=1 $ matches the data pair
xqm7 mp rst_y m_r VSS npn13G2 Nx=1 $ splits the reset path to hold vce below 1.6 V
xqm8 m_r rst_ef m_t VSS npn13G2 Nx=1 $ takes the whole tail in reset
xmm m_t NBIAS VSS VSS sg13_lv_nmos w=22.6u l=0.5u ng=4 $ 1.13 mA

* slave, transparent while the clock is high
xrs1 VCC QP VSS rppd w=2u l=1.41u $ 275 mV swing at 1.13 mA at typ
xrs2 VCC QN VSS rppd w=2u l=1.41u $ 275 mV swing at 1.13 mA at typ
xqs1 QN mp s_d VSS npn13G2 Nx=1 $ 1.13 mA is near peak ft at nx=1
xqs2 QP mn s_d VSS npn13G2 Nx=1 $ 1.13 mA is near peak ft at nx=1
xqs3 QN QP s_h VSS npn13G2 Nx=1 $ matches the data pair
xqs4 QP QN s_h VSS npn13G2 Nx=1 $ matches the data pair
xqs5 s_d ckp_lo s_t VSS npn13G2 Nx=1 $ matches the data pair
xqs6 s_h ckn_lo s_t VSS npn13G2 Nx=1 $ matches the data pair
xqs7 QP rst_y s_r VSS npn13G2 Nx=1 $ splits the reset path to hold vce below 1.6 V
xqs8 s_r rst_ef s_t VSS npn13G2 Nx=1 $ takes the whole tail in reset
xms s_t NBIAS VSS VSS sg13_lv_nmos w=22.6u l=0.5u ng=4 $ 1.13 mA

.ends div2
