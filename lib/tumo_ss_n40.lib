/* written by tumo char from the extracted netlists at ss_n40; make views renews it */
library ("tumo_ss_n40") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : -40;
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
  operating_conditions ("ss_n40") {
    process : 1;
    temperature : -40;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_n40";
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
    cell_leakage_power : 0.000833866;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.000395062;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.00169216;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.000624034;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.000624212;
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
      capacitance : 0.00151443;
      rise_capacitance : 0.0015862;
      fall_capacitance : 0.00144267;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00190732;
      rise_capacitance : 0.00200458;
      fall_capacitance : 0.00181006;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
    }
    pin ("X") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A & !ISO";
      max_capacitance : 0.0672723;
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
            "0.125974, 0.169509, 0.283273, 0.605439, 1.73409", \
            "0.135386, 0.178925, 0.29284, 0.615059, 1.74364", \
            "0.162799, 0.206261, 0.320499, 0.643091, 1.7717", \
            "0.200432, 0.243942, 0.358436, 0.681395, 1.81016", \
            "0.265649, 0.310072, 0.425181, 0.748469, 1.87748", \
            "0.370918, 0.416332, 0.532025, 0.856299, 1.98554", \
            "0.516146, 0.563535, 0.679624, 1.00423, 2.1343" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0453247, 0.0981603, 0.249521, 0.685604, 2.21278", \
            "0.0453731, 0.0981433, 0.249512, 0.6856, 2.21278", \
            "0.0453378, 0.0981687, 0.249501, 0.685601, 2.21278", \
            "0.0455321, 0.0982435, 0.249503, 0.685601, 2.21278", \
            "0.0475601, 0.0999256, 0.25006, 0.6856, 2.21278", \
            "0.0504344, 0.101698, 0.251598, 0.686429, 2.21278", \
            "0.0559379, 0.105274, 0.252564, 0.687761, 2.2132" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.183713, 0.209673, 0.262104, 0.388446, 0.815549", \
            "0.193402, 0.219402, 0.27191, 0.398273, 0.825377", \
            "0.229542, 0.255505, 0.308079, 0.434494, 0.861601", \
            "0.283482, 0.309368, 0.361988, 0.48848, 0.915611", \
            "0.392841, 0.418711, 0.471452, 0.598097, 1.0253", \
            "0.598668, 0.626558, 0.681213, 0.808629, 1.23594", \
            "0.89758, 0.930234, 0.989822, 1.12096, 1.54929" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0326249, 0.053808, 0.10666, 0.25914, 0.814077", \
            "0.032661, 0.0538604, 0.106668, 0.259142, 0.814074", \
            "0.0326103, 0.0538259, 0.106623, 0.259117, 0.814075", \
            "0.0326208, 0.0539107, 0.106642, 0.259119, 0.814073", \
            "0.0328372, 0.0540182, 0.106707, 0.259138, 0.814079", \
            "0.037796, 0.0584331, 0.109678, 0.260009, 0.814144", \
            "0.048735, 0.0692361, 0.11898, 0.265774, 0.815352" \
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
            "0.234695, 0.278408, 0.393134, 0.716283, 1.84535", \
            "0.245311, 0.289016, 0.403743, 0.726892, 1.85596", \
            "0.286226, 0.329935, 0.444663, 0.767818, 1.89688", \
            "0.346845, 0.390548, 0.505269, 0.828439, 1.95751", \
            "0.4692, 0.512899, 0.627618, 0.950836, 2.07993", \
            "0.700198, 0.743941, 0.858713, 1.18208, 2.31127", \
            "1.05634, 1.10026, 1.21521, 1.53879, 2.66811" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0456283, 0.0982876, 0.24955, 0.685605, 2.21278", \
            "0.0456174, 0.0982933, 0.249549, 0.685604, 2.21278", \
            "0.0455531, 0.0983206, 0.249542, 0.685602, 2.21278", \
            "0.0456136, 0.0982977, 0.249548, 0.685604, 2.21278", \
            "0.0456365, 0.098282, 0.249551, 0.685605, 2.21278", \
            "0.0457653, 0.0985045, 0.249578, 0.685601, 2.21278", \
            "0.0463272, 0.0989338, 0.249858, 0.685666, 2.21278" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.208195, 0.234252, 0.286529, 0.412435, 0.839035", \
            "0.217694, 0.243722, 0.295999, 0.421907, 0.84851", \
            "0.248904, 0.274857, 0.327095, 0.453007, 0.879615", \
            "0.290557, 0.316456, 0.36869, 0.494606, 0.921215", \
            "0.356944, 0.382848, 0.435109, 0.561042, 0.987653", \
            "0.461006, 0.486888, 0.539225, 0.66522, 1.09186", \
            "0.606361, 0.632265, 0.684707, 0.810809, 1.23742" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0316985, 0.0526479, 0.105466, 0.258137, 0.813295", \
            "0.0316173, 0.052668, 0.105466, 0.258124, 0.813297", \
            "0.0316979, 0.0526405, 0.105456, 0.258136, 0.813297", \
            "0.0316785, 0.0526754, 0.105489, 0.258136, 0.813294", \
            "0.0318284, 0.0527912, 0.105535, 0.258143, 0.813295", \
            "0.0318493, 0.0529357, 0.105638, 0.258212, 0.813306", \
            "0.0320636, 0.0530947, 0.105757, 0.258236, 0.813291" \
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
            "0.00578499, 0.00587304, 0.00588318, 0.0058307, 0.00578398", \
            "0.00573754, 0.0058283, 0.0058523, 0.00580414, 0.00575198", \
            "0.00565901, 0.0057425, 0.00579326, 0.00577598, 0.00572478", \
            "0.00557221, 0.00565483, 0.0057259, 0.0057387, 0.00569918", \
            "0.00547619, 0.00555266, 0.0056355, 0.00567902, 0.00565918", \
            "0.00539142, 0.00546058, 0.00554398, 0.00561342, 0.00561758", \
            "0.00532912, 0.00539091, 0.00546894, 0.0055515, 0.00556318" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00885608, 0.00897126, 0.00902345, 0.00902283, 0.00901524", \
            "0.0087674, 0.00888822, 0.00895008, 0.00895049, 0.00894128", \
            "0.00862601, 0.00874355, 0.00881926, 0.0088284, 0.00881812", \
            "0.0085456, 0.00865299, 0.00873798, 0.00876267, 0.00875705", \
            "0.00845222, 0.00855108, 0.00865076, 0.00870392, 0.00871427", \
            "0.0083646, 0.00845744, 0.00856361, 0.00864448, 0.00868326", \
            "0.00829884, 0.00838296, 0.00848758, 0.00858609, 0.0086728" \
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
            "0.0134243, 0.0135185, 0.013607, 0.0136361, 0.0136224", \
            "0.0133069, 0.0134013, 0.0134904, 0.0135195, 0.0135056", \
            "0.0131683, 0.0132627, 0.013352, 0.0133816, 0.013368", \
            "0.0130909, 0.0131848, 0.0132731, 0.0133038, 0.0132896", \
            "0.0130011, 0.0130944, 0.0131825, 0.0132176, 0.0132016", \
            "0.0129045, 0.0129918, 0.0130816, 0.0131294, 0.013112", \
            "0.0128159, 0.0128976, 0.0129886, 0.0130504, 0.0129936" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00829366, 0.00851326, 0.00865756, 0.00869569, 0.00869988", \
            "0.00820617, 0.00842105, 0.00856679, 0.00860478, 0.00860878", \
            "0.00794001, 0.00814867, 0.00829187, 0.00833161, 0.00833729", \
            "0.00773468, 0.00793915, 0.00808159, 0.00812417, 0.0081303", \
            "0.00753855, 0.00773651, 0.00788225, 0.00792932, 0.00793652", \
            "0.0073775, 0.00756435, 0.0077142, 0.00777003, 0.00778017", \
            "0.00724535, 0.00742246, 0.00757807, 0.00764801, 0.00766473" \
          );
        }
      }
    }
  }
  cell ("tu_iso1_1") {
    area : 6.256;
    is_isolation_cell : true;
    cell_leakage_power : 0.000385904;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.000513319;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.000513333;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 1.16303e-05;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.000505333;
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
      capacitance : 0.00159379;
      rise_capacitance : 0.00169618;
      fall_capacitance : 0.0014914;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00197502;
      rise_capacitance : 0.00211011;
      fall_capacitance : 0.00183993;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
    }
    pin ("X") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A | ISO";
      max_capacitance : 0.0502218;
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
            "0.0940192, 0.149264, 0.296501, 0.712053, 2.16434", \
            "0.103708, 0.158896, 0.306326, 0.721915, 2.17412", \
            "0.136462, 0.191096, 0.338836, 0.755098, 2.20751", \
            "0.17928, 0.233648, 0.381331, 0.798057, 2.25086", \
            "0.246221, 0.300869, 0.448533, 0.865453, 2.31873", \
            "0.351138, 0.406147, 0.553683, 0.970883, 2.42452", \
            "0.495742, 0.552951, 0.699822, 1.1171, 2.57105" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0454733, 0.117896, 0.322519, 0.907344, 2.95421", \
            "0.0454687, 0.117923, 0.32252, 0.907341, 2.95421", \
            "0.0454807, 0.117918, 0.322526, 0.90734, 2.95421", \
            "0.0461402, 0.117976, 0.322528, 0.907339, 2.95421", \
            "0.0479627, 0.119123, 0.322846, 0.907341, 2.95421", \
            "0.0521279, 0.120391, 0.323845, 0.907763, 2.95421", \
            "0.061701, 0.124126, 0.32437, 0.90874, 2.95422" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.208667, 0.241545, 0.30225, 0.435583, 0.862356", \
            "0.215189, 0.248094, 0.308832, 0.442173, 0.868945", \
            "0.245299, 0.278118, 0.33888, 0.472231, 0.899", \
            "0.292688, 0.325436, 0.386222, 0.519609, 0.946395", \
            "0.390386, 0.423029, 0.483904, 0.617387, 1.04423", \
            "0.57125, 0.606603, 0.670242, 0.805403, 1.2324", \
            "0.823874, 0.866528, 0.936126, 1.07644, 1.50704" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0381282, 0.0620353, 0.116829, 0.265342, 0.812967", \
            "0.0381162, 0.0620243, 0.116812, 0.265335, 0.812967", \
            "0.0381258, 0.0620422, 0.116771, 0.265332, 0.812962", \
            "0.0381732, 0.0620882, 0.116811, 0.265333, 0.812965", \
            "0.0383027, 0.0622599, 0.116844, 0.265337, 0.812963", \
            "0.0456305, 0.0682463, 0.121635, 0.267382, 0.813097", \
            "0.0610922, 0.0831618, 0.133139, 0.276545, 0.816555" \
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
            "0.102492, 0.15666, 0.302717, 0.717631, 2.16976", \
            "0.111912, 0.166162, 0.312435, 0.727331, 2.17933", \
            "0.145005, 0.199052, 0.345664, 0.760978, 2.21292", \
            "0.190479, 0.244459, 0.391222, 0.806936, 2.25907", \
            "0.263009, 0.31744, 0.464386, 0.880357, 2.33282", \
            "0.376215, 0.43102, 0.578228, 0.994586, 2.44735", \
            "0.532526, 0.588948, 0.735811, 1.15256, 2.60563" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0462187, 0.118552, 0.323006, 0.90773, 2.95455", \
            "0.0461079, 0.118514, 0.322991, 0.907728, 2.95454", \
            "0.0460796, 0.118499, 0.322979, 0.907725, 2.95454", \
            "0.0463925, 0.11849, 0.322973, 0.907717, 2.95454", \
            "0.0478173, 0.11938, 0.323195, 0.907727, 2.95454", \
            "0.0511623, 0.120432, 0.324153, 0.908107, 2.95456", \
            "0.0585644, 0.123224, 0.32468, 0.909077, 2.95462" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.243475, 0.276305, 0.336679, 0.469682, 0.896274", \
            "0.252783, 0.285615, 0.346064, 0.479105, 0.905716", \
            "0.292126, 0.324886, 0.385381, 0.518453, 0.945071", \
            "0.350349, 0.383072, 0.443606, 0.5767, 1.00333", \
            "0.464209, 0.496902, 0.557546, 0.690722, 1.11741", \
            "0.68748, 0.720654, 0.78176, 0.915206, 1.34206", \
            "1.04761, 1.0843, 1.14985, 1.28727, 1.71493" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0381201, 0.0620912, 0.116989, 0.265444, 0.812977", \
            "0.0380856, 0.0621037, 0.116959, 0.265453, 0.812972", \
            "0.0380959, 0.062116, 0.116945, 0.265431, 0.812974", \
            "0.0381018, 0.0621238, 0.116926, 0.26542, 0.812973", \
            "0.0382214, 0.0621647, 0.116931, 0.265411, 0.812972", \
            "0.0396779, 0.0631118, 0.117317, 0.265527, 0.812974", \
            "0.04581, 0.0701808, 0.124535, 0.27022, 0.813409" \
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
            "0.00341587, 0.00360532, 0.00372431, 0.00376111, 0.00343359", \
            "0.00338595, 0.00357084, 0.00370223, 0.00374127, 0.00339999", \
            "0.00323748, 0.00338651, 0.00354143, 0.00362719, 0.00327199", \
            "0.00309052, 0.00321646, 0.00336863, 0.00348623, 0.00311519", \
            "0.00293817, 0.00304387, 0.00318271, 0.00331855, 0.00288959", \
            "0.00281396, 0.00290223, 0.00302223, 0.00316223, 0.00253759", \
            "0.00273463, 0.00280899, 0.00291135, 0.00304431, 0.00181279" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00840497, 0.00854236, 0.00861998, 0.00864502, 0.0086763", \
            "0.00829948, 0.00843971, 0.00852055, 0.00854603, 0.00858387", \
            "0.00816316, 0.00830212, 0.0083882, 0.00841561, 0.00848031", \
            "0.00810158, 0.00823006, 0.00832155, 0.00835579, 0.00846543", \
            "0.00802819, 0.00814475, 0.00824844, 0.00830089, 0.00851318", \
            "0.00795907, 0.00806417, 0.00817527, 0.00824987, 0.008709", \
            "0.00791134, 0.00800395, 0.00811439, 0.0082066, 0.00931683" \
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
            "0.00362626, 0.00370834, 0.00372352, 0.00369872, 0.0033392", \
            "0.00354835, 0.00363619, 0.00366672, 0.00364048, 0.0032656", \
            "0.00343379, 0.00351075, 0.00356528, 0.00356688, 0.00316", \
            "0.0033047, 0.00337963, 0.00344512, 0.00347376, 0.0030352", \
            "0.00316237, 0.00323286, 0.00330192, 0.0033504, 0.00284", \
            "0.00302304, 0.00308877, 0.00315744, 0.0032176, 0.0024944", \
            "0.00291646, 0.00297678, 0.00304288, 0.003108, 0.0017488" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0102748, 0.0104036, 0.0104251, 0.0103852, 0.0103882", \
            "0.0101605, 0.0102889, 0.0103158, 0.0102797, 0.0102917", \
            "0.0100205, 0.0101472, 0.0101835, 0.0101521, 0.010193", \
            "0.00996327, 0.0100873, 0.0101322, 0.0101057, 0.010191", \
            "0.00991185, 0.0100294, 0.0100913, 0.01008, 0.01027", \
            "0.00985147, 0.00996617, 0.0100539, 0.0100709, 0.010527", \
            "0.00979774, 0.00990268, 0.0100074, 0.0100555, 0.0112169" \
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
    cell_leakage_power : 0.00138036;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VDDL";
      value : -0;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.00098126;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VDDL";
      value : 9.31655e-05;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.00049809;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VDDL";
      value : -0;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.0019277;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VDDL";
      value : 9.31655e-05;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00192806;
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
      capacitance : 0.00401487;
      rise_capacitance : 0.00416656;
      fall_capacitance : 0.00386319;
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
      capacitance : 0.00203541;
      rise_capacitance : 0.00216626;
      fall_capacitance : 0.00190456;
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
      max_capacitance : 0.0561576;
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
            "0.212115, 0.283251, 0.435403, 0.833818, 2.21349", \
            "0.222635, 0.29355, 0.445562, 0.843975, 2.22366", \
            "0.260145, 0.330428, 0.482039, 0.880393, 2.2601", \
            "0.314234, 0.383408, 0.534401, 0.932797, 2.31265", \
            "0.431757, 0.499444, 0.64967, 1.04829, 2.42864", \
            "0.675528, 0.742058, 0.891485, 1.29004, 2.67099", \
            "1.08652, 1.1556, 1.30499, 1.70311, 3.08432" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0769072, 0.143376, 0.309877, 0.819525, 2.63981", \
            "0.0766544, 0.143034, 0.309744, 0.819514, 2.63981", \
            "0.0757497, 0.142041, 0.309368, 0.819477, 2.63981", \
            "0.0744731, 0.140741, 0.308909, 0.819426, 2.63981", \
            "0.0729883, 0.139271, 0.308432, 0.819367, 2.63981", \
            "0.0734178, 0.138291, 0.308168, 0.819351, 2.63981", \
            "0.0804989, 0.142209, 0.308778, 0.819415, 2.63981" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.721648, 0.750313, 0.800657, 0.90367, 1.21773", \
            "0.729433, 0.75812, 0.808463, 0.91148, 1.22555", \
            "0.761831, 0.79049, 0.840818, 0.943825, 1.2579", \
            "0.811212, 0.839868, 0.89018, 0.993184, 1.30727", \
            "0.913173, 0.941824, 0.992129, 1.09513, 1.40921", \
            "1.12069, 1.14934, 1.19963, 1.30262, 1.61671", \
            "1.45615, 1.48477, 1.53507, 1.63808, 1.95216" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.040722, 0.0571186, 0.096165, 0.202401, 0.596581", \
            "0.0406611, 0.0571426, 0.0961873, 0.202414, 0.596576", \
            "0.0407072, 0.0571253, 0.0961785, 0.202411, 0.596581", \
            "0.0406469, 0.05714, 0.0961994, 0.202421, 0.596577", \
            "0.0406555, 0.0571338, 0.096212, 0.202423, 0.596579", \
            "0.0406738, 0.0571386, 0.0961936, 0.202423, 0.596579", \
            "0.0407199, 0.0571509, 0.0962402, 0.202428, 0.596583" \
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
            "0.405917, 0.482294, 0.638682, 1.03787, 2.41806", \
            "0.413955, 0.489702, 0.645519, 1.04467, 2.42485", \
            "0.45058, 0.525421, 0.680435, 1.07953, 2.45971", \
            "0.508577, 0.583005, 0.737665, 1.13673, 2.51691", \
            "0.627843, 0.701972, 0.856372, 1.25541, 2.6356", \
            "0.868125, 0.942007, 1.09616, 1.49515, 2.87543", \
            "1.26743, 1.34161, 1.49576, 1.8948, 3.27542" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0850962, 0.153297, 0.314839, 0.819956, 2.63981", \
            "0.0843338, 0.152205, 0.31424, 0.819909, 2.63981", \
            "0.0831851, 0.15067, 0.313414, 0.819844, 2.63981", \
            "0.0826656, 0.149945, 0.313032, 0.81981, 2.63981", \
            "0.0823308, 0.149443, 0.312773, 0.819793, 2.63981", \
            "0.0820819, 0.149085, 0.31262, 0.819781, 2.63981", \
            "0.0831512, 0.14998, 0.312972, 0.819822, 2.63981" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.31744, 0.34318, 0.390891, 0.491701, 0.804459", \
            "0.327385, 0.35311, 0.400803, 0.501618, 0.814377", \
            "0.362787, 0.38851, 0.436181, 0.53697, 0.849719", \
            "0.414331, 0.439996, 0.487599, 0.588366, 0.901103", \
            "0.520821, 0.54646, 0.594055, 0.694812, 1.00751", \
            "0.723606, 0.749279, 0.796955, 0.897776, 1.21043", \
            "1.05573, 1.08144, 1.12927, 1.2303, 1.54299" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0331915, 0.0510516, 0.0917682, 0.199504, 0.595029", \
            "0.0331282, 0.0510543, 0.0917789, 0.199492, 0.595035", \
            "0.0331753, 0.0510713, 0.0917591, 0.199502, 0.595031", \
            "0.0331582, 0.0510451, 0.0917831, 0.199493, 0.595035", \
            "0.0331431, 0.0510639, 0.0917699, 0.199479, 0.595035", \
            "0.033147, 0.0511332, 0.0917622, 0.199454, 0.595034", \
            "0.0332558, 0.0512791, 0.0918464, 0.199455, 0.595046" \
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
            "-2.62353e-05, -2.62266e-05, -2.62207e-05, -2.62175e-05, -2.62158e-05", \
            "-4.40345e-05, -4.40437e-05, -4.40461e-05, -4.40473e-05, -4.40478e-05", \
            "-8.6503e-05, -8.64991e-05, -8.64951e-05, -8.64933e-05, -8.64932e-05", \
            "-0.000133329, -0.000133328, -0.000133325, -0.000133325, -0.000133325", \
            "-0.00019629, -0.000196291, -0.000196289, -0.000196289, -0.000196288", \
            "-0.00026342, -0.00026342, -0.000263419, -0.000263419, -0.000263419", \
            "-0.000314605, -0.000314605, -0.000314606, -0.000314607, -0.000314608" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00467763, 0.00467764, 0.00467764, 0.00467764, 0.00467765", \
            "0.00467037, 0.0046704, 0.0046704, 0.0046704, 0.0046704", \
            "0.00465376, 0.00465373, 0.00465373, 0.00465372, 0.00465373", \
            "0.00463804, 0.00463805, 0.00463804, 0.00463804, 0.00463804", \
            "0.00462077, 0.00462079, 0.0046208, 0.00462081, 0.00462081", \
            "0.00460494, 0.00460489, 0.00460489, 0.00460489, 0.00460488", \
            "0.00459244, 0.00459251, 0.00459251, 0.00459251, 0.00459251" \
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
            "0.0398982, 0.0399277, 0.0400614, 0.0401885, 0.0402304", \
            "0.0396677, 0.0396979, 0.0398315, 0.0399592, 0.0400016", \
            "0.0389542, 0.0389933, 0.0391286, 0.039256, 0.039296", \
            "0.0383032, 0.0383406, 0.038469, 0.0386026, 0.0386464", \
            "0.0389667, 0.038988, 0.0390997, 0.0392523, 0.0393136", \
            "0.043347, 0.0433411, 0.0434203, 0.0435686, 0.0436144", \
            "0.0521946, 0.0521494, 0.0521939, 0.0523115, 0.0521072" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0272078, 0.0274016, 0.0276365, 0.0277746, 0.027811", \
            "0.0270267, 0.0272229, 0.0274566, 0.0275933, 0.0276322", \
            "0.02672, 0.0269128, 0.027143, 0.0272773, 0.0273218", \
            "0.0265368, 0.0267293, 0.0269568, 0.0270893, 0.027141", \
            "0.0263781, 0.0265686, 0.0267944, 0.0269254, 0.0269946", \
            "0.0263248, 0.0265157, 0.0267397, 0.0268694, 0.0269968", \
            "0.0277344, 0.0279229, 0.0281446, 0.0282755, 0.0286718" \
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
            "0.00020814, 0.000208139, 0.000208137, 0.000208136, 0.000208136", \
            "0.000208104, 0.0002081, 0.0002081, 0.000208099, 0.000208099", \
            "0.000208065, 0.000208068, 0.000208068, 0.000208069, 0.000208069", \
            "0.000208058, 0.000208059, 0.00020806, 0.00020806, 0.00020806", \
            "0.000208071, 0.000208068, 0.000208068, 0.000208068, 0.000208066", \
            "0.000208064, 0.000208062, 0.000208062, 0.000208062, 0.000208062", \
            "0.000208059, 0.000208057, 0.000208058, 0.000208058, 0.000208057" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "-0.000208694, -0.000208721, -0.000208704, -0.000208698, -0.000208696", \
            "-0.000208537, -0.000208506, -0.000208506, -0.000208506, -0.000208505", \
            "-0.00020805, -0.000208094, -0.00020809, -0.00020809, -0.00020809", \
            "-0.000207975, -0.000208021, -0.000208028, -0.000208032, -0.000208033", \
            "-0.000208064, -0.000208049, -0.000208034, -0.000208034, -0.000208035", \
            "-0.000208052, -0.000208051, -0.00020804, -0.000208039, -0.000208038", \
            "-0.000208004, -0.000208026, -0.00020804, -0.00020804, -0.000208041" \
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
            "0.0562989, 0.0562331, 0.0563029, 0.0564398, 0.056504", \
            "0.055368, 0.0553074, 0.0553805, 0.055519, 0.0555824", \
            "0.054045, 0.053993, 0.0540709, 0.0542114, 0.0542704", \
            "0.0534414, 0.0533938, 0.0534741, 0.0536154, 0.0536672", \
            "0.052989, 0.052944, 0.0530259, 0.0531675, 0.0531984", \
            "0.0528893, 0.052844, 0.0529216, 0.0530613, 0.0530272", \
            "0.0548782, 0.0548184, 0.0548787, 0.0550184, 0.0546688" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0243507, 0.0245877, 0.0248245, 0.0249083, 0.0249101", \
            "0.0243406, 0.0245781, 0.0248147, 0.0248985, 0.0249005", \
            "0.0246265, 0.0248598, 0.0250917, 0.0251728, 0.0251733", \
            "0.0252465, 0.0254745, 0.0256985, 0.0257773, 0.0257766", \
            "0.0275374, 0.02776, 0.0279878, 0.0280705, 0.0280632", \
            "0.0325891, 0.032807, 0.033047, 0.033151, 0.033136", \
            "0.0411209, 0.0413337, 0.04158, 0.041723, 0.0417128" \
          );
        }
      }
    }
  }
  cell ("tu_lsup_1") {
    area : 27.5264;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 0.000976154;
    leakage_power () {
      when : "!A";
      related_pg_pin : "VDDL";
      value : -0;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : "VPWR";
      value : 0.00134374;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VDDL";
      value : 9.31655e-05;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 0.000515402;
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
      capacitance : 0.00677301;
      rise_capacitance : 0.00732831;
      fall_capacitance : 0.00621771;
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
      max_capacitance : 0.0718537;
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
            "0.129023, 0.170632, 0.278572, 0.58077, 1.63573", \
            "0.138075, 0.179651, 0.287643, 0.589924, 1.64485", \
            "0.17987, 0.221227, 0.329157, 0.631752, 1.68683", \
            "0.243956, 0.285065, 0.392844, 0.695675, 1.75111", \
            "0.376388, 0.417329, 0.524925, 0.827832, 1.88363", \
            "0.63266, 0.674065, 0.781391, 1.08411, 2.14006", \
            "1.05903, 1.10208, 1.2095, 1.51198, 2.56774" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0429183, 0.0929979, 0.234449, 0.6431, 2.07615", \
            "0.0428805, 0.0929912, 0.234453, 0.643107, 2.07615", \
            "0.0428813, 0.0929401, 0.234443, 0.643103, 2.07615", \
            "0.0429224, 0.0930094, 0.234464, 0.643107, 2.07615", \
            "0.0431461, 0.0931307, 0.234493, 0.64311, 2.07615", \
            "0.0461083, 0.0942416, 0.234583, 0.643109, 2.07615", \
            "0.0535385, 0.0974324, 0.235427, 0.643261, 2.07615" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.659925, 0.688219, 0.740062, 0.846258, 1.16434", \
            "0.661736, 0.690021, 0.741863, 0.848045, 1.16614", \
            "0.687233, 0.71546, 0.767221, 0.873365, 1.19147", \
            "0.733005, 0.761192, 0.812922, 0.919036, 1.23715", \
            "0.832151, 0.860338, 0.912032, 1.01812, 1.33626", \
            "1.03706, 1.06524, 1.11692, 1.22299, 1.54115", \
            "1.35368, 1.38184, 1.43351, 1.53957, 1.85776" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0383158, 0.0572602, 0.0991102, 0.207403, 0.603667", \
            "0.0383146, 0.0572612, 0.0991254, 0.207419, 0.603668", \
            "0.0382481, 0.0572701, 0.0991292, 0.20745, 0.603672", \
            "0.0383195, 0.0572735, 0.0991419, 0.207454, 0.603673", \
            "0.0382493, 0.0572742, 0.099158, 0.207472, 0.603673", \
            "0.0382843, 0.0572682, 0.0991301, 0.207481, 0.603675", \
            "0.0382692, 0.0573034, 0.0992114, 0.207504, 0.603673" \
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
            "-0.000200938, -0.000200921, -0.000200912, -0.000200908, -0.000200907", \
            "-0.00022401, -0.000224019, -0.000224017, -0.000224015, -0.000224015", \
            "-0.000271313, -0.000271321, -0.000271327, -0.00027133, -0.000271331", \
            "-0.000323013, -0.000323001, -0.000322994, -0.000322991, -0.00032299", \
            "-0.000388551, -0.000388551, -0.00038855, -0.00038855, -0.000388549", \
            "-0.000452552, -0.000452546, -0.000452546, -0.000452545, -0.000452545", \
            "-0.000498138, -0.000498139, -0.000498139, -0.000498138, -0.000498138" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00418233, 0.00418231, 0.00418232, 0.00418232, 0.00418231", \
            "0.00417518, 0.00417517, 0.00417518, 0.00417518, 0.00417518", \
            "0.00415767, 0.00415763, 0.00415764, 0.00415764, 0.00415764", \
            "0.00414155, 0.00414158, 0.00414158, 0.00414158, 0.00414157", \
            "0.00412447, 0.00412443, 0.00412443, 0.00412443, 0.00412443", \
            "0.00410949, 0.00410952, 0.00410953, 0.00410953, 0.00410953", \
            "0.00409767, 0.00409767, 0.00409767, 0.00409765, 0.00409765" \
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
            "0.0179731, 0.0181053, 0.018239, 0.0182896, 0.0182944", \
            "0.0177283, 0.0178584, 0.0179986, 0.0180558, 0.0180576", \
            "0.017539, 0.0176512, 0.0177846, 0.0178701, 0.0178848", \
            "0.0181379, 0.0182261, 0.0183456, 0.0184528, 0.0184992", \
            "0.0203966, 0.0204648, 0.020567, 0.0206811, 0.02076", \
            "0.0253235, 0.0253632, 0.0254397, 0.0255398, 0.0256304", \
            "0.0336506, 0.0336514, 0.0336982, 0.033773, 0.033824" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0313872, 0.0315877, 0.0318579, 0.0320657, 0.0320779", \
            "0.0306344, 0.0308329, 0.0310998, 0.0313006, 0.0313149", \
            "0.0295923, 0.0297822, 0.0300373, 0.0302259, 0.0302443", \
            "0.0290051, 0.0291896, 0.0294376, 0.0296187, 0.0296414", \
            "0.0285059, 0.028691, 0.0289333, 0.0291083, 0.0291381", \
            "0.0283853, 0.0285678, 0.0288064, 0.0289752, 0.0290176", \
            "0.0296443, 0.0298246, 0.0300552, 0.0302189, 0.0303" \
          );
        }
      }
    }
  }
}
