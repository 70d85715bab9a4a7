.subckt clk_buf INP INN OUTP OUTN NBIAS VCC VDD VSS
xrcm VCC top VSS rppd w=40u l=0.52u $ 40 mV common drop
xrp top OUTP VSS rppd w=10u l=1.19u $ 37.5 ohm, 300 mV swing
xrn top OUTN VSS rppd w=10u l=1.19u $ 37.5 ohm, 300 mV swing
xq1 OUTN INP tail VSS npn13G2 Nx=3 $ 7.4 mA, near the peak-ft current of nx=3
xq2 OUTP INN tail VSS npn13G2 Nx=3 $ 7.4 mA, near the peak-ft current of nx=3

* tail
* the pair's emitters sit near 1.45 V, so an npn cascode holds the nmos drain near 0.55 V
xrc1 VCC vcas VSS rppd w=0.5u l=40u $ 50 uA divider puts vcas at 0.58 vcc
xrc2 vcas VSS VSS rppd w=0.5u l=55.5u $ 50 uA divider puts vcas at 0.58 vcc
xcc vcas VSS cap_cmim w=10u l=10u $ 150 fF holds vcas against the emitter ripple
xcct VCC vcas cap_cmim w=11.7u l=11.7u $ 207 fF over the 150 fF split the supply ramp at 0.58, so vcas rises with vcc and xqc keeps vce under 1.6 V
xqc tail vcas sink VSS npn13G2 Nx=3 $ same size as the pair it carries
xmt sink NBIAS VSS VSS sg13_lv_nmos w=148u l=0.5u ng=37 $ 7.4 mA
.ends clk_buf
