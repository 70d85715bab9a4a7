.subckt shift_load D0 D1 D2 D3 D4 D5 D6 D7 CKO RSTN
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31
+ Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47
+ Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63
+ CLK161 CLKW FCLR VDD VSS

* clock input and phase splitter
* the pass gate stands in for an inverter's delay, so cka and ckn switch together
xcinn ckin CKO VSS VSS sg13_lv_nmos w=1u l=0.13u $ one gate on the level shifter, as in the lane
xcinp ckin CKO VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xcmdn ckmid ckin VSS VSS sg13_lv_nmos w=2u l=0.13u $ matches the pass gate's delay
xcmdp ckmid ckin VDD VDD sg13_lv_pmos w=4u l=0.13u $ twice the nmos
xcpgn ckin VDD ckpass VSS sg13_lv_nmos w=2u l=0.13u $ always on, one inverter's delay
xcpgp ckin VSS ckpass VDD sg13_lv_pmos w=4u l=0.13u $ always on, one inverter's delay
xcsnn spinen ckmid VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ nine lane buffers and 300 um of spine
xcsnp spinen ckmid VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 $ twice the nmos
xcsan spinea ckpass VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ nine lane buffers and 300 um of spine
xcsap spinea ckpass VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 $ twice the nmos
xwspinen spinen VSS cparasitic c=60f $ 300 um past the lanes and the control
xwspinea spinea VSS cparasitic c=60f $ 300 um past the lanes and the control

* lanes
xlane0 D0 spinea spinen ld ldb Q0 Q8 Q16 Q24 Q32 Q40 Q48 Q56 VDD VSS shift_lane
xlane1 D1 spinea spinen ld ldb Q1 Q9 Q17 Q25 Q33 Q41 Q49 Q57 VDD VSS shift_lane
xlane2 D2 spinea spinen ld ldb Q2 Q10 Q18 Q26 Q34 Q42 Q50 Q58 VDD VSS shift_lane
xlane3 D3 spinea spinen ld ldb Q3 Q11 Q19 Q27 Q35 Q43 Q51 Q59 VDD VSS shift_lane
xlane4 D4 spinea spinen ld ldb Q4 Q12 Q20 Q28 Q36 Q44 Q52 Q60 VDD VSS shift_lane
xlane5 D5 spinea spinen ld ldb Q5 Q13 Q21 Q29 Q37 Q45 Q53 Q61 VDD VSS shift_lane
xlane6 D6 spinea spinen ld ldb Q6 Q14 Q22 Q30 Q38 Q46 Q54 Q62 VDD VSS shift_lane
xlane7 D7 spinea spinen ld ldb Q7 Q15 Q23 Q31 Q39 Q47 Q55 Q63 VDD VSS shift_lane

* control clock
xcc1n cknc spinea VSS VSS sg13_lv_nmos w=2u l=0.13u $ six flops and the load gates
xcc1p cknc spinea VDD VDD sg13_lv_pmos w=4u l=0.13u $ twice the nmos
xcc2n ckac spinen VSS VSS sg13_lv_nmos w=2u l=0.13u $ six flops and the load gates
xcc2p ckac spinen VDD VDD sg13_lv_pmos w=4u l=0.13u $ twice the nmos
xwcknc cknc VSS cparasitic c=6f $ 30 um
xwckac ckac VSS cparasitic c=6f $ 30 um

