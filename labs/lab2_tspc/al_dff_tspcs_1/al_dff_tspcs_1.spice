* al_dff_tspcs_1: static TSPC D flip-flop, positive edge: al_dff_tspc_1 with keepers on every node
* that floats, so it holds its state with CLK stopped at either level, for any time.
*   stage 1 (transparent while CLK=0):  X  = not D; pull-up CLK, D in series; pull-down Y, D in series
*   stage 2 (precharged while CLK=0):   Y  = 1;  CLK=1: Y = not X (it can only fall)
*   stage 3 (transparent while CLK=1):  QB = not Y;  output inverter Q = not QB (polarity and drive)
* What floats in al_dff_tspc_1, and what holds it here:
*   CLK=0, QB: a weak inverter Q -> QB (MP_KQ, MN_KQ); with the output inverter a static latch.
*   CLK=1 after D=1 was sampled (X=0, Y=1): Y is held high by MP_KY (gate X) and X low by
*     MN_KX1-MN_KX2 (gate Y) to n2, which the clock device MN_C2 grounds: X and Y form a latch.
*   CLK=1 after D=0 was sampled (X=1, Y=0): X is held high by MP_KX (gate Y). D rising can no
*     longer pull X low: MN_YA (gate Y=0) in the stage-1 pull-down opens it (the one change to
*     the TSPC topology; while CLK=0 Y is precharged high and MN_YA is simply on).
* Writing: MP_KX, MP_KY and MN_YA never oppose a write (they switch with the new Y or X). Two
* keepers do: MN_KQ/MP_KQ against stage 3 (minimum contacted width, 0.30 um), and
* MN_KX1-MN_KX2 at a rising edge that samples D=0 after Q=1: Y is still precharged, so the keeper
* pulls X low while MN_X2/MN_C2 discharge Y. Two minimum devices in series (0.30/0.26 um effective)
* keep it weak (one 0.42 um device already fails at typ); it stops by itself as Y falls. No keeper
* draws current once a write is over; MN_KX1-MN_KX2 reach VSS only through the clock device MN_C2,
* so they are off while CLK=0.
.subckt al_dff_tspcs_1 D CLK Q VDD VSS
* stage 1
MP_C1 n1 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP_D1 X D n1 VDD sg13_lv_pmos w=0.64u l=0.13u
MN_YA X Y n4 VSS sg13_lv_nmos w=0.55u l=0.13u
MN_D1 n4 D VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP_KX X Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN_KX1 X Y k1 VSS sg13_lv_nmos w=0.30u l=0.13u
MN_KX2 k1 Y n2 VSS sg13_lv_nmos w=0.30u l=0.13u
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
