* al_dlat_tg_1: static transmission-gate D latch, transparent while GATE is high (like sg13g2_dlhq_1).
*   D --[inverter I0]-- DB --[TG1: on while GATE=1]-- X --[inverter I3]-- Q
*   X --[inverter I1]-- Y --[inverter I2]-- FB --[TG2: on while GATE=0]-- X   (the hold loop)
*   GB = not GATE drives the other half of each transmission gate.
* Sizes: I3 drives the output like the kit's _1 cells (0.74/1.12 um); the loop and the clock
* inverter are small; the loop never fights TG1 because TG2 is off while the latch is transparent.
.subckt al_dlat_tg_1 D GATE Q VDD VSS
* clock inverter
MN_CK GB GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP_CK GB GATE VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* input inverter I0 (the D pin drives only gates)
MN_D DB D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP_D DB D VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* TG1: DB -> X while transparent
MN_T1 DB GATE X VSS sg13_lv_nmos w=0.42u l=0.13u
MP_T1 DB GB X VDD sg13_lv_pmos w=0.64u l=0.13u
* TG2: FB -> X while opaque
MN_T2 X GB FB VSS sg13_lv_nmos w=0.30u l=0.13u
MP_T2 X GATE FB VDD sg13_lv_pmos w=0.42u l=0.13u
* I2: feedback inverter Y -> FB
MN_I2 FB Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_I2 FB Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* I1: storage inverter X -> Y
MN_I1 Y X VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP_I1 Y X VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* I3: output inverter X -> Q
MN_Q Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_Q Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
