Timed path bench: {launch} launching into {capture} while GATE is high
* ----------------------------------------------------------------------------
* timed_path_latch.sp -- launch flop through an open latch into a flop
* ----------------------------------------------------------------------------
{models}
.include {netlist}
.temp {temp}
.option method=trap

* Supplies
vvdd vdd 0 {vdd}

* Stimulus
vclk clk  0 pwl({clock})
vd   data 0 pwl({data})

* Launch flop ff1 into latch0 over stage, and latch0 into ff2 over latched.
* The clock drives GATE, so latch0 is open from the test edge on.
{instances}

* Wire load
{wire}

.tran {step} {stop} 0 {step}

* Measurements
.meas tran t_clock       when v(clk)={half} rise={test_rise}
.meas tran t_stage       when v(stage)={half} {cross}=1 td={test_start}
.meas tran t_latched     when v(latched)={half} {cross}=1 td={test_start}
.meas tran stage_start   find v(stage) at={test_start}
.meas tran stage_end     find v(stage) at={end}
.meas tran latched_start find v(latched) at={test_start}
.meas tran latched_end   find v(latched) at={end}
.meas tran ff2_start     find v(ff2_q) at={test_start}
.meas tran ff2_end       find v(ff2_q) at={end}

* Batch mode runs the transient after this block, so the thread count set
* here holds for it.
.control
set num_threads=1
.endc
.end
