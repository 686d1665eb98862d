Timed path bench: {launch} through {buffer} into four {capture}
* ----------------------------------------------------------------------------
* timed_path_data_fanout.sp -- launch flop Q, buffer, four capture D pins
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

* Launch flop ff1 into buffer buf0 over stage, buf0 into ff2 to ff5 over
* fanout, clear tied high
{instances}

* Wire load
{wire}

.tran {step} {stop} 0 {step}

* Measurements
.meas tran t_clock      when v(clk)={half} rise={test_rise}
.meas tran t_stage      when v(stage)={half} {cross}=1 td={test_start}
.meas tran t_fanout     when v(fanout)={half} {cross}=1 td={test_start}
.meas tran t_low        when v(fanout)={low} {cross}=1 td={test_start}
.meas tran t_high       when v(fanout)={high} {cross}=1 td={test_start}
.meas tran stage_start  find v(stage) at={test_start}
.meas tran stage_end    find v(stage) at={end}
.meas tran fanout_start find v(fanout) at={test_start}
.meas tran fanout_end   find v(fanout) at={end}
.meas tran ff2_start    find v(ff2_q) at={test_start}
.meas tran ff2_end      find v(ff2_q) at={end}

* Batch mode runs the transient after this block, so the thread count set
* here holds for it.
.control
set num_threads=1
.endc
.end
