Second simulation latch pulse bench
* ----------------------------------------------------------------------------
* latch_pulse.sp -- Q taken from the other level, then the late D edge
* ----------------------------------------------------------------------------
{models}
.include {netlist}
.temp {temp}
.option method=trap

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Stimulus, GATE on node clk
vclk clk 0 pwl({gate})
vd   d   0 pwl({data})

* Device under test
{dut}

* Loads
{loads}

.tran {step} {stop} 0 {step}

* Measurements
.meas tran t_gate  when v(clk)={half} fall=1
.meas tran t_first when v(d)={half} {first_cross}=1
.meas tran t_late  when v(d)={half} {data_cross}=1
.meas tran q_start find v(q) at={watch}
.meas tran t_q     when v(q)={half} {q_cross}=1 td={watch}

* Q samples for the band check
* Batch mode runs the netlist's analysis again after a control section, so
* the section ends with quit to keep it to one run.
.control
run
set wr_singlescale
wrdata {wave} v(q)
quit
.endc
.end
