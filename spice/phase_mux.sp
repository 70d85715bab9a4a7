.subckt phase_mux D0P D0N D1P D1N D2P D2N D3P D3N D4P D4N D5P D5N D6P D6N D7P D7N
+ CK0P CK0N CK1P CK1N CK2P CK2N CK3P CK3N CK4P CK4N CK5P CK5N CK6P CK6N CK7P CK7N
+ S0 S1 S2 S3 S4 S5 S6 S7 DOP DON COP CON NBIAS VCC VDD VSS

* cascode bias
xrcas1 VCC vcas VSS rppd w=0.5u l=38u $ 50 uA divider puts vcas at 0.6 vcc
xrcas2 vcas VSS VSS rppd w=0.5u l=57u $ 50 uA divider puts vcas at 0.6 vcc
xccas1 VCC vcas cap_cmim w=6.3u l=6.3u $ 60 fF over 40 fF split the supply ramp at 0.6, so the cascodes keep vce under 1.6 V as vcc rises
xccas2 vcas VSS cap_cmim w=5.2u l=5.2u

* the npn cascodes keep a deselected switch drain near 1 V while its pair emitters float up to 2 V
* both selects of a phase step share the one tail, so the output averages the two inputs

* data mux
xrdp VCC DOP VSS rppd w=4u l=1.54u $ 275 mV swing at 2.26 mA at typ
xrdn VCC DON VSS rppd w=4u l=1.54u $ 275 mV swing at 2.26 mA at typ
xwdp DOP VSS cparasitic c=10f $ 50 um collector bus
xwdn DON VSS cparasitic c=10f $ 50 um collector bus
xqd0a DON D0P d_e0 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqd0b DOP D0N d_e0 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqd0c d_e0 vcas d_k0 VSS npn13G2 Nx=1 $ same size as the pair it carries
xmd0 d_k0 S0 d_sum VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ 70 mV at 2.26 mA
xqd1a DON D1P d_e1 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqd1b DOP D1N d_e1 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqd1c d_e1 vcas d_k1 VSS npn13G2 Nx=1 $ same size as the pair it carries
xmd1 d_k1 S1 d_sum VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ 70 mV at 2.26 mA
xqd2a DON D2P d_e2 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqd2b DOP D2N d_e2 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqd2c d_e2 vcas d_k2 VSS npn13G2 Nx=1 $ same size as the pair it carries
xmd2 d_k2 S2 d_sum VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ 70 mV at 2.26 mA
xqd3a DON D3P d_e3 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqd3b DOP D3N d_e3 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqd3c d_e3 vcas d_k3 VSS npn13G2 Nx=1 $ same size as the pair it carries
xmd3 d_k3 S3 d_sum VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ 70 mV at 2.26 mA
xqd4a DON D4P d_e4 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqd4b DOP D4N d_e4 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqd4c d_e4 vcas d_k4 VSS npn13G2 Nx=1 $ same size as the pair it carries
xmd4 d_k4 S4 d_sum VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ 70 mV at 2.26 mA
xqd5a DON D5P d_e5 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqd5b DOP D5N d_e5 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqd5c d_e5 vcas d_k5 VSS npn13G2 Nx=1 $ same size as the pair it carries
xmd5 d_k5 S5 d_sum VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ 70 mV at 2.26 mA
xqd6a DON D6P d_e6 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqd6b DOP D6N d_e6 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqd6c d_e6 vcas d_k6 VSS npn13G2 Nx=1 $ same size as the pair it carries
xmd6 d_k6 S6 d_sum VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ 70 mV at 2.26 mA
xqd7a DON D7P d_e7 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqd7b DOP D7N d_e7 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqd7c d_e7 vcas d_k7 VSS npn13G2 Nx=1 $ same size as the pair it carries
xmd7 d_k7 S7 d_sum VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ 70 mV at 2.26 mA
xmdsrc d_sum NBIAS VSS VSS sg13_lv_nmos w=45.2u l=0.5u ng=8 $ 2.26 mA

* clock mux
xrcp VCC COP VSS rppd w=4u l=1.54u $ 275 mV swing at 2.26 mA at typ
xrcn VCC CON VSS rppd w=4u l=1.54u $ 275 mV swing at 2.26 mA at typ
xwcp COP VSS cparasitic c=10f $ 50 um collector bus
xwcn CON VSS cparasitic c=10f $ 50 um collector bus
xqc0a CON CK4P c_e0 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqc0b COP CK4N c_e0 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqc0c c_e0 vcas c_k0 VSS npn13G2 Nx=1 $ same size as the pair it carries
xmc0 c_k0 S0 c_sum VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ 70 mV at 2.26 mA
xqc1a CON CK5P c_e1 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqc1b COP CK5N c_e1 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqc1c c_e1 vcas c_k1 VSS npn13G2 Nx=1 $ same size as the pair it carries
xmc1 c_k1 S1 c_sum VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ 70 mV at 2.26 mA
xqc2a CON CK6P c_e2 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqc2b COP CK6N c_e2 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqc2c c_e2 vcas c_k2 VSS npn13G2 Nx=1 $ same size as the pair it carries
xmc2 c_k2 S2 c_sum VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ 70 mV at 2.26 mA
xqc3a CON CK7P c_e3 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqc3b COP CK7N c_e3 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqc3c c_e3 vcas c_k3 VSS npn13G2 Nx=1 $ same size as the pair it carries
xmc3 c_k3 S3 c_sum VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ 70 mV at 2.26 mA
xqc4a CON CK0P c_e4 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqc4b COP CK0N c_e4 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqc4c c_e4 vcas c_k4 VSS npn13G2 Nx=1 $ same size as the pair it carries
xmc4 c_k4 S4 c_sum VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ 70 mV at 2.26 mA
xqc5a CON CK1P c_e5 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqc5b COP CK1N c_e5 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqc5c c_e5 vcas c_k5 VSS npn13G2 Nx=1 $ same size as the pair it carries
xmc5 c_k5 S5 c_sum VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ 70 mV at 2.26 mA
xqc6a CON CK2P c_e6 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqc6b COP CK2N c_e6 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqc6c c_e6 vcas c_k6 VSS npn13G2 Nx=1 $ same size as the pair it carries
xmc6 c_k6 S6 c_sum VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ 70 mV at 2.26 mA
xqc7a CON CK3P c_e7 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqc7b COP CK3N c_e7 VSS npn13G2 Nx=1 $ 2.26 mA is peak ft at nx=1
xqc7c c_e7 vcas c_k7 VSS npn13G2 Nx=1 $ same size as the pair it carries
xmc7 c_k7 S7 c_sum VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ 70 mV at 2.26 mA
xmcsrc c_sum NBIAS VSS VSS sg13_lv_nmos w=45.2u l=0.5u ng=8 $ 2.26 mA

.ends phase_mux
