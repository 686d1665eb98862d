library (slipcq_sg13g2_typ_1p20V_25C_notes) {
  comment : "Setup by least D-to-Q delay (narrowing sweep to a span of 50 ps or less); hold by 5 % Q glitch, the later of Q held at the captured level and Q captured from the other level. Characterized by Slipcq on plain netlists with ngspice.";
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
  lu_table_template (slipcq_constraint_8x8) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (slipcq_delay_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0085, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
        rise_constraint (slipcq_constraint_8x8) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 2.5074");
          values ( \
            "0.117074, 0.0988187, 0.0891371, 0.0824344, 0.0681018, 0.0569628, 0.0188231, -0.0256621", \
            "0.138258, 0.120021, 0.110395, 0.103527, 0.0889636, 0.0776874, 0.0393754, -0.00529293", \
            "0.159646, 0.141453, 0.131677, 0.124588, 0.109505, 0.0979937, 0.0592693, 0.0142709", \
            "0.18017, 0.161984, 0.151903, 0.144551, 0.128847, 0.116951, 0.0776338, 0.032343", \
            "0.233513, 0.214959, 0.203377, 0.194972, 0.177451, 0.164343, 0.122857, 0.0768476", \
            "0.275409, 0.256173, 0.243744, 0.234525, 0.215113, 0.201161, 0.157662, 0.111245", \
            "0.400209, 0.38067, 0.366446, 0.355753, 0.332884, 0.316312, 0.266573, 0.217336", \
            "0.521284, 0.502814, 0.488824, 0.477976, 0.453968, 0.436276, 0.383672, 0.331951" \
          );
        }
        fall_constraint (slipcq_constraint_8x8) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 2.5074");
          values ( \
            "0.122808, 0.0984492, 0.078632, 0.0629365, 0.0271789, 0.000623258, -0.077578, -0.157463", \
            "0.146506, 0.122123, 0.102355, 0.0867144, 0.0510665, 0.0243933, -0.054114, -0.134237", \
            "0.170044, 0.145753, 0.126076, 0.110545, 0.0750366, 0.0481921, -0.0310377, -0.111444", \
            "0.192641, 0.168465, 0.148909, 0.133431, 0.0979129, 0.0708457, -0.0093004, -0.090247", \
            "0.252219, 0.22868, 0.209446, 0.194168, 0.159014, 0.131895, 0.0504493, -0.0319098", \
            "0.30025, 0.277195, 0.258263, 0.243267, 0.208748, 0.181954, 0.100536, 0.0173707", \
            "0.449812, 0.427653, 0.409923, 0.395841, 0.363644, 0.33881, 0.260787, 0.177925", \
            "0.61086, 0.588836, 0.571631, 0.558164, 0.528057, 0.505328, 0.434089, 0.355386" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (slipcq_constraint_8x8) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0696323, -0.0559654, -0.0469565, -0.0407718, -0.0263643, -0.015284, 0.0184568, 0.0554785", \
            "-0.0909395, -0.0763075, -0.0675359, -0.0617948, -0.0466351, -0.035824, -0.00139258, 0.0353125", \
            "-0.112299, -0.097943, -0.0888551, -0.0820085, -0.0672596, -0.0555776, -0.0211162, 0.0161738", \
            "-0.132829, -0.117628, -0.108132, -0.101412, -0.0855811, -0.0742243, -0.0395223, -0.00160384", \
            "-0.180022, -0.163928, -0.153456, -0.146505, -0.130225, -0.118268, -0.0828874, -0.0449169", \
            "-0.215695, -0.199419, -0.188331, -0.180388, -0.163788, -0.151401, -0.115269, -0.0779778", \
            "-0.317735, -0.30219, -0.29247, -0.284345, -0.267204, -0.254091, -0.216757, -0.177853", \
            "-0.31898, -0.331842, -0.345931, -0.358012, -0.367764, -0.357591, -0.322052, -0.283641" \
          );
        }
        fall_constraint (slipcq_constraint_8x8) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.05252, -0.0304575, -0.0131077, 0.000309733, 0.0317959, 0.056282, 0.129469, 0.205451", \
            "-0.0761862, -0.0543993, -0.0368822, -0.0236834, 0.00855497, 0.0322771, 0.105798, 0.182144", \
            "-0.0998447, -0.0783843, -0.0610806, -0.0470293, -0.0150649, 0.00985049, 0.0833311, 0.160123", \
            "-0.122873, -0.101233, -0.0836633, -0.0694681, -0.0368109, -0.0117413, 0.0619677, 0.139773", \
            "-0.179363, -0.157795, -0.139374, -0.125435, -0.0921096, -0.0674362, 0.00801107, 0.0871484", \
            "-0.222841, -0.201052, -0.183297, -0.169188, -0.135917, -0.111539, -0.0359485, 0.0439738", \
            "-0.354878, -0.334233, -0.317786, -0.304179, -0.272583, -0.248476, -0.174781, -0.095767", \
            "-0.420381, -0.429314, -0.436927, -0.439913, -0.418751, -0.39619, -0.326433, -0.251085" \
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
        cell_rise (slipcq_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.181135, 0.205003, 0.226238, 0.246917, 0.290149, 0.361309, 0.480297, 0.678499, 1.00878", \
            "0.214418, 0.238289, 0.259534, 0.280226, 0.323509, 0.394716, 0.513701, 0.7119, 1.04218", \
            "0.241167, 0.265039, 0.286283, 0.306978, 0.350272, 0.421496, 0.540483, 0.738682, 1.06896", \
            "0.281192, 0.305071, 0.326311, 0.347004, 0.390281, 0.461484, 0.580476, 0.778673, 1.10895", \
            "0.338385, 0.362263, 0.383499, 0.40419, 0.447477, 0.518699, 0.637694, 0.835898, 1.16618", \
            "0.418713, 0.442613, 0.463834, 0.484519, 0.52779, 0.599022, 0.71803, 0.916243, 1.24653", \
            "0.529627, 0.55369, 0.57488, 0.595546, 0.638825, 0.710053, 0.829073, 1.0273, 1.35759" \
          );
        }
        rise_transition (slipcq_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192154, 0.0444744, 0.0733213, 0.102509, 0.164509, 0.267326, 0.439808, 0.727462, 1.20699", \
            "0.0192261, 0.0444791, 0.0733252, 0.102502, 0.164511, 0.267345, 0.439812, 0.727467, 1.207", \
            "0.01923, 0.0444806, 0.0733293, 0.102507, 0.164509, 0.267337, 0.439811, 0.727469, 1.207", \
            "0.0192579, 0.0444928, 0.0733351, 0.102514, 0.16451, 0.26734, 0.439809, 0.727472, 1.207", \
            "0.0192891, 0.0445019, 0.0733371, 0.102515, 0.164504, 0.267348, 0.439816, 0.72747, 1.207", \
            "0.0195104, 0.0445765, 0.0733654, 0.102531, 0.164501, 0.267333, 0.439812, 0.727471, 1.207", \
            "0.0205053, 0.0449373, 0.0735155, 0.10261, 0.164555, 0.267364, 0.439819, 0.727475, 1.207" \
          );
        }
        cell_fall (slipcq_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.160266, 0.181159, 0.198599, 0.215221, 0.24973, 0.306404, 0.401125, 0.558877, 0.821519", \
            "0.193751, 0.214645, 0.232096, 0.248734, 0.283293, 0.340014, 0.434734, 0.592493, 0.855179", \
            "0.220193, 0.241088, 0.25854, 0.275178, 0.309747, 0.366484, 0.461206, 0.618971, 0.88169", \
            "0.258653, 0.27955, 0.297002, 0.313637, 0.348199, 0.404927, 0.499647, 0.657417, 0.920187", \
            "0.311575, 0.332472, 0.34992, 0.366556, 0.401111, 0.457833, 0.552557, 0.710331, 0.973162", \
            "0.381067, 0.40196, 0.419407, 0.436039, 0.470592, 0.527308, 0.622031, 0.779809, 1.04269", \
            "0.470585, 0.491456, 0.508893, 0.525521, 0.560071, 0.616782, 0.711513, 0.869293, 1.1322" \
          );
        }
        fall_transition (slipcq_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0151746, 0.035384, 0.0566227, 0.0780566, 0.123834, 0.200082, 0.328117, 0.541786, 0.89795", \
            "0.0151711, 0.0353819, 0.0566241, 0.0780508, 0.123832, 0.200071, 0.328153, 0.541786, 0.897949", \
            "0.015171, 0.0353815, 0.0566244, 0.0780571, 0.123836, 0.200094, 0.328164, 0.541816, 0.897963", \
            "0.0151746, 0.0353828, 0.0566256, 0.0780565, 0.123837, 0.200085, 0.328159, 0.541811, 0.897967", \
            "0.0151822, 0.0353855, 0.0566247, 0.0780563, 0.123833, 0.20008, 0.328159, 0.541817, 0.897964", \
            "0.0151746, 0.0353816, 0.0566247, 0.078057, 0.123833, 0.200081, 0.328156, 0.541813, 0.897966", \
            "0.0151399, 0.0353516, 0.0565995, 0.078039, 0.123818, 0.200082, 0.328165, 0.541818, 0.897963" \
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
        cell_rise (slipcq_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.122667, 0.156738, 0.182285, 0.20464, 0.248935, 0.320457, 0.439626, 0.637969, 0.968351", \
            "0.15616, 0.190228, 0.215776, 0.238139, 0.282477, 0.354047, 0.473219, 0.671562, 1.00195", \
            "0.1826, 0.216672, 0.242216, 0.264577, 0.308919, 0.380503, 0.499681, 0.698028, 1.02841", \
            "0.221045, 0.255136, 0.280673, 0.303023, 0.347347, 0.418919, 0.538098, 0.73645, 1.06684", \
            "0.273953, 0.308052, 0.333589, 0.355944, 0.400273, 0.471836, 0.591012, 0.789374, 1.11977", \
            "0.343512, 0.377507, 0.403025, 0.425388, 0.46972, 0.541282, 0.660466, 0.858834, 1.18924", \
            "0.433132, 0.466922, 0.492314, 0.514628, 0.558926, 0.630474, 0.749654, 0.948018, 1.27843" \
          );
        }
        rise_transition (slipcq_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246501, 0.0562221, 0.0835493, 0.110537, 0.169351, 0.26972, 0.44133, 0.728915, 1.20845", \
            "0.0246327, 0.056203, 0.0835406, 0.110532, 0.169349, 0.26972, 0.441376, 0.728922, 1.20845", \
            "0.0246292, 0.0561994, 0.0835406, 0.110529, 0.169349, 0.269731, 0.441372, 0.728943, 1.20847", \
            "0.0246417, 0.0562142, 0.0835419, 0.110537, 0.169352, 0.269721, 0.441377, 0.728941, 1.20847", \
            "0.0246331, 0.0562429, 0.0835909, 0.11058, 0.169386, 0.269736, 0.44137, 0.728934, 1.20847", \
            "0.0245345, 0.0561956, 0.0835901, 0.110593, 0.169417, 0.269756, 0.441381, 0.728936, 1.20846", \
            "0.0245922, 0.0559749, 0.0833587, 0.110396, 0.169317, 0.269719, 0.441347, 0.728923, 1.20846" \
          );
        }
        cell_fall (slipcq_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.136513, 0.177349, 0.20457, 0.226203, 0.265551, 0.324806, 0.420507, 0.578556, 0.841339", \
            "0.169768, 0.210613, 0.237856, 0.259515, 0.298918, 0.358226, 0.453927, 0.611983, 0.87481", \
            "0.196537, 0.237324, 0.264573, 0.286244, 0.325675, 0.385014, 0.480722, 0.638787, 0.901651", \
            "0.236538, 0.277277, 0.304561, 0.326254, 0.365709, 0.425066, 0.52079, 0.678873, 0.941793", \
            "0.293722, 0.334363, 0.361639, 0.38335, 0.422845, 0.482242, 0.578006, 0.736118, 0.999114", \
            "0.37334, 0.414457, 0.441847, 0.463606, 0.503153, 0.562605, 0.658403, 0.816542, 1.07961", \
            "0.48101, 0.52494, 0.553055, 0.575075, 0.614856, 0.67445, 0.770326, 0.928502, 1.19161" \
          );
        }
        fall_transition (slipcq_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0313997, 0.0617213, 0.0823586, 0.1012, 0.141133, 0.210957, 0.33445, 0.545879, 0.901413", \
            "0.0314481, 0.0617739, 0.0823965, 0.101234, 0.141155, 0.210957, 0.334455, 0.54588, 0.901419", \
            "0.0314487, 0.061813, 0.0824362, 0.101259, 0.141152, 0.210964, 0.33445, 0.54588, 0.90142", \
            "0.0315875, 0.0619882, 0.0825837, 0.101368, 0.141208, 0.210977, 0.334452, 0.545881, 0.901422", \
            "0.0319509, 0.062206, 0.0827462, 0.101481, 0.141288, 0.211047, 0.334505, 0.54591, 0.901428", \
            "0.0338425, 0.0632826, 0.0834505, 0.101982, 0.141563, 0.21117, 0.334551, 0.545926, 0.901445", \
            "0.0396137, 0.0674711, 0.0863598, 0.104147, 0.142843, 0.211839, 0.334881, 0.546062, 0.901497" \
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
