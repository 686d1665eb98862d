Timed path bench: {pin} of {launch} through {output} and {buffer} into {capture}
* ----------------------------------------------------------------------------
* timed_path_async.sp -- asserted set or clear through a gate into a D pin
* ----------------------------------------------------------------------------
{models}
.include {netlist}
.temp {temp}
.option method=trap

* Supplies
vvdd vdd 0 {vdd}

* Stimulus
vclk   clk       0 pwl({clock})
vd     data      0 pwl({data})
vasync async_pin 0 pwl({source})

* Launch flop ff1 asserted on {pin}, its {output} into gate0 over stage, gate0
* into the D pin of ff2 over gated, other set and clear pins tied high
{instances}

* Wire load
{wire}

.tran {step} {stop} 0 {step}

* Measurements
.meas tran t_source    when v(async_pin)={half} fall=1
.meas tran t_stage     when v(stage)={half} {stage_cross}=1 td={test_start}
.meas tran t_gated     when v(gated)={half} {cross}=1 td={test_start}
.meas tran stage_start find v(stage) at={test_start}
.meas tran stage_end   find v(stage) at={end}
.meas tran gated_start find v(gated) at={test_start}
.meas tran gated_end   find v(gated) at={end}

* Batch mode runs the transient after this block, so the thread count set
* here holds for it.
.control
set num_threads=1
.endc
.end
