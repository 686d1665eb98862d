# ----------------------------------------------------------------------------
# scan_cell.toml -- second simulation points of sg13g2_sdfbbp_1
# ----------------------------------------------------------------------------
# The written values are read from the libraries that the step names. D and
# CLK 0.0186 ns is the first point of every constraint grid. There, 'slipcq
# point' gave rising SCE setups of 216.2 ps (min_dq) and 209.6 ps (pushout)
# and falling ones of 180.1 ps and 173.0 ps, so a swapped SCE edge moves both
# by about 36 ps. With SCE rising, the state D=1, SCD=0 sets both setups,
# 68 ps above the state D=0, SCD=1, and in that state Q falls as SCE rises.
[[written]]
cell       = "cells/sg13g2_sdfbbp_1.toml"
pin        = "SCE"
constraint = "setup"
data_slew  = 0.0186   # ns
clock_slew = 0.0186   # ns
edge       = "rise"
states     = [
    { side = { D = 1, SCD = 0 }, inverted = true },
    { side = { D = 0, SCD = 1 }, inverted = false },
]

# The glitch holds of SCD at this point were -128.7 ps rising and -145.9 ps
# falling.
[[written]]
cell       = "cells/sg13g2_sdfbbp_1.toml"
pin        = "SCD"
constraint = "hold"
data_slew  = 0.0186   # ns
clock_slew = 0.0186   # ns
edge       = "rise"
states     = [
    { side = { SCE = 1, D = 0 }, inverted = false },
]

# One clear and one preset arc into Q. The scan pins select D, as in
# Slipcq's bench, where an input without a side level is held low. 'slipcq
# delay --related' gave 341.0 ps (clear) and 297.4 ps (preset) here.
[[async]]
cell    = "cells/sg13g2_sdfbbp_1.toml"
related = "RESET_B"
output  = "Q"
slew    = 0.0186      # ns
load    = 0.0648      # pF
side    = { SCE = 0, SCD = 0 }

[[async]]
cell    = "cells/sg13g2_sdfbbp_1.toml"
related = "SET_B"
output  = "Q"
slew    = 0.0186      # ns
load    = 0.0648      # pF
side    = { SCE = 0, SCD = 0 }
