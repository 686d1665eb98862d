/*
 * Per-arc record test latch library, notes criteria. Every number here is
 * invented, and the intervals of each axis differ in width.
 */
library (arc_latch_typ_notes) {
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
  cell (case_latch) {
    area : 30;
    pin (D) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (case_constraint_3x3) {
          index_1 ("0.01, 0.04, 0.2");
          index_2 ("0.02, 0.05, 0.3");
          values ( \
            "0.13, 0.15, 0.2", \
            "0.14, 0.16, 0.21", \
            "0.19, 0.21, 0.27" \
          );
        }
        fall_constraint (case_constraint_3x3) {
          index_1 ("0.01, 0.04, 0.2");
          index_2 ("0.02, 0.05, 0.3");
          values ( \
            "0.11, 0.1, 0.06", \
            "0.12, 0.11, 0.07", \
            "0.18, 0.17, 0.13" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (case_constraint_3x3) {
          index_1 ("0.01, 0.04, 0.2");
          index_2 ("0.02, 0.05, 0.3");
          values ( \
            "-0.09, -0.07, -0.01", \
            "-0.1, -0.08, -0.02", \
            "-0.17, -0.15, -0.09" \
          );
        }
        fall_constraint (case_constraint_3x3) {
          index_1 ("0.01, 0.04, 0.2");
          index_2 ("0.02, 0.05, 0.3");
          values ( \
            "-0.03, -0.01, 0.05", \
            "-0.04, -0.02, 0.04", \
            "-0.12, -0.1, -0.04" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.1;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.21, 0.25, 0.62", \
            "0.23, 0.27, 0.64", \
            "0.31, 0.35, 0.72" \
          );
        }
        rise_transition (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.022, 0.052, 0.41", \
            "0.023, 0.053, 0.411", \
            "0.027, 0.057, 0.415" \
          );
        }
        cell_fall (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.18, 0.21, 0.49", \
            "0.2, 0.23, 0.51", \
            "0.28, 0.31, 0.59" \
          );
        }
        fall_transition (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.017, 0.039, 0.29", \
            "0.018, 0.04, 0.291", \
            "0.021, 0.043, 0.295" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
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
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