* divide by eight, a johnson counter
* each held node of a control flop carries a dummy pair half as wide as its pass gate, as in the stages
* j0
xj0an j3b cknc j0_m VSS sg13_lv_nmos w=0.4u l=0.13u $ as the lanes' masters, a cycle's logic behind it at slow
xj0ap j3b ckac j0_m VDD sg13_lv_pmos w=0.4u l=0.13u $ as wide as the nmos
xj0en j0_m ckac j0_m VSS sg13_lv_nmos w=0.2u l=0.13u $ half the pass gate
xj0ep j0_m cknc j0_m VDD sg13_lv_pmos w=0.2u l=0.13u $ half the pass gate
xj0bn j0_mb j0_m VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ its gate holds the master, so the kick stays small
xj0bp j0_mb j0_m VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos
xj0cn j0_mb ckac j0_s VSS sg13_lv_nmos w=0.4u l=0.13u $ as the master's
xj0cp j0_mb cknc j0_s VDD sg13_lv_pmos w=0.4u l=0.13u $ as the master's
xj0fn j0_s cknc j0_s VSS sg13_lv_nmos w=0.2u l=0.13u $ half the pass gate
xj0fp j0_s ckac j0_s VDD sg13_lv_pmos w=0.2u l=0.13u $ half the pass gate
xj0dn j0 j0_s VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ a few gates, its gate holds the slave
xj0dp j0 j0_s VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos
xj0r j0_s RSTN VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ holds the slave high in reset, CKO being low, and is the smallest so its release kicks the slave little
* j1
xj1an j0 cknc j1_m VSS sg13_lv_nmos w=0.4u l=0.13u $ as the lanes' masters, a cycle's logic behind it at slow
xj1ap j0 ckac j1_m VDD sg13_lv_pmos w=0.4u l=0.13u $ as wide as the nmos
xj1en j1_m ckac j1_m VSS sg13_lv_nmos w=0.2u l=0.13u $ half the pass gate
xj1ep j1_m cknc j1_m VDD sg13_lv_pmos w=0.2u l=0.13u $ half the pass gate
xj1bn j1_mb j1_m VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ its gate holds the master, so the kick stays small
xj1bp j1_mb j1_m VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos
xj1cn j1_mb ckac j1_s VSS sg13_lv_nmos w=0.4u l=0.13u $ as the master's
xj1cp j1_mb cknc j1_s VDD sg13_lv_pmos w=0.4u l=0.13u $ as the master's
xj1fn j1_s cknc j1_s VSS sg13_lv_nmos w=0.2u l=0.13u $ half the pass gate
xj1fp j1_s ckac j1_s VDD sg13_lv_pmos w=0.2u l=0.13u $ half the pass gate
xj1dn j1 j1_s VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ a few gates, its gate holds the slave
xj1dp j1 j1_s VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos
xj1r j1_s RSTN VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ holds the slave high in reset, CKO being low, and is the smallest so its release kicks the slave little
* j2
xj2an j1 cknc j2_m VSS sg13_lv_nmos w=0.4u l=0.13u $ as the lanes' masters, a cycle's logic behind it at slow
xj2ap j1 ckac j2_m VDD sg13_lv_pmos w=0.4u l=0.13u $ as wide as the nmos
xj2en j2_m ckac j2_m VSS sg13_lv_nmos w=0.2u l=0.13u $ half the pass gate
xj2ep j2_m cknc j2_m VDD sg13_lv_pmos w=0.2u l=0.13u $ half the pass gate
xj2bn j2_mb j2_m VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ its gate holds the master, so the kick stays small
xj2bp j2_mb j2_m VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos
xj2cn j2_mb ckac j2_s VSS sg13_lv_nmos w=0.4u l=0.13u $ as the master's
xj2cp j2_mb cknc j2_s VDD sg13_lv_pmos w=0.4u l=0.13u $ as the master's
xj2fn j2_s cknc j2_s VSS sg13_lv_nmos w=0.2u l=0.13u $ half the pass gate
xj2fp j2_s ckac j2_s VDD sg13_lv_pmos w=0.2u l=0.13u $ half the pass gate
xj2dn j2 j2_s VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ a few gates, its gate holds the slave
xj2dp j2 j2_s VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos
xj2r j2_s RSTN VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ holds the slave high in reset, CKO being low, and is the smallest so its release kicks the slave little
* j3
xj3an j2 cknc j3_m VSS sg13_lv_nmos w=0.4u l=0.13u $ as the lanes' masters, a cycle's logic behind it at slow
xj3ap j2 ckac j3_m VDD sg13_lv_pmos w=0.4u l=0.13u $ as wide as the nmos
xj3en j3_m ckac j3_m VSS sg13_lv_nmos w=0.2u l=0.13u $ half the pass gate
xj3ep j3_m cknc j3_m VDD sg13_lv_pmos w=0.2u l=0.13u $ half the pass gate
xj3bn j3_mb j3_m VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ its gate holds the master, so the kick stays small
xj3bp j3_mb j3_m VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos
xj3cn j3_mb ckac j3_s VSS sg13_lv_nmos w=0.4u l=0.13u $ as the master's
xj3cp j3_mb cknc j3_s VDD sg13_lv_pmos w=0.4u l=0.13u $ as the master's
xj3fn j3_s cknc j3_s VSS sg13_lv_nmos w=0.2u l=0.13u $ half the pass gate
xj3fp j3_s ckac j3_s VDD sg13_lv_pmos w=0.2u l=0.13u $ half the pass gate
xj3dn j3 j3_s VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ a few gates, its gate holds the slave
xj3dp j3 j3_s VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos
xj3r j3_s RSTN VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ holds the slave high in reset, CKO being low, and is the smallest so its release kicks the slave little
xj3in j3b j3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ feedback to the first flop and the state decode
xj3ip j3b j3 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the nmos

