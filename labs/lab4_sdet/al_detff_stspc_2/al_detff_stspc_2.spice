* al_detff_stspc_2: static true-single-phase-clock dual-edge-triggered flip-flop (SDET-TSPCFF of
* Bonetti, Teman and Burg, section III), drive 2. Q takes D at every CLK edge; no inverted clock.
* Device names M1..M36 and node names SNP/DBP (top branch), SNN/DBN (bottom branch) as in the paper;
* its Fig. 4 is reconstructed from the text (labs/lab4_sdet/README.md, "Reconstruction").
* Other nodes: Y, YN (gates of the output stages), n*/p* (top) and nb*/pb* (bottom) inside stacks.
* A device built as parallel finger stacks is written finger by finger (M16a, M16b ...), each
* stack with its own internal node (p4a, p4b ...), exactly as the layout draws it.
*
* Top branch M1-M18: writes while CLK=1, holds and drives Q while CLK=0.
*   DBP = not D (CLK=1):       M1 (P, D) pull-up; M3 (N, D) over M2 (N, CLK) pull-down
*   DBP feedback:              M4 (P, SNP) over M5 (P, CLK): keeps DBP at 1 while SNP holds 0
*   SNP = not DBP (CLK=1):     M6 (P, DBP) pull-up; M8 (N, DBP) over M7 (N, CLK) pull-down
*   Y = NOR(CLK, SNP):         M15 (P, CLK) over M14 (P, SNP); M12 (N, CLK) || M13 (N, SNP)
*   hold loop on SNP:          M9 (P, Y) over M10 (P, CLK); M11 (N, Y)
*   tri-state inverter to Q:   M16 (P, Y) over M17 (P, CLK); M18 (N, Y)
* Bottom branch M19-M36, the dual (NMOS <-> PMOS, VDD <-> VSS, NOR -> NAND): writes while CLK=0,
* holds and drives Q while CLK=1.
*   DBN:  M19 (N, D); M21 (P, D) under M20 (P, CLK)      feedback: M22 (N, SNN) over M23 (N, CLK)
*   SNN:  M24 (N, DBN); M26 (P, DBN) under M25 (P, CLK)  YN = NAND(CLK, SNN): M33/M32, M30 || M31
*   hold loop: M27 (N, YN) over M28 (N, CLK); M29 (P, YN)
*   tri-state inverter to Q: M34 (N, YN) over M35 (N, CLK); M36 (P, YN)
* Widths: drive 1's, but for the output stage and the Y / YN drivers (README.md, "Drives"). L = 0.13 um.
.subckt al_detff_stspc_2 D CLK Q VDD VSS
* ---- top branch ----
M1   DBP  D   VDD  VDD sg13_lv_pmos w=1.08u l=0.13u
M2   n1   CLK VSS  VSS sg13_lv_nmos w=0.75u l=0.13u
M3   DBP  D   n1   VSS sg13_lv_nmos w=0.75u l=0.13u
M4   DBP  SNP p1   VDD sg13_lv_pmos w=0.3u l=0.13u
M5   p1   CLK VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
M6   SNP  DBP VDD  VDD sg13_lv_pmos w=0.75u l=0.13u
M7   n2   CLK VSS  VSS sg13_lv_nmos w=0.7u l=0.13u
M8   SNP  DBP n2   VSS sg13_lv_nmos w=0.7u l=0.13u
M9   SNP  Y   p2   VDD sg13_lv_pmos w=0.3u l=0.13u
M10  p2   CLK VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
M11  SNP  Y   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
M12a Y    CLK VSS  VSS sg13_lv_nmos w=0.6u l=0.13u
M12b Y    CLK VSS  VSS sg13_lv_nmos w=0.6u l=0.13u
M13  Y    SNP VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
M14a p3a  SNP VDD  VDD sg13_lv_pmos w=1.14u l=0.13u
M14b p3b  SNP VDD  VDD sg13_lv_pmos w=1.14u l=0.13u
M15a Y    CLK p3a  VDD sg13_lv_pmos w=1.14u l=0.13u
M15b Y    CLK p3b  VDD sg13_lv_pmos w=1.14u l=0.13u
M16a Q    Y   p4a  VDD sg13_lv_pmos w=1.14u l=0.13u
M16b Q    Y   p4b  VDD sg13_lv_pmos w=1.14u l=0.13u
M17a p4a  CLK VDD  VDD sg13_lv_pmos w=1.14u l=0.13u
M17b p4b  CLK VDD  VDD sg13_lv_pmos w=1.14u l=0.13u
M18a Q    Y   VSS  VSS sg13_lv_nmos w=0.72u l=0.13u
M18b Q    Y   VSS  VSS sg13_lv_nmos w=0.72u l=0.13u
* ---- bottom branch ----
M19  DBN  D   VSS  VSS sg13_lv_nmos w=0.72u l=0.13u
M20  pb1  CLK VDD  VDD sg13_lv_pmos w=1.14u l=0.13u
M21  DBN  D   pb1  VDD sg13_lv_pmos w=1.14u l=0.13u
M22  DBN  SNN nb1  VSS sg13_lv_nmos w=0.3u l=0.13u
M23  nb1  CLK VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
M24  SNN  DBN VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
M25  pb2  CLK VDD  VDD sg13_lv_pmos w=1u l=0.13u
M26  SNN  DBN pb2  VDD sg13_lv_pmos w=1u l=0.13u
M27  SNN  YN  nb2  VSS sg13_lv_nmos w=0.3u l=0.13u
M28  nb2  CLK VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
M29  SNN  YN  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
M30a YN   CLK VDD  VDD sg13_lv_pmos w=0.9u l=0.13u
M30b YN   CLK VDD  VDD sg13_lv_pmos w=0.9u l=0.13u
M31  YN   SNN VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
M32a nb3a SNN VSS  VSS sg13_lv_nmos w=0.75u l=0.13u
M32b nb3b SNN VSS  VSS sg13_lv_nmos w=0.75u l=0.13u
M33a YN   CLK nb3a VSS sg13_lv_nmos w=0.75u l=0.13u
M33b YN   CLK nb3b VSS sg13_lv_nmos w=0.75u l=0.13u
M34a Q    YN  nb4a VSS sg13_lv_nmos w=0.75u l=0.13u
M34b Q    YN  nb4b VSS sg13_lv_nmos w=0.75u l=0.13u
M35a nb4a CLK VSS  VSS sg13_lv_nmos w=0.75u l=0.13u
M35b nb4b CLK VSS  VSS sg13_lv_nmos w=0.75u l=0.13u
M36a Q    YN  VDD  VDD sg13_lv_pmos w=1.08u l=0.13u
M36b Q    YN  VDD  VDD sg13_lv_pmos w=1.08u l=0.13u
.ends
