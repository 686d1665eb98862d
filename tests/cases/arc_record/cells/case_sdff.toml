# ----------------------------------------------------------------------------
# case_sdff.toml -- record test scan flip-flop with set and clear
# ----------------------------------------------------------------------------
name        = "case_sdff"
kind        = "flip_flop"
clock       = "CLK"
clock_edge  = "rise"
constrained = ["D", "SCD", "SCE"]

[side]
RESET_B = 1
SET_B   = 1

[[state]]
pin  = "D"
side = { SCE = 0, SCD = 0 }

[[state]]
pin  = "SCD"
side = { SCE = 1, D = 0 }

[[state]]
pin  = "SCE"
side = { D = 1, SCD = 0 }

[[state]]
pin  = "SCE"
side = { D = 0, SCD = 1 }

[[pin]]
name           = "CLK"
direction      = "input"
clock          = true

[[pin]]
name           = "D"
direction      = "input"
nextstate_type = "data"

[[pin]]
name           = "RESET_B"
direction      = "input"
nextstate_type = "clear"

[[pin]]
name           = "SCD"
direction      = "input"
nextstate_type = "scan_in"

[[pin]]
name           = "SCE"
direction      = "input"
nextstate_type = "scan_enable"

[[pin]]
name           = "SET_B"
direction      = "input"
nextstate_type = "preset"

[[pin]]
name           = "Q"
direction      = "output"
function       = "IQ"
follows        = "D"

[[pin]]
name           = "Q_N"
direction      = "output"
function       = "IQN"
follows        = "!D"

[ff]
state             = "IQ"
state_negated     = "IQN"
clocked_on        = "CLK"
next_state        = "(SCE*SCD)+(!SCE*D)"
clear             = "!RESET_B"
preset            = "!SET_B"
clear_preset_var1 = "H"
clear_preset_var2 = "L"
