* Slipcq clear and preset bench: {cell}, clock {clock} idle
* ----------------------------------------------------------------------------
* Asynchronous pin to output delay and slew on the delay grid. The output is
* stored by a fast clock edge, and the clock then idles at either level.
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
