library (slipcq_sg13g2_typ_1p20V_25C_pushout) {
  comment : "Setup and hold by clock-to-Q pushout: the offset at which clock-to-Q reaches 1.10 times its reference (Tccq with D 1 ns plus one data ramp ahead of the clock for setup; the data pulse's clock-to-Q with the late edge 1 ns plus one data ramp after the clock for hold), bisected to 1 ps. Characterized by Slipcq on plain netlists with ngspice. On a latch, setup and hold are checked against the enable's closing edge; setup is the offset at which D-to-Q reaches 1.10 times the flat D-to-Q through the open latch, and hold is the least offset at which Q stays within 10 % of VDD of the captured level. This library is a CI artifact on a 2 by 2 constraint sub-grid with delays on every other shipped slew, not a library for timing.";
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
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  lu_table_template (slipcq_constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0186, 2.5074");
  }
  lu_table_template (slipcq_delay_4x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00374903;
      rise_capacitance : 0.00374832;
      fall_capacitance : 0.00374975;
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00172041;
      rise_capacitance : 0.00172016;
      fall_capacitance : 0.00172066;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (slipcq_constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.115003, -0.0368369", \
            "0.548686, 0.320999" \
          );
        }
        fall_constraint (slipcq_constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.116528, -0.169271", \
            "0.616297, 0.337244" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (slipcq_constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.0486309, 0.064589", \
            "-0.248361, -0.265649" \
          );
        }
        fall_constraint (slipcq_constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.0252959, 0.211758", \
            "-0.329241, -0.234806" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      nextstate_type : clear;
      capacitance : 0.00399213;
      rise_capacitance : 0.00393489;
      fall_capacitance : 0.00404938;
      max_transition : 2.5074;
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.3;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (slipcq_delay_4x7) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.181135, 0.246917, 0.290149, 0.361309, 0.480297, 0.678499, 1.00878", \
            "0.241167, 0.306978, 0.350272, 0.421496, 0.540483, 0.738682, 1.06896", \
            "0.338385, 0.40419, 0.447477, 0.518699, 0.637694, 0.835898, 1.16618", \
            "0.529627, 0.595546, 0.638825, 0.710053, 0.829073, 1.0273, 1.35759" \
          );
        }
        rise_transition (slipcq_delay_4x7) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192154, 0.102509, 0.164509, 0.267326, 0.439808, 0.727462, 1.20699", \
            "0.01923, 0.102507, 0.164509, 0.267337, 0.439811, 0.727469, 1.207", \
            "0.0192891, 0.102515, 0.164504, 0.267348, 0.439816, 0.72747, 1.207", \
            "0.0205053, 0.10261, 0.164555, 0.267364, 0.439819, 0.727475, 1.207" \
          );
        }
        cell_fall (slipcq_delay_4x7) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.160266, 0.215221, 0.24973, 0.306404, 0.401125, 0.558877, 0.821519", \
            "0.220193, 0.275178, 0.309747, 0.366484, 0.461206, 0.618971, 0.88169", \
            "0.311575, 0.366556, 0.401111, 0.457833, 0.552557, 0.710331, 0.973162", \
            "0.470585, 0.525521, 0.560071, 0.616782, 0.711513, 0.869293, 1.1322" \
          );
        }
        fall_transition (slipcq_delay_4x7) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0151746, 0.0780566, 0.123834, 0.200082, 0.328117, 0.541786, 0.89795", \
            "0.015171, 0.0780571, 0.123836, 0.200094, 0.328164, 0.541816, 0.897963", \
            "0.0151822, 0.0780563, 0.123833, 0.20008, 0.328159, 0.541817, 0.897964", \
            "0.0151399, 0.078039, 0.123818, 0.200082, 0.328165, 0.541818, 0.897963" \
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
        cell_rise (slipcq_delay_4x7) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.122667, 0.20464, 0.248935, 0.320457, 0.439626, 0.637969, 0.968351", \
            "0.1826, 0.264577, 0.308919, 0.380503, 0.499681, 0.698028, 1.02841", \
            "0.273953, 0.355944, 0.400273, 0.471836, 0.591012, 0.789374, 1.11977", \
            "0.433132, 0.514628, 0.558926, 0.630474, 0.749654, 0.948018, 1.27843" \
          );
        }
        rise_transition (slipcq_delay_4x7) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246501, 0.110537, 0.169351, 0.26972, 0.44133, 0.728915, 1.20845", \
            "0.0246292, 0.110529, 0.169349, 0.269731, 0.441372, 0.728943, 1.20847", \
            "0.0246331, 0.11058, 0.169386, 0.269736, 0.44137, 0.728934, 1.20847", \
            "0.0245922, 0.110396, 0.169317, 0.269719, 0.441347, 0.728923, 1.20846" \
          );
        }
        cell_fall (slipcq_delay_4x7) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.136513, 0.226203, 0.265551, 0.324806, 0.420507, 0.578556, 0.841339", \
            "0.196537, 0.286244, 0.325675, 0.385014, 0.480722, 0.638787, 0.901651", \
            "0.293722, 0.38335, 0.422845, 0.482242, 0.578006, 0.736118, 0.999114", \
            "0.48101, 0.575075, 0.614856, 0.67445, 0.770326, 0.928502, 1.19161" \
          );
        }
        fall_transition (slipcq_delay_4x7) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0313997, 0.1012, 0.141133, 0.210957, 0.33445, 0.545879, 0.901413", \
            "0.0314487, 0.101259, 0.141152, 0.210964, 0.33445, 0.54588, 0.90142", \
            "0.0319509, 0.101481, 0.141288, 0.211047, 0.334505, 0.54591, 0.901428", \
            "0.0396137, 0.104147, 0.142843, 0.211839, 0.334881, 0.546062, 0.901497" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    pin (D) {
      direction : input;
      capacitance : 0.00279859;
      rise_capacitance : 0.0027981;
      fall_capacitance : 0.00279909;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (slipcq_constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.0966982, 0.188998", \
            "0.373037, 0.336041" \
          );
        }
        fall_constraint (slipcq_constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.0417842, -0.213183", \
            "0.272666, -0.0207581" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (slipcq_constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.0883003, -0.0124996", \
            "-0.36787, -0.27593" \
          );
        }
        fall_constraint (slipcq_constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.0330742, 0.228578", \
            "-0.265865, 0.0273593" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.00322439;
      rise_capacitance : 0.00322393;
      fall_capacitance : 0.00322484;
      max_transition : 2.5074;
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.3;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (slipcq_delay_4x7) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.164416, 0.230135, 0.273361, 0.344558, 0.463609, 0.661905, 0.992296", \
            "0.217869, 0.283626, 0.326911, 0.398174, 0.517237, 0.715545, 1.04595", \
            "0.295041, 0.360804, 0.404091, 0.475369, 0.594461, 0.792806, 1.12326", \
            "0.445613, 0.51148, 0.554788, 0.626074, 0.745198, 0.943585, 1.27411" \
          );
        }
        rise_transition (slipcq_delay_4x7) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0162066, 0.102, 0.164149, 0.267074, 0.439697, 0.727425, 1.20699", \
            "0.0162106, 0.10201, 0.164149, 0.267152, 0.439737, 0.727452, 1.207", \
            "0.0162471, 0.102008, 0.164143, 0.26715, 0.439736, 0.727456, 1.207", \
            "0.0167284, 0.102058, 0.164182, 0.267166, 0.439743, 0.727456, 1.207" \
          );
        }
        cell_fall (slipcq_delay_4x7) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.143691, 0.199125, 0.233626, 0.290347, 0.385138, 0.542976, 0.80572", \
            "0.19608, 0.251544, 0.286097, 0.342862, 0.437667, 0.59553, 0.85836", \
            "0.265717, 0.321222, 0.355785, 0.412568, 0.5074, 0.665307, 0.928292", \
            "0.378073, 0.433822, 0.468408, 0.525212, 0.620073, 0.778024, 1.04115" \
          );
        }
        fall_transition (slipcq_delay_4x7) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0143656, 0.0778042, 0.123631, 0.199975, 0.328115, 0.541793, 0.897964", \
            "0.0143759, 0.0778034, 0.123619, 0.199986, 0.328139, 0.541818, 0.897973", \
            "0.0144393, 0.0778191, 0.123629, 0.199989, 0.328137, 0.541818, 0.897977", \
            "0.0148773, 0.0779343, 0.12369, 0.200016, 0.328149, 0.541819, 0.897975" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (slipcq_delay_4x7) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.145184, 0.211022, 0.254196, 0.325307, 0.444285, 0.642486, 0.972765", \
            "0.199265, 0.265138, 0.308368, 0.37955, 0.498529, 0.696729, 1.027", \
            "0.281431, 0.347299, 0.390532, 0.461723, 0.580714, 0.778925, 1.1092", \
            "0.420348, 0.486532, 0.529769, 0.600985, 0.720013, 0.91825, 1.24855" \
          );
        }
        rise_transition (slipcq_delay_4x7) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0165159, 0.102009, 0.164151, 0.26707, 0.439698, 0.727425, 1.20698", \
            "0.01653, 0.102015, 0.164155, 0.26714, 0.439741, 0.72745, 1.20698", \
            "0.0166774, 0.10202, 0.16416, 0.267155, 0.439736, 0.727456, 1.20699", \
            "0.0180147, 0.102165, 0.164222, 0.267176, 0.439751, 0.72746, 1.20699" \
          );
        }
        cell_fall (slipcq_delay_4x7) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14978, 0.205413, 0.239882, 0.296561, 0.391298, 0.549082, 0.81196", \
            "0.204844, 0.260506, 0.295034, 0.351776, 0.446513, 0.604301, 0.867188", \
            "0.280067, 0.335715, 0.37023, 0.42695, 0.521687, 0.679475, 0.942377", \
            "0.391115, 0.446774, 0.481282, 0.537991, 0.63273, 0.790519, 1.05343" \
          );
        }
        fall_transition (slipcq_delay_4x7) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0148677, 0.0778437, 0.123638, 0.199998, 0.328148, 0.541796, 0.89796", \
            "0.0148686, 0.07784, 0.123636, 0.199996, 0.328148, 0.541824, 0.897969", \
            "0.0148708, 0.077839, 0.123641, 0.199981, 0.328142, 0.541823, 0.897973", \
            "0.0149066, 0.0778548, 0.123637, 0.199996, 0.328146, 0.541823, 0.897972" \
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
