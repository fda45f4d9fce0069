* hold_static_latch: the same D latch made static: while GATE is low a feedback inverter and
* transmission gate drive the storage node SN from snb, so the state holds however long the gate
* stays low. Transparent while GATE is high.
* written test case for avantlatch.characterize.hold (sg13_lv X-cards, no parasitics)
.subckt hold_static_latch D GATE Q VDD VSS
XPg gb GATE VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XNg gb GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XNt SN GATE D VSS sg13_lv_nmos w=0.42u l=0.13u
XPt SN gb D VDD sg13_lv_pmos w=0.64u l=0.13u
XPa snb SN VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XNa snb SN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XPf fb snb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNf fb snb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XNft SN gb fb VSS sg13_lv_nmos w=0.42u l=0.13u
XPft SN GATE fb VDD sg13_lv_pmos w=0.42u l=0.13u
XPq Q snb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XNq Q snb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
