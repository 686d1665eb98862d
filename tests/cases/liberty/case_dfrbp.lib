library (case_dfrbp_typ) {
  comment : "writer test case";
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
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5, 2.5");
    index_2 ("0.001, 0.05, 0.3");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.5, 2.5");
    index_2 ("0.02, 0.5, 2.5");
  }
  cell (case_dfrbp) {
    area : 52.6176;
    comment : "rising edge flip-flop with low reset";
    pin (Q) {
      direction : output;
      max_capacitance : 0.3;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.001, 0.05, 0.3");
          values ( \
            "0.19, 0.4, 1.12", \
            "0.24, 0.46, 1.2", \
            "0.37, 0.61, 1.41" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.001, 0.05, 0.3");
          values ( \
            "0.0475, 0.2575, 0.9775", \
            "0.0975, 0.3175, 1.0575", \
            "0.2275, 0.4675, 1.2675" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.001, 0.05, 0.3");
          values ( \
            "0.201, 0.411, 1.131", \
            "0.251, 0.471, 1.211", \
            "0.381, 0.621, 1.421" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.001, 0.05, 0.3");
          values ( \
            "0.038, 0.248, 0.968", \
            "0.088, 0.308, 1.048", \
            "0.218, 0.458, 1.258" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      max_capacitance : 0.3;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.001, 0.05, 0.3");
          values ( \
            "0.23, 0.44, 1.16", \
            "0.28, 0.5, 1.24", \
            "0.41, 0.65, 1.45" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.001, 0.05, 0.3");
          values ( \
            "0.0575, 0.2675, 0.9875", \
            "0.1075, 0.3275, 1.0675", \
            "0.2375, 0.4775, 1.2775" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.001, 0.05, 0.3");
          values ( \
            "0.241, 0.451, 1.171", \
            "0.291, 0.511, 1.251", \
            "0.421, 0.661, 1.461" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.001, 0.05, 0.3");
          values ( \
            "0.046, 0.256, 0.976", \
            "0.096, 0.316, 1.056", \
            "0.226, 0.466, 1.266" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0028;
      rise_capacitance : 0.00297;
      fall_capacitance : 0.00254;
      max_transition : 2.5;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00155;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.02, 0.5, 2.5");
          values ( \
            "0.081, 0.061, 0.011", \
            "0.141, 0.111, 0.071", \
            "0.271, 0.231, 0.161" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.02, 0.5, 2.5");
          values ( \
            "0.124, 0.104, 0.054", \
            "0.184, 0.154, 0.114", \
            "0.314, 0.274, 0.204" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.02, 0.5, 2.5");
          values ( \
            "-0.036, -0.056, -0.106", \
            "0.024, -0.006, -0.046", \
            "0.154, 0.114, 0.044" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.02, 0.5, 2.5");
          values ( \
            "-0.052, -0.072, -0.122", \
            "0.008, -0.022, -0.062", \
            "0.138, 0.098, 0.028" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00513;
      max_transition : 2.5;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
  }
}
