.subckt offset_dac c0 c1 c2 c3 c4 c5 tp tn nbias vcc vdd vss

* cascode base
xrbt vcc vb vss rppd w=1u l=10u $ base at 0.76 vcc holds vce under 1.6 V and the switch drains under 1.25 V
xrbb vb vss vss rppd w=1u l=32u
xcb vb vss cap_cmim w=6u l=6u $ 55 fF base decoupling
xcbt vcc vb cap_cmim w=10.8u l=10.8u $ 175 fF over the 55 fF splits the supply ramp at 0.76, so vb follows vcc and the cascodes keep vce under 1.6 V at power-up

* cascodes
xqp tp vb sp vss npn13G2 Nx=2 $ carries all 64 units at an end code
xqn tn vb sn vss npn13G2 Nx=2

* code complements
xmi0p c0b c0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi0n c0b c0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi1p c1b c1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi1n c1b c1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi2p c2b c2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi2n c2b c2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi3p c3b c3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi3n c3b c3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi4p c4b c4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi4n c4b c4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi5p c5b c5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi5n c5b c5 vss vss sg13_lv_nmos w=0.5u l=0.13u

* unit sources
xmu0 d0 nbias vss vss sg13_lv_nmos w=1.52u l=1u m=1 $ full scale at half the first stage's tail keeps the end steps within 1.3 times the middle ones, where 0.8 of the tail gave 1.53
xmu1 d1 nbias vss vss sg13_lv_nmos w=1.52u l=1u m=2 $ l=1u gives three times the area of a 0.5 um unit of the same current, which nearly halves the mismatch at the major carries
xmu2 d2 nbias vss vss sg13_lv_nmos w=1.52u l=1u m=4
xmu3 d3 nbias vss vss sg13_lv_nmos w=1.52u l=1u m=8
xmu4 d4 nbias vss vss sg13_lv_nmos w=1.52u l=1u m=16
xmu5 d5 nbias vss vss sg13_lv_nmos w=1.52u l=1u m=32
xmux sp nbias vss vss sg13_lv_nmos w=1.52u l=1u m=1 $ extra unit on tp makes code 32 zero

* bleeds
xrsn sn vss vss rhigh w=0.5u l=18u $ 50 kohm draws 25 uA through xqn while nbias is low (vcc before vdd), so sn stays a vbe under vb
xrsp sp vss vss rhigh w=0.5u l=18u $ the same on sp keeps code 32 at zero
xmbn sn nbias vss vss sg13_lv_nmos w=1.52u l=1u m=1 $ one unit keeps xqn on at code 0, so sn sits a vbe under vb (1.2 V at fast) instead of floating to 1.48 V
xmbp sp nbias vss vss sg13_lv_nmos w=1.52u l=1u m=1 $ the same unit on sp keeps code 32 at zero

* steering
xms0n sn c0 d0 vss sg13_lv_nmos w=1u l=0.13u m=1
xms0p sp c0b d0 vss sg13_lv_nmos w=1u l=0.13u m=1
xms1n sn c1 d1 vss sg13_lv_nmos w=1u l=0.13u m=2
xms1p sp c1b d1 vss sg13_lv_nmos w=1u l=0.13u m=2
xms2n sn c2 d2 vss sg13_lv_nmos w=1u l=0.13u m=4
xms2p sp c2b d2 vss sg13_lv_nmos w=1u l=0.13u m=4
xms3n sn c3 d3 vss sg13_lv_nmos w=1u l=0.13u m=8
xms3p sp c3b d3 vss sg13_lv_nmos w=1u l=0.13u m=8
xms4n sn c4 d4 vss sg13_lv_nmos w=1u l=0.13u m=16
xms4p sp c4b d4 vss sg13_lv_nmos w=1u l=0.13u m=16
xms5n sn c5 d5 vss sg13_lv_nmos w=1u l=0.13u m=32
xms5p sp c5b d5 vss sg13_lv_nmos w=1u l=0.13u m=32
.ends offset_dac
