* det_broken_nonconverging: DELIBERATELY BROKEN cell, two voltage sources in parallel (singular matrix):
* characterize/check_function must stop with an error naming cell, corner and point
* (name kept under det_* with the other written characterization cases)
.subckt det_broken_nonconverging D CLK Q VDD VSS
Xi Q CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
Vloop1 n1 VSS 0.5
Vloop2 n1 VSS 0.7
R1 D n1 1k
.ends
