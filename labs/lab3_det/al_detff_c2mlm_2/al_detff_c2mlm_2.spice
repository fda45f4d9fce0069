* al_detff_c2mlm_2: dual-edge-triggered D flip-flop, C2MOS latch-MUX (DET-C2MOSLM, Gago et al. 1993, as
* Bonetti, Teman and Burg describe it: the DET-TGLM with its transmission gates replaced by C2MOS gates).
* Q takes D at every rising AND every falling CLK edge.
*   CLK --[M25-M26]-- CKB                           the one internal clock phase; CLK itself is the other
*   top latch P (transparent while CLK=1):
*     D --[C2MOS M3,M3C,M4C,M4: on while CLK=1]-- XP --[inv M5-M6]-- SNP
*     SNP --[C2MOS M7-M10: on while CLK=0]-- XP                    (the hold loop)
*   bottom latch N (transparent while CLK=0):
*     D --[C2MOS M13,M13C,M14C,M14: on while CLK=0]-- XN --[inv M15-M16]-- SNN
*     SNN --[C2MOS M17-M20: on while CLK=1]-- XN
*   output MUX: SNP --[C2MOS M11,M11C,M12C,M12: on while CLK=0]-- QB
*               SNN --[C2MOS M21,M21C,M22C,M22: on while CLK=1]-- QB
*   QB --[inv M23-M24]-- Q
* The paper gives no device numbers for this cell: we reuse those of its DET-TGLM (Fig. 1) for the
* device that plays the same part (odd = PMOS, even = NMOS). Where a TG becomes a C2MOS gate the data
* devices keep the TG's numbers (M3/M4, M13/M14, M11/M12, M21/M22) and the added clock devices get a C
* (M3C/M4C ...). Where we chose: (1) no input buffer: the C2MOS input stages expose only gates to D;
* (2) CLK drives half the clocked devices directly and one inverter (M25-M26) makes CKB: C2MOS stages
* only ever see both clock networks of one type on at once (overlap makes NMOS-only or PMOS-only
* paths, never a fight), so the TGLM's second inverter M27-M28 is not needed; (3) every stack has its
* clock device at the rail and its data device at the output node.
* 32 devices, clock load 14 (M3C, M4C, M13C, M14C, M11C, M12C, M21C, M22C, M7, M10, M17, M20,
* M25, M26). Table I of the paper counts 22 / 8 for a reduced, partly dynamic version whose
* schematic it does not give; this one is fully static.
* Drive 2: al_detff_c2mlm_1 with the output inverter doubled, as the kit's _2 flip-flops double
* theirs (sg13g2_dfrbp_2: 1.48/2.24 um): the inverter drives twice the load in the time the _1's
* drives the load. The MUX before it now drives twice the gate, so CK->Q into twice the load is
* about 15 % longer than the _1's into the load, as the kit's _2 is 13-20 % longer than its _1.
* Sizes: M23-M24 drive Q like the kit's _2 cells (1.48/2.24 um, drawn as four fingers each); the MUX
* stages drive QB; the clock inverter is the kit flip-flops' (0.74/1.12 um, two fingers): CKB runs
* the length of the cell and loads six gates. The loops are small (they never fight the input
* stage, which is off while the loop is on). Every PMOS is at most 0.64 um per finger and every
* NMOS at most 0.55 um, so that one contact row serves each diffusion and the channel keeps its
* routing tracks.
.subckt al_detff_c2mlm_2 D CLK Q VDD VSS
* clock inverter: CKB = not CLK
M25 CKB CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
M26 CKB CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* latch P: input stage (on while CLK=1), inverter, feedback stage (on while CLK=0)
M3C n3 CKB VDD VDD sg13_lv_pmos w=0.64u l=0.13u
M3 XP D n3 VDD sg13_lv_pmos w=0.64u l=0.13u
M4 XP D n4 VSS sg13_lv_nmos w=0.42u l=0.13u
M4C n4 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
M5 SNP XP VDD VDD sg13_lv_pmos w=0.64u l=0.13u
M6 SNP XP VSS VSS sg13_lv_nmos w=0.42u l=0.13u
M7 n7 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u
M8 XP SNP n7 VDD sg13_lv_pmos w=0.42u l=0.13u
M9 XP SNP n9 VSS sg13_lv_nmos w=0.30u l=0.13u
M10 n9 CKB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* latch N: input stage (on while CLK=0), inverter, feedback stage (on while CLK=1)
M13C n13 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
M13 XN D n13 VDD sg13_lv_pmos w=0.64u l=0.13u
M14 XN D n14 VSS sg13_lv_nmos w=0.42u l=0.13u
M14C n14 CKB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
M15 SNN XN VDD VDD sg13_lv_pmos w=0.64u l=0.13u
M16 SNN XN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
M17 n17 CKB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
M18 XN SNN n17 VDD sg13_lv_pmos w=0.42u l=0.13u
M19 XN SNN n19 VSS sg13_lv_nmos w=0.30u l=0.13u
M20 n19 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* output MUX: SNP -> QB while CLK=0, SNN -> QB while CLK=1
M11C n11 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
M11 QB SNP n11 VDD sg13_lv_pmos w=0.64u l=0.13u
M12 QB SNP n12 VSS sg13_lv_nmos w=0.55u l=0.13u
M12C n12 CKB VSS VSS sg13_lv_nmos w=0.55u l=0.13u
M21C n21 CKB VDD VDD sg13_lv_pmos w=0.64u l=0.13u
M21 QB SNN n21 VDD sg13_lv_pmos w=0.64u l=0.13u
M22 QB SNN n22 VSS sg13_lv_nmos w=0.55u l=0.13u
M22C n22 CLK VSS VSS sg13_lv_nmos w=0.55u l=0.13u
* output inverter
M23 Q QB VDD VDD sg13_lv_pmos w=2.24u l=0.13u
M24 Q QB VSS VSS sg13_lv_nmos w=1.48u l=0.13u
.ends
