/* Cut by hand from seq_tt.lib, the typical Liberty of DLAT_C2MOS_X1 and DFF_TGMS_X1 that char/ wrote at commit 835e554, less its power, leakage and slew tables */
library (bosk_typ_1p20V_25C) {
  comment : "BOSK cells, written by char from the extracted netlists";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (bosk_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : bosk_typ_1p20V_25C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (DLAT_C2MOS_X1) {
    area : 27.216;
    cell_leakage_power : 5549.73;
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.0032351;
      rise_capacitance : 0.0032351;
      fall_capacitance : 0.00317132;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.115625, 0.40405, 0.903391, 1.73698", \
            "0.248002, 0.453027, 0.819889, 1.44508", \
            "0.349908, 0.516708, 0.832617, 1.37445", \
            "0.459447, 0.608872, 0.899305, 1.42447" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.119531, 0.119531, 0.190866, 0.315905", \
            "0.243653, 0.201953, 0.217239, 0.267255", \
            "0.340464, 0.277914, 0.267723, 0.284395", \
            "0.443522, 0.356647, 0.326075, 0.326075" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0761719, -0.211697, -0.303413, -0.3701", \
            "-0.206602, -0.303902, -0.385427, -0.46045", \
            "-0.303413, -0.383338, -0.469958, -0.544981", \
            "-0.399969, -0.476419, -0.578325, -0.678356" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0859375, -0.0581375, -0.0581375, -0.0664734", \
            "-0.207563, -0.148488, -0.133202, -0.149873", \
            "-0.304373, -0.224448, -0.193877, -0.193877", \
            "-0.407197, -0.306422, -0.260564, -0.243892" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.00510063;
      rise_capacitance : 0.00510063;
      fall_capacitance : 0.00436012;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0675703, 0.14437, 0.189054, 0.260571, 0.379671, 0.577965, 0.908331", \
            "0.0985383, 0.175136, 0.219883, 0.291468, 0.410625, 0.608957, 0.939344", \
            "0.123262, 0.202057, 0.2468, 0.318399, 0.437581, 0.63594, 0.966344", \
            "0.156306, 0.242327, 0.28762, 0.359218, 0.478353, 0.676699, 1.00711", \
            "0.195517, 0.295452, 0.341833, 0.413882, 0.533456, 0.731738, 1.06205", \
            "0.235195, 0.357716, 0.407992, 0.48068, 0.599744, 0.798189, 1.12894", \
            "0.258148, 0.412542, 0.471815, 0.547977, 0.666847, 0.864509, 1.19464" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.142866, 0.224953, 0.263398, 0.321975, 0.417398, 0.575498, 0.838642", \
            "0.176199, 0.258347, 0.296789, 0.355363, 0.450782, 0.608878, 0.872022", \
            "0.199965, 0.282136, 0.320581, 0.379153, 0.474568, 0.63266, 0.895802", \
            "0.235241, 0.316981, 0.355477, 0.414096, 0.50954, 0.667645, 0.930793", \
            "0.28624, 0.368063, 0.406349, 0.46472, 0.55986, 0.71811, 0.98134", \
            "0.358697, 0.441447, 0.479775, 0.538258, 0.633519, 0.79134, 1.05405", \
            "0.459215, 0.545619, 0.584107, 0.642688, 0.738066, 0.896051, 1.15898" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0867019, 0.16337, 0.207928, 0.279451, 0.398582, 0.596902, 0.927283", \
            "0.116049, 0.192582, 0.237166, 0.308714, 0.427872, 0.626213, 0.956606", \
            "0.142338, 0.219336, 0.263934, 0.33551, 0.454699, 0.65306, 0.983471", \
            "0.18354, 0.264647, 0.309455, 0.381061, 0.500271, 0.698657, 1.02909", \
            "0.241748, 0.331524, 0.377079, 0.448944, 0.568337, 0.766711, 1.09713", \
            "0.319226, 0.425674, 0.473097, 0.545381, 0.664652, 0.863151, 1.19372", \
            "0.421088, 0.555196, 0.607896, 0.682261, 0.801962, 1.0005, 1.33102" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.121912, 0.204353, 0.242824, 0.301447, 0.396935, 0.555107, 0.818327", \
            "0.146671, 0.229065, 0.267561, 0.326214, 0.421733, 0.579935, 0.843184", \
            "0.170134, 0.252523, 0.291029, 0.349699, 0.445234, 0.603447, 0.866704", \
            "0.209435, 0.295687, 0.334493, 0.393296, 0.488874, 0.647097, 0.91036", \
            "0.266517, 0.361912, 0.402225, 0.462006, 0.558166, 0.716478, 0.97969", \
            "0.345516, 0.456699, 0.49962, 0.560957, 0.65756, 0.816159, 1.07988", \
            "0.451319, 0.587971, 0.636051, 0.701016, 0.799507, 0.958604, 1.22218" \
          );
        }
      }
    }
  }
  cell (DFF_TGMS_X1) {
    area : 48.9888;
    cell_leakage_power : 12405.7;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00208079;
      rise_capacitance : 0.00208059;
      fall_capacitance : 0.00208079;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0785156, -0.00140938, -0.0472672, -0.0972828", \
            "0.243461, 0.149636, 0.0986828, 0.0486672", \
            "0.381034, 0.273309, 0.222356, 0.164005", \
            "0.526455, 0.41178, 0.355731, 0.305716" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0589844, -0.0765406, -0.168256, -0.259952", \
            "0.218366, 0.0724156, -0.0243953, -0.124427", \
            "0.335558, 0.189608, 0.0927969, -0.00723438", \
            "0.445311, 0.306311, 0.2095, 0.109469" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0527344, 0.0237156, 0.0746687, 0.13302", \
            "-0.209344, -0.122469, -0.0664203, -0.0164047", \
            "-0.326536, -0.236186, -0.180138, -0.121786", \
            "-0.45505, -0.361225, -0.305177, -0.246825" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0371094, 0.0914656, 0.183181, 0.274877", \
            "-0.19163, -0.0526297, 0.0441813, 0.135877", \
            "-0.303727, -0.168202, -0.0713906, 0.0286406", \
            "-0.413714, -0.281664, -0.179758, -0.0797266" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.0032849;
      rise_capacitance : 0.0032849;
      fall_capacitance : 0.0032847;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.143997, 0.20963, 0.252709, 0.323794, 0.442723, 0.64089, 0.97115", \
            "0.178379, 0.24401, 0.287096, 0.358176, 0.477108, 0.675274, 1.00554", \
            "0.207399, 0.273036, 0.31613, 0.387209, 0.50614, 0.704305, 1.03456", \
            "0.250738, 0.316385, 0.359489, 0.430574, 0.549504, 0.747666, 1.07793", \
            "0.311136, 0.376846, 0.419949, 0.491042, 0.609967, 0.808134, 1.13839", \
            "0.391646, 0.457416, 0.50053, 0.571638, 0.690567, 0.888736, 1.21899", \
            "0.49739, 0.563287, 0.606434, 0.677559, 0.796509, 0.994681, 1.32494" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.168796, 0.225691, 0.260242, 0.31693, 0.411653, 0.569422, 0.832325", \
            "0.203469, 0.26036, 0.294912, 0.351601, 0.446323, 0.604092, 0.866995", \
            "0.232979, 0.289873, 0.324426, 0.381115, 0.475838, 0.633605, 0.896507", \
            "0.276641, 0.333545, 0.368101, 0.424794, 0.519517, 0.677283, 0.940186", \
            "0.337767, 0.394677, 0.429233, 0.485931, 0.58065, 0.738421, 1.00132", \
            "0.419368, 0.476267, 0.510826, 0.567527, 0.662251, 0.820019, 1.08292", \
            "0.525485, 0.582385, 0.61695, 0.673653, 0.768385, 0.92616, 1.18906" \
          );
        }
      }
    }
  }
}
