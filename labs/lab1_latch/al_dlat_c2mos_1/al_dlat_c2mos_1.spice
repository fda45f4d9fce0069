* al_dlat_c2mos_1: C2MOS D latch, transparent while GATE is high (pins as sg13g2_dlhq_1).
*   D --[clocked inverter C1: on while GATE=1]-- X --[inverter I3]-- Q
*   X --[inverter I1]-- Y --[clocked inverter C2: on while GATE=0]-- X   (the hold loop)
*   GB = not GATE. In each clocked inverter the clock device sits at the rail and the data
*   device at X (the stack order that lets the layout keep the GATE/GB crossings apart).
.subckt al_dlat_c2mos_1 D GATE Q VDD VSS
* clock inverter
MN_CK GB GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP_CK GB GATE VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* C1: input clocked inverter D -> X
MN_G n2 GATE VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MN_D X D n2 VSS sg13_lv_nmos w=0.55u l=0.13u
MP_G n1 GB VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP_D X D n1 VDD sg13_lv_pmos w=0.84u l=0.13u
* C2: feedback clocked inverter Y -> X
MN_F X Y n4 VSS sg13_lv_nmos w=0.30u l=0.13u
MN_FG n4 GB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_F X Y n3 VDD sg13_lv_pmos w=0.42u l=0.13u
MP_FG n3 GATE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* I1: storage inverter X -> Y
MN_I1 Y X VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP_I1 Y X VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* I3: output inverter X -> Q
MN_Q Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_Q Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
