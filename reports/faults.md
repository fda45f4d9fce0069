# Faults

Written by `make lib` (`python -m avantlatch.flow lib`, `faults.py`), compared with a fresh run by `make test`: every fault of the fixed list on a damaged copy of every cell, each judged by the check named for it. "caught" is the check failing the copy as it must; anything else is a row of UNMET.toml. What each check said is in faults.json.

| fault | damaged copy of | damage | caught by |
|---|---|---|---|
| m1_spacing | layout | two Metal1 shapes 10 nm closer than M1.b | kit DRC (run_drc.py, full mode) reports M1.b, kit Magic DRC (style drc(full)) reports M1.b |
| gate_contact | layout | the only contact of a gate's poly removed | kit LVS (run_lvs.py, deep) with the declared port order: mismatch |
| via1_cut | layout | an inner Via1 with no twin removed, cutting its net in two | kit LVS (run_lvs.py, deep) with the declared port order: mismatch |
| ports_exchanged | schematic | data and clock exchanged in the schematic's .subckt line | kit LVS (run_lvs.py, deep) with the declared port order: mismatch |
| w_plus_1nm | schematic | the schematic's first device 1 nm wider | kit LVS (run_lvs.py, deep) with the declared port order: mismatch |
| w_minus_1nm | schematic | the schematic's first device 1 nm narrower | kit LVS (run_lvs.py, deep) with the declared port order: mismatch |
| l_plus_1nm | schematic | the schematic's first device 1 nm longer | kit LVS (run_lvs.py, deep) with the declared port order: mismatch |
| l_minus_1nm | schematic | the schematic's first device 1 nm shorter | kit LVS (run_lvs.py, deep) with the declared port order: mismatch |
| inputs_swapped | layout | the data and clock pin labels exchanged in the layout | function check after extraction (typ, 200 capture edges): a wrong Q |
| lef_pin_moved | lef | the data pin's first LEF rectangle moved 0.1 um along x | LEF against the GDS pin shapes: the pin named |
| liberty_delay_halved | liberty | one clock-to-Q entry of the typ Liberty times 0.5 | clock-to-Q recheck of the typ Liberty (10 %): off |

| cell | m1_spacing | gate_contact | via1_cut | ports_exchanged | w_plus_1nm | w_minus_1nm | l_plus_1nm | l_minus_1nm | inputs_swapped | lef_pin_moved | liberty_delay_halved |
|---|---|---|---|---|---|---|---|---|---|---|---|
| al_dlat_c2mos_1 | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught |
| al_dlat_tg_1 | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught |
| al_dff_tspc_1 | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught |
| al_dff_tspcs_1 | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught |
| al_detff_c2mlm_1 | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught |
| al_detff_c2mlm_2 | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught |
| al_detff_tglm_1 | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught |
| al_detff_tglm_2 | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught |
| al_detff_stspc_1 | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught |
| al_detff_stspc_2 | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught |
| al_detff_stspc_4 | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught | caught |

0 of 132 fault checks not caught.
