# ----------------------------------------------------------------------------
# latch.toml -- second simulation points of sg13g2_dlhq_1
# ----------------------------------------------------------------------------
# Both data edges at D 0.0186 ns and GATE 0.3505 ns, once with the written
# values read from the libraries that the step names and once with the
# values of 'slipcq point', which alone reports the implied D-to-Q. There
# Slipcq gives min_dq setups of 201.0 ps rising and -35.1 ps falling,
# pushout setups of 82.9 ps and -50.3 ps and glitch holds of -61.5 ps and
# 57.5 ps, so a swapped data edge moves every figure checked by at least
# 119 ps. At D and GATE 0.0186 ns the min_dq setups lie 4.3 ps apart
# (107.2 ps rising, 111.5 ps falling), too close for the 5 ps step of that
# check to tell the edges apart.
[[latch]]
cell       = "cells/sg13g2_dlhq_1.toml"
values     = "library"
data_slew  = 0.0186   # ns
clock_slew = 0.3505   # ns

[[latch]]
cell       = "cells/sg13g2_dlhq_1.toml"
values     = "point"
data_slew  = 0.0186   # ns
clock_slew = 0.3505   # ns
