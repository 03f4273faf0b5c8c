/* written by tumo char from the extracted netlists at ff_100; make views renews it */
library ("tumo_ff_100") {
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
  nom_voltage : 1.95;
  voltage_map ("VPWR", 1.95);
  voltage_map ("VGND", 0);
  voltage_map ("VDDL", 1.32);
  voltage_map ("VPB", 1.95);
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
  operating_conditions ("ff_100") {
    process : 1;
    temperature : 100;
    voltage : 1.95;
  }
  default_operating_conditions : "ff_100";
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
    cell_leakage_power : 6.56928;
    leakage_power () {
      when : "!A & !ISO";
      value : 0.457548;
    }
    leakage_power () {
      when : "A & !ISO";
      value : 24.9953;
    }
    leakage_power () {
      when : "!A & ISO";
      value : 0.395197;
    }
    leakage_power () {
      when : "A & ISO";
      value : 0.429084;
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
      capacitance : 0.00169493;
      rise_capacitance : 0.00177096;
      fall_capacitance : 0.00161891;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00223727;
      rise_capacitance : 0.00231727;
      fall_capacitance : 0.00215727;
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
            "0.0575295, 0.0771533, 0.12438, 0.254372, 0.707413", \
            "0.0616592, 0.0812176, 0.12845, 0.258487, 0.711555", \
            "0.0725374, 0.0923842, 0.139639, 0.269794, 0.722984", \
            "0.0877769, 0.110319, 0.159422, 0.290132, 0.743508", \
            "0.062351, 0.0917616, 0.151246, 0.289296, 0.7489" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0215519, 0.0424783, 0.103402, 0.283237, 0.91545", \
            "0.021581, 0.0424984, 0.103413, 0.283241, 0.915453", \
            "0.0228906, 0.0435, 0.103672, 0.283245, 0.915452", \
            "0.0303062, 0.0505868, 0.107783, 0.284544, 0.915503", \
            "0.0481736, 0.073217, 0.12937, 0.299829, 0.922541" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0676535, 0.0829403, 0.114012, 0.189996, 0.449666", \
            "0.0734477, 0.0886881, 0.119762, 0.195762, 0.455441", \
            "0.0964809, 0.111617, 0.142706, 0.218802, 0.478552", \
            "0.158475, 0.176418, 0.210714, 0.288664, 0.548797", \
            "0.300467, 0.324013, 0.36672, 0.452406, 0.71517" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0191513, 0.0316221, 0.0641372, 0.16144, 0.514886", \
            "0.0188533, 0.0316266, 0.0641191, 0.161425, 0.51489", \
            "0.0193852, 0.0320822, 0.064279, 0.161464, 0.514887", \
            "0.0278523, 0.0405152, 0.0710051, 0.164753, 0.515429", \
            "0.0466266, 0.060982, 0.0913071, 0.178074, 0.519914" \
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
            "0.0896989, 0.109234, 0.156514, 0.286628, 0.739769", \
            "0.0969778, 0.116531, 0.163799, 0.293918, 0.74706", \
            "0.123341, 0.142871, 0.190122, 0.320275, 0.773442", \
            "0.194086, 0.213706, 0.261014, 0.391271, 0.84452", \
            "0.373047, 0.393211, 0.440732, 0.571136, 1.02448" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0219834, 0.0427287, 0.103494, 0.283243, 0.915454", \
            "0.0219631, 0.0427107, 0.103494, 0.283245, 0.915453", \
            "0.022093, 0.0427429, 0.10352, 0.283245, 0.915453", \
            "0.0227215, 0.0434651, 0.103847, 0.283323, 0.915455", \
            "0.0255654, 0.0455115, 0.104899, 0.283648, 0.915476" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0827405, 0.09752, 0.1281, 0.203768, 0.463248", \
            "0.0877791, 0.102529, 0.133088, 0.208753, 0.468235", \
            "0.0991406, 0.11388, 0.144465, 0.22015, 0.47964", \
            "0.105078, 0.119838, 0.150541, 0.22634, 0.485877", \
            "0.0484142, 0.0640778, 0.0958299, 0.172131, 0.431731" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0175819, 0.0303538, 0.0631705, 0.160962, 0.514638", \
            "0.01757, 0.0301651, 0.0632149, 0.160982, 0.514638", \
            "0.0177148, 0.0304714, 0.0632789, 0.160986, 0.514637", \
            "0.0180561, 0.0308139, 0.0635427, 0.161063, 0.514652", \
            "0.0210355, 0.0337335, 0.0655364, 0.16175, 0.514726" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00922617, 0.00947918, 0.00978689, 0.00995069, 0.0100129", \
            "0.00906937, 0.00930817, 0.00961451, 0.00979547, 0.00986665", \
            "0.00914136, 0.00926527, 0.00952267, 0.0097514, 0.0098647", \
            "0.0127801, 0.0126218, 0.0126031, 0.0127507, 0.0129242", \
            "0.0318593, 0.0311086, 0.0304585, 0.0300246, 0.0299068" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.014149, 0.0143156, 0.0145779, 0.0147381, 0.0148118", \
            "0.0139861, 0.0141185, 0.0143695, 0.0145495, 0.0146291", \
            "0.0142427, 0.0142872, 0.0145163, 0.01474, 0.0148657", \
            "0.0185252, 0.0181817, 0.0181145, 0.0182477, 0.0184085", \
            "0.0378477, 0.036795, 0.0359718, 0.0355974, 0.035549" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0215951, 0.0217977, 0.0220992, 0.0223065, 0.0224012", \
            "0.0212888, 0.0214834, 0.021785, 0.0219927, 0.0220873", \
            "0.0213165, 0.0214908, 0.021788, 0.0220075, 0.0221107", \
            "0.0236229, 0.0237345, 0.0239811, 0.0242196, 0.0243532", \
            "0.0353547, 0.0353186, 0.0354376, 0.0356562, 0.0358328" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0125675, 0.0128401, 0.01313, 0.0132757, 0.0133388", \
            "0.0120801, 0.0123089, 0.0126042, 0.0127705, 0.0128341", \
            "0.0118444, 0.0120701, 0.0123584, 0.0125358, 0.0126075", \
            "0.0141554, 0.014294, 0.0145673, 0.0147823, 0.0148833", \
            "0.0266175, 0.0265867, 0.0267776, 0.0270054, 0.0271524" \
          );
        }
      }
    }
  }
  cell ("tu_iso1_1") {
    area : 6.256;
    is_isolation_cell : true;
    cell_leakage_power : 16.9804;
    leakage_power () {
      when : "!A & !ISO";
      value : 33.9605;
    }
    leakage_power () {
      when : "A & !ISO";
      value : 33.8509;
    }
    leakage_power () {
      when : "!A & ISO";
      value : 0.0564463;
    }
    leakage_power () {
      when : "A & ISO";
      value : 0.0537531;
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
      capacitance : 0.00175993;
      rise_capacitance : 0.00188351;
      fall_capacitance : 0.00163635;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00230433;
      rise_capacitance : 0.00243474;
      fall_capacitance : 0.00217392;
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
            "0.0393971, 0.0581026, 0.106783, 0.243581, 0.721148", \
            "0.0452973, 0.063779, 0.11246, 0.249367, 0.726978", \
            "0.0580768, 0.0768992, 0.125514, 0.262567, 0.740321", \
            "0.0664765, 0.0889907, 0.138443, 0.275896, 0.753786", \
            "0.0142548, 0.0450877, 0.105284, 0.247871, 0.732655" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0178764, 0.0431513, 0.11754, 0.33114, 1.07888", \
            "0.0179965, 0.0432896, 0.117528, 0.331142, 1.07889", \
            "0.0200945, 0.044462, 0.117731, 0.331132, 1.07888", \
            "0.028873, 0.0515405, 0.12076, 0.332434, 1.07895", \
            "0.0473578, 0.0758451, 0.140681, 0.34529, 1.0868" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0670632, 0.0845273, 0.118974, 0.197915, 0.457768", \
            "0.0709859, 0.0883815, 0.122824, 0.201772, 0.461629", \
            "0.0915506, 0.108884, 0.143418, 0.222453, 0.482331", \
            "0.148631, 0.167848, 0.204877, 0.286704, 0.547914", \
            "0.29609, 0.320988, 0.366453, 0.457439, 0.723322" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0204122, 0.034599, 0.0686525, 0.163968, 0.514179", \
            "0.0203816, 0.0346106, 0.0686959, 0.163969, 0.514178", \
            "0.0211486, 0.0350501, 0.0690459, 0.164069, 0.514185", \
            "0.0284004, 0.0420611, 0.0751771, 0.169154, 0.515401", \
            "0.0482494, 0.0637659, 0.0963867, 0.185205, 0.522135" \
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
            "0.0459614, 0.0649063, 0.11379, 0.250801, 0.728525", \
            "0.0515005, 0.0703464, 0.119225, 0.256292, 0.734031", \
            "0.0668596, 0.0856815, 0.134362, 0.271516, 0.749393", \
            "0.0773947, 0.0991369, 0.147627, 0.284539, 0.762525", \
            "0.0175694, 0.0467141, 0.101714, 0.238662, 0.716563" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0189802, 0.0438933, 0.117835, 0.331312, 1.07899", \
            "0.0187438, 0.0438343, 0.117826, 0.331305, 1.07899", \
            "0.0207424, 0.0447385, 0.117943, 0.331313, 1.07899", \
            "0.028476, 0.0502126, 0.11953, 0.332062, 1.0791", \
            "0.0435523, 0.0698202, 0.131645, 0.336102, 1.08101" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0828248, 0.100308, 0.134752, 0.213654, 0.473477", \
            "0.0890315, 0.106464, 0.140905, 0.219813, 0.479641", \
            "0.109865, 0.127224, 0.16171, 0.240674, 0.500523", \
            "0.172171, 0.191819, 0.229594, 0.311798, 0.572482", \
            "0.352787, 0.377613, 0.423197, 0.514159, 0.779196" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0203618, 0.034565, 0.068676, 0.163976, 0.514177", \
            "0.0202822, 0.0344971, 0.0686821, 0.163987, 0.51418", \
            "0.0206017, 0.0348026, 0.0687861, 0.164028, 0.514179", \
            "0.0273045, 0.0418299, 0.0755418, 0.168802, 0.514853", \
            "0.0447972, 0.0608381, 0.0945889, 0.183586, 0.520686" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00507274, 0.00538987, 0.00565404, 0.00576538, 0.00580204", \
            "0.00497222, 0.00524368, 0.00552378, 0.00566593, 0.00571429", \
            "0.00539761, 0.00546598, 0.00567919, 0.00588277, 0.00598144", \
            "0.0102776, 0.0100468, 0.00992376, 0.0099727, 0.010092", \
            "0.0326498, 0.0317517, 0.0309247, 0.0302086, 0.0298104" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0137091, 0.0135882, 0.0135964, 0.013615, 0.0136059", \
            "0.0135707, 0.0134205, 0.0134337, 0.0134547, 0.0134494", \
            "0.0142214, 0.01399, 0.0139763, 0.0140195, 0.0140305", \
            "0.0193794, 0.0187776, 0.0184761, 0.0184193, 0.0184129", \
            "0.0409312, 0.0396754, 0.0384876, 0.0378775, 0.0376166" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00562446, 0.00586884, 0.00612809, 0.00626284, 0.00631354", \
            "0.00538871, 0.00560101, 0.00586406, 0.00601967, 0.00607954", \
            "0.00535437, 0.0053805, 0.00555284, 0.00574648, 0.00585139", \
            "0.00771159, 0.00746536, 0.00730219, 0.00731662, 0.00741919", \
            "0.0201853, 0.0193986, 0.0186143, 0.0179262, 0.0175436" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.017662, 0.0175629, 0.0175662, 0.0175626, 0.0175369", \
            "0.0174241, 0.017288, 0.0172971, 0.0172955, 0.0172725", \
            "0.0171884, 0.0170232, 0.0170244, 0.0170454, 0.0170344", \
            "0.0188767, 0.0183507, 0.0181023, 0.0180527, 0.0180238", \
            "0.0301527, 0.0290102, 0.027973, 0.0274612, 0.0272316" \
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
    cell_leakage_power : 260.682;
    leakage_power () {
      when : "!A & !ISO";
      value : 4.5582;
    }
    leakage_power () {
      when : "A & !ISO";
      value : 544.437;
    }
    leakage_power () {
      when : "!A & ISO";
      value : 0.270187;
    }
    leakage_power () {
      when : "A & ISO";
      value : 493.465;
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
      capacitance : 0.00490359;
      rise_capacitance : 0.00518633;
      fall_capacitance : 0.00462086;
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
      capacitance : 0.00224538;
      rise_capacitance : 0.00236699;
      fall_capacitance : 0.00212377;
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
            "0.0839651, 0.112649, 0.171651, 0.30871, 0.775306", \
            "0.0891187, 0.11767, 0.176491, 0.313499, 0.7801", \
            "0.109119, 0.136873, 0.195, 0.33195, 0.798711", \
            "0.206772, 0.237433, 0.2962, 0.432519, 0.89936", \
            "0.493301, 0.528445, 0.588645, 0.723329, 1.1881" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0324832, 0.0605363, 0.123532, 0.309075, 0.991241", \
            "0.0322601, 0.0602681, 0.123324, 0.309049, 0.991239", \
            "0.0313976, 0.0595909, 0.122915, 0.308971, 0.99124", \
            "0.0407539, 0.0669111, 0.12587, 0.309295, 0.991242", \
            "0.0559152, 0.079885, 0.132146, 0.310878, 0.991538" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.21052, 0.227635, 0.259735, 0.322915, 0.516937", \
            "0.214082, 0.231176, 0.263264, 0.326437, 0.520466", \
            "0.233293, 0.250426, 0.282468, 0.345633, 0.539669", \
            "0.277198, 0.294308, 0.326419, 0.389659, 0.583749", \
            "0.253609, 0.271431, 0.305029, 0.370579, 0.568323" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0220737, 0.035009, 0.0608122, 0.126003, 0.377657", \
            "0.0220775, 0.034986, 0.0608062, 0.126003, 0.377658", \
            "0.0221551, 0.0349351, 0.0607063, 0.125972, 0.377664", \
            "0.022251, 0.0349549, 0.0608965, 0.12609, 0.377695", \
            "0.0235206, 0.0370273, 0.0637932, 0.130012, 0.381963" \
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
            "0.148712, 0.177908, 0.237694, 0.37505, 0.84181", \
            "0.153922, 0.182853, 0.242226, 0.379476, 0.846235", \
            "0.179281, 0.207992, 0.267016, 0.404186, 0.870945", \
            "0.272751, 0.301523, 0.360346, 0.497495, 0.964407", \
            "0.495822, 0.524413, 0.582207, 0.719236, 1.18638" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0335629, 0.0621934, 0.124884, 0.309315, 0.991241", \
            "0.033412, 0.0616674, 0.124363, 0.309226, 0.991239", \
            "0.0331326, 0.0612872, 0.124015, 0.309149, 0.991241", \
            "0.0340637, 0.0618694, 0.124329, 0.309243, 0.991244", \
            "0.0357774, 0.0624962, 0.124091, 0.309695, 0.991318" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.11821, 0.132338, 0.159401, 0.219012, 0.412242", \
            "0.124641, 0.138788, 0.165829, 0.225443, 0.418671", \
            "0.147318, 0.161431, 0.188449, 0.248065, 0.441292", \
            "0.215568, 0.22974, 0.256969, 0.316751, 0.510036", \
            "0.332846, 0.347744, 0.375775, 0.436185, 0.629655" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0175104, 0.0283126, 0.0528931, 0.121747, 0.37679", \
            "0.0174599, 0.028283, 0.0529619, 0.121729, 0.376795", \
            "0.0174288, 0.0282417, 0.0529462, 0.121742, 0.376788", \
            "0.0180351, 0.0288632, 0.0533286, 0.121825, 0.376809", \
            "0.0205719, 0.0310972, 0.0549358, 0.122524, 0.376817" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0683943, 0.0683187, 0.0685477, 0.0688632, 0.0690613", \
            "0.067622, 0.0675519, 0.0677807, 0.0680962, 0.068294", \
            "0.0682651, 0.0681576, 0.0683254, 0.0686457, 0.0688926", \
            "0.0904443, 0.0899745, 0.0897132, 0.0897565, 0.0900353", \
            "0.161881, 0.160966, 0.160087, 0.159307, 0.158888" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0490356, 0.0491329, 0.0494161, 0.0496183, 0.0496802", \
            "0.048494, 0.0485977, 0.0488772, 0.0490795, 0.0491446", \
            "0.0480559, 0.0481624, 0.0484306, 0.0486286, 0.0486986", \
            "0.0512304, 0.0513084, 0.0515466, 0.0517542, 0.0518447", \
            "0.0659736, 0.0660033, 0.0662018, 0.0664186, 0.066538" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0855088, 0.0853419, 0.0854673, 0.0857772, 0.086019", \
            "0.0838813, 0.0837245, 0.0838576, 0.0841728, 0.0844126", \
            "0.0829386, 0.0827837, 0.0829209, 0.0832371, 0.0834808", \
            "0.0886495, 0.0884264, 0.0884705, 0.0887554, 0.089044", \
            "0.10438, 0.104066, 0.103973, 0.104151, 0.104469" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0381224, 0.0383898, 0.0387346, 0.0389326, 0.0389997", \
            "0.0382338, 0.0384955, 0.0388498, 0.0390351, 0.0391022", \
            "0.0400318, 0.0402553, 0.0406065, 0.0408019, 0.0408692", \
            "0.0507413, 0.0508819, 0.0512219, 0.0514615, 0.0515665", \
            "0.0841627, 0.0841501, 0.0843528, 0.0846314, 0.0848225" \
          );
        }
      }
    }
  }
  cell ("tu_lsup_1") {
    area : 27.5264;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 264.843;
    leakage_power () {
      when : "!A";
      value : 0.967813;
    }
    leakage_power () {
      when : "A";
      value : 528.718;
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
      capacitance : 0.00824877;
      rise_capacitance : 0.00918311;
      fall_capacitance : 0.00731444;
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
            "0.0354046, 0.053775, 0.100679, 0.230585, 0.683588", \
            "0.0449237, 0.0629066, 0.109843, 0.239906, 0.692977", \
            "0.073206, 0.0909376, 0.137615, 0.267991, 0.721396", \
            "0.160772, 0.182277, 0.228255, 0.357757, 0.811121", \
            "0.417417, 0.443236, 0.490151, 0.615802, 1.06625" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0176523, 0.0403737, 0.102838, 0.283034, 0.915206", \
            "0.0178889, 0.0403618, 0.102862, 0.283031, 0.915208", \
            "0.019679, 0.0410509, 0.102925, 0.283023, 0.915207", \
            "0.0310493, 0.0488132, 0.10441, 0.283264, 0.915208", \
            "0.0446469, 0.062834, 0.110119, 0.283466, 0.915558" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.191018, 0.2055, 0.233801, 0.294889, 0.488489", \
            "0.192295, 0.206744, 0.235016, 0.296078, 0.489693", \
            "0.210483, 0.224893, 0.253111, 0.314155, 0.507789", \
            "0.244503, 0.259035, 0.287495, 0.349144, 0.543015", \
            "0.208875, 0.223559, 0.252396, 0.314857, 0.510786" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0189095, 0.030108, 0.0551557, 0.12366, 0.377391", \
            "0.019222, 0.0301875, 0.0553076, 0.123694, 0.377381", \
            "0.0190253, 0.0301805, 0.0552573, 0.123702, 0.37739", \
            "0.0194976, 0.0306259, 0.055965, 0.124516, 0.377502", \
            "0.0198009, 0.0311983, 0.0569006, 0.126126, 0.380101" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0295323, 0.0299554, 0.03029, 0.0304363, 0.0304895", \
            "0.0293985, 0.0297303, 0.0300852, 0.0302845, 0.0303609", \
            "0.0332594, 0.0333688, 0.0336562, 0.0339692, 0.0341562", \
            "0.0491963, 0.0488453, 0.0486343, 0.0486672, 0.0488786", \
            "0.09667, 0.0958064, 0.0947932, 0.0937333, 0.0930097" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0511044, 0.0511397, 0.051479, 0.0517579, 0.0517832", \
            "0.0495409, 0.0495311, 0.0498509, 0.0501064, 0.0501454", \
            "0.0485271, 0.048525, 0.0488191, 0.0490558, 0.0491082", \
            "0.050864, 0.0508002, 0.0510239, 0.0512491, 0.0513446", \
            "0.0609647, 0.0609008, 0.0610591, 0.0612865, 0.0614212" \
          );
        }
      }
    }
  }
}
