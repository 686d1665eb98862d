library (slipcq_sg13g2_typ_1p20V_25C_notes) {
  comment : "Setup by least D-to-Q delay (narrowing sweep to a span of 50 ps or less); hold by 5 % Q glitch, the later of Q held at the captured level and Q captured from the other level. Characterized by Slipcq on plain netlists with ngspice. This library is a CI artifact on a 2 by 2 constraint sub-grid, not a library for timing.";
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
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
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
            "0.117074, -0.0256621", \
            "0.521284, 0.331951" \
          );
        }
        fall_constraint (slipcq_constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.122808, -0.157463", \
            "0.61086, 0.355386" \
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
            "-0.0696323, 0.0554785", \
            "-0.31898, -0.283641" \
          );
        }
        fall_constraint (slipcq_constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.05252, 0.205451", \
            "-0.420381, -0.251085" \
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
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.181135, 0.246917, 0.290149, 0.361309, 0.480297, 0.678499, 1.00878", \
            "0.214418, 0.280226, 0.323509, 0.394716, 0.513701, 0.7119, 1.04218", \
            "0.241167, 0.306978, 0.350272, 0.421496, 0.540483, 0.738682, 1.06896", \
            "0.281192, 0.347004, 0.390281, 0.461484, 0.580476, 0.778673, 1.10895", \
            "0.338385, 0.40419, 0.447477, 0.518699, 0.637694, 0.835898, 1.16618", \
            "0.418713, 0.484519, 0.52779, 0.599022, 0.71803, 0.916243, 1.24653", \
            "0.529627, 0.595546, 0.638825, 0.710053, 0.829073, 1.0273, 1.35759" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192154, 0.102509, 0.164509, 0.267326, 0.439808, 0.727462, 1.20699", \
            "0.0192261, 0.102502, 0.164511, 0.267345, 0.439812, 0.727467, 1.207", \
            "0.01923, 0.102507, 0.164509, 0.267337, 0.439811, 0.727469, 1.207", \
            "0.0192579, 0.102514, 0.16451, 0.26734, 0.439809, 0.727472, 1.207", \
            "0.0192891, 0.102515, 0.164504, 0.267348, 0.439816, 0.72747, 1.207", \
            "0.0195104, 0.102531, 0.164501, 0.267333, 0.439812, 0.727471, 1.207", \
            "0.0205053, 0.10261, 0.164555, 0.267364, 0.439819, 0.727475, 1.207" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.160266, 0.215221, 0.24973, 0.306404, 0.401125, 0.558877, 0.821519", \
            "0.193751, 0.248734, 0.283293, 0.340014, 0.434734, 0.592493, 0.855179", \
            "0.220193, 0.275178, 0.309747, 0.366484, 0.461206, 0.618971, 0.88169", \
            "0.258653, 0.313637, 0.348199, 0.404927, 0.499647, 0.657417, 0.920187", \
            "0.311575, 0.366556, 0.401111, 0.457833, 0.552557, 0.710331, 0.973162", \
            "0.381067, 0.436039, 0.470592, 0.527308, 0.622031, 0.779809, 1.04269", \
            "0.470585, 0.525521, 0.560071, 0.616782, 0.711513, 0.869293, 1.1322" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0151746, 0.0780566, 0.123834, 0.200082, 0.328117, 0.541786, 0.89795", \
            "0.0151711, 0.0780508, 0.123832, 0.200071, 0.328153, 0.541786, 0.897949", \
            "0.015171, 0.0780571, 0.123836, 0.200094, 0.328164, 0.541816, 0.897963", \
            "0.0151746, 0.0780565, 0.123837, 0.200085, 0.328159, 0.541811, 0.897967", \
            "0.0151822, 0.0780563, 0.123833, 0.20008, 0.328159, 0.541817, 0.897964", \
            "0.0151746, 0.078057, 0.123833, 0.200081, 0.328156, 0.541813, 0.897966", \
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
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.122667, 0.20464, 0.248935, 0.320457, 0.439626, 0.637969, 0.968351", \
            "0.15616, 0.238139, 0.282477, 0.354047, 0.473219, 0.671562, 1.00195", \
            "0.1826, 0.264577, 0.308919, 0.380503, 0.499681, 0.698028, 1.02841", \
            "0.221045, 0.303023, 0.347347, 0.418919, 0.538098, 0.73645, 1.06684", \
            "0.273953, 0.355944, 0.400273, 0.471836, 0.591012, 0.789374, 1.11977", \
            "0.343512, 0.425388, 0.46972, 0.541282, 0.660466, 0.858834, 1.18924", \
            "0.433132, 0.514628, 0.558926, 0.630474, 0.749654, 0.948018, 1.27843" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246501, 0.110537, 0.169351, 0.26972, 0.44133, 0.728915, 1.20845", \
            "0.0246327, 0.110532, 0.169349, 0.26972, 0.441376, 0.728922, 1.20845", \
            "0.0246292, 0.110529, 0.169349, 0.269731, 0.441372, 0.728943, 1.20847", \
            "0.0246417, 0.110537, 0.169352, 0.269721, 0.441377, 0.728941, 1.20847", \
            "0.0246331, 0.11058, 0.169386, 0.269736, 0.44137, 0.728934, 1.20847", \
            "0.0245345, 0.110593, 0.169417, 0.269756, 0.441381, 0.728936, 1.20846", \
            "0.0245922, 0.110396, 0.169317, 0.269719, 0.441347, 0.728923, 1.20846" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.136513, 0.226203, 0.265551, 0.324806, 0.420507, 0.578556, 0.841339", \
            "0.169768, 0.259515, 0.298918, 0.358226, 0.453927, 0.611983, 0.87481", \
            "0.196537, 0.286244, 0.325675, 0.385014, 0.480722, 0.638787, 0.901651", \
            "0.236538, 0.326254, 0.365709, 0.425066, 0.52079, 0.678873, 0.941793", \
            "0.293722, 0.38335, 0.422845, 0.482242, 0.578006, 0.736118, 0.999114", \
            "0.37334, 0.463606, 0.503153, 0.562605, 0.658403, 0.816542, 1.07961", \
            "0.48101, 0.575075, 0.614856, 0.67445, 0.770326, 0.928502, 1.19161" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0313997, 0.1012, 0.141133, 0.210957, 0.33445, 0.545879, 0.901413", \
            "0.0314481, 0.101234, 0.141155, 0.210957, 0.334455, 0.54588, 0.901419", \
            "0.0314487, 0.101259, 0.141152, 0.210964, 0.33445, 0.54588, 0.90142", \
            "0.0315875, 0.101368, 0.141208, 0.210977, 0.334452, 0.545881, 0.901422", \
            "0.0319509, 0.101481, 0.141288, 0.211047, 0.334505, 0.54591, 0.901428", \
            "0.0338425, 0.101982, 0.141563, 0.21117, 0.334551, 0.545926, 0.901445", \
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
}
