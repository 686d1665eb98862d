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
  lu_table_template (slipcq_constraint_9x9) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
    index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
  }
  lu_table_template (slipcq_delay_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0085, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (slipcq_delay_7x9_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.017, 0.032, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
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
        rise_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "0.117074, 0.0988187, 0.0891371, 0.0824344, 0.0681018, 0.0569628, 0.0188231, -0.00575006, -0.0256621", \
            "0.138258, 0.120021, 0.110395, 0.103527, 0.0889636, 0.0776874, 0.0393754, 0.014718, -0.00529293", \
            "0.159646, 0.141453, 0.131677, 0.124588, 0.109505, 0.0979937, 0.0592693, 0.0344531, 0.0142709", \
            "0.18017, 0.161984, 0.151903, 0.144551, 0.128847, 0.116951, 0.0776338, 0.0526585, 0.032343", \
            "0.233513, 0.214959, 0.203377, 0.194972, 0.177451, 0.164343, 0.122857, 0.097385, 0.0768476", \
            "0.275409, 0.256173, 0.243744, 0.234525, 0.215113, 0.201161, 0.157662, 0.131863, 0.111245", \
            "0.400209, 0.38067, 0.366446, 0.355753, 0.332884, 0.316312, 0.266573, 0.238833, 0.217336", \
            "0.468332, 0.449297, 0.435214, 0.424127, 0.400338, 0.38301, 0.331137, 0.302479, 0.280372", \
            "0.521284, 0.502814, 0.488824, 0.477976, 0.453968, 0.436276, 0.383672, 0.354559, 0.331951" \
          );
        }
        fall_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "0.122808, 0.0984492, 0.078632, 0.0629365, 0.0271789, 0.000623258, -0.077578, -0.121921, -0.157463", \
            "0.146506, 0.122123, 0.102355, 0.0867144, 0.0510665, 0.0243933, -0.054114, -0.0985419, -0.134237", \
            "0.170044, 0.145753, 0.126076, 0.110545, 0.0750366, 0.0481921, -0.0310377, -0.0756194, -0.111444", \
            "0.192641, 0.168465, 0.148909, 0.133431, 0.0979129, 0.0708457, -0.0093004, -0.0541591, -0.090247", \
            "0.252219, 0.22868, 0.209446, 0.194168, 0.159014, 0.131895, 0.0504493, 0.00476377, -0.0319098", \
            "0.30025, 0.277195, 0.258263, 0.243267, 0.208748, 0.181954, 0.100536, 0.0544021, 0.0173707", \
            "0.449812, 0.427653, 0.409923, 0.395841, 0.363644, 0.33881, 0.260787, 0.215101, 0.177925", \
            "0.537919, 0.516049, 0.498688, 0.484952, 0.454174, 0.430538, 0.356041, 0.311588, 0.275127", \
            "0.61086, 0.588836, 0.571631, 0.558164, 0.528057, 0.505328, 0.434089, 0.391061, 0.355386" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0696323, -0.0559654, -0.0469565, -0.0407718, -0.0263643, -0.015284, 0.0184568, 0.03875, 0.0554785", \
            "-0.0909395, -0.0763075, -0.0675359, -0.0617948, -0.0466351, -0.035824, -0.00139258, 0.0186372, 0.0353125", \
            "-0.112299, -0.097943, -0.0888551, -0.0820085, -0.0672596, -0.0555776, -0.0211162, -0.000731934, 0.0161738", \
            "-0.132829, -0.117628, -0.108132, -0.101412, -0.0855811, -0.0742243, -0.0395223, -0.0188602, -0.00160384", \
            "-0.180022, -0.163928, -0.153456, -0.146505, -0.130225, -0.118268, -0.0828874, -0.0620472, -0.0449169", \
            "-0.215695, -0.199419, -0.188331, -0.180388, -0.163788, -0.151401, -0.115269, -0.0944994, -0.0779778", \
            "-0.317735, -0.30219, -0.29247, -0.284345, -0.267204, -0.254091, -0.216757, -0.19505, -0.177853", \
            "-0.34075, -0.34439, -0.343071, -0.339432, -0.324529, -0.312734, -0.275578, -0.254008, -0.236791", \
            "-0.31898, -0.331842, -0.345931, -0.358012, -0.367764, -0.357591, -0.322052, -0.300614, -0.283641" \
          );
        }
        fall_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.05252, -0.0304575, -0.0131077, 0.000309733, 0.0317959, 0.056282, 0.129469, 0.17082, 0.205451", \
            "-0.0761862, -0.0543993, -0.0368822, -0.0236834, 0.00855497, 0.0322771, 0.105798, 0.148126, 0.182144", \
            "-0.0998447, -0.0783843, -0.0610806, -0.0470293, -0.0150649, 0.00985049, 0.0833311, 0.125598, 0.160123", \
            "-0.122873, -0.101233, -0.0836633, -0.0694681, -0.0368109, -0.0117413, 0.0619677, 0.105, 0.139773", \
            "-0.179363, -0.157795, -0.139374, -0.125435, -0.0921096, -0.0674362, 0.00801107, 0.0514359, 0.0871484", \
            "-0.222841, -0.201052, -0.183297, -0.169188, -0.135917, -0.111539, -0.0359485, 0.00880937, 0.0439738", \
            "-0.354878, -0.334233, -0.317786, -0.304179, -0.272583, -0.248476, -0.174781, -0.131296, -0.095767", \
            "-0.416114, -0.408096, -0.394826, -0.382893, -0.353132, -0.329618, -0.258074, -0.215329, -0.180568", \
            "-0.420381, -0.429314, -0.436927, -0.439913, -0.418751, -0.39619, -0.326433, -0.284745, -0.251085" \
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
  cell (sg13g2_dfrbp_2) {
    area : 54.432;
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
        rise_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "0.117996, 0.0996089, 0.0900101, 0.0832215, 0.0692288, 0.0580647, 0.0199908, -0.00429817, -0.0241819", \
            "0.139162, 0.120825, 0.111193, 0.104311, 0.0900669, 0.0787735, 0.0405459, 0.01617, -0.00380285", \
            "0.160547, 0.142309, 0.132434, 0.125415, 0.110653, 0.0990582, 0.06048, 0.0359141, 0.0157819", \
            "0.181075, 0.162852, 0.152716, 0.145468, 0.129978, 0.118063, 0.0788495, 0.0541515, 0.0338641", \
            "0.234449, 0.216072, 0.204575, 0.19619, 0.17859, 0.165598, 0.124257, 0.0990217, 0.0784846", \
            "0.27667, 0.257432, 0.245034, 0.23587, 0.216695, 0.202566, 0.159325, 0.133649, 0.113046", \
            "0.402296, 0.383254, 0.369056, 0.358215, 0.335176, 0.3184, 0.269134, 0.241318, 0.219543", \
            "0.471368, 0.452746, 0.438638, 0.427441, 0.403413, 0.385824, 0.334187, 0.305478, 0.282962", \
            "0.524862, 0.507058, 0.493088, 0.481874, 0.457593, 0.439924, 0.387399, 0.357886, 0.335023" \
          );
        }
        fall_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "0.124006, 0.0996816, 0.0798867, 0.0641876, 0.0284818, 0.00188595, -0.0763729, -0.120643, -0.156143", \
            "0.147707, 0.123375, 0.103598, 0.0879883, 0.0524178, 0.0256555, -0.0529156, -0.0972564, -0.132893", \
            "0.17124, 0.146987, 0.127324, 0.111811, 0.0763795, 0.0494768, -0.0298405, -0.0743446, -0.110129", \
            "0.193847, 0.169662, 0.150161, 0.134713, 0.0992973, 0.0721536, -0.00814181, -0.0528801, -0.0888678", \
            "0.25338, 0.229876, 0.210691, 0.195401, 0.160281, 0.133223, 0.0517296, 0.00610041, -0.0304963", \
            "0.301508, 0.278386, 0.25952, 0.244501, 0.210053, 0.183341, 0.101853, 0.0558184, 0.0188746", \
            "0.451343, 0.429117, 0.411286, 0.397132, 0.365013, 0.340177, 0.262334, 0.216735, 0.179672", \
            "0.539799, 0.517791, 0.500273, 0.486426, 0.455504, 0.431944, 0.357583, 0.313289, 0.276982", \
            "0.613058, 0.590986, 0.573552, 0.559842, 0.529545, 0.506785, 0.435637, 0.3928, 0.357276" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0680767, -0.0543197, -0.0460886, -0.038946, -0.0247924, -0.0141011, 0.0202473, 0.0398984, 0.0561793", \
            "-0.0892038, -0.0753946, -0.066578, -0.0602904, -0.0454972, -0.034551, -0.000452311, 0.019234, 0.0360358", \
            "-0.110383, -0.0964385, -0.087807, -0.0809154, -0.0660315, -0.0548961, -0.0201309, -0.000112671, 0.0169197", \
            "-0.131257, -0.116535, -0.106994, -0.0996373, -0.084263, -0.0727712, -0.0384919, -0.0182184, -0.00083549", \
            "-0.178045, -0.161884, -0.152047, -0.144326, -0.128637, -0.116545, -0.081722, -0.0613379, -0.0440811", \
            "-0.213313, -0.196969, -0.186653, -0.178665, -0.16193, -0.150404, -0.114619, -0.0937227, -0.0770744", \
            "-0.314231, -0.299342, -0.289577, -0.281407, -0.264899, -0.252487, -0.214849, -0.193969, -0.176646", \
            "-0.337888, -0.34053, -0.340142, -0.336469, -0.321976, -0.310096, -0.273767, -0.252674, -0.235331", \
            "-0.315962, -0.328796, -0.342857, -0.35553, -0.364577, -0.354974, -0.319862, -0.299027, -0.282784" \
          );
        }
        fall_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0494087, -0.027989, -0.0105039, 0.0030485, 0.0344158, 0.0580564, 0.13126, 0.172543, 0.206152", \
            "-0.0735827, -0.0516607, -0.0349664, -0.0211761, 0.0108309, 0.0348229, 0.107678, 0.149319, 0.18359", \
            "-0.0969707, -0.0758767, -0.0584603, -0.0442965, -0.0126087, 0.0118951, 0.0853018, 0.127455, 0.161615", \
            "-0.120253, -0.0985004, -0.080818, -0.0665103, -0.0341746, -0.00956164, 0.0640284, 0.106926, 0.141309", \
            "-0.176068, -0.154387, -0.136558, -0.121802, -0.0897274, -0.0648515, 0.0103418, 0.0535637, 0.0888201", \
            "-0.218871, -0.196969, -0.179941, -0.165741, -0.13313, -0.10855, -0.0333478, 0.0103629, 0.0466838", \
            "-0.34857, -0.327824, -0.312, -0.298302, -0.267204, -0.243664, -0.170966, -0.128055, -0.0927491", \
            "-0.411344, -0.401339, -0.38799, -0.375979, -0.346492, -0.323814, -0.253245, -0.211328, -0.176187", \
            "-0.414345, -0.423222, -0.431394, -0.433088, -0.411103, -0.389648, -0.321322, -0.279984, -0.245944" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      nextstate_type : clear;
      capacitance : 0.00384859;
      rise_capacitance : 0.00393489;
      fall_capacitance : 0.0037623;
      max_transition : 2.5074;
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.6;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (slipcq_delay_7x9_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.017, 0.032, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.2213, 0.250739, 0.272128, 0.292743, 0.335934, 0.407121, 0.526124, 0.724339, 1.05463", \
            "0.254722, 0.284177, 0.305599, 0.326265, 0.369488, 0.440674, 0.559664, 0.757872, 1.08816", \
            "0.281459, 0.310917, 0.332344, 0.353029, 0.396258, 0.46744, 0.586436, 0.784645, 1.11494", \
            "0.321401, 0.350878, 0.372301, 0.392985, 0.436205, 0.507391, 0.626386, 0.824596, 1.15489", \
            "0.378164, 0.407655, 0.429081, 0.449758, 0.492972, 0.564162, 0.683157, 0.881369, 1.21166", \
            "0.458189, 0.487708, 0.509123, 0.5298, 0.573002, 0.644186, 0.76319, 0.961407, 1.2917", \
            "0.570596, 0.600241, 0.621646, 0.642303, 0.685498, 0.756674, 0.875686, 1.07391, 1.40421" \
          );
        }
        rise_transition (slipcq_delay_7x9_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.017, 0.032, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.020543, 0.0475755, 0.0745493, 0.103045, 0.16459, 0.267306, 0.439733, 0.727358, 1.20687", \
            "0.0205505, 0.0475897, 0.0745553, 0.103056, 0.164579, 0.267301, 0.439737, 0.727358, 1.20687", \
            "0.0205556, 0.0475823, 0.0745524, 0.103056, 0.164596, 0.267317, 0.439734, 0.72736, 1.20687", \
            "0.0205766, 0.0476058, 0.0745579, 0.103054, 0.164597, 0.267318, 0.439732, 0.727361, 1.20687", \
            "0.0206001, 0.0476165, 0.074555, 0.103049, 0.164584, 0.267307, 0.439739, 0.72736, 1.20687", \
            "0.0206811, 0.0476745, 0.0745977, 0.10306, 0.164595, 0.267305, 0.439737, 0.727355, 1.20687", \
            "0.0210929, 0.0480255, 0.074758, 0.10314, 0.164627, 0.267319, 0.439745, 0.727361, 1.20687" \
          );
        }
        cell_fall (slipcq_delay_7x9_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.017, 0.032, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.188041, 0.214208, 0.232387, 0.249278, 0.28401, 0.340828, 0.435635, 0.593463, 0.856403", \
            "0.221534, 0.247714, 0.265934, 0.282884, 0.317628, 0.374447, 0.469254, 0.627084, 0.890023", \
            "0.248035, 0.274216, 0.292441, 0.309404, 0.34416, 0.400976, 0.495783, 0.653613, 0.916551", \
            "0.286621, 0.3128, 0.331017, 0.347966, 0.382715, 0.439534, 0.534342, 0.69217, 0.95511", \
            "0.339819, 0.366004, 0.384214, 0.401162, 0.435914, 0.492729, 0.587537, 0.745366, 1.00831", \
            "0.409732, 0.435909, 0.454123, 0.471065, 0.505812, 0.562634, 0.657442, 0.81527, 1.07821", \
            "0.499467, 0.525628, 0.543837, 0.560778, 0.595525, 0.652339, 0.747149, 0.904982, 1.16792" \
          );
        }
        fall_transition (slipcq_delay_7x9_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.017, 0.032, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0170224, 0.0390867, 0.059407, 0.0803296, 0.125559, 0.201538, 0.329508, 0.543107, 0.899249", \
            "0.0170192, 0.0390928, 0.0594, 0.0803413, 0.125546, 0.201542, 0.329527, 0.54314, 0.899259", \
            "0.0170185, 0.0390897, 0.0594111, 0.0803408, 0.125558, 0.201545, 0.329523, 0.543133, 0.899267", \
            "0.0170239, 0.0390872, 0.0594105, 0.0803009, 0.125558, 0.201534, 0.329521, 0.543138, 0.899266", \
            "0.017029, 0.0390933, 0.0594032, 0.0803139, 0.125553, 0.201545, 0.329528, 0.54314, 0.899263", \
            "0.0170276, 0.039082, 0.0594232, 0.0803043, 0.125559, 0.201536, 0.329525, 0.543138, 0.899267", \
            "0.016981, 0.0390635, 0.0594034, 0.0803011, 0.125526, 0.201549, 0.329529, 0.54314, 0.899266" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      max_capacitance : 0.6;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (slipcq_delay_7x9_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.017, 0.032, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.124233, 0.163821, 0.190321, 0.213542, 0.258622, 0.330479, 0.449722, 0.648098, 0.978501", \
            "0.157742, 0.197334, 0.223867, 0.247143, 0.29223, 0.364082, 0.483336, 0.681712, 1.01211", \
            "0.18424, 0.223835, 0.25037, 0.273653, 0.318748, 0.390598, 0.509856, 0.708234, 1.03864", \
            "0.222807, 0.262417, 0.288941, 0.312212, 0.35729, 0.429142, 0.5484, 0.746782, 1.07719", \
            "0.27597, 0.315593, 0.34212, 0.365395, 0.410484, 0.482327, 0.601579, 0.799972, 1.13039", \
            "0.345954, 0.385477, 0.411992, 0.435271, 0.480362, 0.552217, 0.671481, 0.869876, 1.2003", \
            "0.435957, 0.475238, 0.501641, 0.524881, 0.56996, 0.641797, 0.761055, 0.959451, 1.28988" \
          );
        }
        rise_transition (slipcq_delay_7x9_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.017, 0.032, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0233067, 0.0576793, 0.0859449, 0.113131, 0.171745, 0.271468, 0.442153, 0.729447, 1.20896", \
            "0.0232895, 0.0576613, 0.0859373, 0.113094, 0.171747, 0.271464, 0.442168, 0.729471, 1.20897", \
            "0.0232876, 0.0576598, 0.0859356, 0.113103, 0.171748, 0.271471, 0.442162, 0.729478, 1.20898", \
            "0.0232986, 0.0576636, 0.0859243, 0.113135, 0.171738, 0.271469, 0.442168, 0.729477, 1.20897", \
            "0.0232931, 0.0577082, 0.085991, 0.113179, 0.171788, 0.271476, 0.442164, 0.729466, 1.20897", \
            "0.0231836, 0.0576831, 0.0859989, 0.113206, 0.171806, 0.271497, 0.442173, 0.729473, 1.20897", \
            "0.0231828, 0.0574717, 0.0858078, 0.113066, 0.171756, 0.271483, 0.442151, 0.729456, 1.20897" \
          );
        }
        cell_fall (slipcq_delay_7x9_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.017, 0.032, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.143438, 0.190252, 0.219214, 0.242633, 0.284007, 0.344718, 0.441203, 0.599598, 0.862792", \
            "0.17683, 0.223664, 0.252669, 0.27615, 0.317546, 0.378261, 0.474751, 0.633141, 0.896336", \
            "0.203593, 0.25039, 0.2794, 0.302903, 0.344319, 0.405044, 0.501537, 0.659934, 0.923128", \
            "0.243499, 0.290284, 0.319301, 0.342814, 0.384245, 0.444985, 0.541488, 0.699892, 0.963092", \
            "0.300394, 0.347051, 0.376054, 0.399583, 0.441045, 0.50182, 0.59836, 0.756781, 1.01999", \
            "0.379996, 0.426862, 0.455906, 0.479465, 0.520966, 0.581785, 0.678349, 0.836789, 1.10002", \
            "0.488757, 0.537889, 0.567457, 0.591224, 0.632906, 0.693839, 0.790466, 0.948933, 1.21216" \
          );
        }
        fall_transition (slipcq_delay_7x9_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.017, 0.032, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.031359, 0.0654108, 0.0886017, 0.108397, 0.149087, 0.217975, 0.33959, 0.549766, 0.904765", \
            "0.0314035, 0.0654507, 0.0886313, 0.108445, 0.149123, 0.217988, 0.339592, 0.549767, 0.904765", \
            "0.0313942, 0.0654711, 0.0886454, 0.108457, 0.149129, 0.217996, 0.339601, 0.54977, 0.904763", \
            "0.0314829, 0.0656091, 0.0887674, 0.108526, 0.149175, 0.218013, 0.339608, 0.549773, 0.904763", \
            "0.0316179, 0.0657331, 0.0888737, 0.108628, 0.149267, 0.218077, 0.339647, 0.549797, 0.904772", \
            "0.0329009, 0.066457, 0.0893889, 0.109005, 0.149466, 0.218177, 0.339688, 0.549815, 0.904788", \
            "0.0379882, 0.0698918, 0.0918345, 0.110868, 0.150635, 0.218837, 0.340021, 0.549955, 0.904837" \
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
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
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
        rise_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "0.11616, 0.0981031, 0.0885123, 0.0816792, 0.0673912, 0.0564233, 0.0193983, -0.00652812, -0.0275227", \
            "0.137345, 0.11934, 0.109609, 0.10278, 0.0882285, 0.0771307, 0.0399309, 0.013841, -0.0071795", \
            "0.158704, 0.140704, 0.130831, 0.123855, 0.108796, 0.0974214, 0.0597881, 0.0334382, 0.0123376", \
            "0.179263, 0.161223, 0.151121, 0.143833, 0.128089, 0.116365, 0.0780859, 0.0516092, 0.0303371", \
            "0.23248, 0.213948, 0.202491, 0.193953, 0.176602, 0.163563, 0.122773, 0.0958229, 0.074756", \
            "0.274119, 0.25493, 0.242468, 0.233272, 0.214063, 0.20015, 0.156772, 0.12977, 0.108815", \
            "0.397277, 0.377689, 0.363696, 0.353031, 0.330266, 0.31371, 0.263495, 0.235375, 0.214091", \
            "0.464153, 0.444997, 0.430968, 0.419979, 0.396253, 0.378982, 0.326796, 0.298196, 0.27651", \
            "0.515912, 0.497241, 0.483208, 0.472427, 0.448547, 0.431118, 0.378192, 0.349643, 0.327571" \
          );
        }
        fall_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "0.12093, 0.0964089, 0.0765823, 0.0608924, 0.0252208, -0.00123419, -0.0793338, -0.123701, -0.159287", \
            "0.144595, 0.120101, 0.100318, 0.084776, 0.0491168, 0.0225545, -0.0558716, -0.100342, -0.136066", \
            "0.168146, 0.14372, 0.124073, 0.108547, 0.0730508, 0.0462715, -0.0328087, -0.0774462, -0.113265", \
            "0.190749, 0.166492, 0.146914, 0.131447, 0.095969, 0.0689432, -0.0110863, -0.0559683, -0.0920388", \
            "0.250309, 0.226742, 0.207526, 0.192144, 0.157035, 0.129923, 0.0485963, 0.0028529, -0.0338399", \
            "0.298287, 0.275254, 0.256343, 0.241355, 0.206736, 0.179939, 0.0985647, 0.0523633, 0.0152799", \
            "0.447447, 0.425407, 0.407747, 0.393729, 0.361568, 0.336596, 0.258416, 0.212714, 0.175442", \
            "0.535057, 0.513317, 0.496181, 0.482644, 0.452013, 0.428395, 0.353512, 0.308973, 0.272425", \
            "0.60748, 0.585586, 0.568754, 0.555526, 0.525847, 0.503175, 0.431459, 0.388216, 0.352536" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0719658, -0.0576111, -0.0486924, -0.0425977, -0.0284602, -0.0170584, 0.0175615, 0.0376016, 0.0540769", \
            "-0.0926751, -0.079046, -0.0704097, -0.0638006, -0.048911, -0.0377333, -0.00327311, 0.0168471, 0.0338659", \
            "-0.114215, -0.099949, -0.0909513, -0.0841947, -0.0691017, -0.0576223, -0.0230869, -0.00258972, 0.0146821", \
            "-0.134925, -0.119814, -0.110409, -0.103187, -0.0875583, -0.0764039, -0.0410678, -0.0201437, -0.00314054", \
            "-0.182658, -0.166655, -0.156272, -0.148685, -0.132607, -0.119991, -0.0846354, -0.0634657, -0.0465886", \
            "-0.218871, -0.202685, -0.191687, -0.183834, -0.166575, -0.15439, -0.11722, -0.0960529, -0.0788811", \
            "-0.323341, -0.307175, -0.29681, -0.288752, -0.271046, -0.257299, -0.218665, -0.197211, -0.179664", \
            "-0.34552, -0.349217, -0.34893, -0.344371, -0.329126, -0.316427, -0.277992, -0.256008, -0.238251", \
            "-0.324412, -0.336716, -0.350235, -0.362356, -0.372225, -0.362171, -0.324973, -0.303788, -0.286211" \
          );
        }
        fall_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.057187, -0.0353945, -0.0174473, -0.00334196, 0.0281282, 0.0527333, 0.126784, 0.168523, 0.203349", \
            "-0.0805254, -0.0589635, -0.0416719, -0.0276951, 0.00457218, 0.0290948, 0.102977, 0.145739, 0.179974", \
            "-0.104635, -0.0828978, -0.0652729, -0.0508551, -0.0187493, 0.00576123, 0.080375, 0.123121, 0.157885", \
            "-0.127589, -0.105605, -0.0876466, -0.073609, -0.0407652, -0.015374, 0.0593918, 0.102433, 0.137468", \
            "-0.185294, -0.163247, -0.145007, -0.130521, -0.096874, -0.0717439, 0.00451497, 0.0485988, 0.0846408", \
            "-0.229987, -0.207584, -0.18917, -0.175218, -0.141491, -0.116522, -0.0398495, 0.00492559, 0.0412637", \
            "-0.364689, -0.34349, -0.326466, -0.312994, -0.281034, -0.256497, -0.180505, -0.136699, -0.100596", \
            "-0.4247, -0.418713, -0.405567, -0.392771, -0.362836, -0.339115, -0.265317, -0.221998, -0.18641", \
            "-0.429434, -0.437843, -0.445535, -0.449841, -0.429586, -0.406657, -0.335195, -0.29268, -0.257939" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      nextstate_type : clear;
      capacitance : 0.00399262;
      rise_capacitance : 0.00393489;
      fall_capacitance : 0.00405035;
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
            "0.146478, 0.169955, 0.191224, 0.211891, 0.255072, 0.326189, 0.445149, 0.643332, 0.973595", \
            "0.179464, 0.202947, 0.224224, 0.244905, 0.288138, 0.359301, 0.478256, 0.676436, 1.0067", \
            "0.206192, 0.229672, 0.250948, 0.271632, 0.314874, 0.386058, 0.505016, 0.703193, 1.03346", \
            "0.246191, 0.26967, 0.29094, 0.311623, 0.354864, 0.426047, 0.545011, 0.743196, 1.07346", \
            "0.303315, 0.326795, 0.348057, 0.368736, 0.411982, 0.483168, 0.602139, 0.800333, 1.1306", \
            "0.381898, 0.405443, 0.426689, 0.447368, 0.490615, 0.561811, 0.680792, 0.878995, 1.20928", \
            "0.486814, 0.510646, 0.531874, 0.552548, 0.595803, 0.667, 0.786001, 0.984217, 1.3145" \
          );
        }
        rise_transition (slipcq_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016398, 0.0435278, 0.0728753, 0.102209, 0.164298, 0.267214, 0.439753, 0.727441, 1.20698", \
            "0.0164091, 0.0435331, 0.0728773, 0.102212, 0.164309, 0.267222, 0.439756, 0.727423, 1.20698", \
            "0.0164148, 0.0435355, 0.0728803, 0.102213, 0.164306, 0.267225, 0.439755, 0.727439, 1.20698", \
            "0.0164567, 0.0435485, 0.0728861, 0.102214, 0.164311, 0.267229, 0.439753, 0.727452, 1.20699", \
            "0.0165783, 0.0435847, 0.0729012, 0.10222, 0.164313, 0.267226, 0.439758, 0.727448, 1.20699", \
            "0.0170408, 0.0437358, 0.0729686, 0.102266, 0.164335, 0.267233, 0.439756, 0.727442, 1.20699", \
            "0.0182572, 0.0441769, 0.0731821, 0.1024, 0.164418, 0.26728, 0.439766, 0.727455, 1.20699" \
          );
        }
        cell_fall (slipcq_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.141417, 0.161956, 0.179282, 0.195844, 0.230297, 0.286955, 0.381667, 0.539417, 0.802065", \
            "0.174873, 0.195414, 0.21275, 0.229325, 0.26383, 0.320534, 0.415246, 0.573, 0.835692", \
            "0.201183, 0.221724, 0.23906, 0.255638, 0.290152, 0.346872, 0.441584, 0.599345, 0.862068", \
            "0.239382, 0.259926, 0.277262, 0.293838, 0.328343, 0.385054, 0.479767, 0.637531, 0.900303", \
            "0.291799, 0.312341, 0.329673, 0.346246, 0.380741, 0.437447, 0.532161, 0.689931, 0.95276", \
            "0.360631, 0.38116, 0.398487, 0.415056, 0.449549, 0.506246, 0.60096, 0.758735, 1.02161", \
            "0.449553, 0.470064, 0.487381, 0.503947, 0.538432, 0.595128, 0.689849, 0.847622, 1.11052" \
          );
        }
        fall_transition (slipcq_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0138768, 0.0346674, 0.0561539, 0.0777193, 0.123636, 0.199943, 0.328093, 0.541781, 0.897942", \
            "0.0138734, 0.0346654, 0.0561472, 0.0777102, 0.123635, 0.199996, 0.328089, 0.541777, 0.897945", \
            "0.0138744, 0.0346656, 0.0561498, 0.0777161, 0.123627, 0.200007, 0.328127, 0.541781, 0.897941", \
            "0.0138764, 0.0346654, 0.0561493, 0.0777163, 0.123644, 0.200008, 0.328134, 0.541804, 0.897957", \
            "0.0138774, 0.0346673, 0.0561511, 0.0777191, 0.123643, 0.199979, 0.328126, 0.541803, 0.897957", \
            "0.01386, 0.0346528, 0.0561402, 0.0777092, 0.123641, 0.199993, 0.32812, 0.541774, 0.897958", \
            "0.0138499, 0.0346307, 0.0561183, 0.077685, 0.123613, 0.199994, 0.328125, 0.541784, 0.897943" \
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
