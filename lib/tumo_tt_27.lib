/* written by tumo char from the extracted netlists at tt_27; make views renews it */
library ("tumo_tt_27") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.8;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VDDL", 1.2);
  voltage_map ("VPB", 1.8);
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
  operating_conditions ("tt_27") {
    process : 1;
    temperature : 27;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_27";
  lu_table_template ("delay_template") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
    index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
  }
  power_lut_template ("energy_template") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
    index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
  }
  cell ("tu_iso0_1") {
    area : 7.5072;
    is_isolation_cell : true;
    cell_leakage_power : 0.015855;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.0028692;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.0524371;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00400042;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00411316;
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
      capacitance : 0.00157236;
      rise_capacitance : 0.00165748;
      fall_capacitance : 0.00148724;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00204654;
      rise_capacitance : 0.00217318;
      fall_capacitance : 0.00191991;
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
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0722637, 0.0941794, 0.147533, 0.294926, 0.808857", \
            "0.0786059, 0.100494, 0.153857, 0.301286, 0.815216", \
            "0.0969046, 0.118738, 0.172115, 0.319731, 0.833779", \
            "0.116671, 0.139283, 0.193233, 0.340977, 0.85516", \
            "0.142199, 0.166152, 0.220693, 0.369124, 0.883421", \
            "0.168393, 0.195463, 0.251563, 0.399975, 0.915006", \
            "0.182993, 0.215914, 0.276038, 0.425121, 0.94035" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0241189, 0.0486175, 0.11995, 0.328573, 1.06107", \
            "0.0241566, 0.0486402, 0.119957, 0.328576, 1.06107", \
            "0.0246077, 0.0488528, 0.119993, 0.328575, 1.06107", \
            "0.026415, 0.050377, 0.120716, 0.328605, 1.06107", \
            "0.0300276, 0.0529923, 0.121991, 0.329317, 1.06107", \
            "0.037037, 0.0587837, 0.124474, 0.33006, 1.06168", \
            "0.0481294, 0.0698755, 0.130607, 0.331527, 1.06251" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0987524, 0.11695, 0.153654, 0.242743, 0.54553", \
            "0.106225, 0.124405, 0.161127, 0.250226, 0.553018", \
            "0.135032, 0.153094, 0.189816, 0.278994, 0.581834", \
            "0.176732, 0.194957, 0.231831, 0.321172, 0.62411", \
            "0.241654, 0.26218, 0.301304, 0.391965, 0.694983", \
            "0.332621, 0.357328, 0.400442, 0.493595, 0.797864", \
            "0.448204, 0.478259, 0.527519, 0.624596, 0.929333" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0218496, 0.0362194, 0.0734001, 0.183093, 0.580851", \
            "0.021801, 0.0361736, 0.0734404, 0.183081, 0.580859", \
            "0.0217851, 0.0362213, 0.0734951, 0.18309, 0.58086", \
            "0.02285, 0.036922, 0.0737275, 0.183164, 0.580863", \
            "0.0281426, 0.0419797, 0.0776832, 0.184746, 0.580953", \
            "0.0372355, 0.0510963, 0.0848581, 0.18885, 0.582388", \
            "0.0482581, 0.0636176, 0.0960299, 0.194732, 0.58449" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.118314, 0.140187, 0.193636, 0.341198, 0.855232", \
            "0.12715, 0.149045, 0.202474, 0.35005, 0.864082", \
            "0.161078, 0.182965, 0.236391, 0.383977, 0.898013", \
            "0.205956, 0.227828, 0.281271, 0.4289, 0.94298", \
            "0.275981, 0.29793, 0.351453, 0.499203, 1.01335", \
            "0.384308, 0.40645, 0.460162, 0.608016, 1.12229", \
            "0.53327, 0.555822, 0.609876, 0.75795, 1.27229" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.024316, 0.0488647, 0.119984, 0.328576, 1.06107", \
            "0.0245402, 0.0488679, 0.120017, 0.328584, 1.06107", \
            "0.0245126, 0.0488401, 0.120018, 0.328583, 1.06107", \
            "0.0243988, 0.0489076, 0.120017, 0.328572, 1.06107", \
            "0.0247215, 0.0492302, 0.120241, 0.328632, 1.06107", \
            "0.0256966, 0.0498741, 0.12056, 0.328695, 1.0611", \
            "0.0270156, 0.050813, 0.121206, 0.328884, 1.06109" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.115178, 0.133039, 0.169327, 0.258004, 0.560463", \
            "0.121932, 0.139781, 0.176066, 0.264743, 0.567202", \
            "0.142947, 0.160772, 0.197034, 0.285717, 0.588184", \
            "0.161577, 0.179383, 0.215696, 0.30441, 0.606885", \
            "0.18287, 0.20067, 0.237017, 0.325789, 0.628297", \
            "0.201549, 0.219379, 0.255834, 0.344711, 0.64724", \
            "0.203333, 0.221493, 0.258273, 0.34734, 0.649924" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0207596, 0.0352378, 0.0726863, 0.182561, 0.580482", \
            "0.0207475, 0.0352315, 0.0726897, 0.18256, 0.580486", \
            "0.0208969, 0.0353634, 0.0727116, 0.18257, 0.580491", \
            "0.0207725, 0.0354397, 0.0727884, 0.182586, 0.58049", \
            "0.0210357, 0.0355281, 0.0728125, 0.182628, 0.5805", \
            "0.0212576, 0.0357511, 0.0730481, 0.182663, 0.580494", \
            "0.0223484, 0.0366164, 0.0735629, 0.182831, 0.580494" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00759101, 0.00785626, 0.00810596, 0.00821756, 0.00825248", \
            "0.0074855, 0.00773649, 0.0079886, 0.00810884, 0.00814448", \
            "0.00725328, 0.0074687, 0.00772094, 0.00788798, 0.00795188", \
            "0.0071386, 0.00732045, 0.0075602, 0.00776306, 0.00786548", \
            "0.00716094, 0.00730053, 0.00751556, 0.00774164, 0.00789068", \
            "0.00758158, 0.00767208, 0.0078455, 0.00807158, 0.00826868", \
            "0.00878769, 0.00883298, 0.00895646, 0.00915734, 0.00938288" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0115256, 0.011814, 0.0121039, 0.012249, 0.0123097", \
            "0.011352, 0.0116243, 0.0119089, 0.0120619, 0.0121233", \
            "0.0111427, 0.0113822, 0.0116598, 0.0118426, 0.011925", \
            "0.0110827, 0.0112832, 0.0115688, 0.0117934, 0.0119148", \
            "0.0112775, 0.0114186, 0.0116709, 0.0119321, 0.0121015", \
            "0.0119482, 0.0120289, 0.0122324, 0.0124989, 0.0127151", \
            "0.0133941, 0.0134138, 0.0135568, 0.0138045, 0.0140511" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : "VPWR";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0178123, 0.0180448, 0.0183067, 0.0184608, 0.0185215", \
            "0.0175191, 0.0177522, 0.0180151, 0.0181696, 0.0182299", \
            "0.01723, 0.0174624, 0.0177228, 0.0178801, 0.0179419", \
            "0.0171025, 0.017322, 0.0175808, 0.0177523, 0.0178249", \
            "0.0170559, 0.0172545, 0.0175009, 0.0176897, 0.0177799", \
            "0.0171974, 0.0173752, 0.0176125, 0.0178211, 0.0179383", \
            "0.0176917, 0.0178431, 0.0180657, 0.0182886, 0.0184333" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0104228, 0.0107465, 0.0110264, 0.0111521, 0.0111965", \
            "0.0101358, 0.0104492, 0.0107353, 0.0108626, 0.0109071", \
            "0.00956064, 0.00987254, 0.010155, 0.0102845, 0.0103308", \
            "0.00929746, 0.00960195, 0.00989683, 0.0100339, 0.0100845", \
            "0.00921724, 0.0094892, 0.00977196, 0.00992993, 0.0099932", \
            "0.0093621, 0.00961792, 0.00990694, 0.0100897, 0.0101697", \
            "0.00992071, 0.0101569, 0.0104368, 0.0106507, 0.0107578" \
          );
        }
      }
    }
  }
  cell ("tu_iso1_1") {
    area : 6.256;
    is_isolation_cell : true;
    cell_leakage_power : 0.0620474;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.122652;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.122647;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.000570506;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00231974;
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
      capacitance : 0.00165584;
      rise_capacitance : 0.00179457;
      fall_capacitance : 0.00151711;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00211046;
      rise_capacitance : 0.00225529;
      fall_capacitance : 0.00196563;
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
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0528502, 0.0795964, 0.150173, 0.348694, 1.04192", \
            "0.0602234, 0.0868447, 0.15753, 0.356166, 1.04941", \
            "0.0826994, 0.10917, 0.179851, 0.378878, 1.07237", \
            "0.10217, 0.128988, 0.199794, 0.398919, 1.09262", \
            "0.124986, 0.153073, 0.22364, 0.423099, 1.11696", \
            "0.147084, 0.179263, 0.25013, 0.44936, 1.14362", \
            "0.157431, 0.197308, 0.2712, 0.4706, 1.16514" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0236413, 0.0596244, 0.162917, 0.458708, 1.494", \
            "0.0237438, 0.0596091, 0.162904, 0.45871, 1.49401", \
            "0.0247909, 0.0599225, 0.162926, 0.458707, 1.49401", \
            "0.0270531, 0.0610219, 0.163308, 0.458715, 1.49401", \
            "0.0318859, 0.063098, 0.163911, 0.459171, 1.49401", \
            "0.0406881, 0.0691196, 0.165183, 0.459844, 1.49432", \
            "0.0527021, 0.0818159, 0.170076, 0.461131, 1.495" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0983788, 0.120292, 0.161448, 0.254056, 0.557176", \
            "0.103333, 0.125181, 0.166345, 0.258959, 0.562081", \
            "0.127737, 0.149498, 0.190687, 0.28335, 0.586499", \
            "0.163036, 0.185408, 0.227024, 0.319908, 0.623103", \
            "0.213295, 0.237978, 0.28233, 0.378034, 0.681471", \
            "0.281273, 0.310372, 0.358994, 0.457254, 0.764043", \
            "0.368385, 0.402358, 0.457927, 0.560728, 0.867663" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0234657, 0.0402094, 0.0787205, 0.185866, 0.579974", \
            "0.0236287, 0.0402372, 0.0787674, 0.185885, 0.579967", \
            "0.0235881, 0.0403355, 0.0787706, 0.185873, 0.579972", \
            "0.0254785, 0.0417215, 0.0795055, 0.186097, 0.57998", \
            "0.0311206, 0.0470851, 0.0846736, 0.189548, 0.580209", \
            "0.0398924, 0.0568216, 0.0922856, 0.194637, 0.583582", \
            "0.0499628, 0.0692164, 0.104633, 0.201304, 0.586485" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0602212, 0.0871475, 0.158023, 0.356829, 1.05028", \
            "0.0673846, 0.094273, 0.165177, 0.364032, 1.05747", \
            "0.0920966, 0.118604, 0.189447, 0.388644, 1.08231", \
            "0.115503, 0.142344, 0.213233, 0.412544, 1.10643", \
            "0.143055, 0.17082, 0.241502, 0.441093, 1.13518", \
            "0.168353, 0.199327, 0.269926, 0.469267, 1.16376", \
            "0.175229, 0.212618, 0.284724, 0.483351, 1.17802" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0244178, 0.0601198, 0.163252, 0.458944, 1.49419", \
            "0.0243505, 0.06013, 0.163252, 0.458943, 1.4942", \
            "0.0247115, 0.0602164, 0.163237, 0.458933, 1.49419", \
            "0.026783, 0.0611515, 0.16352, 0.458946, 1.4942", \
            "0.0308574, 0.0628083, 0.164092, 0.459372, 1.49422", \
            "0.0388679, 0.0675833, 0.164875, 0.459952, 1.49453", \
            "0.0494902, 0.0777314, 0.167677, 0.460252, 1.49518" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.117071, 0.139004, 0.180156, 0.272716, 0.575799", \
            "0.125157, 0.147069, 0.188213, 0.280779, 0.583866", \
            "0.155003, 0.176836, 0.217985, 0.310571, 0.613666", \
            "0.195266, 0.217129, 0.258406, 0.351076, 0.654194", \
            "0.263228, 0.287021, 0.330687, 0.424814, 0.728033", \
            "0.372464, 0.399391, 0.446922, 0.544889, 0.850266", \
            "0.52143, 0.553821, 0.608394, 0.711985, 1.01927" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0236132, 0.0402227, 0.0787438, 0.185885, 0.57997", \
            "0.0234601, 0.0401902, 0.0787132, 0.185871, 0.579975", \
            "0.0234691, 0.0401043, 0.0787687, 0.185892, 0.579974", \
            "0.0240451, 0.0405517, 0.0789028, 0.185921, 0.579972", \
            "0.0273054, 0.0443737, 0.0824829, 0.187472, 0.580053", \
            "0.033482, 0.0512207, 0.0892213, 0.19309, 0.581827", \
            "0.0441111, 0.0638524, 0.101561, 0.200729, 0.58523" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00427984, 0.00456784, 0.00477561, 0.00485445, 0.00487857", \
            "0.0041565, 0.00442818, 0.00465951, 0.00476013, 0.00478857", \
            "0.00387223, 0.00406395, 0.00430455, 0.00448005, 0.00455277", \
            "0.00380689, 0.00394072, 0.00415569, 0.00436161, 0.00447897", \
            "0.00403542, 0.00411165, 0.00427935, 0.00448959, 0.00464997", \
            "0.00494517, 0.00495752, 0.00505839, 0.00524271, 0.00543297", \
            "0.00697203, 0.00692042, 0.00693903, 0.00706683, 0.00725637" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0109291, 0.0111419, 0.0113239, 0.0114069, 0.0114399", \
            "0.0107097, 0.0109146, 0.0110919, 0.0111774, 0.0112114", \
            "0.0105616, 0.0107479, 0.0109326, 0.011038, 0.0110845", \
            "0.0106512, 0.0107883, 0.0109795, 0.0111144, 0.0111804", \
            "0.0110744, 0.0111375, 0.0113045, 0.0114577, 0.011545", \
            "0.0121414, 0.0120971, 0.0122097, 0.0123621, 0.0124686", \
            "0.0142114, 0.0140285, 0.0140614, 0.0141907, 0.0143117" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : "VPWR";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00469205, 0.00494231, 0.00516581, 0.00526877, 0.00530639", \
            "0.00452215, 0.00475694, 0.00498509, 0.00509669, 0.00513359", \
            "0.00416624, 0.00433661, 0.00456317, 0.00473957, 0.00481679", \
            "0.00398712, 0.00410916, 0.00430829, 0.00451277, 0.00463319", \
            "0.00392977, 0.00399549, 0.00414953, 0.00435455, 0.00451799", \
            "0.00413414, 0.00413719, 0.00422369, 0.00439883, 0.00458999", \
            "0.00475172, 0.00468968, 0.00469385, 0.00480905, 0.00499679" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0138773, 0.0140945, 0.0142722, 0.0143371, 0.0143561", \
            "0.0136197, 0.0138356, 0.014019, 0.0140852, 0.0141045", \
            "0.0134362, 0.0136412, 0.0138256, 0.0138993, 0.0139217", \
            "0.0133445, 0.0135224, 0.0137159, 0.0138123, 0.0138455", \
            "0.013291, 0.0134151, 0.0136069, 0.0137327, 0.0137846", \
            "0.013324, 0.0133671, 0.0135274, 0.0136795, 0.0137607", \
            "0.0136732, 0.0135728, 0.0136543, 0.0138013, 0.0139106" \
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
    cell_leakage_power : 1.31533;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VDDL";
      value : 2.36769e-05;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.0164151;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VDDL";
      value : 2.51817;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.189662;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VDDL";
      value : 2.36769e-05;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.0089399;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VDDL";
      value : 2.51817;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00994205;
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
      related_bias_pin : "VPB";
      std_cell_main_rail : true;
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
      capacitance : 0.0044707;
      rise_capacitance : 0.00469549;
      fall_capacitance : 0.00424591;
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
      capacitance : 0.00209233;
      rise_capacitance : 0.00219085;
      fall_capacitance : 0.00199382;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
      level_shifter_enable_pin : true;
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
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.109254, 0.146132, 0.222477, 0.406573, 1.03822", \
            "0.117986, 0.154757, 0.23099, 0.415068, 1.04671", \
            "0.145692, 0.181772, 0.257379, 0.441417, 1.07316", \
            "0.192814, 0.228132, 0.303224, 0.487334, 1.11935", \
            "0.288068, 0.324711, 0.399655, 0.583671, 1.21601", \
            "0.465571, 0.506489, 0.583486, 0.767446, 1.39985", \
            "0.760441, 0.808179, 0.887698, 1.07176, 1.70403" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0399735, 0.0751082, 0.155394, 0.395891, 1.27192", \
            "0.0397512, 0.0748606, 0.155245, 0.395887, 1.27193", \
            "0.0387914, 0.074038, 0.154802, 0.395818, 1.27193", \
            "0.0385581, 0.0734861, 0.15452, 0.39579, 1.27193", \
            "0.0431774, 0.0758391, 0.154843, 0.395801, 1.27193", \
            "0.0536849, 0.0832738, 0.157854, 0.396133, 1.27193", \
            "0.0698495, 0.0946747, 0.161798, 0.39691, 1.27202" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.330225, 0.351792, 0.38874, 0.461587, 0.687021", \
            "0.335911, 0.357511, 0.39443, 0.467274, 0.692713", \
            "0.360104, 0.381653, 0.418564, 0.491401, 0.716848", \
            "0.397997, 0.419558, 0.45645, 0.52928, 0.754731", \
            "0.467757, 0.489292, 0.526198, 0.599018, 0.824474", \
            "0.542667, 0.564217, 0.60115, 0.674039, 0.899617", \
            "0.583685, 0.605158, 0.642033, 0.714909, 0.940511" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0279391, 0.0414969, 0.0683002, 0.142948, 0.428922", \
            "0.0279554, 0.0415396, 0.0683158, 0.142952, 0.428928", \
            "0.0279269, 0.041488, 0.0683025, 0.142949, 0.428923", \
            "0.0279389, 0.0415068, 0.0683104, 0.142947, 0.428926", \
            "0.027824, 0.0415221, 0.0683466, 0.142952, 0.42893", \
            "0.0278919, 0.0416016, 0.0684353, 0.143067, 0.429056", \
            "0.0278543, 0.0415138, 0.0683869, 0.142987, 0.429205" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.204031, 0.242042, 0.319796, 0.504322, 1.13623", \
            "0.210878, 0.248559, 0.325879, 0.510331, 1.14224", \
            "0.241652, 0.278962, 0.355811, 0.540186, 1.17209", \
            "0.288516, 0.325694, 0.40236, 0.586703, 1.21862", \
            "0.377629, 0.414796, 0.491332, 0.675674, 1.30773", \
            "0.518763, 0.556472, 0.63332, 0.817866, 1.45012", \
            "0.710247, 0.748797, 0.82606, 1.01095, 1.64343" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0420778, 0.0776133, 0.157277, 0.396123, 1.27193", \
            "0.041715, 0.0770401, 0.156787, 0.396065, 1.27193", \
            "0.0413284, 0.0764234, 0.15629, 0.395999, 1.27192", \
            "0.0410929, 0.0761622, 0.156092, 0.395983, 1.27193", \
            "0.0416103, 0.0764072, 0.156177, 0.395988, 1.27193", \
            "0.0429919, 0.0776069, 0.156887, 0.396245, 1.27193", \
            "0.0451734, 0.079301, 0.157806, 0.396755, 1.27198" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.163508, 0.180633, 0.212761, 0.282824, 0.507385", \
            "0.17159, 0.188685, 0.220825, 0.290886, 0.515447", \
            "0.200862, 0.217897, 0.250016, 0.320064, 0.544619", \
            "0.241891, 0.258972, 0.291068, 0.361128, 0.585679", \
            "0.315883, 0.332963, 0.365139, 0.435271, 0.659828", \
            "0.447713, 0.464838, 0.497143, 0.567425, 0.791986", \
            "0.650934, 0.668139, 0.700551, 0.771062, 0.995737" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0211425, 0.0331493, 0.0615549, 0.139612, 0.428019", \
            "0.0210513, 0.0332233, 0.0615679, 0.139609, 0.428025", \
            "0.0209347, 0.0331909, 0.0615471, 0.139628, 0.428027", \
            "0.0211536, 0.0331741, 0.0615641, 0.139612, 0.428019", \
            "0.0212009, 0.0333402, 0.0615908, 0.139657, 0.428029", \
            "0.0214092, 0.033446, 0.0617561, 0.139663, 0.428004", \
            "0.0216536, 0.0338084, 0.0619732, 0.139756, 0.427965" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDL";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "-0.000188042, -0.000188017, -0.000188025, -0.000188011, -0.000188011", \
            "-0.000253149, -0.000253161, -0.000253138, -0.000253138, -0.000253136", \
            "-0.000390819, -0.000390841, -0.000390831, -0.000390831, -0.000390831", \
            "-0.00050342, -0.000503391, -0.000503382, -0.000503394, -0.000503386", \
            "-0.000599161, -0.000599067, -0.000599148, -0.000599097, -0.000599112", \
            "-0.0006147, -0.000614677, -0.000614671, -0.000614673, -0.000614671", \
            "-0.000480847, -0.000480811, -0.0004808, -0.000480801, -0.000480793" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00637498, 0.00637486, 0.00637496, 0.00637487, 0.00637493", \
            "0.00632873, 0.00632852, 0.00632854, 0.00632855, 0.00632856", \
            "0.00627186, 0.00627226, 0.00627216, 0.00627223, 0.0062722", \
            "0.0062571, 0.00625721, 0.00625724, 0.00625722, 0.00625723", \
            "0.00628099, 0.00628087, 0.00628087, 0.00628087, 0.00628087", \
            "0.00638166, 0.00638168, 0.00638162, 0.00638166, 0.00638167", \
            "0.0066097, 0.00660983, 0.00660986, 0.00660984, 0.00660984" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0555952, 0.0556429, 0.055866, 0.0560904, 0.0562175", \
            "0.0552505, 0.0552995, 0.0555234, 0.0557477, 0.0558755", \
            "0.0544576, 0.0545037, 0.0547078, 0.0549384, 0.0550853", \
            "0.056542, 0.0565521, 0.0567204, 0.0569713, 0.0571697", \
            "0.064196, 0.064126, 0.0642246, 0.0644604, 0.0647207", \
            "0.0801094, 0.079905, 0.079899, 0.0800626, 0.0803447", \
            "0.106905, 0.106533, 0.106394, 0.106463, 0.1067" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0340351, 0.0343024, 0.0346731, 0.0349231, 0.0350026", \
            "0.0337106, 0.0339732, 0.0343372, 0.0345885, 0.0346709", \
            "0.0332566, 0.0335142, 0.0338776, 0.0341199, 0.034207", \
            "0.0330491, 0.0333092, 0.0336688, 0.0339095, 0.0339982", \
            "0.0341102, 0.0343534, 0.0347119, 0.0349542, 0.0350458", \
            "0.0362346, 0.0364846, 0.0368282, 0.0370753, 0.037176", \
            "0.0392823, 0.0395145, 0.0398545, 0.0401044, 0.040214" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : "VDDL";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.000260135, 0.000260044, 0.000260073, 0.000260069, 0.000260072", \
            "0.000260033, 0.000260048, 0.000260062, 0.000260052, 0.000260055", \
            "0.000260007, 0.000260135, 0.000260088, 0.000260103, 0.0002601", \
            "0.000260064, 0.000260032, 0.000260036, 0.00026004, 0.000260036", \
            "0.000260078, 0.00026006, 0.000260031, 0.000260042, 0.000260039", \
            "0.000260062, 0.000260057, 0.000260038, 0.000260039, 0.000260039", \
            "0.00026009, 0.000260074, 0.000260066, 0.000260073, 0.00026007" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "-0.000260658, -0.000260629, -0.000260683, -0.00026065, -0.00026064", \
            "-0.000260283, -0.000260222, -0.000260185, -0.000260198, -0.000260227", \
            "-0.000260181, -0.000260461, -0.000260186, -0.000260276, -0.000260307", \
            "-0.000259855, -0.000259869, -0.000259825, -0.000259957, -0.000259921", \
            "-0.000260019, -0.000260095, -0.000259976, -0.0002601, -0.000260071", \
            "-0.000259932, -0.000260118, -0.000259986, -0.00026005, -0.00026005", \
            "-0.000260082, -0.000259988, -0.000260218, -0.00025998, -0.000260035" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : "VPWR";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.070998, 0.0709698, 0.0711251, 0.0713668, 0.0715391", \
            "0.0696894, 0.0696694, 0.0698302, 0.0700735, 0.0702467", \
            "0.0682941, 0.0682833, 0.0684483, 0.0686937, 0.0688661", \
            "0.0679035, 0.067893, 0.0680579, 0.0683029, 0.0684791", \
            "0.0695121, 0.0694837, 0.069625, 0.0698691, 0.0700721", \
            "0.0734977, 0.0734305, 0.0735344, 0.0737693, 0.0740087", \
            "0.0793776, 0.0792656, 0.0793306, 0.0795448, 0.0798119" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0312627, 0.031591, 0.031967, 0.0321501, 0.0322039", \
            "0.0312907, 0.0316378, 0.0320172, 0.032197, 0.0322494", \
            "0.0320275, 0.0323697, 0.0327379, 0.0329154, 0.0329669", \
            "0.0341731, 0.0344926, 0.0348573, 0.0350414, 0.0350925", \
            "0.0389307, 0.0392259, 0.0395927, 0.039802, 0.0398571", \
            "0.0483645, 0.0486487, 0.0490251, 0.0492776, 0.0493451", \
            "0.0633003, 0.0635566, 0.0639123, 0.0642176, 0.064326" \
          );
        }
      }
    }
  }
  cell ("tu_lsup_1") {
    area : 27.5264;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 1.32754;
    leakage_power () {
      when : "!A";
      related_pg_pin : "VDDL";
      value : 2.36769e-05;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : "VPWR";
      value : 0.00821605;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VDDL";
      value : 2.51817;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 0.12867;
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
      related_bias_pin : "VPB";
      std_cell_main_rail : true;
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
      capacitance : 0.0075082;
      rise_capacitance : 0.00821547;
      fall_capacitance : 0.00680094;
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
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0481306, 0.0689433, 0.122083, 0.269437, 0.783352", \
            "0.0591726, 0.0798692, 0.133067, 0.280543, 0.794488", \
            "0.0984655, 0.118778, 0.171961, 0.319826, 0.834093", \
            "0.150305, 0.170854, 0.223848, 0.371812, 0.886356", \
            "0.243408, 0.265205, 0.318238, 0.466127, 0.980885", \
            "0.414215, 0.439878, 0.493017, 0.640732, 1.15556", \
            "0.698545, 0.730081, 0.784219, 0.931281, 1.44609" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0211836, 0.0472111, 0.119607, 0.328253, 1.06069", \
            "0.0212561, 0.0472501, 0.119605, 0.328255, 1.06066", \
            "0.0214038, 0.0472717, 0.119604, 0.328262, 1.0607", \
            "0.0236619, 0.048043, 0.119651, 0.32827, 1.0607", \
            "0.0288125, 0.0504885, 0.120187, 0.32832, 1.0607", \
            "0.0388922, 0.056539, 0.121143, 0.328637, 1.0607", \
            "0.0522416, 0.0665687, 0.123233, 0.328773, 1.06096" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.299294, 0.317698, 0.35202, 0.42444, 0.649774", \
            "0.301229, 0.319579, 0.353854, 0.426247, 0.651601", \
            "0.322833, 0.341171, 0.375373, 0.44773, 0.673101", \
            "0.359901, 0.378201, 0.412393, 0.484741, 0.710124", \
            "0.424046, 0.44235, 0.476531, 0.548872, 0.774282", \
            "0.482691, 0.50113, 0.53551, 0.608371, 0.834517", \
            "0.503935, 0.522305, 0.556568, 0.629232, 0.855612" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02353, 0.0363637, 0.0651484, 0.14264, 0.429013", \
            "0.0235256, 0.0363594, 0.0651679, 0.142656, 0.429021", \
            "0.023645, 0.0363884, 0.065146, 0.142647, 0.429016", \
            "0.0237233, 0.0363323, 0.0651197, 0.142672, 0.429015", \
            "0.0235487, 0.0364118, 0.0652231, 0.142686, 0.429022", \
            "0.0238957, 0.0367212, 0.0657104, 0.143716, 0.429572", \
            "0.0238932, 0.0366319, 0.0655276, 0.143286, 0.430644" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDL";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "-0.000414912, -0.000414908, -0.0004149, -0.000414895, -0.000414894", \
            "-0.000488256, -0.000488253, -0.00048825, -0.000488239, -0.000488251", \
            "-0.000641038, -0.000641043, -0.000641046, -0.000641047, -0.000641047", \
            "-0.000754796, -0.000754795, -0.000754797, -0.000754798, -0.000754798", \
            "-0.000842354, -0.000842349, -0.00084235, -0.000842359, -0.000842359", \
            "-0.00084201, -0.00084202, -0.00084202, -0.00084198, -0.000842019", \
            "-0.00068843, -0.000688389, -0.00068837, -0.000688369, -0.000688366" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00571066, 0.00571072, 0.00571069, 0.0057107, 0.0057107", \
            "0.00566131, 0.00566135, 0.00566134, 0.00566134, 0.00566134", \
            "0.00560738, 0.00560737, 0.00560738, 0.00560738, 0.00560737", \
            "0.00559746, 0.00559744, 0.00559745, 0.00559745, 0.00559745", \
            "0.00562714, 0.00562711, 0.00562712, 0.00562712, 0.00562712", \
            "0.0057352, 0.00573521, 0.00573524, 0.00573528, 0.00573528", \
            "0.00597284, 0.00597281, 0.00597293, 0.00597302, 0.00597306" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0238203, 0.0241216, 0.0243648, 0.0244703, 0.0245057", \
            "0.0236291, 0.023915, 0.0241828, 0.0243187, 0.0243617", \
            "0.025005, 0.0252011, 0.0254702, 0.0257033, 0.0258251", \
            "0.0282717, 0.0283968, 0.0286274, 0.0288896, 0.0290813", \
            "0.0343265, 0.0343568, 0.0345125, 0.0347616, 0.0350141", \
            "0.045867, 0.0457637, 0.0458114, 0.0459986, 0.0462731", \
            "0.0656901, 0.0654298, 0.0653357, 0.0654132, 0.0656537" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0377529, 0.0380364, 0.0384765, 0.0387942, 0.0388311", \
            "0.0363464, 0.0366267, 0.0370371, 0.03734, 0.0373868", \
            "0.0351356, 0.0353881, 0.0357976, 0.0360761, 0.0361311", \
            "0.0347027, 0.0349629, 0.0353589, 0.0356327, 0.0356939", \
            "0.0357899, 0.0360444, 0.036426, 0.0366904, 0.036766", \
            "0.0372655, 0.0375116, 0.0378636, 0.0381279, 0.0382217", \
            "0.0396523, 0.0398845, 0.0402265, 0.0404834, 0.0405888" \
          );
        }
      }
    }
  }
}
