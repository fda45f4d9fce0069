* al_detff_tglm_1: dual-edge-triggered D flip-flop, transmission-gate latch-MUX (DET-TGLM, Llopis and
* Sachdev 1996; Fig. 1 of Bonetti, Teman and Burg). Q takes D at every rising AND every falling CLK edge.
* Device names are the paper's M-numbers (odd = PMOS, even = NMOS, as M6 "NMOS pulling down SNP" and
* M15 "PMOS driving SNN" fix them); M29-M30 are ours.
*   CLK --[M25-M26]-- CKB --[M27-M28]-- CKI       internal clock phases (the paper's CKB and CKI)
*   D --[M1-M2]-- DN --[M29-M30]-- DI             input buffer: the D pin drives only gates
*   top latch P (transparent while CLK=1):
*     DI --[TG M3-M4]-- XP --[inv M5-M6]-- SNP,   SNP --[clocked inv M7-M10, on while CLK=0]-- XP
*   bottom latch N (transparent while CLK=0):
*     DI --[TG M13-M14]-- XN --[inv M15-M16]-- SNN, SNN --[clocked inv M17-M20, on while CLK=1]-- XN
*   output MUX: SNP --[TG M11-M12, on while CLK=0]-- QB,  SNN --[TG M21-M22, on while CLK=1]-- QB
*   QB --[inv M23-M24]-- Q
* At a rising edge latch P closes on D and the MUX turns to it; at a falling edge latch N does the
* same. Between edges the MUX shows the closed latch, so Q changes only at edges.
* Where the text does not fix it, we chose: (1) the input buffer. The text's 28 devices (M1-M28) put
* three inversions between D and Q when M1-M2 buffers D (latch inverter, output inverter); a second
* input inverter M29-M30 restores the polarity outside the CLK->Q path, which stays TG + one
* inverter, and makes the 30 devices of Table I. (2) In the clocked inverters M7-M10 / M17-M20 the
* clock devices (M7, M10 / M17, M20) sit at the rails, the data devices (M8, M9 / M18, M19) at the
* output. (3) Which phase drives which TG half: TG NMOS gates on the phase
* that is high while the TG conducts (CKI for CLK=1, CKB for CLK=0), the PMOS gates on the other.
* Clock load (devices whose gate is CLK, CKB or CKI): M25-M28, M3-M4, M13-M14, M11-M12, M21-M22,
* M7, M10, M17, M20 = 16, as Table I.
* Sizes: M23-M24 drive Q like the kit's _1 cells (0.74/1.12 um, drawn as two fingers each). The clock
* inverters are the kit flip-flops' (0.74/1.12 um, two fingers each): CKB and CKI run the length of
* the cell and load ten and eight gates; at half that width CK->Q was 40 % longer. The MUX
* TGs and the latch inverters that drive them are the CLK->Q path and are medium; the loops
* (M7-M10, M17-M20) are small and never fight the input TGs, which are off while the loop is on.
* Every PMOS is at most 0.64 um per finger and every NMOS at most 0.55 um, so that one contact row
* serves each diffusion and the channel keeps its routing tracks.
.subckt al_detff_tglm_1 D CLK Q VDD VSS
* clock inverters: CKB = not CLK, CKI = not CKB
M25 CKB CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
M26 CKB CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
M27 CKI CKB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
M28 CKI CKB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* input buffer D -> DN -> DI
M1 DN D VDD VDD sg13_lv_pmos w=0.42u l=0.13u
M2 DN D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
M29 DI DN VDD VDD sg13_lv_pmos w=0.64u l=0.13u
M30 DI DN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* latch P: input TG (on while CLK=1), inverter, feedback clocked inverter (on while CLK=0)
M3 DI CKB XP VDD sg13_lv_pmos w=0.64u l=0.13u
M4 DI CKI XP VSS sg13_lv_nmos w=0.42u l=0.13u
M5 SNP XP VDD VDD sg13_lv_pmos w=0.64u l=0.13u
M6 SNP XP VSS VSS sg13_lv_nmos w=0.55u l=0.13u
M7 n7 CKI VDD VDD sg13_lv_pmos w=0.42u l=0.13u
M8 XP SNP n7 VDD sg13_lv_pmos w=0.42u l=0.13u
M9 XP SNP n9 VSS sg13_lv_nmos w=0.30u l=0.13u
M10 n9 CKB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* latch N: input TG (on while CLK=0), inverter, feedback clocked inverter (on while CLK=1)
M13 DI CKI XN VDD sg13_lv_pmos w=0.64u l=0.13u
M14 DI CKB XN VSS sg13_lv_nmos w=0.42u l=0.13u
M15 SNN XN VDD VDD sg13_lv_pmos w=0.64u l=0.13u
M16 SNN XN VSS VSS sg13_lv_nmos w=0.55u l=0.13u
M17 n17 CKB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
M18 XN SNN n17 VDD sg13_lv_pmos w=0.42u l=0.13u
M19 XN SNN n19 VSS sg13_lv_nmos w=0.30u l=0.13u
M20 n19 CKI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* output MUX: SNP while CLK=0, SNN while CLK=1
M11 SNP CKI QB VDD sg13_lv_pmos w=0.64u l=0.13u
M12 SNP CKB QB VSS sg13_lv_nmos w=0.55u l=0.13u
M21 SNN CKB QB VDD sg13_lv_pmos w=0.64u l=0.13u
M22 SNN CKI QB VSS sg13_lv_nmos w=0.55u l=0.13u
* output inverter
M23 Q QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
M24 Q QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
