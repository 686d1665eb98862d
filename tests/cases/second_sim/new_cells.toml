# ----------------------------------------------------------------------------
# new_cells.toml -- second simulation points of the added cells
# ----------------------------------------------------------------------------
# The shipped D setups of sg13g2_dfrbpq_1 at D 0.0186 ns and CLK 1.263 ns are
# 1.6 ps rising and -91.0 ps falling, and its holds 26.7 ps and 134.7 ps, so a
# swapped data edge moves every figure checked by about 100 ps.
[[point]]
cell       = "cells/sg13g2_dfrbpq_1.toml"
data_slew  = 0.0186   # ns
clock_slew = 1.263    # ns
edge       = "fall"

# The shipped Q delays of sg13g2_dfrbp_2 at this slew and load are 633.4 ps
# rising and 549.7 ps falling, and the transitions 447.2 ps and 336.6 ps.
[[delay]]
cell   = "cells/sg13g2_dfrbp_2.toml"
output = "Q"
slew   = 0.3294       # ns
load   = 0.216        # pF
