Second simulation pin capacitance bench
* ----------------------------------------------------------------------------
* ac_cap.sp -- small-signal D capacitance over its DC bias
* ----------------------------------------------------------------------------
{models}
.include {netlist}
.temp {temp}

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Stimulus
* CLK low opens the master and isolates the slave, so no node that D reaches
* holds state against the bias sweep.
vclk clk 0 0
vd   d   0 dc 0 ac 1
{side}

* Device under test
{dut}

* Loads
{loads}

* Bias sweep
* ngspice counts a source's current from its positive node through the
* source, so the current into D is the negative of i(vd).
.control
foreach bias {biases}
  alter vd dc = $bias
  ac lin 1 {frequency} {frequency}
  let real_part = real(-i(vd))
  let imag_part = imag(-i(vd))
  echo cap_point $bias $&real_part $&imag_part
end
.endc
.end
