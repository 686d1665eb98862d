Second simulation clear and preset bench
* ----------------------------------------------------------------------------
* async.sp -- clear or preset pin to output delay at one load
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
v{pin} {pin} 0 pwl({asserted})
{side}

* Device under test
{dut}

* Loads
{loads}

.tran {step} {stop} 0 {step}

* Measurements
.meas tran t_pin    when v({pin})={half} {pin_cross}=1
.meas tran v_clock  find v(clk) at={test_start}
.meas tran v_data   find v(d) at={test_start}
.meas tran v_start  find v({output}) at={test_start}
.meas tran t_out    when v({output})={half} {out_cross}=1 td={test_start}
.meas tran t_first  when v({output})={first} {out_cross}=1 td={test_start}
.meas tran t_second when v({output})={second} {out_cross}=1 td={test_start}
.end
