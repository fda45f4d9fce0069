* hold_dynamic_dff: dynamic positive-edge D flip-flop, two transmission-gate latches without
* feedback: the master node M holds while CLK is high, the slave node S while CLK is low, each only
* by its charge. S holds not D, Q = not S.
* written test case for avantlatch.characterize.hold (sg13_lv X-cards, no parasitics)
.subckt hold_dynamic_dff D CLK Q VDD VSS
XPc ckb CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XNc ckb CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XNm M ckb D VSS sg13_lv_nmos w=0.42u l=0.13u
XPm M CLK D VDD sg13_lv_pmos w=0.64u l=0.13u
XPmi mb M VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XNmi mb M VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XNs S CLK mb VSS sg13_lv_nmos w=0.42u l=0.13u
XPs S ckb mb VDD sg13_lv_pmos w=0.64u l=0.13u
XPq Q S VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XNq Q S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
