Second simulation delay bench
* ----------------------------------------------------------------------------
* delay.sp -- clock-to-output delay and transition at one load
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
.meas tran t_clock  when v(clk)={half} rise=2
.meas tran t_data   when v(d)={half} {data_cross}=1
.meas tran v_start  find v({output}) at={test_start}
.meas tran t_out    when v({output})={half} {out_cross}=1 td={test_start}
.meas tran t_first  when v({output})={first} {out_cross}=1 td={test_start}
.meas tran t_second when v({output})={second} {out_cross}=1 td={test_start}
.end
