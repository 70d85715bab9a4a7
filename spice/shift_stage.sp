.subckt shift_stage D CKA CKN LD LDB OUT Q VDD VSS

* each held node carries a dummy pair, source and drain on the node and gated by the opposite clock,
* whose channel takes back the charge that the closing pass gate leaves there. without them m and s went
* 60 to 80 mV past the rails at fast

* master, open while CKO is high
xfan D CKA m VSS sg13_lv_nmos w=0.4u l=0.13u $ twice the slave's, so the dummies leave the first flop's window where it was
xfap D CKN m VDD sg13_lv_pmos w=0.4u l=0.13u $ as wide as the nmos
xfen m CKN m VSS sg13_lv_nmos w=0.15u l=0.13u $ smallest, near half the pass gate
xfep m CKA m VDD sg13_lv_pmos w=0.15u l=0.13u $ smallest, near half the pass gate
xfbn mb m VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ its gate holds m, so the pass gate's kick stays small
xfbp mb m VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos

* slave, open while CKO is low
xfcn mb CKN s VSS sg13_lv_nmos w=0.2u l=0.13u $ small, so closing kicks the held node little
xfcp mb CKA s VDD sg13_lv_pmos w=0.2u l=0.13u $ as small as the nmos, so closing kicks the held node little
xffn s CKA s VSS sg13_lv_nmos w=0.15u l=0.13u $ smallest, near the pass gate's half
xffp s CKN s VDD sg13_lv_pmos w=0.15u l=0.13u $ smallest, near the pass gate's half
xfdn OUT s VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ next stage, one load latch and 10 um
xfdp OUT s VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos

* load latch and output
xlan OUT LD latch VSS sg13_lv_nmos w=0.2u l=0.13u $ small, so closing kicks the held node little
xlap OUT LDB latch VDD sg13_lv_pmos w=0.2u l=0.13u $ as small as the nmos, so closing kicks the held node little
xlen latch LDB latch VSS sg13_lv_nmos w=0.15u l=0.13u $ smallest, near the pass gate's half
xlep latch LD latch VDD sg13_lv_pmos w=0.15u l=0.13u $ smallest, near the pass gate's half
xlbn Q latch VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ output into 10 fF, its gate holds the load
xlbp Q latch VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos

.ends shift_stage
