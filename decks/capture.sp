* Slipcq capture bench: {cell}, data edge on {data}, clock {clock}
* ----------------------------------------------------------------------------
* One D transition at the test edge minus the offset. Serves min_dq, setup
* pushout, Tccq and Tpcq. Source points are replaced with alter per run.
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
