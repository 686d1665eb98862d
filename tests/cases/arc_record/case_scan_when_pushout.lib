/*
 * Per-arc record test library of a scan flip-flop with active-low clear and
 * preset, pushout criteria. The constraint tables carry their own index, which
 * differs from the template's, as a cell with its own constraint axis does.
 * SCE has one setup and one hold group per side state, each under its own
 * when, and the second state's values cross the first's between grid points.
 * Every number here is invented.
 */
library (arc_case_scan_when_pushout) {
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
  lu_table_template (case_constraint_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.04, 0.2, 1");
    index_2 ("0.02, 0.05, 0.3, 1");
  }
  lu_table_template (case_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.25");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (case_sdff) {
    area : 60;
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
        rise_constraint (case_constraint_4x4) {
          index_1 ("0.01, 0.06, 0.4");
          index_2 ("0.02, 0.08, 0.5");
          values ( \
            "0.114, 0.101, 0.088", \
            "0.135, 0.129, 0.123", \
            "0.156, 0.157, 0.158" \
          );
        }
        fall_constraint (case_constraint_4x4) {
          index_1 ("0.01, 0.06, 0.4");
          index_2 ("0.02, 0.08, 0.5");
          values ( \
            "0.129, 0.112, 0.095", \
            "0.155, 0.147, 0.139", \
            "0.181, 0.182, 0.183" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (case_constraint_4x4) {
          index_1 ("0.01, 0.06, 0.4");
          index_2 ("0.02, 0.08, 0.5");
          values ( \
            "-0.074, -0.062, -0.05", \
            "-0.093, -0.086, -0.079", \
            "-0.112, -0.11, -0.108" \
          );
        }
        fall_constraint (case_constraint_4x4) {
          index_1 ("0.01, 0.06, 0.4");
          index_2 ("0.02, 0.08, 0.5");
          values ( \
            "-0.056, -0.041, -0.026", \
            "-0.079, -0.07, -0.061", \
            "-0.102, -0.099, -0.096" \
          );
        }
      }
    }
    pin (SCD) {
      direction : input;
      nextstate_type : scan_in;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (case_constraint_4x4) {
          index_1 ("0.01, 0.06, 0.4");
          index_2 ("0.02, 0.08, 0.5");
          values ( \
            "0.125, 0.112, 0.099", \
            "0.146, 0.14, 0.134", \
            "0.167, 0.168, 0.169" \
          );
        }
        fall_constraint (case_constraint_4x4) {
          index_1 ("0.01, 0.06, 0.4");
          index_2 ("0.02, 0.08, 0.5");
          values ( \
            "0.14, 0.123, 0.106", \
            "0.166, 0.158, 0.15", \
            "0.192, 0.193, 0.194" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (case_constraint_4x4) {
          index_1 ("0.01, 0.06, 0.4");
          index_2 ("0.02, 0.08, 0.5");
          values ( \
            "-0.085, -0.073, -0.061", \
            "-0.104, -0.097, -0.09", \
            "-0.123, -0.121, -0.119" \
          );
        }
        fall_constraint (case_constraint_4x4) {
          index_1 ("0.01, 0.06, 0.4");
          index_2 ("0.02, 0.08, 0.5");
          values ( \
            "-0.067, -0.052, -0.037", \
            "-0.09, -0.081, -0.072", \
            "-0.113, -0.11, -0.107" \
          );
        }
      }
    }
    pin (SCE) {
      direction : input;
      nextstate_type : scan_enable;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "D & !SCD";
        sdf_cond : "D == 1'b1 && SCD == 1'b0";
        rise_constraint (case_constraint_4x4) {
          index_1 ("0.01, 0.06, 0.4");
          index_2 ("0.02, 0.08, 0.5");
          values ( \
            "0.137, 0.124, 0.111", \
            "0.158, 0.152, 0.146", \
            "0.179, 0.18, 0.181" \
          );
        }
        fall_constraint (case_constraint_4x4) {
          index_1 ("0.01, 0.06, 0.4");
          index_2 ("0.02, 0.08, 0.5");
          values ( \
            "0.152, 0.135, 0.118", \
            "0.178, 0.17, 0.162", \
            "0.204, 0.205, 0.206" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!D & SCD";
        sdf_cond : "D == 1'b0 && SCD == 1'b1";
        rise_constraint (case_constraint_4x4) {
          index_1 ("0.01, 0.06, 0.4");
          index_2 ("0.02, 0.08, 0.5");
          values ( \
            "0.125, 0.13, 0.105", \
            "0.164, 0.144, 0.154", \
            "0.174, 0.184, 0.179" \
          );
        }
        fall_constraint (case_constraint_4x4) {
          index_1 ("0.01, 0.06, 0.4");
          index_2 ("0.02, 0.08, 0.5");
          values ( \
            "0.14, 0.141, 0.112", \
            "0.184, 0.162, 0.17", \
            "0.199, 0.209, 0.204" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "D & !SCD";
        sdf_cond : "D == 1'b1 && SCD == 1'b0";
        rise_constraint (case_constraint_4x4) {
          index_1 ("0.01, 0.06, 0.4");
          index_2 ("0.02, 0.08, 0.5");
          values ( \
            "-0.097, -0.085, -0.073", \
            "-0.116, -0.109, -0.102", \
            "-0.135, -0.133, -0.131" \
          );
        }
        fall_constraint (case_constraint_4x4) {
          index_1 ("0.01, 0.06, 0.4");
          index_2 ("0.02, 0.08, 0.5");
          values ( \
            "-0.079, -0.064, -0.049", \
            "-0.102, -0.093, -0.084", \
            "-0.125, -0.122, -0.119" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!D & SCD";
        sdf_cond : "D == 1'b0 && SCD == 1'b1";
        rise_constraint (case_constraint_4x4) {
          index_1 ("0.01, 0.06, 0.4");
          index_2 ("0.02, 0.08, 0.5");
          values ( \
            "-0.109, -0.079, -0.079", \
            "-0.11, -0.117, -0.094", \
            "-0.14, -0.129, -0.133" \
          );
        }
        fall_constraint (case_constraint_4x4) {
          index_1 ("0.01, 0.06, 0.4");
          index_2 ("0.02, 0.08, 0.5");
          values ( \
            "-0.091, -0.058, -0.055", \
            "-0.096, -0.101, -0.076", \
            "-0.13, -0.118, -0.121" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      nextstate_type : clear;
      capacitance : 0.002;
    }
    pin (SET_B) {
      direction : input;
      nextstate_type : preset;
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
            "0.2, 0.243, 0.286", \
            "0.221, 0.275, 0.329", \
            "0.242, 0.307, 0.372" \
          );
        }
        rise_transition (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.02, 0.058, 0.096", \
            "0.0211, 0.0598, 0.0985", \
            "0.0222, 0.0616, 0.101" \
          );
        }
        cell_fall (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.19, 0.221, 0.252", \
            "0.209, 0.249, 0.289", \
            "0.228, 0.277, 0.326" \
          );
        }
        fall_transition (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.018, 0.047, 0.076", \
            "0.0189, 0.0485, 0.0781", \
            "0.0198, 0.05, 0.0802" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.15, 0.191, 0.232", \
            "0.174, 0.223, 0.272", \
            "0.198, 0.255, 0.312" \
          );
        }
        fall_transition (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.021, 0.057, 0.093", \
            "0.0223, 0.0591, 0.0959", \
            "0.0236, 0.0612, 0.0988" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.156, 0.197, 0.238", \
            "0.18, 0.229, 0.278", \
            "0.204, 0.261, 0.318" \
          );
        }
        rise_transition (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.0216, 0.0576, 0.0936", \
            "0.0229, 0.0597, 0.0965", \
            "0.0242, 0.0618, 0.0994" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      max_capacitance : 0.1;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.217, 0.26, 0.303", \
            "0.238, 0.292, 0.346", \
            "0.259, 0.324, 0.389" \
          );
        }
        rise_transition (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.0217, 0.0597, 0.0977", \
            "0.0228, 0.0615, 0.1002", \
            "0.0239, 0.0633, 0.1027" \
          );
        }
        cell_fall (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.207, 0.238, 0.269", \
            "0.226, 0.266, 0.306", \
            "0.245, 0.294, 0.343" \
          );
        }
        fall_transition (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.0197, 0.0487, 0.0777", \
            "0.0206, 0.0502, 0.0798", \
            "0.0215, 0.0517, 0.0819" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.167, 0.208, 0.249", \
            "0.191, 0.24, 0.289", \
            "0.215, 0.272, 0.329" \
          );
        }
        rise_transition (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.0227, 0.0587, 0.0947", \
            "0.024, 0.0608, 0.0976", \
            "0.0253, 0.0629, 0.1005" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.173, 0.214, 0.255", \
            "0.197, 0.246, 0.295", \
            "0.221, 0.278, 0.335" \
          );
        }
        fall_transition (case_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.0233, 0.0593, 0.0953", \
            "0.0246, 0.0614, 0.0982", \
            "0.0259, 0.0635, 0.1011" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
      clocked_on : "CLK";
      next_state : "(SCE*SCD)+(!SCE*D)";
      preset : "!SET_B";
    }
  }
}
