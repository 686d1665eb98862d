* Slipcq hold bench: {cell}, late edge on {data}, clock {clock}
* ----------------------------------------------------------------------------
* D holds across the test edge and makes its late transition at the test
* edge plus the offset. Serves the glitch hold, the hold pushout and the
* glitch criterion's implied clock-to-Q (data pulse).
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
