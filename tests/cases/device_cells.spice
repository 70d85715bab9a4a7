.subckt other A B
xm1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends other
.subckt inv IN OUT VDD VSS
xn OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u $ a comment w=2u
xp OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends inv
.subckt pair IN OUT VDD VSS
xa IN mid VDD VSS inv
xb mid OUT VDD VSS inv
xw mid VSS cparasitic c=2f
.ends pair
