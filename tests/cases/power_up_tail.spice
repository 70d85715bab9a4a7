* an emitter-coupled tail: one npn over an rppd and an nmos sink
.subckt tail OUT IN BIAS VCC VSS
xq OUT IN emit VSS npn13G2 Nx=1
xr emit sink VSS rppd w=1u l=1u
xm sink BIAS VSS VSS sg13_lv_nmos w=1u l=0.5u
xc OUT VCC cap_cmim w=2u l=2u
.ends tail
