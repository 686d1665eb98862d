# ----------------------------------------------------------------------------
# case_dff.toml -- record test flip-flop with active-low clear
# ----------------------------------------------------------------------------
name        = "case_dff"
kind        = "flip_flop"
clock       = "CLK"
clock_edge  = "rise"
constrained = ["D"]

[side]
RESET_B = 1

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
name           = "Q"
direction      = "output"
function       = "IQ"
follows        = "D"

[ff]
state         = "IQ"
state_negated = "IQN"
clocked_on    = "CLK"
next_state    = "D"
clear         = "!RESET_B"
