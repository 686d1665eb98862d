/*
 * Carry-over test library of a scan flip-flop, min_dq setup and glitch hold.
 * SCE holds one group per side state, and neither state is the larger at
 * every point. Every number here is invented.
 */
library (carry_case_scan_typ_notes) {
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
            "0.131846, 0.112519", \
            "0.152207, 0.133884" \
          );
        }
        fall_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "0.126413, 0.108062", \
            "0.147739, 0.129158" \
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
            "0.124517, 0.118264", \
            "0.158932, 0.127391" \
          );
        }
        fall_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "0.129604, 0.103827", \
            "0.141276, 0.134419" \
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
            "-0.0582147, -0.0764183", \
            "-0.0376092, -0.0558314" \
          );
        }
        fall_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "-0.0549031, -0.0731268", \
            "-0.0334417, -0.0516682" \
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
            "-0.0613726, -0.0720419", \
            "-0.0341185, -0.0592763" \
          );
        }
        fall_constraint (case_constraint_2x2) {
          index_1 ("0.0186, 0.0739");
          index_2 ("0.0186, 0.0739");
          values ( \
            "-0.0570394, -0.0708821", \
            "-0.0362753, -0.0491307" \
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
