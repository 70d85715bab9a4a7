* sampler_bank as a flat extraction gives it, cut to a few devices
.subckt sampler_bank DP DN CK0P CK0N CK1P CK1N CK2P CK2N CK3P CK3N CK4P CK4N CK5P CK5N CK6P CK6N CK7P CK7N
+ Q0P Q0N Q1P Q1N Q2P Q2N Q3P Q3N Q4P Q4N Q5P Q5N Q6P Q6N Q7P Q7N NBIAS VCC VDD VSS
X0 xs0_mn xs0_dp xs0_trackm VSS npn13G2 le=0.9u we=0.07u
X1 xs0_mp xs0_dn xs0_trackm VSS npn13G2 le=0.9u we=0.07u
X2 xs0_tailm NBIAS VSS VSS sg13_lv_nmos w=30u l=0.5u ng=6
X3 VCC xs0_topm VSS rppd w=12u l=0.57u
C0 xs0_dp VSS 4.1f
C1 CK0P VSS 10.3f
.ends
