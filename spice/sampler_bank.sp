.subckt sampler_bank DP DN CK0P CK0N CK1P CK1N CK2P CK2N CK3P CK3N CK4P CK4N CK5P CK5N CK6P CK6N CK7P CK7N Q0P Q0N Q1P Q1N Q2P Q2N Q3P Q3N Q4P Q4N Q5P Q5N Q6P Q6N Q7P Q7N NBIAS VCC VDD VSS

* the order 0 7 1 6 2 5 3 4 from the left end keeps every sampler within 80 um of both ring neighbours, which the edge flags and their clocks need
* the data line is fed at the middle, between samplers 6 and 2
xs0 DP DN CK0P CK0N Q0P Q0N NBIAS VCC VDD VSS sampler
xs1 DP DN CK1P CK1N Q1P Q1N NBIAS VCC VDD VSS sampler
xs2 DP DN CK2P CK2N Q2P Q2N NBIAS VCC VDD VSS sampler
xs3 DP DN CK3P CK3N Q3P Q3N NBIAS VCC VDD VSS sampler
xs4 DP DN CK4P CK4N Q4P Q4N NBIAS VCC VDD VSS sampler
xs5 DP DN CK5P CK5N Q5P Q5N NBIAS VCC VDD VSS sampler
xs6 DP DN CK6P CK6N Q6P Q6N NBIAS VCC VDD VSS sampler
xs7 DP DN CK7P CK7N Q7P Q7N NBIAS VCC VDD VSS sampler
.ends sampler_bank
