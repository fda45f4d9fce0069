# Demonstration block `avant_block`

Eight-bit dual-edge shift register and four-bit counter, placed and routed by OpenROAD-flow-scripts (ihp-sg13g2) with every cell of `lib/`. Regenerate: `make -C block` (flow and sign-off) or `.venv/bin/python block/block_flow.py report` (this page only).

- **Development run**: netlist `avant_block.v`; kit stand-ins in place of our cells: shift_0 (sg13g2_dfrbp_1), shift_1 (sg13g2_dfrbp_1), shift_2 (sg13g2_dfrbp_1), shift_3 (sg13g2_dfrbp_1), shift_4 (sg13g2_dfrbp_1), shift_5 (sg13g2_dfrbp_1), shift_6 (sg13g2_dfrbp_1), shift_7 (sg13g2_dfrbp_1); cells of lib/ not in it: none

- Flow wall time: 73 s on 8 cores (OpenROAD-flow-scripts, netlist to 6_final.gds)
- Cells: 48 (fill excluded), 6 of ours (al_dff_tspc_1, al_dff_tspcs_1, al_dlat_c2mos_1, al_dlat_tg_1)
- Standard-cell area 870.9 um^2 in a core of 4472 um^2: utilisation 19.5 %
- Kit DRC (run_drc.py --no_density, 6_final.gds): 0 error(s)
- Kit LVS (deep, against write_cdl + our schematics): match (17 port nets paired by name)
- Gate-level simulation (Icarus, SDF typ): FAIL (87 mismatches; 1 shifts checked at rising and 0 at falling edges; 45 counts, 2 wraps)

Worst slack (ns), clk 5 ns, OpenSTA with the routed SPEF, by capturing clock edge:

| corner | setup, rise | setup, fall | hold, rise | hold, fall |
|---|---|---|---|---|
| typ 1.20 V 25 C | +2.253 | +1.521 | +0.226 | +0.300 |
| slow 1.08 V 125 C | +2.112 | +1.432 | +0.357 | +0.498 |
