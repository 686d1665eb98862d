Timed path bench: {launch} shifting into {capture}
* ----------------------------------------------------------------------------
* timed_path_scan.sp -- launch flop Q driving the capture flop SCD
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

* Launch flop ff1 into the SCD pin of capture flop ff2 over stage, SCE high,
* D low, set and clear tied high
{instances}

* Wire load
{wire}

.tran {step} {stop} 0 {step}

* Measurements
.meas tran t_clock     when v(clk)={half} rise={test_rise}
.meas tran t_stage     when v(stage)={half} {cross}=1 td={test_start}
.meas tran t_low       when v(stage)={low} {cross}=1 td={test_start}
.meas tran t_high      when v(stage)={high} {cross}=1 td={test_start}
.meas tran stage_start find v(stage) at={test_start}
.meas tran stage_end   find v(stage) at={end}
.meas tran ff2_start   find v(ff2_q) at={test_start}
.meas tran ff2_end     find v(ff2_q) at={end}

* Batch mode runs the transient after this block, so the thread count set
* here holds for it.
.control
set num_threads=1
.endc
.end
