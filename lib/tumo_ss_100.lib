/* written by tumo char from the extracted netlists at ss_100; make views renews it */
library ("tumo_ss_100") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  voltage_map ("VPWR", 1.6);
  voltage_map ("VGND", 0);
  voltage_map ("VDDL", 1.08);
  voltage_map ("VPB", 1.6);
  voltage_map ("VNB", 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  operating_conditions ("ss_100") {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_100";
  lu_table_template ("delay_template") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
    index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
  }
  power_lut_template ("energy_template") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
    index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
  }
  cell ("tu_iso0_1") {
    area : 7.5072;
    is_isolation_cell : true;
    cell_leakage_power : 0.104072;
    leakage_power () {
      when : "!A & !ISO";
      value : 0.00900361;
    }
    leakage_power () {
      when : "A & !ISO";
      value : 0.388925;
    }
    leakage_power () {
      when : "!A & ISO";
      value : 0.00889018;
    }
    leakage_power () {
      when : "A & ISO";
      value : 0.00946967;
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00147386;
      rise_capacitance : 0.00153445;
      fall_capacitance : 0.00141327;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00189111;
      rise_capacitance : 0.00199022;
      fall_capacitance : 0.00179199;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
    }
    pin ("X") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A & !ISO";
      max_capacitance : 0.1;
      max_transition : 1.5;
      power_down_function : "!VPWR | VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.11873, 0.150207, 0.224882, 0.429457, 1.14252", \
            "0.126974, 0.158445, 0.233163, 0.437753, 1.1508", \
            "0.150086, 0.181429, 0.256158, 0.460892, 1.17399", \
            "0.230778, 0.263938, 0.340164, 0.545411, 1.25881", \
            "0.389029, 0.430228, 0.511703, 0.718713, 1.43379" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0363776, 0.0700626, 0.166917, 0.451906, 1.45455", \
            "0.036292, 0.0700669, 0.166914, 0.451906, 1.45455", \
            "0.0364112, 0.0701034, 0.166922, 0.451906, 1.45455", \
            "0.0405227, 0.0737265, 0.168839, 0.452095, 1.45455", \
            "0.0584365, 0.088763, 0.177041, 0.455308, 1.45605" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.148061, 0.17504, 0.230984, 0.370045, 0.845761", \
            "0.155868, 0.182861, 0.238836, 0.377902, 0.853611", \
            "0.185181, 0.212069, 0.268051, 0.407185, 0.882929", \
            "0.310223, 0.33827, 0.395201, 0.534899, 1.01095", \
            "0.567388, 0.605463, 0.673117, 0.819727, 1.29848" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0322136, 0.0548936, 0.114185, 0.289171, 0.919166", \
            "0.0322857, 0.0548518, 0.114194, 0.289175, 0.919167", \
            "0.0322109, 0.0549646, 0.11422, 0.289177, 0.919171", \
            "0.0357178, 0.0578327, 0.115674, 0.28949, 0.9192", \
            "0.058134, 0.0803514, 0.134766, 0.299659, 0.922523" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.189577, 0.221016, 0.295843, 0.500637, 1.21381", \
            "0.198685, 0.230127, 0.304951, 0.509741, 1.22291", \
            "0.233149, 0.264582, 0.339404, 0.5442, 1.25737", \
            "0.372328, 0.403811, 0.478671, 0.683571, 1.39682", \
            "0.694451, 0.726459, 0.801909, 1.00721, 1.72072" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0366265, 0.0702565, 0.166972, 0.451909, 1.45455", \
            "0.0366003, 0.0702313, 0.166967, 0.451907, 1.45455", \
            "0.0365525, 0.0702437, 0.166968, 0.451908, 1.45455", \
            "0.0368477, 0.0704522, 0.167047, 0.45191, 1.45455", \
            "0.0384423, 0.0719229, 0.168031, 0.452149, 1.4546" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.180496, 0.207196, 0.262647, 0.401059, 0.876115", \
            "0.188576, 0.215274, 0.270724, 0.409136, 0.884192", \
            "0.216711, 0.243364, 0.2988, 0.437219, 0.912276", \
            "0.304876, 0.331513, 0.387057, 0.525578, 1.00067", \
            "0.463172, 0.490054, 0.545993, 0.684854, 1.16008" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0312745, 0.0539841, 0.113273, 0.28831, 0.91842", \
            "0.0313095, 0.0539856, 0.113261, 0.288312, 0.918419", \
            "0.0313211, 0.0539329, 0.113301, 0.288318, 0.918423", \
            "0.0315539, 0.0542484, 0.113431, 0.288348, 0.91842", \
            "0.0325916, 0.0552198, 0.114058, 0.288524, 0.918434" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00612745, 0.00631782, 0.00648891, 0.00656059, 0.00658171", \
            "0.00608129, 0.00627337, 0.00645003, 0.00652395, 0.00654171", \
            "0.00593283, 0.00610539, 0.00628299, 0.00637643, 0.00640251", \
            "0.00572093, 0.00585406, 0.00602475, 0.00616827, 0.00624091", \
            "0.0060019, 0.00607904, 0.00620779, 0.00636955, 0.00650971" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00930505, 0.0095314, 0.00975156, 0.00986199, 0.00990572", \
            "0.00921834, 0.00945074, 0.00966957, 0.00977948, 0.00982213", \
            "0.00905351, 0.00927985, 0.00948881, 0.00961505, 0.00966463", \
            "0.00892399, 0.00907218, 0.00928572, 0.00947428, 0.00958348", \
            "0.00949735, 0.00957692, 0.00973674, 0.00994754, 0.0101337" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0141724, 0.0143459, 0.0145315, 0.0146326, 0.0146681", \
            "0.0140556, 0.0142312, 0.0144172, 0.0145184, 0.0145545", \
            "0.0138425, 0.0140163, 0.0142009, 0.0143028, 0.0143385", \
            "0.0135717, 0.0137347, 0.0139144, 0.0140312, 0.0140777", \
            "0.0135688, 0.0136993, 0.0138686, 0.0140131, 0.0140921" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00854195, 0.00879634, 0.00901789, 0.00911184, 0.00914176", \
            "0.00839023, 0.0086389, 0.00886179, 0.00895363, 0.00898394", \
            "0.0079989, 0.00824312, 0.00846419, 0.00856056, 0.00859127", \
            "0.00755263, 0.00778125, 0.00800258, 0.00811447, 0.00815445", \
            "0.00751488, 0.00770544, 0.00792829, 0.0080821, 0.00815293" \
          );
        }
      }
    }
  }
  cell ("tu_iso1_1") {
    area : 6.256;
    is_isolation_cell : true;
    cell_leakage_power : 0.470233;
    leakage_power () {
      when : "!A & !ISO";
      value : 0.933263;
    }
    leakage_power () {
      when : "A & !ISO";
      value : 0.934075;
    }
    leakage_power () {
      when : "!A & ISO";
      value : 0.00664255;
    }
    leakage_power () {
      when : "A & ISO";
      value : 0.00694999;
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00154982;
      rise_capacitance : 0.00165168;
      fall_capacitance : 0.00144797;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00194784;
      rise_capacitance : 0.00203516;
      fall_capacitance : 0.00186052;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
    }
    pin ("X") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A | ISO";
      max_capacitance : 0.1;
      max_transition : 1.5;
      power_down_function : "!VPWR | VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0823456, 0.119286, 0.21578, 0.487514, 1.43671", \
            "0.090946, 0.127877, 0.22447, 0.496219, 1.44538", \
            "0.120546, 0.157137, 0.253892, 0.526039, 1.47536", \
            "0.2102, 0.248501, 0.345655, 0.618148, 1.56799", \
            "0.373222, 0.424075, 0.523894, 0.796577, 1.74718" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0345622, 0.0825758, 0.22172, 0.621044, 2.0188", \
            "0.0345683, 0.082582, 0.221718, 0.621046, 2.0188", \
            "0.0346495, 0.0826387, 0.221722, 0.621046, 2.0188", \
            "0.0418704, 0.0860775, 0.222708, 0.621063, 2.0188", \
            "0.0683172, 0.10564, 0.22842, 0.623305, 2.01957" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.155332, 0.188521, 0.251551, 0.39541, 0.871148", \
            "0.160036, 0.193237, 0.256275, 0.40014, 0.875877", \
            "0.182687, 0.215781, 0.278819, 0.422725, 0.898481", \
            "0.281661, 0.316634, 0.382068, 0.526968, 1.00287", \
            "0.447715, 0.494285, 0.571071, 0.725424, 1.20775" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0361731, 0.0616627, 0.121988, 0.292205, 0.917232", \
            "0.0361426, 0.061659, 0.121995, 0.292198, 0.917233", \
            "0.0361677, 0.0616953, 0.122021, 0.292208, 0.917235", \
            "0.0408858, 0.0665351, 0.125413, 0.293146, 0.917269", \
            "0.0659524, 0.0914471, 0.146684, 0.307832, 0.924939" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0953552, 0.132687, 0.229771, 0.502056, 1.45172", \
            "0.103604, 0.140941, 0.238102, 0.510381, 1.46", \
            "0.133439, 0.170476, 0.267669, 0.540222, 1.48994", \
            "0.234688, 0.272775, 0.37015, 0.643071, 1.59333", \
            "0.414151, 0.462488, 0.561446, 0.834364, 1.78548" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0355732, 0.0834798, 0.222414, 0.62159, 2.01926", \
            "0.0355609, 0.0834778, 0.222414, 0.621589, 2.01926", \
            "0.0356422, 0.0835266, 0.222391, 0.621593, 2.01926", \
            "0.040771, 0.0859622, 0.223103, 0.621615, 2.01927", \
            "0.0647006, 0.102043, 0.227449, 0.623533, 2.02007" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.183586, 0.216847, 0.279862, 0.423642, 0.899317", \
            "0.191963, 0.225219, 0.288254, 0.432043, 0.907719", \
            "0.224044, 0.257228, 0.320265, 0.464068, 0.939742", \
            "0.351793, 0.385414, 0.448906, 0.593006, 1.06876", \
            "0.683796, 0.727075, 0.802277, 0.956131, 1.43629" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0360652, 0.0615827, 0.121951, 0.292211, 0.917236", \
            "0.0360719, 0.0615859, 0.121946, 0.29221, 0.917236", \
            "0.0360597, 0.0616185, 0.121961, 0.292211, 0.917235", \
            "0.0379752, 0.0628757, 0.122563, 0.29236, 0.917241", \
            "0.0554656, 0.0826591, 0.141673, 0.305121, 0.920953" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0035866, 0.00379407, 0.00393338, 0.00398362, 0.00397946", \
            "0.00353109, 0.00373468, 0.00388522, 0.00393722, 0.00392826", \
            "0.0033124, 0.00347628, 0.0036465, 0.00374154, 0.00374746", \
            "0.00313076, 0.003224, 0.00337066, 0.0035169, 0.00357306", \
            "0.0039756, 0.00398354, 0.00404938, 0.00417386, 0.00420026" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00874129, 0.00892025, 0.0090751, 0.00914748, 0.00917713", \
            "0.00863771, 0.00881937, 0.00897318, 0.00904568, 0.00907574", \
            "0.00848878, 0.00865208, 0.00880843, 0.00888904, 0.00892518", \
            "0.0085019, 0.00860633, 0.00876299, 0.00888772, 0.00896694", \
            "0.00949132, 0.00947644, 0.00956544, 0.00969844, 0.0098892" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00414358, 0.00432126, 0.00447305, 0.00454025, 0.00454393", \
            "0.00401659, 0.00419643, 0.00435561, 0.00442217, 0.00442073", \
            "0.00380568, 0.0039572, 0.00412089, 0.00421705, 0.00422393", \
            "0.00346776, 0.00355406, 0.00369177, 0.00383737, 0.00389273", \
            "0.00353721, 0.00353723, 0.00359161, 0.00370857, 0.00373113" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0109652, 0.0111506, 0.0113056, 0.0113625, 0.0113801", \
            "0.0108847, 0.0110691, 0.0112278, 0.0112852, 0.0113029", \
            "0.0107259, 0.0109026, 0.0110625, 0.0111231, 0.0111429", \
            "0.0105699, 0.0107144, 0.0108816, 0.0109753, 0.0110227", \
            "0.0105357, 0.0105772, 0.0107045, 0.0108419, 0.01102" \
          );
        }
      }
    }
  }
  cell ("tu_lsiso0_1") {
    area : 32.5312;
    is_level_shifter : true;
    level_shifter_type : LH;
    is_isolation_cell : true;
    cell_leakage_power : 2.5615;
    leakage_power () {
      when : "!A & !ISO";
      value : 0.0883661;
    }
    leakage_power () {
      when : "A & !ISO";
      value : 5.68788;
    }
    leakage_power () {
      when : "!A & ISO";
      value : 0.0256081;
    }
    leakage_power () {
      when : "A & ISO";
      value : 4.44415;
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
      related_bias_pin : "VNB";
    }
    pg_pin ("VDDL") {
      voltage_name : "VDDL";
      pg_type : primary_power;
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      capacitance : 0.00431566;
      rise_capacitance : 0.00452539;
      fall_capacitance : 0.00410593;
      max_transition : 1.5;
      input_signal_level : "VDDL";
      input_voltage_range (1, 1.95);
      level_shifter_data_pin : true;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00194132;
      rise_capacitance : 0.00199144;
      fall_capacitance : 0.00189121;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
    }
    pin ("X") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A & !ISO";
      max_capacitance : 0.1;
      max_transition : 1.5;
      power_down_function : "!VPWR | VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.19802, 0.263068, 0.389321, 0.667664, 1.61196", \
            "0.209052, 0.274084, 0.400315, 0.678656, 1.62296", \
            "0.241537, 0.306029, 0.431725, 0.709936, 1.65423", \
            "0.398751, 0.460817, 0.584831, 0.863057, 1.8079", \
            "1.03409, 1.10637, 1.23462, 1.5127, 2.45801" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0739325, 0.130871, 0.245834, 0.588692, 1.87798", \
            "0.0739384, 0.130875, 0.245819, 0.588693, 1.87798", \
            "0.0730607, 0.129961, 0.245248, 0.588601, 1.87798", \
            "0.0706206, 0.127585, 0.244167, 0.588416, 1.87798", \
            "0.0965084, 0.145489, 0.250491, 0.588942, 1.87799" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.539037, 0.568203, 0.619169, 0.726308, 1.06746", \
            "0.545078, 0.574254, 0.625196, 0.732332, 1.07349", \
            "0.568652, 0.597801, 0.648743, 0.755874, 1.09705", \
            "0.681286, 0.710411, 0.761313, 0.868425, 1.20961", \
            "0.91405, 0.943117, 0.994036, 1.10125, 1.44272" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0389997, 0.056775, 0.0975239, 0.215649, 0.65875", \
            "0.0389571, 0.0567303, 0.0975421, 0.215628, 0.658747", \
            "0.0388794, 0.0567574, 0.0975184, 0.215654, 0.65875", \
            "0.0389672, 0.0566898, 0.0975431, 0.215629, 0.65875", \
            "0.039048, 0.0567768, 0.0976652, 0.21579, 0.659125" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.363215, 0.432337, 0.56343, 0.843264, 1.78792", \
            "0.370006, 0.438511, 0.568803, 0.848429, 1.79308", \
            "0.400715, 0.468191, 0.597161, 0.876453, 1.82109", \
            "0.552187, 0.61879, 0.746618, 1.02562, 1.97028", \
            "1.02411, 1.09173, 1.21991, 1.49916, 2.44429" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0809077, 0.138884, 0.252111, 0.589748, 1.87799", \
            "0.080111, 0.137756, 0.25116, 0.589584, 1.87799", \
            "0.0789212, 0.135959, 0.249561, 0.589306, 1.87799", \
            "0.0778479, 0.134422, 0.248274, 0.589081, 1.87799", \
            "0.0811408, 0.137005, 0.249538, 0.58941, 1.87799" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.254688, 0.279127, 0.325932, 0.430241, 0.770071", \
            "0.263888, 0.288313, 0.335112, 0.439422, 0.779251", \
            "0.296722, 0.321152, 0.367926, 0.472231, 0.812055", \
            "0.442645, 0.467025, 0.513797, 0.618129, 0.957943", \
            "0.911379, 0.935901, 0.983033, 1.08781, 1.42769" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0304011, 0.0484064, 0.0915177, 0.212289, 0.657267", \
            "0.0303323, 0.048412, 0.091526, 0.212292, 0.657264", \
            "0.0301882, 0.0483621, 0.0915515, 0.212273, 0.657265", \
            "0.0303679, 0.0483985, 0.0915722, 0.212289, 0.657268", \
            "0.030938, 0.0489075, 0.0919406, 0.212391, 0.657242" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0531759, 0.0531206, 0.0532061, 0.0533365, 0.0534127", \
            "0.0530959, 0.0530412, 0.0531278, 0.0532583, 0.0533348", \
            "0.0523019, 0.0522543, 0.0523414, 0.0524708, 0.0525462", \
            "0.054204, 0.0541246, 0.0541723, 0.054324, 0.0544523", \
            "0.0820415, 0.0818039, 0.0817223, 0.081803, 0.0819351" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0318352, 0.0320554, 0.0323388, 0.0325292, 0.0325842", \
            "0.031656, 0.0318724, 0.0321609, 0.0323461, 0.0324033", \
            "0.0313034, 0.0315232, 0.0318043, 0.0319895, 0.0320503", \
            "0.0309537, 0.0311727, 0.0314478, 0.0316281, 0.0316947", \
            "0.0336447, 0.0338486, 0.0341141, 0.0342982, 0.0344185" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0692937, 0.069169, 0.0691904, 0.0693255, 0.0694285", \
            "0.068304, 0.0681865, 0.068212, 0.0683492, 0.0684527", \
            "0.0666474, 0.0665396, 0.0665735, 0.0667135, 0.0668161", \
            "0.0653523, 0.0652502, 0.0652895, 0.0654306, 0.0655344", \
            "0.0710878, 0.0709467, 0.0709414, 0.0710747, 0.0711823" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0244862, 0.0247464, 0.0250357, 0.0251612, 0.025193", \
            "0.024461, 0.0247282, 0.0250144, 0.0251433, 0.0251737", \
            "0.0246577, 0.0249172, 0.0252047, 0.0253313, 0.0253608", \
            "0.0273751, 0.0276301, 0.0279054, 0.0280426, 0.0280725", \
            "0.0397986, 0.0400189, 0.0402995, 0.0405045, 0.0405557" \
          );
        }
      }
    }
  }
  cell ("tu_lsup_1") {
    area : 27.5264;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 2.70684;
    leakage_power () {
      when : "!A";
      value : 0.0346667;
    }
    leakage_power () {
      when : "A";
      value : 5.379;
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
      related_bias_pin : "VNB";
    }
    pg_pin ("VDDL") {
      voltage_name : "VDDL";
      pg_type : primary_power;
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      capacitance : 0.00690381;
      rise_capacitance : 0.0072811;
      fall_capacitance : 0.00652651;
      max_transition : 1.5;
      input_signal_level : "VDDL";
      input_voltage_range (1, 1.95);
      level_shifter_data_pin : true;
    }
    pin ("X") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.1;
      max_transition : 1.5;
      power_down_function : "!VDDL | !VPWR | VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0808202, 0.110845, 0.185626, 0.390221, 1.10324", \
            "0.0922889, 0.122284, 0.197139, 0.401765, 1.11476", \
            "0.13401, 0.163609, 0.23842, 0.443402, 1.15662", \
            "0.315514, 0.345408, 0.419879, 0.625193, 1.33911", \
            "0.902334, 0.941322, 1.01742, 1.22251, 1.93662" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0322639, 0.0683127, 0.166537, 0.451054, 1.45349", \
            "0.0323385, 0.0683082, 0.166502, 0.451044, 1.45349", \
            "0.0323492, 0.0682903, 0.166458, 0.451038, 1.45349", \
            "0.0360445, 0.0696739, 0.166528, 0.451044, 1.45349", \
            "0.0616117, 0.0849691, 0.170035, 0.451669, 1.45349" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.503086, 0.529533, 0.579639, 0.687454, 1.02827", \
            "0.503476, 0.529898, 0.57998, 0.687766, 1.0286", \
            "0.520623, 0.546957, 0.596953, 0.704677, 1.04553", \
            "0.628988, 0.655332, 0.705268, 0.812932, 1.15381", \
            "0.822228, 0.848689, 0.898846, 1.00713, 1.3498" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0344018, 0.0531938, 0.0968378, 0.216448, 0.658565", \
            "0.0342846, 0.0532153, 0.0968748, 0.216465, 0.658562", \
            "0.0343618, 0.0532456, 0.0968997, 0.21649, 0.658562", \
            "0.0343207, 0.0532061, 0.0969118, 0.216499, 0.658568", \
            "0.034625, 0.0536133, 0.0975974, 0.2178, 0.66013" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0209651, 0.0211634, 0.021329, 0.0214014, 0.0214271", \
            "0.0206766, 0.0208675, 0.0210446, 0.021122, 0.0211449", \
            "0.020789, 0.0209353, 0.0211158, 0.0212436, 0.0212956", \
            "0.0263101, 0.0263725, 0.0265171, 0.026696, 0.0268447", \
            "0.0475927, 0.0474601, 0.0474618, 0.0475743, 0.0477607" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0358405, 0.0360804, 0.036412, 0.0366802, 0.036717", \
            "0.0348681, 0.0350934, 0.0354242, 0.0356783, 0.0357201", \
            "0.0335938, 0.0338162, 0.0341269, 0.0343624, 0.0344092", \
            "0.0327471, 0.0329545, 0.0332605, 0.0334752, 0.0335312", \
            "0.0349512, 0.0351463, 0.0354229, 0.0356224, 0.0357051" \
          );
        }
      }
    }
  }
}
