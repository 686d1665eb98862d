Second simulation latch capture bench
* ----------------------------------------------------------------------------
* latch_capture.sp -- one D edge through the open latch before GATE falls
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
.meas tran t_data  when v(d)={half} {data_cross}=1
.meas tran q_start find v(q) at={watch}
.meas tran t_q     when v(q)={half} {q_cross}=1 td={watch}
.meas tran q_end   find v(q) at={window_end}
.end
