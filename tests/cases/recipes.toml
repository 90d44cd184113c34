# ----------------------------------------------------------------------------
# recipes.toml
# Test cells that are not in the library yet
# ----------------------------------------------------------------------------

# The units are those of cells/cells.toml, which tests/cases/generate.py adds.
# A [units] table here is refused.

[hv_inv_4]
inputs   = ["A"]
output   = "Y"
pulldown = "A"
drive    = 4
