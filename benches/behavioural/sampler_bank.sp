.subckt sampler_bank DP DN CK0P CK0N CK1P CK1N CK2P CK2N CK3P CK3N CK4P CK4N CK5P CK5N CK6P CK6N CK7P CK7N Q0P Q0N Q1P Q1N Q2P Q2N Q3P Q3N Q4P Q4N Q5P Q5N Q6P Q6N Q7P Q7N VCC VDD VSS
x0 DP DN CK0P CK0N Q0P Q0N VCC VDD VSS sampler
x1 DP DN CK1P CK1N Q1P Q1N VCC VDD VSS sampler
x2 DP DN CK2P CK2N Q2P Q2N VCC VDD VSS sampler
x3 DP DN CK3P CK3N Q3P Q3N VCC VDD VSS sampler
x4 DP DN CK4P CK4N Q4P Q4N VCC VDD VSS sampler
x5 DP DN CK5P CK5N Q5P Q5N VCC VDD VSS sampler
x6 DP DN CK6P CK6N Q6P Q6N VCC VDD VSS sampler
x7 DP DN CK7P CK7N Q7P Q7N VCC VDD VSS sampler
.ends sampler_bank
