/*
 * Sample agreement test library, pushout criteria, full grid. Every number
 * here is invented. It holds a second cell that the sample leaves out.
 */
library (agree_typ_pushout) {
  comment : "sample agreement test case";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (agree_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.04, 0.2");
    index_2 ("0.02, 0.05, 0.3");
  }
  lu_table_template (agree_delay_3x3) {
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
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (agree_constraint_3x3) {
          index_1 ("0.01, 0.04, 0.2");
          index_2 ("0.02, 0.05, 0.3");
          values ( \
            "0.1627, 0.1471, 0.1315", \
            "0.1861, 0.1705, 0.1549", \
            "0.2095, 0.1939, 0.1783" \
          );
        }
        fall_constraint (agree_constraint_3x3) {
          index_1 ("0.01, 0.04, 0.2");
          index_2 ("0.02, 0.05, 0.3");
          values ( \
            "0.1805, 0.1517, 0.1229", \
            "0.207, 0.1782, 0.1494", \
            "0.2335, 0.2047, 0.1759" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (agree_constraint_3x3) {
          index_1 ("0.01, 0.04, 0.2");
          index_2 ("0.02, 0.05, 0.3");
          values ( \
            "-0.0298, -0.0173, -0.0048", \
            "-0.0478, -0.0353, -0.0228", \
            "-0.0658, -0.0533, -0.0408" \
          );
        }
        fall_constraint (agree_constraint_3x3) {
          index_1 ("0.01, 0.04, 0.2");
          index_2 ("0.02, 0.05, 0.3");
          values ( \
            "-0.0023, 0.0146, 0.0315", \
            "-0.0221, -0.0052, 0.0117", \
            "-0.0419, -0.025, -0.0081" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.1;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (agree_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.2114, 0.5739, 0.9364", \
            "0.2534, 0.6159, 0.9784", \
            "0.2954, 0.6579, 1.0204" \
          );
        }
        rise_transition (agree_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.0215, 0.4087, 0.7959", \
            "0.027, 0.4142, 0.8014", \
            "0.0325, 0.4197, 0.8069" \
          );
        }
        cell_fall (agree_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.1938, 0.4854, 0.777", \
            "0.2327, 0.5243, 0.8159", \
            "0.2716, 0.5632, 0.8548" \
          );
        }
        fall_transition (agree_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.0177, 0.2941, 0.5705", \
            "0.0227, 0.2991, 0.5755", \
            "0.0277, 0.3041, 0.5805" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (case_spare) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Z) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (agree_delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.052, 0.2263, 0.4006", \
            "0.0761, 0.2504, 0.4247", \
            "0.1002, 0.2745, 0.4488" \
          );
        }
      }
    }
  }
}
