* sg13g2_sdfbbp_1 with SET_B and RESET_B low together
* ----------------------------------------------------------------------------
* Stores 0 (run a) or 1 (run b) with a clock edge, then asserts both
* asynchronous pins with the clock low, then with the clock high, and
* prints Q and Q_N at each step. Typical corner, 1.2 V, 25 C.
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 25
.param stored=0
vvdd vdd 0 1.2
vclk clk 0 pwl(0 0 1n 0 1.03n 1.2 2n 1.2 2.03n 0 8n 0 8.03n 1.2)
vd d 0 {stored*1.2}
vscd scd 0 0
vsce sce 0 0
vrst reset_b 0 pwl(0 1.2 4n 1.2 4.03n 0)
vset set_b 0 pwl(0 1.2 4n 1.2 4.03n 0)
xdut q q_n clk d reset_b scd sce set_b vdd 0 sg13g2_sdfbbp_1
cq q 0 23.4f
cqn q_n 0 23.4f
.control
foreach value 0 1
  alterparam stored = $value
  reset
  tran 5p 12n
  meas tran q_stored find v(q) at=3.9n
  meas tran q_both_clock_low find v(q) at=7.9n
  meas tran qn_both_clock_low find v(q_n) at=7.9n
  meas tran q_both_clock_high find v(q) at=11.9n
  meas tran qn_both_clock_high find v(q_n) at=11.9n
end
.endc
.end
