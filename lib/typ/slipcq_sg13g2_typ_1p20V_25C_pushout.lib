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
            "0.115003, 0.0940697, 0.0818523, 0.0739596, 0.0570732, 0.0442314, 0.00482422, -0.0185996, -0.0368369", \
            "0.136159, 0.115273, 0.103281, 0.0955259, 0.0777012, 0.065019, 0.0254692, 0.00225893, -0.0164435", \
            "0.157196, 0.136361, 0.124598, 0.115996, 0.0987917, 0.0853116, 0.0449122, 0.0218785, 0.00306927", \
            "0.178251, 0.15652, 0.144939, 0.135867, 0.118173, 0.104471, 0.063943, 0.0400396, 0.0214687", \
            "0.232236, 0.210511, 0.197405, 0.187373, 0.167266, 0.152763, 0.108856, 0.0849611, 0.0657769", \
            "0.275348, 0.253671, 0.239217, 0.228762, 0.206326, 0.190232, 0.144571, 0.119543, 0.100368", \
            "0.409957, 0.386242, 0.370208, 0.356772, 0.329779, 0.310184, 0.255576, 0.227312, 0.205954", \
            "0.487226, 0.46284, 0.445509, 0.431563, 0.401642, 0.380457, 0.321281, 0.291809, 0.269353", \
            "0.548686, 0.524234, 0.505565, 0.491686, 0.460218, 0.43795, 0.375763, 0.343709, 0.320999" \
          );
        }
        fall_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "0.116528, 0.0908389, 0.0699133, 0.0542083, 0.0173105, -0.00948613, -0.0883838, -0.133827, -0.169271", \
            "0.140198, 0.11442, 0.0943034, 0.0776129, 0.0415949, 0.0146888, -0.0655505, -0.110588, -0.146057", \
            "0.164018, 0.138156, 0.117998, 0.102166, 0.0651052, 0.0381418, -0.0418325, -0.0872255, -0.12357", \
            "0.186331, 0.161234, 0.140987, 0.124505, 0.0878083, 0.0601738, -0.0201182, -0.0663009, -0.102766", \
            "0.246179, 0.221289, 0.200773, 0.185038, 0.148374, 0.12113, 0.0382864, -0.00754303, -0.0450824", \
            "0.294616, 0.270043, 0.250538, 0.234625, 0.198417, 0.170571, 0.0878789, 0.0409536, 0.0037751", \
            "0.448128, 0.42356, 0.403787, 0.388295, 0.353814, 0.327083, 0.245818, 0.19931, 0.161295", \
            "0.539135, 0.51461, 0.494724, 0.479295, 0.445023, 0.420088, 0.341047, 0.294659, 0.257508", \
            "0.616297, 0.590812, 0.570324, 0.554534, 0.520617, 0.495427, 0.419472, 0.373859, 0.337244" \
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
            "-0.0486309, -0.0362174, -0.0287302, -0.0234263, -0.0116933, -0.00227202, 0.0292, 0.0479375, 0.064589", \
            "-0.0692435, -0.0571378, -0.0493353, -0.0442435, -0.0324108, -0.0224583, 0.00895036, 0.0281848, 0.0439922", \
            "-0.0902646, -0.0773813, -0.0699894, -0.0645189, -0.0519082, -0.0426283, -0.0102773, 0.00855701, 0.025124", \
            "-0.108201, -0.0952214, -0.0876466, -0.0824823, -0.0697638, -0.0604199, -0.0287035, -0.00923372, 0.00761637", \
            "-0.145753, -0.134623, -0.128109, -0.123255, -0.111167, -0.101898, -0.0712337, -0.0514081, -0.0348866", \
            "-0.172819, -0.163493, -0.158126, -0.15368, -0.14242, -0.133463, -0.102916, -0.0836248, -0.0671376", \
            "-0.243449, -0.237393, -0.239667, -0.241005, -0.235703, -0.228425, -0.199585, -0.180462, -0.164575", \
            "-0.270155, -0.271033, -0.277646, -0.28313, -0.286223, -0.281604, -0.255056, -0.236002, -0.220727", \
            "-0.248361, -0.265439, -0.285677, -0.302791, -0.321875, -0.32161, -0.298687, -0.280778, -0.265649" \
          );
        }
        fall_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0252959, -0.00577246, 0.0103262, 0.0231328, 0.0522306, 0.0740257, 0.140213, 0.179434, 0.211758", \
            "-0.0492832, -0.0288397, -0.0129341, -0.000616048, 0.0290379, 0.0507344, 0.117081, 0.15648, 0.188654", \
            "-0.0720625, -0.052306, -0.0364503, -0.0235277, 0.00642696, 0.0282521, 0.0951553, 0.134267, 0.166835", \
            "-0.0935285, -0.073361, -0.0569179, -0.0440313, -0.0144029, 0.00714893, 0.0743319, 0.113985, 0.146688", \
            "-0.139163, -0.120993, -0.106283, -0.0934661, -0.0651113, -0.0433126, 0.0225781, 0.062075, 0.0955069", \
            "-0.172025, -0.156145, -0.143023, -0.13128, -0.104329, -0.0836363, -0.0190441, 0.0204607, 0.0539105", \
            "-0.263072, -0.257331, -0.250517, -0.243943, -0.224178, -0.207571, -0.151886, -0.115088, -0.0830919", \
            "-0.31213, -0.311573, -0.310847, -0.306836, -0.292863, -0.280021, -0.230913, -0.196657, -0.165965", \
            "-0.329241, -0.345854, -0.355154, -0.356771, -0.348644, -0.338619, -0.296497, -0.264115, -0.234806" \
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
            "0.115003, 0.0940697, 0.0827051, 0.0748574, 0.0575896, 0.0453992, 0.00571191, -0.0168883, -0.0354429", \
            "0.136159, 0.115273, 0.104179, 0.0955259, 0.078779, 0.0662318, 0.0263794, 0.0034223, -0.0150269", \
            "0.158049, 0.137258, 0.125541, 0.116984, 0.0993532, 0.0865695, 0.0467777, 0.0230644, 0.00450836", \
            "0.178251, 0.157463, 0.145926, 0.1369, 0.118757, 0.105774, 0.0648983, 0.041248, 0.0229303", \
            "0.232753, 0.211589, 0.197966, 0.188541, 0.168569, 0.153482, 0.11039, 0.0862371, 0.067306", \
            "0.275931, 0.254277, 0.239846, 0.229414, 0.207763, 0.191804, 0.145661, 0.120886, 0.101965", \
            "0.411732, 0.388062, 0.371141, 0.358682, 0.331313, 0.31182, 0.257667, 0.228959, 0.207854", \
            "0.488937, 0.464585, 0.447288, 0.433375, 0.404194, 0.383144, 0.323751, 0.293709, 0.270968", \
            "0.551474, 0.526359, 0.508443, 0.493878, 0.463276, 0.440345, 0.377663, 0.346401, 0.322804" \
          );
        }
        fall_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "0.118054, 0.0924543, 0.0716189, 0.0551061, 0.0188597, -0.00831836, -0.0874961, -0.132687, -0.168574", \
            "0.141813, 0.116126, 0.0952012, 0.0794985, 0.0426727, 0.0159015, -0.0637301, -0.109425, -0.145349", \
            "0.165724, 0.139952, 0.118941, 0.103153, 0.0667896, 0.0393997, -0.0408998, -0.0866326, -0.122131", \
            "0.188127, 0.162177, 0.141975, 0.125538, 0.0895601, 0.0621281, -0.0191629, -0.0650924, -0.101305", \
            "0.247728, 0.222906, 0.202458, 0.186205, 0.149677, 0.122567, 0.0393092, -0.00690507, -0.0435533", \
            "0.296367, 0.271863, 0.251795, 0.235928, 0.199855, 0.172144, 0.0889691, 0.042297, 0.00537168", \
            "0.449903, 0.42538, 0.405653, 0.390205, 0.355348, 0.328718, 0.247909, 0.200957, 0.163195", \
            "0.542558, 0.517518, 0.497096, 0.481108, 0.446937, 0.421431, 0.342694, 0.29656, 0.259123", \
            "0.620479, 0.594353, 0.573202, 0.556726, 0.522146, 0.497821, 0.421372, 0.376013, 0.339049" \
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
            "-0.0455195, -0.032926, -0.0261265, -0.0206875, -0.00907345, 9.37988e-05, 0.0309905, 0.0496602, 0.0659906", \
            "-0.06664, -0.0534864, -0.0464615, -0.0417362, -0.029566, -0.020549, 0.0108309, 0.0299749, 0.0461621", \
            "-0.0864326, -0.0738707, -0.0668451, -0.0612396, -0.049452, -0.0399021, -0.00929199, 0.0104148, 0.0266157", \
            "-0.104009, -0.0913958, -0.0842323, -0.0789329, -0.0671275, -0.0582402, -0.0266428, -0.00730843, 0.00915308", \
            "-0.139163, -0.129171, -0.123181, -0.118896, -0.107991, -0.0993137, -0.068903, -0.0492803, -0.0332149", \
            "-0.164085, -0.155328, -0.152252, -0.149372, -0.138704, -0.130473, -0.100315, -0.0812945, -0.065331", \
            "-0.230134, -0.223152, -0.226647, -0.230721, -0.230324, -0.224414, -0.196723, -0.177761, -0.16216", \
            "-0.255845, -0.254624, -0.261045, -0.268314, -0.278562, -0.2758, -0.251435, -0.233335, -0.217807", \
            "-0.236893, -0.252646, -0.271536, -0.2879, -0.311678, -0.315068, -0.295036, -0.277604, -0.263079" \
          );
        }
        fall_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0245181, -0.00494963, 0.0111941, 0.0240457, 0.0538025, 0.0758, 0.142003, 0.180008, 0.211758", \
            "-0.0484154, -0.0279268, -0.0119762, 0.000888346, 0.0301758, 0.0520073, 0.118021, 0.157076, 0.189377", \
            "-0.0711045, -0.051303, -0.0348782, -0.021888, 0.00765507, 0.0296152, 0.0961406, 0.134887, 0.167581", \
            "-0.0919565, -0.0717215, -0.0557798, -0.0428482, -0.0130848, 0.00932856, 0.0753623, 0.114627, 0.147456", \
            "-0.137186, -0.118948, -0.104171, -0.092013, -0.0635232, -0.0415895, 0.0237435, 0.0627842, 0.0963428", \
            "-0.169643, -0.153695, -0.140506, -0.128695, -0.102471, -0.0816432, -0.0177437, 0.0212375, 0.0548139", \
            "-0.258166, -0.252346, -0.246177, -0.239536, -0.220336, -0.204362, -0.149024, -0.112927, -0.0812812", \
            "-0.305452, -0.305781, -0.304011, -0.30091, -0.288266, -0.275272, -0.227895, -0.19399, -0.163775", \
            "-0.323808, -0.339152, -0.34839, -0.349946, -0.342907, -0.332731, -0.292116, -0.260941, -0.232236" \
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
            "0.116528, 0.0948774, 0.0827051, 0.0739596, 0.0570732, 0.0442314, 0.00393652, -0.01917, -0.0375339", \
            "0.137774, 0.116126, 0.104179, 0.0955259, 0.0777012, 0.065019, 0.024559, 0.00109556, -0.0171517", \
            "0.158902, 0.137258, 0.125541, 0.116984, 0.0987917, 0.0853116, 0.0449122, 0.0212855, 0.00234973", \
            "0.179149, 0.157463, 0.145926, 0.136383, 0.118173, 0.104471, 0.0629878, 0.0394354, 0.020738", \
            "0.233786, 0.211589, 0.197966, 0.187957, 0.167266, 0.152763, 0.108856, 0.0843232, 0.0650123", \
            "0.277099, 0.254277, 0.239846, 0.228762, 0.206326, 0.190232, 0.144026, 0.118871, 0.09957", \
            "0.411732, 0.387152, 0.370208, 0.357727, 0.329779, 0.310184, 0.255576, 0.226489, 0.205004", \
            "0.488367, 0.463422, 0.445509, 0.431563, 0.401642, 0.380457, 0.321281, 0.290858, 0.268276", \
            "0.55008, 0.524234, 0.505565, 0.490955, 0.460218, 0.43795, 0.375763, 0.343709, 0.319795" \
          );
        }
        fall_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "0.115003, 0.0892235, 0.0682078, 0.0524128, 0.0157613, -0.0106539, -0.0901592, -0.134968, -0.170665", \
            "0.138582, 0.112715, 0.0925078, 0.0757273, 0.0399782, 0.0128696, -0.0664607, -0.111751, -0.147474", \
            "0.162313, 0.136361, 0.116112, 0.10019, 0.0634209, 0.036255, -0.043698, -0.0890044, -0.125009", \
            "0.184536, 0.159349, 0.139011, 0.12244, 0.0860565, 0.058871, -0.0220286, -0.0675093, -0.103497", \
            "0.24463, 0.219673, 0.199089, 0.183286, 0.147071, 0.119692, 0.0367523, -0.00945691, -0.0458469", \
            "0.292864, 0.268831, 0.248651, 0.232671, 0.19626, 0.168998, 0.0862436, 0.0396102, 0.00217852", \
            "0.445465, 0.420829, 0.401922, 0.386384, 0.351768, 0.325447, 0.244424, 0.197662, 0.159395", \
            "0.535713, 0.51112, 0.49176, 0.476878, 0.443109, 0.417401, 0.338576, 0.292759, 0.255355", \
            "0.612115, 0.586562, 0.566726, 0.55088, 0.518323, 0.493032, 0.416621, 0.371706, 0.334236" \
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
            "-0.0517422, -0.0395087, -0.0322019, -0.027078, -0.0148371, -0.00463784, 0.0265142, 0.0462148, 0.0624866", \
            "-0.0727148, -0.0598763, -0.053167, -0.0477537, -0.0352557, -0.0256406, 0.00612956, 0.0257979, 0.0418223", \
            "-0.0940967, -0.0808918, -0.0736577, -0.0677982, -0.0549785, -0.0453545, -0.0132334, 0.00669922, 0.0228865", \
            "-0.111869, -0.099047, -0.09163, -0.0860316, -0.073059, -0.0633261, -0.0312794, -0.011159, 0.00531132", \
            "-0.152343, -0.140075, -0.133038, -0.127615, -0.115138, -0.105345, -0.0735645, -0.0535359, -0.0373942", \
            "-0.180759, -0.170025, -0.163999, -0.158849, -0.147065, -0.137449, -0.105517, -0.0859551, -0.0698477", \
            "-0.257466, -0.252346, -0.251964, -0.250554, -0.241849, -0.234039, -0.202447, -0.183704, -0.167593", \
            "-0.283511, -0.287442, -0.29327, -0.295971, -0.293884, -0.287408, -0.258677, -0.240004, -0.223648", \
            "-0.260433, -0.279451, -0.300433, -0.316441, -0.332073, -0.328806, -0.303068, -0.284745, -0.269076" \
          );
        }
        fall_constraint (slipcq_constraint_9x9) {
          index_1 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0739, 0.1293, 0.1846, 0.3505, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0260737, -0.0065953, 0.00945825, 0.0222199, 0.0511827, 0.0734342, 0.141108, 0.181156, 0.213861", \
            "-0.050151, -0.0297525, -0.013892, -0.00161898, 0.0278999, 0.0500979, 0.118021, 0.157673, 0.190824", \
            "-0.0730205, -0.053309, -0.0369744, -0.0240742, 0.00519885, 0.0275706, 0.0961406, 0.136125, 0.169073", \
            "-0.0935285, -0.0739076, -0.058056, -0.0452144, -0.015721, 0.00642238, 0.0748471, 0.11591, 0.148993", \
            "-0.139163, -0.121674, -0.106988, -0.0949193, -0.0666994, -0.0450357, 0.0231608, 0.0642028, 0.0980145", \
            "-0.172025, -0.157778, -0.143862, -0.133003, -0.106187, -0.0846328, -0.0183939, 0.022791, 0.0566206", \
            "-0.263773, -0.258755, -0.252687, -0.246147, -0.226483, -0.209175, -0.150932, -0.112927, -0.080074", \
            "-0.313084, -0.314468, -0.3128, -0.3098, -0.295927, -0.282132, -0.230309, -0.194656, -0.163775", \
            "-0.329844, -0.347681, -0.358228, -0.360494, -0.35183, -0.340582, -0.295766, -0.263322, -0.233093" \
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