* load strobe, while CKO is low in state 0000
* pass-gate logic has no stacked node for the clocks to pump past the rails
* every edge of a decode hands its node from one driver to the next with no gap, because a node left
* floating at ground for an inverter's delay was kicked 90 mV below it at fast. winx passes j0b under j3
* for that reason, and fcd has a second pull-down on j0 that takes it before winx lets go
xwinn j0b j3b winx VSS sg13_lv_nmos w=1u l=0.13u $ passes j0b while j3 is low, quick at slow
xwinp j0b j3 winx VDD sg13_lv_pmos w=1u l=0.13u $ passes j0b while j3 is low, quick at slow
xwinz winx j3 VSS VSS sg13_lv_nmos w=1u l=0.13u $ low while j3 is high
xwnbn winb winx VSS VSS sg13_lv_nmos w=1u l=0.13u $ settles within a quarter cycle at slow
xwnbp winb winx VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xwnan win winb VSS VSS sg13_lv_nmos w=1u l=0.13u $ the strobe's gates, settled within a quarter cycle at slow
xwnap win winb VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the nmos
xldxn cknc win ldx VSS sg13_lv_nmos w=1.5u l=0.13u $ passes cknc in state 0000
xldxp cknc winb ldx VDD sg13_lv_pmos w=1.5u l=0.13u $ passes cknc in state 0000
xldxz ldx winb VSS VSS sg13_lv_nmos w=1u l=0.13u $ low in the other states
xldyn ckac win ldy VSS sg13_lv_nmos w=1.5u l=0.13u $ passes ckac in state 0000
xldyp ckac winb ldy VDD sg13_lv_pmos w=1.5u l=0.13u $ passes ckac in state 0000
xldyz ldy win VDD VDD sg13_lv_pmos w=2u l=0.13u $ high in the other states
xld1n ld ldy VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ 64 pass gates and 400 um
xld1p ld ldy VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 $ twice the nmos
xld2n ldb ldx VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ 64 pass gates and 400 um
xld2p ldb ldx VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 $ twice the nmos
xwld ld VSS cparasitic c=80f $ 400 um through the lanes
xwldb ldb VSS cparasitic c=80f $ 400 um through the lanes

