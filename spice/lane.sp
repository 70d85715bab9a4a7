.subckt lane PADP PADN PH0P PH0N PH1P PH1N PH2P PH2N PH3P PH3N PH4P PH4N PH5P PH5N PH6P PH6N PH7P PH7N RSTN C0 C1 C2 C3 C4 C5 S0 S1 S2 S3 S4 S5 S6 S7 CLR D0 D1 D2 D3 D4 D5 D6 D7 CKO F0 F1 F2 F3 F4 F5 F6 F7 VCC VDD VSS

* bias
xbias nbias VCC VDD VSS cml_bias

* front end
xterm PADP PADN inp inn VCC VSS rx_term
xla inp inn dlp dln C0 C1 C2 C3 C4 C5 nbias VCC VDD VSS la

* clock buffers
xck0 PH0P PH0N ck0p ck0n nbias VCC VDD VSS clk_buf
xck1 PH1P PH1N ck1p ck1n nbias VCC VDD VSS clk_buf
xck2 PH2P PH2N ck2p ck2n nbias VCC VDD VSS clk_buf
xck3 PH3P PH3N ck3p ck3n nbias VCC VDD VSS clk_buf
xck4 PH4P PH4N ck4p ck4n nbias VCC VDD VSS clk_buf
xck5 PH5P PH5N ck5p ck5n nbias VCC VDD VSS clk_buf
xck6 PH6P PH6N ck6p ck6n nbias VCC VDD VSS clk_buf
xck7 PH7P PH7N ck7p ck7n nbias VCC VDD VSS clk_buf

* samplers
xbank dlp dln ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n ck4p ck4n ck5p ck5n ck6p ck6n ck7p ck7n q0p q0n q1p q1n q2p q2n q3p q3n q4p q4n q5p q5n q6p q6n q7p q7n nbias VCC VDD VSS sampler_bank

* edge flags
xflag0 q0p q0n q1p q1n ck7p ck7n CLR fl0p fl0n nbias VCC VDD VSS edge_flag
xflag1 q1p q1n q2p q2n ck0p ck0n CLR fl1p fl1n nbias VCC VDD VSS edge_flag
xflag2 q2p q2n q3p q3n ck1p ck1n CLR fl2p fl2n nbias VCC VDD VSS edge_flag
xflag3 q3p q3n q4p q4n ck2p ck2n CLR fl3p fl3n nbias VCC VDD VSS edge_flag
xflag4 q4p q4n q5p q5n ck3p ck3n CLR fl4p fl4n nbias VCC VDD VSS edge_flag
xflag5 q5p q5n q6p q6n ck4p ck4n CLR fl5p fl5n nbias VCC VDD VSS edge_flag
xflag6 q6p q6n q7p q7n ck5p ck5n CLR fl6p fl6n nbias VCC VDD VSS edge_flag
xflag7 q7p q7n q0p q0n ck6p ck6n CLR fl7p fl7n nbias VCC VDD VSS edge_flag

