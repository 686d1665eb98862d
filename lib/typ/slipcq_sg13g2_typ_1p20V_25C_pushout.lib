library (slipcq_sg13g2_typ_1p20V_25C_pushout) {
  comment : "Setup and hold by clock-to-Q pushout: the offset at which clock-to-Q reaches 1.10 times its reference (Tccq with D 1 ns plus one data ramp ahead of the clock for setup; the data pulse's clock-to-Q with the late edge 1 ns plus one data ramp after the clock for hold), bisected to 1 ps. Characterized by Slipcq on plain netlists with ngspice.";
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
            "0.115003, 0.0940697, 0.0818523, 0.0739596, 0.0570732, 0.0442314, 0.00482422, -0.0368369", \
            "0.136159, 0.115273, 0.103281, 0.0955259, 0.0777012, 0.065019, 0.0254692, -0.0164435", \
            "0.157196, 0.136361, 0.124598, 0.115996, 0.0987917, 0.0853116, 0.0449122, 0.00306927", \
            "0.178251, 0.15652, 0.144939, 0.135867, 0.118173, 0.104471, 0.063943, 0.0214687", \
            "0.232236, 0.210511, 0.197405, 0.187373, 0.167266, 0.152763, 0.108856, 0.0657769", \
            "0.275348, 0.253671, 0.239217, 0.228762, 0.206326, 0.190232, 0.144571, 0.100368", \
            "0.409957, 0.386242, 0.370208, 0.356772, 0.329779, 0.310184, 0.255576, 0.205954", \
            "0.548686, 0.524234, 0.505565, 0.491686, 0.460218, 0.43795, 0.375763, 0.320999" \
          );
        }
        fall_constraint (slipcq_constraint_8x8) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 2.5074");
          values ( \
            "0.116528, 0.0908389, 0.0699133, 0.0542083, 0.0173105, -0.00948613, -0.0883838, -0.169271", \
            "0.140198, 0.11442, 0.0943034, 0.0776129, 0.0415949, 0.0146888, -0.0655505, -0.146057", \
            "0.164018, 0.138156, 0.117998, 0.102166, 0.0651052, 0.0381418, -0.0418325, -0.12357", \
            "0.186331, 0.161234, 0.140987, 0.124505, 0.0878083, 0.0601738, -0.0201182, -0.102766", \
            "0.246179, 0.221289, 0.200773, 0.185038, 0.148374, 0.12113, 0.0382864, -0.0450824", \
            "0.294616, 0.270043, 0.250538, 0.234625, 0.198417, 0.170571, 0.0878789, 0.0037751", \
            "0.448128, 0.42356, 0.403787, 0.388295, 0.353814, 0.327083, 0.245818, 0.161295", \
            "0.616297, 0.590812, 0.570324, 0.554534, 0.520617, 0.495427, 0.419472, 0.337244" \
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
            "-0.0486309, -0.0362174, -0.0287302, -0.0234263, -0.0116933, -0.00227202, 0.0292, 0.064589", \
            "-0.0692435, -0.0571378, -0.0493353, -0.0442435, -0.0324108, -0.0224583, 0.00895036, 0.0439922", \
            "-0.0902646, -0.0773813, -0.0699894, -0.0645189, -0.0519082, -0.0426283, -0.0102773, 0.025124", \
            "-0.108201, -0.0952214, -0.0876466, -0.0824823, -0.0697638, -0.0604199, -0.0287035, 0.00761637", \
            "-0.145753, -0.134623, -0.128109, -0.123255, -0.111167, -0.101898, -0.0712337, -0.0348866", \
            "-0.172819, -0.163493, -0.158126, -0.15368, -0.14242, -0.133463, -0.102916, -0.0671376", \
            "-0.243449, -0.237393, -0.239667, -0.241005, -0.235703, -0.228425, -0.199585, -0.164575", \
            "-0.248361, -0.265439, -0.285677, -0.302791, -0.321875, -0.32161, -0.298687, -0.265649" \
          );
        }
        fall_constraint (slipcq_constraint_8x8) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0252959, -0.00577246, 0.0103262, 0.0231328, 0.0522306, 0.0740257, 0.140213, 0.211758", \
            "-0.0492832, -0.0288397, -0.0129341, -0.000616048, 0.0290379, 0.0507344, 0.117081, 0.188654", \
            "-0.0720625, -0.052306, -0.0364503, -0.0235277, 0.00642696, 0.0282521, 0.0951553, 0.166835", \
            "-0.0935285, -0.073361, -0.0569179, -0.0440313, -0.0144029, 0.00714893, 0.0743319, 0.146688", \
            "-0.139163, -0.120993, -0.106283, -0.0934661, -0.0651113, -0.0433126, 0.0225781, 0.0955069", \
            "-0.172025, -0.156145, -0.143023, -0.13128, -0.104329, -0.0836363, -0.0190441, 0.0539105", \
            "-0.263072, -0.257331, -0.250517, -0.243943, -0.224178, -0.207571, -0.151886, -0.0830919", \
            "-0.329241, -0.345854, -0.355154, -0.356771, -0.348644, -0.338619, -0.296497, -0.234806" \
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
