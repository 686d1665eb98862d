* ports.spice -- subcircuit headers for the port reader

.subckt nokit_inv A Y VDD VSS w=1.0u
.ends nokit_inv

.subckt nokit_bare
.ends nokit_bare

.SUBCKT nokit_dff Q Q_N CLK
+ D RESET_B VDD VSS
.ENDS nokit_dff