* wires to the phase mux, 100 um each
rwq0p q0p qm0p r={10*res_rpara} tc1=3.53m $ 100 um at 0.1 ohm/um
xcq0p qm0p VSS cparasitic c=20f $ 100 um at 0.2 ff/um
rwc0p ck0p cm0p r={10*res_rpara} tc1=3.53m
xcc0p cm0p VSS cparasitic c=20f
rwq0n q0n qm0n r={10*res_rpara} tc1=3.53m $ 100 um at 0.1 ohm/um
xcq0n qm0n VSS cparasitic c=20f $ 100 um at 0.2 ff/um
rwc0n ck0n cm0n r={10*res_rpara} tc1=3.53m
xcc0n cm0n VSS cparasitic c=20f
rwq1p q1p qm1p r={10*res_rpara} tc1=3.53m $ 100 um at 0.1 ohm/um
xcq1p qm1p VSS cparasitic c=20f $ 100 um at 0.2 ff/um
rwc1p ck1p cm1p r={10*res_rpara} tc1=3.53m
xcc1p cm1p VSS cparasitic c=20f
rwq1n q1n qm1n r={10*res_rpara} tc1=3.53m $ 100 um at 0.1 ohm/um
xcq1n qm1n VSS cparasitic c=20f $ 100 um at 0.2 ff/um
rwc1n ck1n cm1n r={10*res_rpara} tc1=3.53m
xcc1n cm1n VSS cparasitic c=20f
rwq2p q2p qm2p r={10*res_rpara} tc1=3.53m $ 100 um at 0.1 ohm/um
xcq2p qm2p VSS cparasitic c=20f $ 100 um at 0.2 ff/um
rwc2p ck2p cm2p r={10*res_rpara} tc1=3.53m
xcc2p cm2p VSS cparasitic c=20f
rwq2n q2n qm2n r={10*res_rpara} tc1=3.53m $ 100 um at 0.1 ohm/um
xcq2n qm2n VSS cparasitic c=20f $ 100 um at 0.2 ff/um
rwc2n ck2n cm2n r={10*res_rpara} tc1=3.53m
xcc2n cm2n VSS cparasitic c=20f
rwq3p q3p qm3p r={10*res_rpara} tc1=3.53m $ 100 um at 0.1 ohm/um
xcq3p qm3p VSS cparasitic c=20f $ 100 um at 0.2 ff/um
rwc3p ck3p cm3p r={10*res_rpara} tc1=3.53m
xcc3p cm3p VSS cparasitic c=20f
rwq3n q3n qm3n r={10*res_rpara} tc1=3.53m $ 100 um at 0.1 ohm/um
xcq3n qm3n VSS cparasitic c=20f $ 100 um at 0.2 ff/um
rwc3n ck3n cm3n r={10*res_rpara} tc1=3.53m
xcc3n cm3n VSS cparasitic c=20f
rwq4p q4p qm4p r={10*res_rpara} tc1=3.53m $ 100 um at 0.1 ohm/um
xcq4p qm4p VSS cparasitic c=20f $ 100 um at 0.2 ff/um
rwc4p ck4p cm4p r={10*res_rpara} tc1=3.53m
xcc4p cm4p VSS cparasitic c=20f
rwq4n q4n qm4n r={10*res_rpara} tc1=3.53m $ 100 um at 0.1 ohm/um
xcq4n qm4n VSS cparasitic c=20f $ 100 um at 0.2 ff/um
rwc4n ck4n cm4n r={10*res_rpara} tc1=3.53m
xcc4n cm4n VSS cparasitic c=20f
rwq5p q5p qm5p r={10*res_rpara} tc1=3.53m $ 100 um at 0.1 ohm/um
xcq5p qm5p VSS cparasitic c=20f $ 100 um at 0.2 ff/um
rwc5p ck5p cm5p r={10*res_rpara} tc1=3.53m
xcc5p cm5p VSS cparasitic c=20f
rwq5n q5n qm5n r={10*res_rpara} tc1=3.53m $ 100 um at 0.1 ohm/um
xcq5n qm5n VSS cparasitic c=20f $ 100 um at 0.2 ff/um
rwc5n ck5n cm5n r={10*res_rpara} tc1=3.53m
xcc5n cm5n VSS cparasitic c=20f
rwq6p q6p qm6p r={10*res_rpara} tc1=3.53m $ 100 um at 0.1 ohm/um
xcq6p qm6p VSS cparasitic c=20f $ 100 um at 0.2 ff/um
rwc6p ck6p cm6p r={10*res_rpara} tc1=3.53m
xcc6p cm6p VSS cparasitic c=20f
rwq6n q6n qm6n r={10*res_rpara} tc1=3.53m $ 100 um at 0.1 ohm/um
xcq6n qm6n VSS cparasitic c=20f $ 100 um at 0.2 ff/um
rwc6n ck6n cm6n r={10*res_rpara} tc1=3.53m
xcc6n cm6n VSS cparasitic c=20f
rwq7p q7p qm7p r={10*res_rpara} tc1=3.53m $ 100 um at 0.1 ohm/um
xcq7p qm7p VSS cparasitic c=20f $ 100 um at 0.2 ff/um
rwc7p ck7p cm7p r={10*res_rpara} tc1=3.53m
xcc7p cm7p VSS cparasitic c=20f
rwq7n q7n qm7n r={10*res_rpara} tc1=3.53m $ 100 um at 0.1 ohm/um
xcq7n qm7n VSS cparasitic c=20f $ 100 um at 0.2 ff/um
rwc7n ck7n cm7n r={10*res_rpara} tc1=3.53m
xcc7n cm7n VSS cparasitic c=20f

* phase selection
xmux qm0p qm0n qm1p qm1n qm2p qm2n qm3p qm3n qm4p qm4n qm5p qm5n qm6p qm6n qm7p qm7n cm0p cm0n cm1p cm1n cm2p cm2n cm3p cm3n cm4p cm4n cm5p cm5n cm6p cm6n cm7p cm7n S0 S1 S2 S3 S4 S5 S6 S7 mdp mdn mcp mcn nbias VCC VDD VSS phase_mux

* demultiplexer
xdemux mdp mdn mcp mcn RSTN dm0p dm0n dm1p dm1n dm2p dm2n dm3p dm3n dm4p dm4n dm5p dm5n dm6p dm6n dm7p dm7n ckop ckon nbias VCC VDD VSS demux8

* level shifters
xlsd0 dm0p dm0n D0 nbias VCC VDD VSS level_shift
xlsd1 dm1p dm1n D1 nbias VCC VDD VSS level_shift
xlsd2 dm2p dm2n D2 nbias VCC VDD VSS level_shift
xlsd3 dm3p dm3n D3 nbias VCC VDD VSS level_shift
xlsd4 dm4p dm4n D4 nbias VCC VDD VSS level_shift
xlsd5 dm5p dm5n D5 nbias VCC VDD VSS level_shift
xlsd6 dm6p dm6n D6 nbias VCC VDD VSS level_shift
xlsd7 dm7p dm7n D7 nbias VCC VDD VSS level_shift
xlsck ckop ckon CKO nbias VCC VDD VSS level_shift
xlsf0 fl0p fl0n F0 nbias VCC VDD VSS level_shift
xlsf1 fl1p fl1n F1 nbias VCC VDD VSS level_shift
xlsf2 fl2p fl2n F2 nbias VCC VDD VSS level_shift
xlsf3 fl3p fl3n F3 nbias VCC VDD VSS level_shift
xlsf4 fl4p fl4n F4 nbias VCC VDD VSS level_shift
xlsf5 fl5p fl5n F5 nbias VCC VDD VSS level_shift
xlsf6 fl6p fl6n F6 nbias VCC VDD VSS level_shift
xlsf7 fl7p fl7n F7 nbias VCC VDD VSS level_shift
.ends lane
