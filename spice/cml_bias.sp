.subckt cml_bias NBIAS VCC VDD VSS

* reference
* the reference voltage is VCC/3 from an rppd divider. its 1.5 vbe multiplier cancels the follower's vbe, so the follower puts VCC/3 across its emitter rppd and unit current times rppd follows VCC.
* the divider top, the multiplier's lower arm and the emitter resistor are short contact-heavy units and the other arms long ones. their different corner spreads offset part of the supply dependence of the mirror chain.
xr1a VCC r1 VSS rppd w=0.5u l=0.5u $ five short units, 2 kohm, twice xr2
xr1b r1 r2 VSS rppd w=0.5u l=0.5u
xr1c r2 r3 VSS rppd w=0.5u l=0.5u
xr1d r3 r4 VSS rppd w=0.5u l=0.5u
xr1e r4 ra VSS rppd w=0.5u l=0.5u
xqm ra rv rb VSS npn13G2 Nx=3 $ 1.5 vbe multiplier, 200 ua
xrva ra rv VSS rppd w=2u l=15u $ 2 kohm, half of the lower arm
xrb1 rv rb1 VSS rppd w=0.5u l=0.5u $ ten short units, 4 kohm, 200 ua of vbe current
xrb2 rb1 rb2 VSS rppd w=0.5u l=0.5u
xrb3 rb2 rb3 VSS rppd w=0.5u l=0.5u
xrb4 rb3 rb4 VSS rppd w=0.5u l=0.5u
xrb5 rb4 rb5 VSS rppd w=0.5u l=0.5u
xrb6 rb5 rb6 VSS rppd w=0.5u l=0.5u
xrb7 rb6 rb7 VSS rppd w=0.5u l=0.5u
xrb8 rb7 rb8 VSS rppd w=0.5u l=0.5u
xrb9 rb8 rb9 VSS rppd w=0.5u l=0.5u
xrb10 rb9 rb VSS rppd w=0.5u l=0.5u
xr2 rb VSS VSS rppd w=2u l=7.5u $ 1 kohm, divider ratio one third
xqf pd ra re VSS npn13G2 Nx=8 $ follower, 1.7 ma with xqg
xqg pd ra re VSS npn13G2 Nx=8
xrfa re rf1 VSS rppd w=2u l=0.5u $ five short units, 500 ohm, 1.7 ma at VCC/3
xrfb rf1 rf2 VSS rppd w=2u l=0.5u
xrfc rf2 rf3 VSS rppd w=2u l=0.5u
xrfd rf3 rf4 VSS rppd w=2u l=0.5u
xrfe rf4 VSS VSS rppd w=2u l=0.5u

* vcc mirror
* at power-up xcd holds pd low for a few hundred picoseconds, so xpo overdrives the cascode source and the replica gate. a larger cap overshoots, a smaller one starts late.
xpd pd pd VCC VCC sg13_lv_pmos w=56u l=0.25u ng=14 $ 1.7 ma, pd stays above the follower base
xcd pd VSS cap_cmim w=16u l=16u $ 0.4 pf start-up preload
xpo pc pd VCC VCC sg13_lv_pmos w=134u l=0.25u ng=34 $ 4 ma into the replica
xpc ng cg pc pc sg13_lv_pmos w=256u l=0.5u ng=64 $ cascode keeps xpo and the replica within 1.32 v

* cascode gate
* the caps split the VDD ramp near the divider ratio, so cg needs no RC settling after power-up.
xrd1 VDD cg VSS rppd w=2u l=3.5u $ 0.5 kohm, cg at 0.8 vdd leaves xpo 0.7 v
xrd2 cg rd1 VSS rppd w=2u l=7.5u $ 1 kohm
xrd3 rd1 VSS VSS rppd w=2u l=7.5u $ 1 kohm
xcg cg VDD cap_cmim w=40u l=40u $ 2.4 pf
xch cg VSS cap_cmim w=20u l=20u $ 0.6 pf

* replica and follower
* NBIAS is driven by a source follower whose gate is set by a replica of that follower over forty unit diodes, so the 20 pf of tail gates settle without a loop.
xmf ng ng nq VSS sg13_lv_nmos w=480u l=0.25u ng=120 $ replica of xmo, 4 ma at the same density
xmq nq nq VSS VSS sg13_lv_nmos w=2u l=0.5u m=40 $ forty unit diodes at 100 ua
xmo VDD ng NBIAS VSS sg13_lv_nmos w=720u l=0.25u ng=180 $ 6 ma, low density holds ng under 1.26 v
xmn NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u m=60 $ sixty unit diodes, the follower load
.ends cml_bias
