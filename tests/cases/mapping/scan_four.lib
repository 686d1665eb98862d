/*
 * Mapping test library: the three written flip-flops and the scan
 * flip-flop, with only what dfflibmap reads (pins, ff and test_cell
 * groups) and no timing.
 */
library (slipcq_mapping_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
    }
    pin (RESET_B) {
      direction : input;
      nextstate_type : clear;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (sg13g2_dfrbp_2) {
    area : 54.432;
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
    }
    pin (RESET_B) {
      direction : input;
      nextstate_type : clear;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
    }
    pin (RESET_B) {
      direction : input;
      nextstate_type : clear;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (sg13g2_sdfbbp_1) {
    area : 63.504;
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
    }
    pin (RESET_B) {
      direction : input;
      nextstate_type : clear;
    }
    pin (SCD) {
      direction : input;
      nextstate_type : scan_in;
    }
    pin (SCE) {
      direction : input;
      nextstate_type : scan_enable;
    }
    pin (SET_B) {
      direction : input;
      nextstate_type : preset;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clear_preset_var1 : "H";
      clear_preset_var2 : "L";
      clocked_on : "CLK";
      next_state : "(SCE*SCD)+(!SCE*D)";
      preset : "!SET_B";
    }
    test_cell () {
      pin (CLK) {
        direction : input;
      }
      pin (D) {
        direction : input;
      }
      pin (RESET_B) {
        direction : input;
      }
      pin (SCD) {
        direction : input;
        signal_type : test_scan_in;
      }
      pin (SCE) {
        direction : input;
        signal_type : test_scan_enable;
      }
      pin (SET_B) {
        direction : input;
      }
      pin (Q) {
        direction : output;
        function : "IQ";
        signal_type : test_scan_out;
      }
      pin (Q_N) {
        direction : output;
        function : "IQN";
        signal_type : test_scan_out_inverted;
      }
      ff (IQ,IQN) {
        clear : "!RESET_B";
        clear_preset_var1 : "H";
        clear_preset_var2 : "L";
        clocked_on : "CLK";
        next_state : "D";
        preset : "!SET_B";
      }
    }
  }
}
