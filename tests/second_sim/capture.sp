Second simulation capture bench
* ----------------------------------------------------------------------------
* capture.sp -- one D edge ahead of the test clock edge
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
.meas tran t_q     when v(q)={half} {q_cross}=1 td={test_start}
.meas tran q_end   find v(q) at={window_end}
.end
