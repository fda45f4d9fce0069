* clockload_gated: a schematic to count the clock load by the Table I rule (M-cards as the labs'
* schematics). CLK -> CKB -> CKI through two inverters (clock nets); a transmission gate on CKI/CKB;
* a NAND of CLK and EN (its output G is not a clock net: EN also drives it); an inverter on G.
* Clock load: MP1 MN1 MP4 MN4 (gate CLK), MP2 MN2 MP3 (gate CKB), MN3 (gate CKI) = 8.
* Transistors: 12 devices, MN6 with m=2: 13.
.subckt clockload_gated CLK EN A Y H VDD VSS
MP1 CKB CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN1 CKB CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 CKI CKB VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN2 CKI CKB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN3 Y CKI A VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 Y CKB A VDD sg13_lv_pmos w=0.64u l=0.13u
MP4 G CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP5 G EN VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN4 G CLK n1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN5 n1 EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP6 H G VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN6 H G VSS VSS sg13_lv_nmos w=0.42u l=0.13u m=2
.ends
