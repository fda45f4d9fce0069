"""Characterization stage: ngspice benches on a cell netlist -> CellResult (NLDM, setup/hold, pin
capacitance, clock-pin power, leakage, toggle rate, clock energy) and a function check against the
behavioural Verilog model. Used unchanged by every lab.

    from avantlatch.characterize import CellSpec, CORNERS, characterize, check_function
    from avantlatch.characterize import static_hold, longest_hold   # clock-stop benches
"""
from .core import (KIT_CELLS, characterize, characterize_kit_cell, kit_cell_spec, kit_liberty_table,
                   load_result)
from .function import check_function
from .hold import (HOLD_RESOLUTION, HoldCase, HoldResult, longest_hold, lowest_clock_frequency,
                   static_hold)
from .ngspice import subckt_ports
from .spec import (CORNERS, CellResult, CellSpec, CharacterizationError, ConstraintArc, Corner,
                   FunctionResult, TimingArc)

__all__ = ["CellSpec", "CORNERS", "Corner", "CellResult", "FunctionResult", "TimingArc", "ConstraintArc",
           "CharacterizationError", "characterize", "characterize_kit_cell", "kit_cell_spec",
           "kit_liberty_table", "check_function", "load_result", "subckt_ports", "KIT_CELLS",
           "static_hold", "longest_hold", "lowest_clock_frequency", "HoldResult", "HoldCase", "HOLD_RESOLUTION"]
