.subckt sampler_bank DP DN CK0P CK0N CK1P CK1N CK2P CK2N CK3P CK3N CK4P CK4N CK5P CK5N CK6P CK6N CK7P CK7N Q0P Q0N Q1P Q1N Q2P Q2N Q3P Q3N Q4P Q4N Q5P Q5N Q6P Q6N Q7P Q7N NBIAS VCC VDD VSS

* data line, fed at the middle
* taps sit 20, 60, 100 and 140 um out on each arm
* the order 0 7 1 6 2 5 3 4 from the left end keeps every sampler within 80 um of both ring neighbours, which the edge flags and their clocks need
rrpl1 DP dpl1 r={2*res_rpara} tc1=3.53m $ 20 um
xcpl1 dpl1 VSS cparasitic c=4f $ 20 um
rrpl2 dpl1 dpl2 r={4*res_rpara} tc1=3.53m $ 40 um
xcpl2 dpl2 VSS cparasitic c=8f $ 40 um
rrpl3 dpl2 dpl3 r={4*res_rpara} tc1=3.53m $ 40 um
xcpl3 dpl3 VSS cparasitic c=8f $ 40 um
rrpl4 dpl3 dpl4 r={4*res_rpara} tc1=3.53m $ 40 um
xcpl4 dpl4 VSS cparasitic c=8f $ 40 um
rrpl5 dpl4 dpl5 r={2*res_rpara} tc1=3.53m $ 20 um
xcpl5 dpl5 VSS cparasitic c=4f $ 20 um
rrnl1 DN dnl1 r={2*res_rpara} tc1=3.53m $ 20 um
xcnl1 dnl1 VSS cparasitic c=4f $ 20 um
rrnl2 dnl1 dnl2 r={4*res_rpara} tc1=3.53m $ 40 um
xcnl2 dnl2 VSS cparasitic c=8f $ 40 um
rrnl3 dnl2 dnl3 r={4*res_rpara} tc1=3.53m $ 40 um
xcnl3 dnl3 VSS cparasitic c=8f $ 40 um
rrnl4 dnl3 dnl4 r={4*res_rpara} tc1=3.53m $ 40 um
xcnl4 dnl4 VSS cparasitic c=8f $ 40 um
rrnl5 dnl4 dnl5 r={2*res_rpara} tc1=3.53m $ 20 um
xcnl5 dnl5 VSS cparasitic c=4f $ 20 um

rrpr1 DP dpr1 r={2*res_rpara} tc1=3.53m $ 20 um
xcpr1 dpr1 VSS cparasitic c=4f $ 20 um
rrpr2 dpr1 dpr2 r={4*res_rpara} tc1=3.53m $ 40 um
xcpr2 dpr2 VSS cparasitic c=8f $ 40 um
rrpr3 dpr2 dpr3 r={4*res_rpara} tc1=3.53m $ 40 um
xcpr3 dpr3 VSS cparasitic c=8f $ 40 um
rrpr4 dpr3 dpr4 r={4*res_rpara} tc1=3.53m $ 40 um
xcpr4 dpr4 VSS cparasitic c=8f $ 40 um
rrpr5 dpr4 dpr5 r={2*res_rpara} tc1=3.53m $ 20 um
xcpr5 dpr5 VSS cparasitic c=4f $ 20 um
rrnr1 DN dnr1 r={2*res_rpara} tc1=3.53m $ 20 um
xcnr1 dnr1 VSS cparasitic c=4f $ 20 um
rrnr2 dnr1 dnr2 r={4*res_rpara} tc1=3.53m $ 40 um
xcnr2 dnr2 VSS cparasitic c=8f $ 40 um
rrnr3 dnr2 dnr3 r={4*res_rpara} tc1=3.53m $ 40 um
xcnr3 dnr3 VSS cparasitic c=8f $ 40 um
rrnr4 dnr3 dnr4 r={4*res_rpara} tc1=3.53m $ 40 um
xcnr4 dnr4 VSS cparasitic c=8f $ 40 um
rrnr5 dnr4 dnr5 r={2*res_rpara} tc1=3.53m $ 20 um
xcnr5 dnr5 VSS cparasitic c=4f $ 20 um

