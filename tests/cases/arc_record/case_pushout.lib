/*
 * Per-arc record test library, pushout criteria. Every number here is
 * invented, and the intervals of each axis differ in width.
 */
library (arc_case_typ_pushout) {
  comment : "record test case";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (case_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : case_typ;
  lu_table_template (case_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.04, 0.2");
    index_2 ("0.02, 0.05, 0.3");
  }
  lu_table_template (case_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.25");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (case_dff) {
    area : 40;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (case_constraint_3x3) {
          index_1 ("0.01, 0.04, 0.2");
          index_2 ("0.02, 0.05, 0.3");
          values ( \
            "0.105, 0.094, 0.072", \
            "0.126, 0.115, 0.093", \
            "0.194, 0.183, 0.151" \
          );
        }
        fall_constraint (case_constraint_3x3) {
          index_1 ("0.01, 0.04, 0.2");
          index_2 ("0.02, 0.05, 0.3");
          values ( \
            "0.113, 0.095, 0.043", \
            "0.135, 0.116, 0.064", \
            "0.222, 0.204, 0.141" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (case_constraint_3x3) {
          index_1 ("0.01, 0.04, 0.2");
          index_2 ("0.02, 0.05, 0.3");
          values ( \
            "-0.051, -0.042, -0.014", \
            "-0.073, -0.063, -0.035", \
            "-0.155, -0.146, -0.108" \
          );
        }
        fall_constraint (case_constraint_3x3) {
          index_1 ("0.01, 0.04, 0.2");
          index_2 ("0.02, 0.05, 0.3");
          values ( \
            "-0.031, -0.012, 0.037", \
            "-0.054, -0.034, 0.014", \
            "-0.141, -0.122, -0.067" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      nextstate_type : clear;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.1;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.2, 0.24, 0.6", \
            "0.22, 0.26, 0.62", \
            "0.3, 0.34, 0.7" \
          );
        }
        rise_transition (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.02, 0.05, 0.4", \
            "0.021, 0.051, 0.401", \
            "0.025, 0.055, 0.405" \
          );
        }
        cell_fall (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.19, 0.22, 0.5", \
            "0.21, 0.24, 0.52", \
            "0.29, 0.32, 0.6" \
          );
        }
        fall_transition (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.018, 0.04, 0.3", \
            "0.019, 0.041, 0.301", \
            "0.022, 0.044, 0.305" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
