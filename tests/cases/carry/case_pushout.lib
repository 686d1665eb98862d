/*
 * Carry-over test library, pushout setup and hold. Every number here is
 * invented, and the table corners all differ.
 */
library (carry_case_typ_pushout) {
  comment : "carry-over test case";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  lu_table_template (case_constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0739");
    index_2 ("0.0186, 0.0739");
  }
  lu_table_template (case_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.3");
  }
  cell (case_dff) {
    area : 40;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00374903;
      rise_capacitance : 0.00374832;
      fall_capacitance : 0.00374975;
      max_transition : 0.0739;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00172041;
      rise_capacitance : 0.00172016;
      fall_capacitance : 0.00172066;
      max_transition : 0.0739;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "0.115003, 0.0967466", \
            "0.136186, 0.118972" \
          );
        }
        fall_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "0.11832, 0.100064", \
            "0.139503, 0.122289" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "-0.0486293, -0.0668854", \
            "-0.0274459, -0.0446604" \
          );
        }
        fall_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "-0.0453121, -0.0635682", \
            "-0.0241287, -0.0413432" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (case_delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.181137, 1.58347", \
            "0.793655, 2.27301" \
          );
        }
        rise_transition (case_delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0243617, 1.42669", \
            "0.63688, 2.11623" \
          );
        }
        cell_fall (case_delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.163826, 1.56616", \
            "0.776344, 2.2557" \
          );
        }
        fall_transition (case_delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0195264, 1.42186", \
            "0.632045, 2.1114" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
