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
    cell_leakage_power : 0.0158551;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.0028695;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.0524369;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.0040006;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00411351;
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
      capacitance : 0.00167499;
      rise_capacitance : 0.00169571;
      fall_capacitance : 0.00165427;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00217207;
      rise_capacitance : 0.0021822;
      fall_capacitance : 0.00216194;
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
            "0.0799489, 0.105225, 0.167008, 0.339523, 0.943442", \
            "0.086238, 0.111498, 0.173358, 0.345928, 0.949839", \
            "0.104382, 0.129672, 0.191804, 0.364667, 0.968667", \
            "0.124315, 0.150446, 0.21327, 0.386349, 0.990452", \
            "0.150356, 0.177729, 0.241272, 0.415148, 1.01935", \
            "0.177452, 0.207687, 0.27253, 0.446526, 1.05142", \
            "0.19307, 0.228895, 0.296925, 0.471077, 1.07622" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0282753, 0.0576771, 0.142231, 0.388991, 1.25518", \
            "0.0283058, 0.0576682, 0.142226, 0.388992, 1.25518", \
            "0.0286376, 0.0578056, 0.142239, 0.388989, 1.25518", \
            "0.03034, 0.0593589, 0.142836, 0.38901, 1.25518", \
            "0.0336557, 0.0615562, 0.144138, 0.389676, 1.25518", \
            "0.0405916, 0.0667789, 0.146117, 0.390473, 1.25571", \
            "0.051551, 0.0769877, 0.150926, 0.391188, 1.25653" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.107031, 0.126884, 0.166832, 0.263633, 0.592175", \
            "0.114251, 0.134129, 0.174143, 0.270974, 0.599526", \
            "0.142601, 0.162397, 0.202466, 0.299376, 0.627959", \
            "0.18422, 0.204075, 0.244284, 0.341329, 0.669968", \
            "0.25019, 0.272256, 0.31467, 0.412944, 0.741621", \
            "0.342854, 0.369034, 0.415297, 0.516139, 0.846061", \
            "0.460602, 0.492247, 0.544453, 0.649001, 0.979353" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0246588, 0.0406127, 0.0820249, 0.202842, 0.641772", \
            "0.0246148, 0.0406667, 0.0820059, 0.202837, 0.641775", \
            "0.0246293, 0.0406958, 0.0820062, 0.202832, 0.641775", \
            "0.0252076, 0.0410326, 0.0821602, 0.202869, 0.641778", \
            "0.0304549, 0.0458597, 0.0858781, 0.204317, 0.641867", \
            "0.0396687, 0.0548709, 0.0927566, 0.208523, 0.643312", \
            "0.0510671, 0.0674616, 0.103493, 0.214058, 0.645561" \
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
            "0.130939, 0.156377, 0.218725, 0.391789, 0.996014", \
            "0.139544, 0.164975, 0.227307, 0.400381, 1.0046", \
            "0.173069, 0.198494, 0.260831, 0.433928, 1.03815", \
            "0.218464, 0.243886, 0.306276, 0.47942, 1.08367", \
            "0.289506, 0.315031, 0.377577, 0.55083, 1.15512", \
            "0.399231, 0.424942, 0.487691, 0.661076, 1.26547", \
            "0.550109, 0.576211, 0.639352, 0.81297, 1.41742" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0285133, 0.0578613, 0.142276, 0.388998, 1.25518", \
            "0.0286662, 0.0578239, 0.142257, 0.388998, 1.25518", \
            "0.0286637, 0.0578175, 0.142262, 0.388997, 1.25518", \
            "0.0285865, 0.057932, 0.1423, 0.388996, 1.25518", \
            "0.0289797, 0.0581717, 0.142508, 0.389028, 1.25518", \
            "0.0295902, 0.0587277, 0.14278, 0.389119, 1.25519", \
            "0.0309648, 0.0596536, 0.143422, 0.389267, 1.25521" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.126512, 0.146341, 0.18619, 0.282794, 0.61113", \
            "0.133298, 0.153108, 0.192952, 0.289556, 0.617893", \
            "0.15461, 0.174356, 0.214193, 0.310804, 0.639149", \
            "0.173811, 0.193578, 0.233452, 0.330094, 0.658443", \
            "0.195806, 0.215524, 0.255432, 0.352124, 0.680508", \
            "0.215358, 0.235092, 0.275104, 0.371897, 0.700281", \
            "0.218017, 0.238001, 0.278307, 0.3753, 0.703734" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0232167, 0.0391373, 0.0808131, 0.202093, 0.641334", \
            "0.0232179, 0.0391331, 0.0808152, 0.202095, 0.641334", \
            "0.0230506, 0.0392889, 0.0807562, 0.2021, 0.641336", \
            "0.0232292, 0.0393751, 0.0808507, 0.202101, 0.641336", \
            "0.0233724, 0.0394134, 0.0809543, 0.202137, 0.641342", \
            "0.0236083, 0.039703, 0.0810746, 0.202162, 0.641322", \
            "0.0245619, 0.0403019, 0.0815682, 0.202327, 0.6413" \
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
            "0.00753131, 0.00769408, 0.00773714, 0.00768098, 0.00763148", \
            "0.00743778, 0.00759571, 0.00765344, 0.00760754, 0.00755588", \
            "0.00721967, 0.00736272, 0.00747164, 0.00748298, 0.00744788", \
            "0.0071109, 0.00724055, 0.00737552, 0.00743168, 0.00741908", \
            "0.00712517, 0.00723157, 0.0073703, 0.00746624, 0.00748388", \
            "0.00750015, 0.00756061, 0.00767306, 0.00778736, 0.00783668", \
            "0.00861206, 0.00859232, 0.00861032, 0.00868394, 0.00874388" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0114218, 0.0115737, 0.0116694, 0.0116863, 0.011684", \
            "0.0112326, 0.0113946, 0.0115057, 0.0115275, 0.0115263", \
            "0.0110395, 0.0111843, 0.0113133, 0.01136, 0.0113672", \
            "0.0110194, 0.0111312, 0.0112758, 0.0113572, 0.011381", \
            "0.0112048, 0.0113002, 0.0114353, 0.0115402, 0.0115794", \
            "0.0118656, 0.0119148, 0.0120285, 0.0121318, 0.0121696", \
            "0.0132799, 0.0132723, 0.0133403, 0.0134203, 0.0134278" \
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
            "0.0175444, 0.0177133, 0.0178557, 0.017907, 0.0179167", \
            "0.017289, 0.0174552, 0.0175986, 0.0176499, 0.0176593", \
            "0.0170435, 0.0172136, 0.0173587, 0.0174143, 0.0174235", \
            "0.016947, 0.017104, 0.0172516, 0.0173187, 0.0173317", \
            "0.0169351, 0.0170806, 0.0172316, 0.0173148, 0.0173371", \
            "0.0171027, 0.0172397, 0.017392, 0.0174946, 0.0175333", \
            "0.0176047, 0.0177248, 0.0178744, 0.0179925, 0.0180463" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0104121, 0.0107651, 0.0110576, 0.0111764, 0.0112175", \
            "0.0101788, 0.0105221, 0.0108042, 0.0109256, 0.0109676", \
            "0.00960431, 0.0099345, 0.010224, 0.0103494, 0.0103928", \
            "0.00934417, 0.00966056, 0.00995543, 0.0100881, 0.0101352", \
            "0.0092446, 0.00954271, 0.00983003, 0.00997961, 0.0100361", \
            "0.00938242, 0.00965521, 0.00995182, 0.0101274, 0.0101994", \
            "0.00991006, 0.0101553, 0.0104533, 0.0106614, 0.0107564" \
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
      value : 0.000570595;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00231986;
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
      capacitance : 0.00177802;
      rise_capacitance : 0.0018037;
      fall_capacitance : 0.00175234;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00225607;
      rise_capacitance : 0.00229157;
      fall_capacitance : 0.00222058;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
    }
    pin ("X") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A | ISO";
      max_capacitance : 0.0882007;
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
            "0.0583362, 0.0886866, 0.16789, 0.390547, 1.16813", \
            "0.065726, 0.0959557, 0.175263, 0.398004, 1.17559", \
            "0.0885097, 0.118441, 0.197853, 0.421044, 1.19887", \
            "0.108482, 0.138764, 0.218316, 0.441689, 1.21974", \
            "0.132109, 0.163398, 0.242749, 0.466496, 1.24476", \
            "0.155367, 0.190224, 0.269556, 0.493115, 1.27181", \
            "0.166859, 0.209026, 0.290419, 0.513597, 1.29261" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.027135, 0.0679292, 0.185192, 0.521148, 1.69703", \
            "0.0271144, 0.0679257, 0.185196, 0.521151, 1.69703", \
            "0.0280841, 0.0681622, 0.185196, 0.52115, 1.69703", \
            "0.0300871, 0.0692645, 0.185564, 0.52115, 1.69703", \
            "0.0346463, 0.0710724, 0.186233, 0.521574, 1.69703", \
            "0.043332, 0.0764383, 0.18711, 0.522181, 1.69726", \
            "0.0550504, 0.0880391, 0.190876, 0.522888, 1.69794" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.104614, 0.128353, 0.173094, 0.273817, 0.602739", \
            "0.109362, 0.133104, 0.177862, 0.278595, 0.607524", \
            "0.133354, 0.156983, 0.201766, 0.302536, 0.631483", \
            "0.168887, 0.192887, 0.23798, 0.338909, 0.667884", \
            "0.219916, 0.246174, 0.293952, 0.397533, 0.726676", \
            "0.289334, 0.319986, 0.371692, 0.477767, 0.810271", \
            "0.378386, 0.413993, 0.472479, 0.582644, 0.915361" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0258866, 0.0443195, 0.0870305, 0.205435, 0.640012", \
            "0.0259233, 0.0443629, 0.0870349, 0.205408, 0.640015", \
            "0.025857, 0.0444083, 0.0870284, 0.205405, 0.640015", \
            "0.027655, 0.0453202, 0.0875309, 0.205578, 0.640021", \
            "0.0330623, 0.0505878, 0.0926431, 0.208803, 0.640223", \
            "0.0420597, 0.0602017, 0.0996877, 0.213973, 0.643557", \
            "0.0525211, 0.072873, 0.111594, 0.220082, 0.64691" \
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
            "0.0659215, 0.0956869, 0.174126, 0.396344, 1.17381", \
            "0.0730285, 0.102792, 0.181345, 0.403586, 1.18101", \
            "0.0978674, 0.127461, 0.206184, 0.428724, 1.2062", \
            "0.121924, 0.151938, 0.230893, 0.453589, 1.23119", \
            "0.150402, 0.181258, 0.260208, 0.483285, 1.26101", \
            "0.177086, 0.210859, 0.289753, 0.512755, 1.29081", \
            "0.185547, 0.225579, 0.305628, 0.527964, 1.30623" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0280069, 0.0684945, 0.185508, 0.521331, 1.69716", \
            "0.0280132, 0.0685072, 0.185505, 0.521331, 1.69716", \
            "0.0283032, 0.0685797, 0.185477, 0.521323, 1.69716", \
            "0.0301312, 0.0695244, 0.185748, 0.521331, 1.69716", \
            "0.0339121, 0.0710137, 0.186383, 0.521723, 1.69717", \
            "0.0418506, 0.0754073, 0.187038, 0.522295, 1.69742", \
            "0.0527088, 0.0850601, 0.189444, 0.522535, 1.69809" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.12664, 0.150221, 0.194546, 0.294943, 0.623657", \
            "0.134362, 0.157945, 0.202324, 0.302751, 0.631481", \
            "0.16399, 0.187501, 0.231947, 0.332414, 0.66115", \
            "0.204217, 0.227793, 0.272427, 0.372992, 0.701751", \
            "0.272716, 0.298376, 0.34553, 0.447371, 0.776217", \
            "0.38291, 0.411745, 0.462808, 0.568802, 0.899841", \
            "0.533381, 0.567803, 0.625913, 0.737386, 1.07062" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0260188, 0.0444076, 0.0872649, 0.205563, 0.640017", \
            "0.0259481, 0.0444842, 0.0872629, 0.205546, 0.640022", \
            "0.0258873, 0.0445095, 0.0872221, 0.205519, 0.640023", \
            "0.0263674, 0.0445756, 0.0872957, 0.205551, 0.640016", \
            "0.0298091, 0.0485554, 0.0906702, 0.206851, 0.640093", \
            "0.0359872, 0.0552805, 0.0973476, 0.212783, 0.641819", \
            "0.0470881, 0.0682134, 0.10948, 0.22005, 0.645498" \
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
            "0.00425185, 0.0045587, 0.00476391, 0.00483753, 0.00485337", \
            "0.00416495, 0.00444503, 0.00466707, 0.00475509, 0.00477417", \
            "0.00388364, 0.00408884, 0.00433569, 0.00449823, 0.00455457", \
            "0.00381026, 0.00395789, 0.00418341, 0.00438375, 0.00447897", \
            "0.00400613, 0.00408938, 0.00426927, 0.00448113, 0.00461937", \
            "0.00482918, 0.00481484, 0.00490575, 0.00509241, 0.00525837", \
            "0.00674091, 0.00659473, 0.00647751, 0.00654195, 0.00668397" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0108581, 0.0110029, 0.0111039, 0.0111433, 0.0111577", \
            "0.010641, 0.0107821, 0.0108933, 0.0109344, 0.0109505", \
            "0.0105034, 0.0106318, 0.0107455, 0.0108015, 0.0108236", \
            "0.0105884, 0.010687, 0.0108053, 0.0108763, 0.0109083", \
            "0.0110008, 0.0110372, 0.0111378, 0.0112114, 0.0112479", \
            "0.0120386, 0.0119802, 0.0120331, 0.0120858, 0.0121145", \
            "0.0140521, 0.0138666, 0.0138459, 0.0138554, 0.0138619" \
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
            "0.00465035, 0.00476906, 0.00480365, 0.00477953, 0.00475019", \
            "0.00446693, 0.00459232, 0.00464507, 0.00462365, 0.00458819", \
            "0.00414638, 0.00424533, 0.00433385, 0.00435905, 0.00433079", \
            "0.00397281, 0.00404702, 0.00413873, 0.00419417, 0.00418499", \
            "0.00390851, 0.00394297, 0.00401633, 0.00408545, 0.00409859", \
            "0.00410516, 0.00408495, 0.00411497, 0.00417383, 0.00419399", \
            "0.00469835, 0.00461586, 0.00457649, 0.00459611, 0.00458819" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0137757, 0.0138821, 0.013859, 0.0137825, 0.0137351", \
            "0.013551, 0.0136574, 0.0136417, 0.0135761, 0.0135317", \
            "0.0133551, 0.0134502, 0.0134549, 0.0134025, 0.0133609", \
            "0.0132555, 0.0133465, 0.01339, 0.0133621, 0.0133282", \
            "0.0132064, 0.0132851, 0.0133588, 0.0133639, 0.0133415", \
            "0.0132567, 0.0132668, 0.0133446, 0.0133822, 0.013381", \
            "0.0135975, 0.0134846, 0.0135081, 0.0135517, 0.0135806" \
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
    cell_leakage_power : 1.31527;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VDDL";
      value : 2.36478e-05;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.0164165;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VDDL";
      value : 2.51804;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.189664;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VDDL";
      value : 2.36811e-05;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00894085;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VDDL";
      value : 2.51804;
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
      capacitance : 0.00464273;
      rise_capacitance : 0.00493484;
      fall_capacitance : 0.00435061;
      max_transition : 1.5;
      input_signal_level : "VDDL";
      input_voltage_range (1.08, 1.32);
      level_shifter_data_pin : true;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00219111;
      rise_capacitance : 0.00229456;
      fall_capacitance : 0.00208765;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
      level_shifter_enable_pin : true;
    }
    pin ("X") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A & !ISO";
      output_voltage_range (1.6, 1.95);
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
            "0.130591, 0.172889, 0.259037, 0.45944, 1.14393", \
            "0.138382, 0.18053, 0.266448, 0.466799, 1.15128", \
            "0.165167, 0.206637, 0.291673, 0.491874, 1.17641", \
            "0.210006, 0.250564, 0.334817, 0.535061, 1.21985", \
            "0.304623, 0.346148, 0.430196, 0.630473, 1.31565", \
            "0.482506, 0.529115, 0.615975, 0.816283, 1.50167", \
            "0.778525, 0.834095, 0.925206, 1.12588, 1.81115" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0460108, 0.0856036, 0.173401, 0.432702, 1.38724", \
            "0.0457682, 0.0853649, 0.173145, 0.432664, 1.38724", \
            "0.0449017, 0.0843354, 0.172301, 0.432543, 1.38724", \
            "0.0442262, 0.0835233, 0.171709, 0.432445, 1.38724", \
            "0.0484928, 0.0855959, 0.17207, 0.432466, 1.38724", \
            "0.0603172, 0.0946707, 0.176072, 0.432893, 1.38724", \
            "0.079894, 0.109776, 0.182226, 0.434015, 1.38732" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.368281, 0.393019, 0.435824, 0.518379, 0.76947", \
            "0.373127, 0.397854, 0.440617, 0.523181, 0.774278", \
            "0.3964, 0.421104, 0.463838, 0.546391, 0.797494", \
            "0.433432, 0.458124, 0.500859, 0.583404, 0.83451", \
            "0.502858, 0.527548, 0.57028, 0.652818, 0.903929", \
            "0.577855, 0.602567, 0.645333, 0.727943, 0.979136", \
            "0.618914, 0.64355, 0.686231, 0.768837, 1.02015" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0319942, 0.0480561, 0.0794339, 0.164033, 0.487507", \
            "0.0319566, 0.048088, 0.0793631, 0.164002, 0.487503", \
            "0.0319351, 0.0480778, 0.0793519, 0.163998, 0.487503", \
            "0.0319662, 0.0480576, 0.0793842, 0.164015, 0.487501", \
            "0.0319576, 0.0480252, 0.0794168, 0.164029, 0.487506", \
            "0.0320293, 0.0481208, 0.0795127, 0.164125, 0.487575", \
            "0.0319534, 0.0480422, 0.0794365, 0.164095, 0.48788" \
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
            "0.220373, 0.264336, 0.353582, 0.554943, 1.23966", \
            "0.226957, 0.27048, 0.359, 0.56018, 1.24489", \
            "0.257322, 0.300377, 0.388123, 0.58912, 1.27382", \
            "0.303772, 0.346635, 0.43408, 0.635008, 1.31972", \
            "0.392591, 0.435362, 0.522608, 0.723551, 1.4084", \
            "0.533825, 0.577086, 0.664688, 0.865879, 1.55096", \
            "0.725534, 0.769613, 0.857708, 1.05924, 1.7446" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0481888, 0.089482, 0.177266, 0.433322, 1.38724", \
            "0.0477548, 0.088676, 0.176425, 0.433183, 1.38724", \
            "0.0471657, 0.0877839, 0.175542, 0.433036, 1.38724", \
            "0.0470974, 0.0874572, 0.17519, 0.43299, 1.38724", \
            "0.0472222, 0.0875431, 0.175216, 0.432986, 1.38724", \
            "0.0486628, 0.088769, 0.176015, 0.433244, 1.38724", \
            "0.0508115, 0.0906043, 0.177028, 0.433717, 1.3873" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.187289, 0.206669, 0.243093, 0.321902, 0.571766", \
            "0.195294, 0.214674, 0.251106, 0.329914, 0.579777", \
            "0.224642, 0.243993, 0.280393, 0.359182, 0.609036", \
            "0.265885, 0.285229, 0.321607, 0.4004, 0.650247", \
            "0.340203, 0.359562, 0.396021, 0.474864, 0.72471", \
            "0.471239, 0.490612, 0.52715, 0.606123, 0.85598", \
            "0.673387, 0.692817, 0.729463, 0.808678, 1.0586" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02399, 0.0378115, 0.0705078, 0.159529, 0.486273", \
            "0.0238244, 0.0377512, 0.0705026, 0.159552, 0.486279", \
            "0.02378, 0.037842, 0.0704632, 0.159563, 0.486281", \
            "0.0239724, 0.0378194, 0.0705159, 0.159524, 0.486272", \
            "0.0239827, 0.0379879, 0.0704981, 0.15958, 0.486283", \
            "0.0242494, 0.0380893, 0.0706375, 0.159555, 0.486277", \
            "0.0244705, 0.0382762, 0.0708391, 0.159635, 0.486199" \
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
            "-0.00019622, -0.000196234, -0.00019623, -0.000196226, -0.00019623", \
            "-0.000259425, -0.000259432, -0.000259436, -0.000259441, -0.00025944", \
            "-0.000390592, -0.00039059, -0.000390586, -0.000390594, -0.000390592", \
            "-0.000500547, -0.000500554, -0.000500569, -0.000500563, -0.000500563", \
            "-0.000595398, -0.000595374, -0.000595393, -0.00059538, -0.000595387", \
            "-0.000613556, -0.000613567, -0.000613575, -0.000613578, -0.000613576", \
            "-0.000482784, -0.000482791, -0.000482788, -0.000482797, -0.000482793" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00636558, 0.00636563, 0.00636566, 0.0063657, 0.00636569", \
            "0.00632666, 0.00632656, 0.00632672, 0.0063267, 0.0063267", \
            "0.00627097, 0.00627107, 0.00627098, 0.00627103, 0.00627103", \
            "0.00625574, 0.00625588, 0.00625576, 0.00625579, 0.00625579", \
            "0.00627848, 0.00627834, 0.00627847, 0.00627845, 0.00627844", \
            "0.00637786, 0.00637793, 0.00637794, 0.00637798, 0.00637796", \
            "0.00660397, 0.00660403, 0.00660392, 0.0066039, 0.0066039" \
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
            "0.0574762, 0.0574788, 0.057675, 0.0578863, 0.0580049", \
            "0.0569665, 0.0569742, 0.0571729, 0.0573844, 0.0575045", \
            "0.0556123, 0.0556282, 0.0558217, 0.0560373, 0.0561671", \
            "0.0564677, 0.056452, 0.0566202, 0.0568641, 0.0570383", \
            "0.0629828, 0.0628847, 0.0629823, 0.0632276, 0.0634697", \
            "0.0780772, 0.0778274, 0.0777991, 0.0779709, 0.0782549", \
            "0.103989, 0.103538, 0.103347, 0.103405, 0.103649" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0338946, 0.0341473, 0.0345282, 0.034785, 0.0348648", \
            "0.033604, 0.0338544, 0.0342364, 0.0344893, 0.0345717", \
            "0.0331944, 0.0334442, 0.0338127, 0.0340645, 0.03415", \
            "0.0329794, 0.0332307, 0.0335958, 0.0338445, 0.033932", \
            "0.0338955, 0.0341401, 0.0345094, 0.0347557, 0.0348457", \
            "0.0358231, 0.0360621, 0.0364165, 0.0366678, 0.0367661", \
            "0.0385999, 0.0388361, 0.0391799, 0.0394335, 0.0395424" \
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
            "0.000260222, 0.000260236, 0.000260211, 0.000260219, 0.000260216", \
            "0.000260104, 0.000260085, 0.0002601, 0.000260088, 0.000260088", \
            "0.000260088, 0.000260061, 0.000260088, 0.000260078, 0.00026008", \
            "0.000260067, 0.000260086, 0.00026008, 0.000260099, 0.000260094", \
            "0.000260013, 0.000260036, 0.000260003, 0.000260004, 0.000260007", \
            "0.00026009, 0.000260093, 0.000260084, 0.000260079, 0.000260084", \
            "0.000260066, 0.000260075, 0.000260055, 0.000260066, 0.00026006" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "-0.000260859, -0.000260995, -0.000260875, -0.00026091, -0.000260913", \
            "-0.000260438, -0.000260137, -0.000260301, -0.000260254, -0.000260245", \
            "-0.000260468, -0.000260212, -0.000260337, -0.000260294, -0.00026029", \
            "-0.000259948, -0.00026007, -0.000260007, -0.000259992, -0.000260006", \
            "-0.00026032, -0.000259944, -0.000260061, -0.000260083, -0.00026007", \
            "-0.000260121, -0.000260032, -0.000260088, -0.000260048, -0.00026006", \
            "-0.000259914, -0.00026016, -0.00026003, -0.000260058, -0.000260067" \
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
            "0.0734876, 0.0734086, 0.073531, 0.0737538, 0.0739043", \
            "0.0719803, 0.0719094, 0.0720406, 0.0722658, 0.0724175", \
            "0.0703997, 0.070338, 0.070478, 0.0707062, 0.0708569", \
            "0.0698597, 0.0698014, 0.0699416, 0.0701715, 0.0703259", \
            "0.0710297, 0.0709564, 0.0710754, 0.0713087, 0.0714869", \
            "0.0744267, 0.0743147, 0.074395, 0.0746259, 0.0748421", \
            "0.079521, 0.079363, 0.0794024, 0.0796186, 0.0798659" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0310117, 0.0313473, 0.0317346, 0.031924, 0.031981", \
            "0.0310463, 0.031377, 0.0317589, 0.0319508, 0.0320077", \
            "0.0318151, 0.03214, 0.0325131, 0.0327016, 0.0327561", \
            "0.0337751, 0.0340906, 0.0344665, 0.0346567, 0.0347088", \
            "0.0382035, 0.0385149, 0.0388905, 0.0390979, 0.039151", \
            "0.0469459, 0.0472324, 0.0476117, 0.0478617, 0.0479218", \
            "0.0608833, 0.0611477, 0.0615198, 0.0618166, 0.0619093" \
          );
        }
      }
    }
  }
  cell ("tu_lsup_1") {
    area : 27.5264;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 1.32748;
    leakage_power () {
      when : "!A";
      related_pg_pin : "VDDL";
      value : 2.36478e-05;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : "VPWR";
      value : 0.00821536;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VDDL";
      value : 2.51804;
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
      capacitance : 0.00784;
      rise_capacitance : 0.00867467;
      fall_capacitance : 0.00700533;
      max_transition : 1.5;
      input_signal_level : "VDDL";
      input_voltage_range (1.08, 1.32);
      level_shifter_data_pin : true;
    }
    pin ("X") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      output_voltage_range (1.6, 1.95);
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
            "0.0719825, 0.0948184, 0.152724, 0.313342, 0.873794", \
            "0.0801876, 0.102967, 0.160925, 0.321597, 0.882042", \
            "0.117094, 0.139646, 0.197598, 0.358565, 0.919188", \
            "0.169937, 0.192624, 0.250462, 0.411553, 0.972397", \
            "0.264421, 0.28853, 0.346557, 0.507536, 1.06852", \
            "0.435646, 0.46446, 0.52294, 0.683792, 1.24465", \
            "0.718921, 0.755765, 0.81623, 0.976276, 1.5369" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0243374, 0.0526856, 0.13187, 0.361161, 1.16642", \
            "0.0244872, 0.0526055, 0.131868, 0.361156, 1.16643", \
            "0.0244573, 0.0527689, 0.131893, 0.361163, 1.16642", \
            "0.0262537, 0.0533475, 0.131963, 0.361167, 1.16642", \
            "0.0319035, 0.0560781, 0.132609, 0.361191, 1.16643", \
            "0.0433302, 0.0635215, 0.134071, 0.361559, 1.16643", \
            "0.059903, 0.077184, 0.1374, 0.361785, 1.1667" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.337139, 0.357881, 0.39668, 0.47846, 0.731678", \
            "0.338206, 0.358896, 0.397655, 0.47941, 0.732646", \
            "0.358032, 0.378704, 0.417405, 0.499134, 0.752389", \
            "0.393646, 0.414306, 0.452965, 0.534678, 0.787945", \
            "0.457263, 0.477911, 0.516564, 0.598269, 0.851559", \
            "0.515503, 0.536291, 0.575207, 0.657577, 0.911423", \
            "0.53664, 0.557369, 0.596133, 0.678238, 0.93277" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.026672, 0.0412028, 0.0745337, 0.164077, 0.492663", \
            "0.0266997, 0.0411838, 0.0745397, 0.164094, 0.492665", \
            "0.0266008, 0.0412618, 0.074562, 0.164092, 0.492664", \
            "0.0266663, 0.0412109, 0.0744985, 0.164102, 0.492663", \
            "0.0266741, 0.0412311, 0.0746025, 0.164125, 0.492667", \
            "0.0269416, 0.0415763, 0.0752001, 0.165194, 0.492988", \
            "0.0268646, 0.0415249, 0.0749575, 0.164884, 0.494671" \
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
            "-0.000421382, -0.000421382, -0.000421398, -0.000421406, -0.00042141", \
            "-0.000493926, -0.000493921, -0.0004939, -0.000493891, -0.000493887", \
            "-0.00063658, -0.000636585, -0.000636595, -0.000636604, -0.000636608", \
            "-0.000749125, -0.000749108, -0.000749096, -0.00074909, -0.000749084", \
            "-0.000834488, -0.000834475, -0.000834468, -0.000834469, -0.000834466", \
            "-0.000834627, -0.000834638, -0.000834649, -0.000834619, -0.000834616", \
            "-0.000681147, -0.000681115, -0.000681063, -0.000681061, -0.000681052" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00570438, 0.00570426, 0.00570432, 0.00570431, 0.0057043", \
            "0.00566436, 0.00566423, 0.0056643, 0.00566429, 0.00566428", \
            "0.00560948, 0.00560964, 0.0056096, 0.00560959, 0.00560962", \
            "0.00559667, 0.00559675, 0.00559676, 0.00559673, 0.00559673", \
            "0.00562374, 0.00562391, 0.00562388, 0.00562386, 0.00562387", \
            "0.00572998, 0.00572984, 0.00572992, 0.00572993, 0.00572986", \
            "0.0059649, 0.00596498, 0.00596514, 0.00596519, 0.00596496" \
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
            "0.0238379, 0.0240687, 0.0242732, 0.0243515, 0.0243707", \
            "0.0236133, 0.0238298, 0.0240455, 0.0241353, 0.0241547", \
            "0.0246985, 0.0248645, 0.0250769, 0.0252309, 0.0252869", \
            "0.0276332, 0.0277362, 0.0279164, 0.0280989, 0.0282047", \
            "0.0335189, 0.0335273, 0.0336377, 0.0338031, 0.0339449", \
            "0.0447696, 0.044633, 0.0446315, 0.0447257, 0.0448529", \
            "0.0639128, 0.0635943, 0.0634331, 0.0634005, 0.0634361" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0373609, 0.0376354, 0.0380787, 0.0383871, 0.0384269", \
            "0.0363239, 0.0365862, 0.0370144, 0.0373103, 0.0373575", \
            "0.03518, 0.035443, 0.0358426, 0.0361238, 0.0361801", \
            "0.0347021, 0.0349572, 0.0353526, 0.0356255, 0.0356876", \
            "0.0356104, 0.0358665, 0.0362449, 0.0365117, 0.0365851", \
            "0.036856, 0.037095, 0.0374572, 0.0377193, 0.0378098", \
            "0.0390039, 0.0392345, 0.0395789, 0.0398334, 0.0399363" \
          );
        }
      }
    }
  }
}