* matched clock wires
rrck0p CK0P clk0p r={5*res_rpara} tc1=3.53m $ 50 um
xcck0p clk0p VSS cparasitic c=10f $ 50 um
rrck0n CK0N clk0n r={5*res_rpara} tc1=3.53m $ 50 um
xcck0n clk0n VSS cparasitic c=10f $ 50 um
rrck1p CK1P clk1p r={5*res_rpara} tc1=3.53m $ 50 um
xcck1p clk1p VSS cparasitic c=10f $ 50 um
rrck1n CK1N clk1n r={5*res_rpara} tc1=3.53m $ 50 um
xcck1n clk1n VSS cparasitic c=10f $ 50 um
rrck2p CK2P clk2p r={5*res_rpara} tc1=3.53m $ 50 um
xcck2p clk2p VSS cparasitic c=10f $ 50 um
rrck2n CK2N clk2n r={5*res_rpara} tc1=3.53m $ 50 um
xcck2n clk2n VSS cparasitic c=10f $ 50 um
rrck3p CK3P clk3p r={5*res_rpara} tc1=3.53m $ 50 um
xcck3p clk3p VSS cparasitic c=10f $ 50 um
rrck3n CK3N clk3n r={5*res_rpara} tc1=3.53m $ 50 um
xcck3n clk3n VSS cparasitic c=10f $ 50 um
rrck4p CK4P clk4p r={5*res_rpara} tc1=3.53m $ 50 um
xcck4p clk4p VSS cparasitic c=10f $ 50 um
rrck4n CK4N clk4n r={5*res_rpara} tc1=3.53m $ 50 um
xcck4n clk4n VSS cparasitic c=10f $ 50 um
rrck5p CK5P clk5p r={5*res_rpara} tc1=3.53m $ 50 um
xcck5p clk5p VSS cparasitic c=10f $ 50 um
rrck5n CK5N clk5n r={5*res_rpara} tc1=3.53m $ 50 um
xcck5n clk5n VSS cparasitic c=10f $ 50 um
rrck6p CK6P clk6p r={5*res_rpara} tc1=3.53m $ 50 um
xcck6p clk6p VSS cparasitic c=10f $ 50 um
rrck6n CK6N clk6n r={5*res_rpara} tc1=3.53m $ 50 um
xcck6n clk6n VSS cparasitic c=10f $ 50 um
rrck7p CK7P clk7p r={5*res_rpara} tc1=3.53m $ 50 um
xcck7p clk7p VSS cparasitic c=10f $ 50 um
rrck7n CK7N clk7n r={5*res_rpara} tc1=3.53m $ 50 um
xcck7n clk7n VSS cparasitic c=10f $ 50 um

* samplers
xs0 dpl4 dnl4 clk0p clk0n Q0P Q0N NBIAS VCC VDD VSS sampler
xs1 dpl2 dnl2 clk1p clk1n Q1P Q1N NBIAS VCC VDD VSS sampler
xs2 dpr1 dnr1 clk2p clk2n Q2P Q2N NBIAS VCC VDD VSS sampler
xs3 dpr3 dnr3 clk3p clk3n Q3P Q3N NBIAS VCC VDD VSS sampler
xs4 dpr4 dnr4 clk4p clk4n Q4P Q4N NBIAS VCC VDD VSS sampler
xs5 dpr2 dnr2 clk5p clk5n Q5P Q5N NBIAS VCC VDD VSS sampler
xs6 dpl1 dnl1 clk6p clk6n Q6P Q6N NBIAS VCC VDD VSS sampler
xs7 dpl3 dnl3 clk7p clk7n Q7P Q7N NBIAS VCC VDD VSS sampler
.ends sampler_bank
