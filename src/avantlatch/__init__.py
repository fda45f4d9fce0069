"""avant-latch: clocking-element standard cells for IHP SG13G2.

Stages, one module each: kit (constants and rules), primitives, template (row), placement,
router, build (cell generator), signoff (DRC, LVS), pex, characterize, views (LEF, Liberty,
Verilog, datasheet), grade.
"""
