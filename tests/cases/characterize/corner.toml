# ----------------------------------------------------------------------------
# corner.toml -- corner reader case with both grid forms
# ----------------------------------------------------------------------------
name       = "case"
kit        = "nokit"
liberty    = "nokit/lib/nokit_typ.lib"
netlist    = "nokit/spice/nokit.spice"
lef        = "nokit/lef/nokit.lef"
spiceinit  = "nokit/ngspice/.spiceinit"
models     = ".lib nokit.lib typ"
library    = "slipcq_nokit_typ"

constraint_template = "CONSTRAINT_4x4"
delay_template      = "TIMING_DELAY_7x7ds1"

[grid.shipped]
constraint = [0.0186, 0.51636, 1.263, 2.5074]
delay_slew = "template"
delay_load = "template"

[grid.small]
constraint = [0.0186, 2.5074]
delay_slew = [0.0186, 2.5074]
delay_load = [0.001, 0.3]

[search]
load_index   = 1
max_step_ps  = 5
