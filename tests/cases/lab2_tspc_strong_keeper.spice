* Test case (lab 2): al_dff_tspcs_1 with its X keeper too strong. The two 0.30 um devices in
* series (MN_KX1-MN_KX2) are one 0.55 um device here; at a rising edge that samples D=0 after
* Q=1 it pulls X low faster than stage 2 discharges Y, so the flop cannot write 0 over 1.
* The function bench must reject it.
.subckt al_dff_tspcs_1 D CLK Q VDD VSS
* stage 1
MP_C1 n1 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP_D1 X D n1 VDD sg13_lv_pmos w=0.64u l=0.13u
MN_YA X Y n4 VSS sg13_lv_nmos w=0.55u l=0.13u
MN_D1 n4 D VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP_KX X Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN_KX X Y n2 VSS sg13_lv_nmos w=0.55u l=0.13u
* stage 2
MP_C2 Y CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN_X2 Y X n2 VSS sg13_lv_nmos w=0.55u l=0.13u
MN_C2 n2 CLK VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP_KY Y X VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* stage 3
MP_Y3 QB Y VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN_C3 QB CLK n3 VSS sg13_lv_nmos w=0.55u l=0.13u
MN_Y3 n3 Y VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP_KQ QB Q VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN_KQ QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* output inverter
MN_Q Q QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_Q Q QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
