# ----------------------------------------------------------------------------
# expressions.toml
# Case set of single-stage gates for the generator
# ----------------------------------------------------------------------------

# Each case is built with the units of cells/cells.toml into build/cases and
# signed off by signoff/cases.toml. Names follow the kit's cell names where
# the kit has the function.

# Stacks
[hv_nand3_1]
inputs   = ["A", "B", "C"]
output   = "Y"
pulldown = "A & B & C"

[hv_nor3_1]
inputs   = ["A", "B", "C"]
output   = "Y"
pulldown = "A | B | C"

[hv_nand4_1]
inputs   = ["A", "B", "C", "D"]
output   = "Y"
pulldown = "A & B & C & D"

[hv_nor4_1]
inputs   = ["A", "B", "C", "D"]
output   = "Y"
pulldown = "A | B | C | D"

# And-or-invert
[hv_a21oi_1]
inputs   = ["A1", "A2", "B1"]
output   = "Y"
pulldown = "A1 & A2 | B1"

[hv_a22oi_1]
inputs   = ["A1", "A2", "B1", "B2"]
output   = "Y"
pulldown = "A1 & A2 | B1 & B2"

[hv_a211oi_1]
inputs   = ["A1", "A2", "B1", "C1"]
output   = "Y"
pulldown = "A1 & A2 | B1 | C1"

[hv_a221oi_1]
inputs   = ["A1", "A2", "B1", "B2", "C1"]
output   = "Y"
pulldown = "A1 & A2 | B1 & B2 | C1"

[hv_a222oi_1]
inputs   = ["A1", "A2", "B1", "B2", "C1", "C2"]
output   = "Y"
pulldown = "A1 & A2 | B1 & B2 | C1 & C2"

[hv_a31oi_1]
inputs   = ["A1", "A2", "A3", "B1"]
output   = "Y"
pulldown = "A1 & A2 & A3 | B1"

[hv_a32oi_1]
inputs   = ["A1", "A2", "A3", "B1", "B2"]
output   = "Y"
pulldown = "A1 & A2 & A3 | B1 & B2"

[hv_a33oi_1]
inputs   = ["A1", "A2", "A3", "B1", "B2", "B3"]
output   = "Y"
pulldown = "A1 & A2 & A3 | B1 & B2 & B3"

# Or-and-invert
[hv_o21ai_1]
inputs   = ["A1", "A2", "B1"]
output   = "Y"
pulldown = "(A1 | A2) & B1"

[hv_o22ai_1]
inputs   = ["A1", "A2", "B1", "B2"]
output   = "Y"
pulldown = "(A1 | A2) & (B1 | B2)"

[hv_o211ai_1]
inputs   = ["A1", "A2", "B1", "C1"]
output   = "Y"
pulldown = "(A1 | A2) & B1 & C1"

[hv_o221ai_1]
inputs   = ["A1", "A2", "B1", "B2", "C1"]
output   = "Y"
pulldown = "(A1 | A2) & (B1 | B2) & C1"

[hv_o222ai_1]
inputs   = ["A1", "A2", "B1", "B2", "C1", "C2"]
output   = "Y"
pulldown = "(A1 | A2) & (B1 | B2) & (C1 | C2)"

[hv_o31ai_1]
inputs   = ["A1", "A2", "A3", "B1"]
output   = "Y"
pulldown = "(A1 | A2 | A3) & B1"

[hv_o32ai_1]
inputs   = ["A1", "A2", "A3", "B1", "B2"]
output   = "Y"
pulldown = "(A1 | A2 | A3) & (B1 | B2)"

# Nesting three deep
[hv_a2o1a1oi_1]
inputs   = ["A", "B", "C", "D"]
output   = "Y"
pulldown = "(A & B | C) & D"

[hv_nest3_1]
inputs   = ["A", "B", "C", "D", "E"]
output   = "Y"
pulldown = "A & (B | C & (D | E))"

[hv_nest3b_1]
inputs   = ["A", "B", "C", "D", "E", "F"]
output   = "Y"
pulldown = "(A | B & (C | D & E)) & F"

# Inputs that occur more than once
[hv_maj3i_1]
inputs   = ["A", "B", "C"]
output   = "Y"
pulldown = "A & B | C & (A | B)"

[hv_xnor_core_1]
inputs   = ["A", "B", "AN", "BN"]
output   = "Y"
pulldown = "A & BN | AN & B"

[hv_shared_1]
inputs   = ["A", "B", "C"]
output   = "Y"
pulldown = "A & B | A & C"

# Drive
[hv_nand2_2]
inputs   = ["A", "B"]
output   = "Y"
pulldown = "A & B"
drive    = 2

[hv_nor3_2]
inputs   = ["A", "B", "C"]
output   = "Y"
pulldown = "A | B | C"
drive    = 2
