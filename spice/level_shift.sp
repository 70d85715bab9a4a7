.subckt level_shift INP INN OUT NBIAS VCC VDD VSS

* followers and divider
xq1 VCC INP followp VSS npn13G2 Nx=1 $ 160 uA set by the divider
xq2 VCC INN follown VSS npn13G2 Nx=1 $ 160 uA set by the divider
xr1 followp gatep VSS rppd w=0.5u l=7u $ upper leg, 0.6 ratio
xr2 gatep VSS VSS rppd w=0.5u l=11u $ lower leg, gate near 0.9 V at typ
xr3 follown gaten VSS rppd w=0.5u l=7u $ upper leg, 0.6 ratio
xr4 gaten VSS VSS rppd w=0.5u l=11u $ lower leg, gate near 0.9 V at typ
xc1 followp gatep cap_cmim w=7u l=7u $ 75 fF, edges bypass the upper leg
xc2 follown gaten cap_cmim w=7u l=7u $ 75 fF, edges bypass the upper leg

* tail
xm2 tail NBIAS VSS VSS sg13_lv_nmos w=14u l=0.5u ng=7 $ 0.7 mA tail

* pair with mirror load
* The pair inputs are crossed, so stage falls when INP is high and the inverter restores the polarity.
xm3 mirror gaten tail VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ short channel for speed
xm4 stage gatep tail VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ short channel for speed
xm5 mirror mirror VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 $ wide, keeps the pair out of triode at 1.14 V
xm6 stage mirror VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 $ same as xm5

* output inverter
xm7 OUT stage VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ drives one gate and 20 fF of wire
xm8 OUT stage VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 $ twice xm7 for a centred threshold

.ends level_shift
