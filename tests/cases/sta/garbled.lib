/*
 * Query script test case. The index_1 group of the setup table is never
 * closed, so every Liberty reader must reject this file.
 */
library (nokit_garbled) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_dfrbp_1) {
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          index_1 ("0.02, 0.5" ;
          values ("0.11, 0.04");
        }
      }
    }
  }
}
