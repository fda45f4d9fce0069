* hold_dynamic_latch: dynamic D latch, transparent while GATE is high. A transmission gate charges
* the storage node SN; nothing restores SN while GATE is low, so leakage through the off gate
* (towards D) loses the state when the gate stays low long enough. Q = SN through two inverters.
* written test case for avantlatch.characterize.hold (sg13_lv X-cards, no parasitics)
.subckt hold_dynamic_latch D GATE Q VDD VSS
XPg gb GATE VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XNg gb GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XNt SN GATE D VSS sg13_lv_nmos w=0.42u l=0.13u
XPt SN gb D VDD sg13_lv_pmos w=0.64u l=0.13u
XPa snb SN VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XNa snb SN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XPq Q snb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XNq Q snb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
