* Slipcq delay bench: {cell}, clock {clock}
* ----------------------------------------------------------------------------
* Clock-to-output delay and slew on the delay grid, the data edge placed
* well ahead of the test edge with the fastest ramp.
* ----------------------------------------------------------------------------
{models}
.include {netlist}
.temp {temp}
.option method=trap

* Supplies
vvdd vdd 0 {vdd}

* Stimulus
{sources}

* Device under test
xdut {ports} {cell}

* Loads
{loads}

.save {saves}
.end
