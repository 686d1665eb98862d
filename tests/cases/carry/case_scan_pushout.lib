/*
 * Carry-over test library of a scan flip-flop, pushout setup and hold.
 * SCE holds one group per side state, and neither state is the larger at
 * every point. Every number here is invented.
 */
library (carry_case_scan_typ_pushout) {
  comment : "carry-over scan test case";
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
  cell (case_sdff) {
    area : 52;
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
    }
    pin (SCD) {
      direction : input;
      nextstate_type : scan_in;
      capacitance : 0.00168442;
      rise_capacitance : 0.00168311;
      fall_capacitance : 0.00168573;
      max_transition : 0.0739;
    }
    pin (SCE) {
      direction : input;
      nextstate_type : scan_enable;
      capacitance : 0.00330511;
      rise_capacitance : 0.00331207;
      fall_capacitance : 0.00329814;
      max_transition : 0.0739;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "D & !SCD";
        sdf_cond : "D == 1'b1 && SCD == 1'b0";
        rise_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "0.129771, 0.110446", \
            "0.150137, 0.131812" \
          );
        }
        fall_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "0.124341, 0.105989", \
            "0.145667, 0.127086" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!D & SCD";
        sdf_cond : "D == 1'b0 && SCD == 1'b1";
        rise_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "0.122448, 0.116193", \
            "0.156861, 0.125319" \
          );
        }
        fall_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "0.127532, 0.101756", \
            "0.139203, 0.132347" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "D & !SCD";
        sdf_cond : "D == 1'b1 && SCD == 1'b0";
        rise_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "-0.0372146, -0.0554181", \
            "-0.0166093, -0.0348317" \
          );
        }
        fall_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "-0.0339032, -0.0521264", \
            "-0.0124418, -0.0306684" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!D & SCD";
        sdf_cond : "D == 1'b0 && SCD == 1'b1";
        rise_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "-0.0403728, -0.0510416", \
            "-0.0131184, -0.0382762" \
          );
        }
        fall_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "-0.0360391, -0.0498823", \
            "-0.0152754, -0.0281306" \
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
      next_state : "(SCE*SCD)+(!SCE*D)";
    }
  }
}
