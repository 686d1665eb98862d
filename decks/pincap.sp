* Slipcq input capacitance bench: {cell}
* ----------------------------------------------------------------------------
* One input ramps rail to rail while the others hold. Capacitance is the
* charge drawn from its source over the swing.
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
