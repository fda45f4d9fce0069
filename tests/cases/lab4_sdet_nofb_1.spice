* lab4_sdet_nofb_1: al_detff_stspc_1 with the SNP-to-DBP feedback removed (the failing variant of
* the feedback bench in tests/test_lab4_sdet.py). "Removed" means exactly: M4's gate is tied to VDD
* (it was SNP) and M22's gate to VSS (it was SNN), so both are always off; the devices, their sizes
* and their diffusion capacitance on DBP / DBN stay, only the feedback is cut. DBP then floats at 1
* while SNP holds 0 and CLK is low (M1 and M2 off), DBN floats at 0 while SNN holds 1 and CLK is high.
* Every other line is the drive-1 schematic (a test checks that they differ only in these gates).
.subckt al_detff_stspc_1 D CLK Q VDD VSS
* ---- top branch ----
M1   DBP  D   VDD  VDD sg13_lv_pmos w=1.08u l=0.13u
M2   n1   CLK VSS  VSS sg13_lv_nmos w=0.75u l=0.13u
M3   DBP  D   n1   VSS sg13_lv_nmos w=0.75u l=0.13u
M4   DBP  VDD p1   VDD sg13_lv_pmos w=0.3u l=0.13u
M5   p1   CLK VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
M6   SNP  DBP VDD  VDD sg13_lv_pmos w=0.75u l=0.13u
M7   n2   CLK VSS  VSS sg13_lv_nmos w=0.7u l=0.13u
M8   SNP  DBP n2   VSS sg13_lv_nmos w=0.7u l=0.13u
M9   SNP  Y   p2   VDD sg13_lv_pmos w=0.3u l=0.13u
M10  p2   CLK VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
M11  SNP  Y   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
M12  Y    CLK VSS  VSS sg13_lv_nmos w=0.6u l=0.13u
M13  Y    SNP VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
M14  p3   SNP VDD  VDD sg13_lv_pmos w=1.14u l=0.13u
M15  Y    CLK p3   VDD sg13_lv_pmos w=1.14u l=0.13u
M16a Q    Y   p4a  VDD sg13_lv_pmos w=0.72u l=0.13u
M16b Q    Y   p4b  VDD sg13_lv_pmos w=0.72u l=0.13u
M17a p4a  CLK VDD  VDD sg13_lv_pmos w=0.72u l=0.13u
M17b p4b  CLK VDD  VDD sg13_lv_pmos w=0.72u l=0.13u
M18  Q    Y   VSS  VSS sg13_lv_nmos w=0.72u l=0.13u
* ---- bottom branch ----
M19  DBN  D   VSS  VSS sg13_lv_nmos w=0.72u l=0.13u
M20  pb1  CLK VDD  VDD sg13_lv_pmos w=1.14u l=0.13u
M21  DBN  D   pb1  VDD sg13_lv_pmos w=1.14u l=0.13u
M22  DBN  VSS nb1  VSS sg13_lv_nmos w=0.3u l=0.13u
M23  nb1  CLK VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
M24  SNN  DBN VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
M25  pb2  CLK VDD  VDD sg13_lv_pmos w=1u l=0.13u
M26  SNN  DBN pb2  VDD sg13_lv_pmos w=1u l=0.13u
M27  SNN  YN  nb2  VSS sg13_lv_nmos w=0.3u l=0.13u
M28  nb2  CLK VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
M29  SNN  YN  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
M30  YN   CLK VDD  VDD sg13_lv_pmos w=0.9u l=0.13u
M31  YN   SNN VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
M32  nb3  SNN VSS  VSS sg13_lv_nmos w=0.75u l=0.13u
M33  YN   CLK nb3  VSS sg13_lv_nmos w=0.75u l=0.13u
M34a Q    YN  nb4a VSS sg13_lv_nmos w=0.5u l=0.13u
M34b Q    YN  nb4b VSS sg13_lv_nmos w=0.5u l=0.13u
M35a nb4a CLK VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
M35b nb4b CLK VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
M36  Q    YN  VDD  VDD sg13_lv_pmos w=1.08u l=0.13u
.ends
