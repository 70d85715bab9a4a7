.subckt shift_lane D SPINEA SPINEN LD LDB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS

* lane clocks
xban ckn SPINEA VSS VSS sg13_lv_nmos w=2u l=0.13u $ eight stages and 40 um
xbap ckn SPINEA VDD VDD sg13_lv_pmos w=4u l=0.13u $ twice the nmos
xbbn cka SPINEN VSS VSS sg13_lv_nmos w=2u l=0.13u $ eight stages and 40 um
xbbp cka SPINEN VDD VDD sg13_lv_pmos w=4u l=0.13u $ twice the nmos
xwckn ckn VSS cparasitic c=8f $ 40 um along the lane
xwcka cka VSS cparasitic c=8f $ 40 um along the lane

* data delay, three inverters, so the stages hold the complement of D
* the delay comes from gate loads with no output of their own; a wide inverter driving a small one
* overshot the rails by 60 mV at fast
xian delay1 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ light load on the level shifter
xiap delay1 D VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the nmos
xcan VSS delay1 VSS VSS sg13_lv_nmos w=2.25u l=0.13u $ with xcbn, sets the delay to about 205 ps at typ
xcap VDD delay1 VDD VDD sg13_lv_pmos w=4.5u l=0.13u $ twice the nmos
xibn delay2 delay1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as the first
xibp delay2 delay1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the nmos
xcbn VSS delay2 VSS VSS sg13_lv_nmos w=2.25u l=0.13u $ as xcan
xcbp VDD delay2 VDD VDD sg13_lv_pmos w=4.5u l=0.13u $ twice the nmos
xicn data delay2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ drives the first stage
xicp data delay2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the nmos
xwdata data VSS cparasitic c=4f $ 20 um to the first stage

* stages in shift order
xs7 data cka ckn LD LDB out7 Q7 VDD VSS shift_stage
xs6 out7 cka ckn LD LDB out6 Q6 VDD VSS shift_stage
xs5 out6 cka ckn LD LDB out5 Q5 VDD VSS shift_stage
xs4 out5 cka ckn LD LDB out4 Q4 VDD VSS shift_stage
xs3 out4 cka ckn LD LDB out3 Q3 VDD VSS shift_stage
xs2 out3 cka ckn LD LDB out2 Q2 VDD VSS shift_stage
xs1 out2 cka ckn LD LDB out1 Q1 VDD VSS shift_stage
xs0 out1 cka ckn LD LDB out0 Q0 VDD VSS shift_stage

.ends shift_lane
