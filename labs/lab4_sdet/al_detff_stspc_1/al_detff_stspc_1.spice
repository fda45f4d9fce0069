* al_detff_stspc_1: static true-single-phase-clock dual-edge-triggered flip-flop (SDET-TSPCFF of
* Bonetti, Teman and Burg, section III), drive 1. Q takes D at every CLK edge; no inverted clock.
* Device names M1..M36 and node names SNP/DBP/SNN/DBN as in the paper (its Fig. 4 is reconstructed
* from the text: see labs/lab4_sdet/README.md). Internal stack nodes: n*/p* (top), nb*/pb* (bottom).
*
* Top branch M1-M18 (writes while CLK=1, holds and drives Q while CLK=0):
*   DBP = not D while CLK=1:  M1 (P, D) pull-up; M3 (N, D) over M2 (N, CLK) pull-down
*   keeper on DBP:            M4 (P, SNP) over M5 (P, CLK): DBP stays 1 while SNP holds 0
*   SNP = not DBP while CLK=1: M6 (P, DBP) pull-up; M8 (N, DBP) over M7 (N, CLK) pull-down
*   Y = NOR(CLK, SNP):         M14 (P, SNP) + M15 (P, CLK) in series; M13 (N, SNP) || M12 (N, CLK)
*   hold loop on SNP:          M9 (P, Y) over M10 (P, CLK) pull-up; M11 (N, Y) pull-down
*   tri-state output:          M16 (P, Y) over M17 (P, CLK) pull-up; M18 (N, Y) pull-down
* Bottom branch M19-M36 is the dual (NMOS <-> PMOS, VDD <-> VSS, NOR -> NAND), so it writes while
* CLK=0 and holds and drives Q while CLK=1:
*   DBN: M19 (N, D); M21 (P, D) under M20 (P, CLK).   keeper: M22 (N, SNN) over M23 (N, CLK)
*   SNN: M24 (N, DBN); M26 (P, DBN) under M25 (P, CLK).  YN = NAND(CLK, SNN): M32+M33 / M31 || M30
*   hold loop: M27 (N, YN) over M28 (N, CLK); M29 (P, YN).  output: M34 (N, YN) over M35 (N, CLK); M36 (P, YN)
* Sizing for 1.2 V (README has the table): nothing ever fights a keeper while writing (M5, M10,
* M11 and their duals are off), so keepers M4/M5, M9/M10/M11 are the narrowest contacted devices;
* write paths are sized for speed into their gate load; the output stage matches the kit's _1
* inverter (N 0.74 um, P 1.12 um per finger; a series pair gets two fingers each).
.subckt al_detff_stspc_1 D CLK Q VDD VSS
* ---- top branch ----
M1  DBP D   VDD VDD sg13_lv_pmos w=0.42u l=0.13u
M2  n1  CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
M3  DBP D   n1  VSS sg13_lv_nmos w=0.42u l=0.13u
M4  DBP SNP p1  VDD sg13_lv_pmos w=0.42u l=0.13u
M5  p1  CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u
M6  SNP DBP VDD VDD sg13_lv_pmos w=0.64u l=0.13u
M7  n2  CLK VSS VSS sg13_lv_nmos w=0.55u l=0.13u
M8  SNP DBP n2  VSS sg13_lv_nmos w=0.55u l=0.13u
M9  SNP Y   p2  VDD sg13_lv_pmos w=0.30u l=0.13u
M10 p2  CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
M11 SNP Y   VSS VSS sg13_lv_nmos w=0.30u l=0.13u
M12 Y   CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
M13 Y   SNP VSS VSS sg13_lv_nmos w=0.42u l=0.13u
M14 p3  SNP VDD VDD sg13_lv_pmos w=0.64u l=0.13u
M15 Y   CLK p3  VDD sg13_lv_pmos w=0.64u l=0.13u
M16 Q   Y   p4  VDD sg13_lv_pmos w=1.04u l=0.13u
M17 p4  CLK VDD VDD sg13_lv_pmos w=1.04u l=0.13u
M18 Q   Y   VSS VSS sg13_lv_nmos w=0.64u l=0.13u
* ---- bottom branch ----
M19 DBN D   VSS VSS sg13_lv_nmos w=0.42u l=0.13u
M20 pb1 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
M21 DBN D   pb1 VDD sg13_lv_pmos w=0.64u l=0.13u
M22 DBN SNN nb1 VSS sg13_lv_nmos w=0.30u l=0.13u
M23 nb1 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
M24 SNN DBN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
M25 pb2 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
M26 SNN DBN pb2 VDD sg13_lv_pmos w=0.64u l=0.13u
M27 SNN YN  nb2 VSS sg13_lv_nmos w=0.30u l=0.13u
M28 nb2 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
M29 SNN YN  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
M30 YN  CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u
M31 YN  SNN VDD VDD sg13_lv_pmos w=0.64u l=0.13u
M32 nb3 SNN VSS VSS sg13_lv_nmos w=0.55u l=0.13u
M33 YN  CLK nb3 VSS sg13_lv_nmos w=0.55u l=0.13u
M34 Q   YN  nb4 VSS sg13_lv_nmos w=0.64u l=0.13u
M35 nb4 CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u
M36 Q   YN  VDD VDD sg13_lv_pmos w=1.04u l=0.13u
.ends
