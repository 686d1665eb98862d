Second simulation latch glitch bench
* ----------------------------------------------------------------------------
* latch_glitch.sp -- stored Q against a late D edge around GATE falling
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
.meas tran q_max   max v(q) from={watch} to={window_end}
.meas tran q_min   min v(q) from={watch} to={window_end}
.end
