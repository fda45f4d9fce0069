# Demonstration block `avant_block`

Eight-bit dual-edge shift register and four-bit counter, placed and routed by OpenROAD-flow-scripts (ihp-sg13g2) with every cell of `lib/`. Regenerate: `make -C block` (flow and sign-off) or `.venv/bin/python block/block_flow.py report` (this page only).

- Cells: 31 (fill excluded), 14 of ours (al_detff_c2mlm_1, al_detff_c2mlm_2, al_detff_stspc_1, al_detff_stspc_2, al_detff_stspc_4, al_detff_tglm_1, al_detff_tglm_2, al_dff_tspc_1, al_dff_tspcs_1, al_dlat_c2mos_1, al_dlat_tg_1)
- Standard-cell area 789.3 um^2 in a core of 4472 um^2: utilisation 17.6 %
- Kit DRC (run_drc.py --no_density, 6_final.gds): 0 error(s)
- Kit LVS (deep, against write_cdl + our schematics): match (17 port nets paired by name)
- Gate-level simulation (Icarus, SDF typ): pass (0 mismatches; 28 shifts checked at rising and 17 at falling edges; 45 counts, 2 wraps)

Worst slack (ns), clk 5 ns, OpenSTA with the routed SPEF, by capturing clock edge:

| corner | setup, rise | setup, fall | hold, rise | hold, fall |
|---|---|---|---|---|
| typ 1.20 V 25 C | +0.771 | +1.464 | +0.235 | +0.226 |
| slow 1.08 V 125 C | +0.329 | +1.233 | +0.397 | +0.381 |
