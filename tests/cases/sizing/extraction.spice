* A written stand-in for a Magic extraction (the form pex.py writes): an inverter A -> Y whose
* nets carry sub-nodes (A.t0, A.n0) and C-cards to ground and between nets. tests/test_sizing.py.
.subckt inv_x A Y VDD VSS
C0 A Y 1f
C1 A.n0 VSS 0.5f
C2 Y VSS 2f
C3 Y.t1 VDD 1f
C4 a_10_20 VSS 0.1f
R0 A A.n0 10
R1 A.n0 A.t0 10
X0 Y.t0 A.t0 VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u
X1 Y.t1 A.t1 VDD VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.45u l=0.13u
.ends
