# One resistor on sg13g2 for the corner-composition test (tests/test_table.py, design review R4):
# signoff composes the specification's corners; saunter's kits.py must give the same resistance.
include = "signoff/tia_sg13g2.limits.toml"

[[cell]]
name = "res1"
schematic = "tests/cases/table/res1_sg13g2.spice"

[[bench]]
name = "r"
deck = "tests/cases/table/resistor.sp"
