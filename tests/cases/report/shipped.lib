/*
 * Shipped library case for the report tests. Units and thresholds follow
 * the typical corner of the kit, and every table value is invented. Setup
 * and hold tables sit on the kit's constraint index. The delay tables hold
 * only the first and last slew and load, and Q_N has none.
 */
library (nokit_report) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (nokit_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : nokit_typ;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.3");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0016;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
            "0.080, 0.075, 0.070, 0.060", \
            "0.120, 0.115, 0.110, 0.100", \
            "0.170, 0.165, 0.160, 0.150", \
            "0.250, 0.240, 0.230, 0.210" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "0.170, 0.165, 0.160, 0.150", \
            "0.210, 0.205, 0.200, 0.190", \
            "0.260, 0.255, 0.250, 0.240", \
            "0.330, 0.320, 0.310, 0.300" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
            "-0.020, -0.010, 0.000, 0.010", \
            "-0.040, -0.030, -0.020, -0.010", \
            "-0.060, -0.050, -0.040, -0.030", \
            "-0.090, -0.080, -0.070, -0.050" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "-0.045, -0.035, -0.025, -0.015", \
            "-0.070, -0.060, -0.050, -0.040", \
            "-0.100, -0.090, -0.080, -0.070", \
            "-0.140, -0.130, -0.120, -0.100" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (DELAY_2x2) {
          values ("0.300, 0.500", "0.400, 0.620");
        }
        rise_transition (DELAY_2x2) {
          values ("0.008, 0.200", "0.050, 0.240");
        }
        cell_fall (DELAY_2x2) {
          values ("0.280, 0.450", "0.380, 0.560");
        }
        fall_transition (DELAY_2x2) {
          values ("0.040, 0.150", "0.060, 0.180");
        }
      }
    }
  }
}
