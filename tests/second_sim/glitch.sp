Second simulation glitch bench
* ----------------------------------------------------------------------------
* glitch.sp -- late D edge after the test clock edge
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
.meas tran t_data  when v(d)={half} {data_cross}=1
.meas tran q_max   max v(q) from={window_start} to={window_end}
.meas tran q_min   min v(q) from={window_start} to={window_end}
.end
