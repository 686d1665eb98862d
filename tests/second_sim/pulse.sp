Second simulation pulse bench
* ----------------------------------------------------------------------------
* pulse.sp -- captured D edge, then its return at the hold
* ----------------------------------------------------------------------------
{models}
.include {netlist}
.temp {temp}
.option method=trap

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Stimulus
vclk clk 0 pwl({clock})
vd   d   0 pwl({data})
{side}

* Device under test
{dut}

* Loads
{loads}

.tran {step} {stop} 0 {step}

* Measurements
.meas tran t_clock when v(clk)={half} rise=2
.meas tran t_late  when v(d)={half} {data_cross}=1
.meas tran t_q     when v(q)={half} {q_cross}=1 td={test_start}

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
