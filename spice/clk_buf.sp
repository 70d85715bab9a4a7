.subckt clk_buf INP INN OUTP OUTN VCC VDD VSS
xrcm VCC top VSS rppd w=40u l=0.52u $ 40 mV common drop
xrp top OUTP VSS rppd w=10u l=1.19u $ 37.5 ohm, 300 mV swing
xrn top OUTN VSS rppd w=10u l=1.19u $ 37.5 ohm, 300 mV swing
xq1 OUTN INP tail VSS npn13G2 Nx=3 $ 7.4 mA, near the peak-ft current of nx=3
xq2 OUTP INN tail VSS npn13G2 Nx=3 $ 7.4 mA, near the peak-ft current of nx=3

* the tail node sits near 1.5 V, above the limit for an nmos drain
xrt tail VSS VSS rppd w=8u l=5.55u $ 187 ohm sets 7.4 mA from the input common mode
.ends clk_buf
