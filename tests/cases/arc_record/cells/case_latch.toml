# ----------------------------------------------------------------------------
# case_latch.toml -- record test latch open while GATE is high
# ----------------------------------------------------------------------------
name        = "case_latch"
kind        = "latch"
clock       = "GATE"
clock_edge  = "fall"
constrained = ["D"]

[[pin]]
name           = "D"
direction      = "input"

[[pin]]
name           = "GATE"
direction      = "input"
clock          = true

[[pin]]
name           = "Q"
direction      = "output"
function       = "IQ"
follows        = "D"

[latch]
state         = "IQ"
state_negated = "IQN"
enable        = "GATE"
data_in       = "D"