* clk_word toggles in state 1111
xtogn j3 j0 tog VSS sg13_lv_nmos w=0.6u l=0.13u $ passes j3 while j0 is high, quick at slow
xtogp j3 j0b tog VDD sg13_lv_pmos w=0.6u l=0.13u $ passes j3 while j0 is high, quick at slow
xtogz tog j0b VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ low while j0 is low
xctog tog VSS cap_cmim w=2.6u l=2.6u $ 10 fF holds the kick of j0b's edge to 35 mV at fast
xtgin togb tog VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ two pass gates, its gate steadies tog
xtgip togb tog VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos
xwkhn wk togb wkd VSS sg13_lv_nmos w=0.4u l=0.13u $ keeps clk_word
xwkhp wk tog wkd VDD sg13_lv_pmos w=0.4u l=0.13u $ keeps clk_word
xwktn wkb tog wkd VSS sg13_lv_nmos w=0.4u l=0.13u $ inverts clk_word
xwktp wkb togb wkd VDD sg13_lv_pmos w=0.4u l=0.13u $ inverts clk_word
* wk
xwkan wkd cknc wk_m VSS sg13_lv_nmos w=0.4u l=0.13u $ as the lanes' masters, a cycle's logic behind it at slow
xwkap wkd ckac wk_m VDD sg13_lv_pmos w=0.4u l=0.13u $ as wide as the nmos
xwken wk_m ckac wk_m VSS sg13_lv_nmos w=0.2u l=0.13u $ half the pass gate
xwkep wk_m cknc wk_m VDD sg13_lv_pmos w=0.2u l=0.13u $ half the pass gate
xwkbn wk_mb wk_m VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ its gate holds the master, so the kick stays small
xwkbp wk_mb wk_m VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos
xwkcn wk_mb ckac wk_s VSS sg13_lv_nmos w=0.4u l=0.13u $ as the master's
xwkcp wk_mb cknc wk_s VDD sg13_lv_pmos w=0.4u l=0.13u $ as the master's
xwkfn wk_s cknc wk_s VSS sg13_lv_nmos w=0.2u l=0.13u $ half the pass gate
xwkfp wk_s ckac wk_s VDD sg13_lv_pmos w=0.2u l=0.13u $ half the pass gate
xwkdn wk wk_s VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ a few gates, its gate holds the slave
xwkdp wk wk_s VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos
xwkr wk_s RSTN VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ holds the slave high in reset, CKO being low, and is the smallest so its release kicks the slave little
xwkin wkb wk VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ one pass gate
xwkip wkb wk VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos

* flag_clr, four cycles after clk_word rises
xfcgn wk winx fcd VSS sg13_lv_nmos w=0.6u l=0.13u $ passes clk_word in state 0000
xfcgp wk winb fcd VDD sg13_lv_pmos w=0.6u l=0.13u $ passes clk_word in state 0000
xfcgz fcd winb VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ low in the other states
xfcgy fcd j0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as the other pull-down
* fc
xfcan fcd cknc fc_m VSS sg13_lv_nmos w=0.4u l=0.13u $ as the lanes' masters, a cycle's logic behind it at slow
xfcap fcd ckac fc_m VDD sg13_lv_pmos w=0.4u l=0.13u $ as wide as the nmos
xfcen fc_m ckac fc_m VSS sg13_lv_nmos w=0.2u l=0.13u $ half the pass gate
xfcep fc_m cknc fc_m VDD sg13_lv_pmos w=0.2u l=0.13u $ half the pass gate
xfcbn fc_mb fc_m VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ its gate holds the master, so the kick stays small
xfcbp fc_mb fc_m VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos
xfccn fc_mb ckac fc_s VSS sg13_lv_nmos w=0.4u l=0.13u $ as the master's
xfccp fc_mb cknc fc_s VDD sg13_lv_pmos w=0.4u l=0.13u $ as the master's
xfcfn fc_s cknc fc_s VSS sg13_lv_nmos w=0.2u l=0.13u $ half the pass gate
xfcfp fc_s ckac fc_s VDD sg13_lv_pmos w=0.2u l=0.13u $ half the pass gate
xfcdn fc fc_s VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ a few gates, its gate holds the slave
xfcdp fc fc_s VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos
xfcr fc_s RSTN VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ holds the slave high in reset, CKO being low, and is the smallest so its release kicks the slave little

* output buffers
xo1an j0b j0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ j0b for the state decode and the output
xo1ap j0b j0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the nmos
xo1bn CLK161 j0b VSS VSS sg13_lv_nmos w=2u l=0.13u $ 10 fF and the logic's clock pin
xo1bp CLK161 j0b VDD VDD sg13_lv_pmos w=4u l=0.13u $ twice the nmos
xo2an o2 wk VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ light load on the flop
xo2ap o2 wk VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the nmos
xo2bn CLKW o2 VSS VSS sg13_lv_nmos w=2u l=0.13u $ 10 fF and the logic's clock pin
xo2bp CLKW o2 VDD VDD sg13_lv_pmos w=4u l=0.13u $ twice the nmos
xo3an o3 fc VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ light load on the flop
xo3ap o3 fc VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the nmos
xo3bn FCLR o3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ eight flag inputs and 300 um
xo3bp FCLR o3 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 $ twice the nmos

.ends shift_load
