# One resistor on sky130 for the corner-composition test (tests/test_table.py, design review R4):
# signoff composes the specification's corners; saunter's kits.py must give the same resistance.
include = "signoff/tia_sky130.limits.toml"

[[cell]]
name = "res1"
schematic = "tests/cases/table/res1_sky130.spice"

[[bench]]
name = "r"
deck = "tests/cases/table/resistor.sp"
