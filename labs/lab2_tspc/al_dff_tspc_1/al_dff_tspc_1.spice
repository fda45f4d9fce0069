* al_dff_tspc_1: dynamic true-single-phase-clock (TSPC) D flip-flop, positive edge, after Yuan and
* Svensson: three clocked stages on the one CLK and no inverted clock, plus an output inverter.
*   stage 1, p-latch (transparent while CLK=0):   X  = not D        (P: D, CLK in series; N: D)
*   stage 2, precharged n-stage:                    CLK=0 Y=1;  CLK=1 Y = not X, it can only fall
*   stage 3, n-latch (transparent while CLK=1):   QB = not Y        (P: Y; N: CLK, Y in series)
*   output inverter: Q = not QB. It is needed for polarity (the three stages invert D three times,
*   QB = not D) and it isolates the dynamic node QB from the load, driving like the kit's _1 cells.
* Dynamic nodes (charge only, lost to leakage if the clock stops): QB while CLK=0; Y (high) and X
* while CLK=1. So the cell needs a running clock: its hold time at a stopped clock is in the README.
* Sizes: the output inverter as the kit's _1 cells (0.74/1.12 um); stage 2 discharges Y fast
* (0.55 um NMOS pair) so the stage-3 glitch on QB (CLK rises while Y is still precharged) stays
* short; two-high PMOS stacks are 0.64 um, single ones 0.84 um.
.subckt al_dff_tspc_1 D CLK Q VDD VSS
* stage 1
MP_D1 n1 D VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP_C1 X CLK n1 VDD sg13_lv_pmos w=0.64u l=0.13u
MN_D1 X D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* stage 2
MP_C2 Y CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN_X2 Y X n2 VSS sg13_lv_nmos w=0.55u l=0.13u
MN_C2 n2 CLK VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* stage 3
MP_Y3 QB Y VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN_C3 QB CLK n3 VSS sg13_lv_nmos w=0.55u l=0.13u
MN_Y3 n3 Y VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* output inverter
MN_Q Q QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_Q Q QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
