/*
 * Reader test library. Every number here is invented, and the corner
 * values of each table differ.
 */
library (nokit_small) {
  comment : "reader test case";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "100ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 45;
  input_threshold_pct_rise : 55;
  nom_process : 1.5;
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 40;
  output_threshold_pct_rise : 60;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 30;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 70;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (nokit_fast) {
    process : 1.5;
    temperature : -40;
    voltage : 1.32;
  }
  operating_conditions ("nokit_slow") {
    process : 3;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : nokit_fast;
  // two-dimensional delay grid
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 4");
    index_2 ("10, 20, 40, 80");
  }
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.1, 0.3, 0.9");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("1, 2");
  }
  cell (nokit_dff) {
    area : 12.5;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 2.25;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          values ("0.5, 0.75, 1.5");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 1.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (delay_3x4) {
          values ( \
            "1, 3, 7, 15", \
            "2, 5, 11, 23", \
            "6, 10, 19, 40" \
          );
        }
        fall_constraint (delay_3x4) {
          index_1 ("0.5, 1.5, 3");
          index_2 ("5, 15, 25, 35");
          values ( \
            "-1, -2, -3, -4", \
            "-5, -6, -7, -8", \
            "-9, -10, -11, -12" \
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
        cell_rise (delay_3x4) {
          values ("11, 12, 13, 14", "21, 22, 23, 24", "31, 32, 33, 35");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "D";
        cell_rise (delay_3x4) {
          values ("111, 112, 113, 114", "121, 122, 123, 124", "131, 132, 133, 135");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) {
          values ("1.5, 2.5", "3.5, 4.75");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "D";
        cell_fall (delay_3x4) {
          values ("211, 212, 213, 214", "221, 222, 223, 224", "231, 232, 233, 235");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (delay_3x4) {
          values ("311, 312, 313, 314", "321, 322, 323, 324", "331, 332, 333, 335");
        }
      }
    }
    statetable ("CLK D", "IQ") {
      table : "R L : - : L ,\
               R H : - : H ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (nokit_and2) {
    area : 4;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(A*B)";
      timing () {
        related_pin : "A B";
        cell_rise (pulse_3) {
          values ("4, 5, 7");
        }
      }
    }
  }
}
