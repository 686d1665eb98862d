/*
 * Carry-over test library of a latch, min_dq setup and glitch hold. Every
 * number here is invented, and the table corners all differ. The latch is
 * checked against its enable's closing edge, and Q has two arcs, from D
 * through the open latch and from GATE.
 */
library (carry_latch_typ_notes) {
  comment : "carry-over test case of a latch";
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
  cell (case_dlatch) {
    area : 30;
    pin (D) {
      direction : input;
      capacitance : 0.00186572;
      rise_capacitance : 0.00186412;
      fall_capacitance : 0.00186732;
      max_transition : 0.0739;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "0.107178, 0.0968611", \
            "0.130843, 0.119678" \
          );
        }
        fall_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "0.0912431, 0.0803312", \
            "0.112507, 0.101344" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "-0.0883003, -0.0757135", \
            "-0.111768, -0.0991285" \
          );
        }
        fall_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "-0.0695142, -0.0581227", \
            "-0.0913306, -0.0799871" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.00241451;
      rise_capacitance : 0.00241385;
      fall_capacitance : 0.00241517;
      max_transition : 0.0739;
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.3;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (case_delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.164416, 0.992296", \
            "0.445613, 1.27411" \
          );
        }
        rise_transition (case_delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0148677, 0.89796", \
            "0.0149066, 0.897972" \
          );
        }
        cell_fall (case_delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.151332, 0.805417", \
            "0.412208, 1.06637" \
          );
        }
        fall_transition (case_delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0131274, 0.693381", \
            "0.0140562, 0.693991" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (case_delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.206718, 1.03442", \
            "0.468391, 1.29604" \
          );
        }
        rise_transition (case_delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0151902, 0.897986", \
            "0.0162215, 0.898011" \
          );
        }
        cell_fall (case_delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.193657, 0.847113", \
            "0.421862, 1.07519" \
          );
        }
        fall_transition (case_delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0133846, 0.693502", \
            "0.0145103, 0.694187" \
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
