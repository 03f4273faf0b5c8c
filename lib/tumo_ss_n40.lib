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
    cell_leakage_power : 0.000833911;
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
      value : 0.000624212;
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
      capacitance : 0.0013985;
      rise_capacitance : 0.00146366;
      fall_capacitance : 0.00133335;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00175978;
      rise_capacitance : 0.0018862;
      fall_capacitance : 0.00163336;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
    }
    pin ("X") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A & !ISO";
      max_capacitance : 0.0672724;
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
            "0.125963, 0.1695, 0.283269, 0.60544, 1.7341", \
            "0.135375, 0.178916, 0.292836, 0.61506, 1.74365", \
            "0.162788, 0.206251, 0.320493, 0.64309, 1.7717", \
            "0.200421, 0.243931, 0.358428, 0.68139, 1.81016", \
            "0.265635, 0.310058, 0.425169, 0.74846, 1.87747", \
            "0.3709, 0.416314, 0.532008, 0.856285, 1.98553", \
            "0.516125, 0.563513, 0.679603, 1.00421, 2.13429" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0453231, 0.0981581, 0.249519, 0.685603, 2.21278", \
            "0.0453704, 0.0981415, 0.249511, 0.685599, 2.21278", \
            "0.0453345, 0.0981668, 0.2495, 0.6856, 2.21278", \
            "0.0455287, 0.0982417, 0.249502, 0.6856, 2.21278", \
            "0.047557, 0.0999234, 0.250059, 0.685599, 2.21278", \
            "0.0504303, 0.101696, 0.251596, 0.686428, 2.21278", \
            "0.0559336, 0.10527, 0.252563, 0.687759, 2.2132" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.183707, 0.209662, 0.262084, 0.388396, 0.815388", \
            "0.193396, 0.219392, 0.27189, 0.398223, 0.825217", \
            "0.229536, 0.255496, 0.30806, 0.434445, 0.861441", \
            "0.283476, 0.309359, 0.361969, 0.488431, 0.915451", \
            "0.392835, 0.418702, 0.471433, 0.598048, 1.02514", \
            "0.598663, 0.626549, 0.681195, 0.808581, 1.23578", \
            "0.897574, 0.930224, 0.989803, 1.12091, 1.54913" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0326219, 0.0538009, 0.10664, 0.259077, 0.813863", \
            "0.0326576, 0.053853, 0.106647, 0.259077, 0.813859", \
            "0.0326074, 0.0538173, 0.106601, 0.259053, 0.813862", \
            "0.032618, 0.0539025, 0.106621, 0.259053, 0.813861", \
            "0.0328343, 0.0540111, 0.106687, 0.259074, 0.813866", \
            "0.0377924, 0.0584262, 0.109657, 0.259945, 0.813932", \
            "0.0487322, 0.0692298, 0.118961, 0.265711, 0.81514" \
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
            "0.234685, 0.278399, 0.393127, 0.716278, 1.84535", \
            "0.245302, 0.289008, 0.403736, 0.726888, 1.85595", \
            "0.286217, 0.329927, 0.444657, 0.767815, 1.89687", \
            "0.346837, 0.39054, 0.505264, 0.828435, 1.95751", \
            "0.469191, 0.512891, 0.627613, 0.950832, 2.07993", \
            "0.700189, 0.743933, 0.858707, 1.18208, 2.31127", \
            "1.05633, 1.10025, 1.21521, 1.53878, 2.66811" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0456262, 0.0982854, 0.249549, 0.685604, 2.21278", \
            "0.0456148, 0.0982916, 0.249548, 0.685604, 2.21278", \
            "0.0455516, 0.0983186, 0.249541, 0.685601, 2.21278", \
            "0.045611, 0.098296, 0.249547, 0.685603, 2.21278", \
            "0.0456342, 0.0982804, 0.24955, 0.685604, 2.21278", \
            "0.0457622, 0.0985027, 0.249577, 0.6856, 2.21278", \
            "0.0463252, 0.0989316, 0.249857, 0.685666, 2.21278" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.208184, 0.234237, 0.286503, 0.412378, 0.838867", \
            "0.217683, 0.243707, 0.295973, 0.42185, 0.848342", \
            "0.248892, 0.27484, 0.327068, 0.452949, 0.879446", \
            "0.290543, 0.316438, 0.368661, 0.494546, 0.921044", \
            "0.356927, 0.382826, 0.435077, 0.560979, 0.987479", \
            "0.460986, 0.486864, 0.53919, 0.665154, 1.09168", \
            "0.606338, 0.632237, 0.684669, 0.81074, 1.23724" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0316945, 0.0526395, 0.105444, 0.258072, 0.81308", \
            "0.0316119, 0.052659, 0.105442, 0.258057, 0.813083", \
            "0.0316944, 0.0526324, 0.105434, 0.25807, 0.813082", \
            "0.0316747, 0.0526664, 0.105466, 0.258069, 0.81308", \
            "0.0318241, 0.052783, 0.105512, 0.258077, 0.813081", \
            "0.0318431, 0.0529264, 0.105614, 0.258146, 0.81309", \
            "0.0320609, 0.0530836, 0.105732, 0.25817, 0.813076" \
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
            "0.00578514, 0.00587341, 0.00588414, 0.00583198, 0.00578558", \
            "0.00573766, 0.00582866, 0.0058531, 0.00580542, 0.00575358", \
            "0.00565914, 0.00574282, 0.0057939, 0.00577694, 0.00572638", \
            "0.0055723, 0.00565507, 0.00572654, 0.0057395, 0.00570078", \
            "0.00547626, 0.00555282, 0.00563582, 0.00567966, 0.00566078", \
            "0.00539147, 0.00546069, 0.0055443, 0.0056139, 0.00561758", \
            "0.00532915, 0.00539099, 0.0054691, 0.00555182, 0.00556318" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.008856, 0.00897118, 0.00902336, 0.00902275, 0.00901515", \
            "0.00876734, 0.00888816, 0.00895001, 0.00895043, 0.00894121", \
            "0.00862598, 0.0087435, 0.00881921, 0.00882835, 0.00881809", \
            "0.00854558, 0.00865296, 0.00873796, 0.00876264, 0.00875704", \
            "0.00845222, 0.00855107, 0.00865075, 0.0087039, 0.00871425", \
            "0.0083646, 0.00845744, 0.0085636, 0.00864446, 0.00868326", \
            "0.00829884, 0.00838296, 0.00848758, 0.00858609, 0.00867278" \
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
            "0.0134243, 0.0135187, 0.0136075, 0.0136368, 0.013624", \
            "0.0133069, 0.0134014, 0.0134907, 0.0135201, 0.0135072", \
            "0.0131684, 0.0132629, 0.0133525, 0.0133822, 0.013368", \
            "0.0130909, 0.0131851, 0.0132736, 0.0133046, 0.0132896", \
            "0.0130012, 0.0130945, 0.013183, 0.0132182, 0.0132032", \
            "0.0129046, 0.0129921, 0.0130819, 0.0131301, 0.013112", \
            "0.0128159, 0.0128977, 0.0129889, 0.0130509, 0.0129936" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00829395, 0.00851356, 0.0086579, 0.00869601, 0.00870019", \
            "0.00820644, 0.00842135, 0.0085671, 0.00860507, 0.00860907", \
            "0.0079402, 0.00814886, 0.00829207, 0.00833182, 0.00833748", \
            "0.00773481, 0.00793929, 0.00808174, 0.00812431, 0.00813043", \
            "0.00753863, 0.00773662, 0.00788236, 0.00792942, 0.00793662", \
            "0.00737756, 0.00756443, 0.00771427, 0.00777009, 0.00778023", \
            "0.00724539, 0.00742251, 0.00757814, 0.00764806, 0.00766478" \
          );
        }
      }
    }
  }
  cell ("tu_iso1_1") {
    area : 6.256;
    is_isolation_cell : true;
    cell_leakage_power : 0.000385906;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.000513316;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.000513339;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 1.16393e-05;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.000505328;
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
      capacitance : 0.00148164;
      rise_capacitance : 0.00158014;
      fall_capacitance : 0.00138314;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00182454;
      rise_capacitance : 0.00193161;
      fall_capacitance : 0.00171747;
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
            "0.094014, 0.149262, 0.296503, 0.712058, 2.16434", \
            "0.103703, 0.158894, 0.306327, 0.721919, 2.17412", \
            "0.136456, 0.191093, 0.338835, 0.7551, 2.20751", \
            "0.179273, 0.233643, 0.381327, 0.798056, 2.25086", \
            "0.246212, 0.300861, 0.448527, 0.865449, 2.31873", \
            "0.351127, 0.406136, 0.553674, 0.970875, 2.42452", \
            "0.495729, 0.552938, 0.699809, 1.11709, 2.57105" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0454725, 0.117895, 0.322519, 0.907344, 2.95421", \
            "0.0454675, 0.117922, 0.32252, 0.90734, 2.95421", \
            "0.0454794, 0.117917, 0.322525, 0.90734, 2.95421", \
            "0.0461386, 0.117975, 0.322527, 0.907339, 2.95421", \
            "0.0479614, 0.119122, 0.322845, 0.907341, 2.95421", \
            "0.052126, 0.12039, 0.323844, 0.907763, 2.95421", \
            "0.0616991, 0.124125, 0.32437, 0.908739, 2.95422" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.208662, 0.241536, 0.302234, 0.435544, 0.862232", \
            "0.215184, 0.248085, 0.308816, 0.442135, 0.868822", \
            "0.245295, 0.278111, 0.338864, 0.472193, 0.898878", \
            "0.292684, 0.325428, 0.386207, 0.519571, 0.946273", \
            "0.390382, 0.423022, 0.483889, 0.61735, 1.04411", \
            "0.571246, 0.606596, 0.670227, 0.805366, 1.23227", \
            "0.82387, 0.86652, 0.936111, 1.0764, 1.50692" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0381256, 0.0620299, 0.116813, 0.265294, 0.812803", \
            "0.0381135, 0.062019, 0.116797, 0.265287, 0.812803", \
            "0.0381236, 0.0620364, 0.116756, 0.265285, 0.812798", \
            "0.0381709, 0.062082, 0.116795, 0.265285, 0.812801", \
            "0.0383005, 0.062254, 0.116829, 0.265289, 0.812797", \
            "0.0456282, 0.0682408, 0.12162, 0.267335, 0.812932", \
            "0.0610901, 0.0831567, 0.133124, 0.276499, 0.816391" \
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
            "0.102485, 0.156657, 0.302718, 0.717635, 2.16977", \
            "0.111905, 0.166158, 0.312435, 0.727335, 2.17934", \
            "0.144998, 0.199048, 0.345663, 0.76098, 2.21293", \
            "0.190471, 0.244452, 0.391218, 0.806937, 2.25907", \
            "0.262999, 0.317431, 0.464379, 0.880354, 2.33282", \
            "0.376202, 0.431008, 0.578217, 0.994577, 2.44735", \
            "0.532511, 0.588932, 0.735796, 1.15255, 2.60562" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0462174, 0.118551, 0.323005, 0.907729, 2.95455", \
            "0.0461073, 0.118513, 0.32299, 0.907728, 2.95454", \
            "0.0460791, 0.118498, 0.322978, 0.907725, 2.95454", \
            "0.0463913, 0.118489, 0.322973, 0.907716, 2.95454", \
            "0.0478168, 0.119379, 0.323194, 0.907727, 2.95454", \
            "0.0511604, 0.120431, 0.324152, 0.908106, 2.95456", \
            "0.0585629, 0.123223, 0.324679, 0.909076, 2.95462" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.24347, 0.276297, 0.336662, 0.469643, 0.896151", \
            "0.252778, 0.285607, 0.346048, 0.479067, 0.905593", \
            "0.292122, 0.324878, 0.385365, 0.518415, 0.944949", \
            "0.350345, 0.383065, 0.443591, 0.576662, 1.00321", \
            "0.464205, 0.496895, 0.557531, 0.690685, 1.11729", \
            "0.687477, 0.720646, 0.781745, 0.915169, 1.34194", \
            "1.04761, 1.08429, 1.14984, 1.28724, 1.71481" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0381174, 0.0620858, 0.116973, 0.265396, 0.812812", \
            "0.0380833, 0.0620978, 0.116943, 0.265406, 0.812807", \
            "0.0380937, 0.0621103, 0.116929, 0.265384, 0.812809", \
            "0.0380995, 0.0621181, 0.11691, 0.265374, 0.812808", \
            "0.038219, 0.0621585, 0.116916, 0.265363, 0.812808", \
            "0.0396756, 0.0631057, 0.117302, 0.26548, 0.81281", \
            "0.0458074, 0.0701753, 0.124519, 0.270173, 0.813245" \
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
            "0.00341599, 0.00360567, 0.00372495, 0.00376207, 0.00343359", \
            "0.00338606, 0.00357116, 0.00370287, 0.00374207, 0.00340159", \
            "0.00323756, 0.00338671, 0.00354191, 0.00362783, 0.00327359", \
            "0.00309057, 0.0032166, 0.00336895, 0.00348671, 0.00311519", \
            "0.0029382, 0.00304396, 0.00318287, 0.00331903, 0.00289119", \
            "0.00281398, 0.0029023, 0.00302239, 0.00316255, 0.00253759", \
            "0.00273465, 0.00280903, 0.00291151, 0.00304447, 0.00181439" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00840492, 0.00854231, 0.00861993, 0.00864497, 0.00867625", \
            "0.00829945, 0.00843967, 0.00852052, 0.00854598, 0.00858383", \
            "0.00816315, 0.00830211, 0.00838819, 0.00841559, 0.0084803", \
            "0.00810156, 0.00823004, 0.00832155, 0.00835577, 0.00846542", \
            "0.00802817, 0.00814475, 0.00824844, 0.00830087, 0.00851316", \
            "0.00795907, 0.00806417, 0.00817527, 0.00824985, 0.008709", \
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
            "0.00362638, 0.00370869, 0.00372416, 0.00369968, 0.0033408", \
            "0.00354846, 0.00363653, 0.00366736, 0.00364128, 0.0032656", \
            "0.00343389, 0.00351101, 0.00356576, 0.00356768, 0.00316", \
            "0.00330477, 0.00337982, 0.00344544, 0.0034744, 0.0030368", \
            "0.0031624, 0.00323298, 0.00330224, 0.00335104, 0.0028416", \
            "0.00302307, 0.00308885, 0.0031576, 0.00321792, 0.002496", \
            "0.00291648, 0.00297685, 0.00304304, 0.00310832, 0.0017504" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0102747, 0.0104035, 0.010425, 0.0103851, 0.0103881", \
            "0.0101605, 0.0102888, 0.0103158, 0.0102797, 0.0102917", \
            "0.0100205, 0.0101472, 0.0101835, 0.0101521, 0.0101929", \
            "0.00996327, 0.0100873, 0.0101322, 0.0101057, 0.010191", \
            "0.00991185, 0.0100294, 0.0100913, 0.0100799, 0.01027", \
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
    cell_leakage_power : 0.00137956;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VDDL";
      value : -0;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.000980549;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VDDL";
      value : 9.31655e-05;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.00049738;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VDDL";
      value : -0;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00192699;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VDDL";
      value : 9.31655e-05;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00192699;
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
      capacitance : 0.00385228;
      rise_capacitance : 0.00398394;
      fall_capacitance : 0.00372062;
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
      capacitance : 0.00186978;
      rise_capacitance : 0.00191496;
      fall_capacitance : 0.00182461;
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
      max_capacitance : 0.0561646;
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
            "0.212046, 0.283167, 0.435293, 0.833654, 2.21315", \
            "0.222568, 0.293466, 0.445453, 0.843811, 2.22332", \
            "0.260076, 0.330343, 0.481929, 0.880229, 2.25976", \
            "0.314163, 0.38332, 0.534287, 0.932629, 2.31231", \
            "0.43168, 0.49935, 0.649551, 1.04812, 2.42829", \
            "0.675429, 0.741942, 0.891341, 1.28984, 2.67062", \
            "1.08637, 1.15544, 1.30481, 1.70287, 3.0839" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0768913, 0.143348, 0.309831, 0.819424, 2.6395", \
            "0.0766367, 0.143004, 0.309701, 0.819414, 2.6395", \
            "0.0757297, 0.142015, 0.309324, 0.819376, 2.6395", \
            "0.0744536, 0.140714, 0.308863, 0.819325, 2.6395", \
            "0.072968, 0.139241, 0.308387, 0.819267, 2.63949", \
            "0.0733984, 0.138257, 0.308121, 0.81925, 2.6395", \
            "0.0804782, 0.142178, 0.308732, 0.819315, 2.6395" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.72156, 0.750217, 0.80055, 0.903534, 1.21749", \
            "0.729346, 0.758028, 0.808359, 0.911345, 1.22531", \
            "0.761747, 0.790398, 0.840715, 0.943693, 1.25766", \
            "0.811128, 0.83978, 0.89008, 0.993054, 1.30703", \
            "0.913091, 0.941738, 0.99203, 1.095, 1.40898", \
            "1.12061, 1.14926, 1.19954, 1.3025, 1.61648", \
            "1.45606, 1.48468, 1.53497, 1.63795, 1.95192" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0407206, 0.0571031, 0.0961391, 0.202336, 0.596373", \
            "0.0406614, 0.0571331, 0.0961604, 0.202351, 0.596368", \
            "0.040706, 0.057111, 0.0961532, 0.202346, 0.596373", \
            "0.0406472, 0.0571309, 0.0961729, 0.202358, 0.596368", \
            "0.0406476, 0.0571259, 0.0961863, 0.202361, 0.596367", \
            "0.0406732, 0.0571271, 0.0961698, 0.202359, 0.596371", \
            "0.0407126, 0.0571402, 0.0962178, 0.202366, 0.596372" \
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
            "0.405817, 0.482161, 0.638508, 1.03764, 2.41765", \
            "0.413857, 0.489572, 0.64535, 1.04444, 2.42445", \
            "0.450486, 0.525298, 0.680274, 1.07931, 2.45931", \
            "0.508486, 0.582885, 0.737509, 1.13652, 2.51652", \
            "0.627755, 0.701855, 0.856218, 1.2552, 2.63521", \
            "0.868038, 0.941891, 1.09601, 1.49494, 2.87505", \
            "1.26734, 1.3415, 1.49561, 1.89459, 3.27503" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0850539, 0.153244, 0.314781, 0.819855, 2.6395", \
            "0.0842959, 0.152148, 0.314182, 0.819808, 2.6395", \
            "0.0831428, 0.150616, 0.313355, 0.819742, 2.6395", \
            "0.0826335, 0.149891, 0.312977, 0.819709, 2.6395", \
            "0.0822963, 0.149394, 0.312718, 0.819691, 2.6395", \
            "0.0820498, 0.149038, 0.312564, 0.819679, 2.6395", \
            "0.0831112, 0.149928, 0.312918, 0.819722, 2.6395" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.317359, 0.343092, 0.39079, 0.491568, 0.804219", \
            "0.327302, 0.353023, 0.400702, 0.501486, 0.814136", \
            "0.362706, 0.388422, 0.436081, 0.536838, 0.849479", \
            "0.414253, 0.439911, 0.487499, 0.588236, 0.900865", \
            "0.520734, 0.54637, 0.593951, 0.694677, 1.00727", \
            "0.723508, 0.749179, 0.796841, 0.89763, 1.21018", \
            "1.05561, 1.08132, 1.12914, 1.23014, 1.54272" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0331877, 0.0510337, 0.0917454, 0.199438, 0.594816", \
            "0.0331111, 0.0510473, 0.0917518, 0.199424, 0.594824", \
            "0.0331733, 0.0510548, 0.0917369, 0.199437, 0.594817", \
            "0.0331439, 0.0510384, 0.0917563, 0.199425, 0.594824", \
            "0.0331267, 0.051057, 0.0917425, 0.19941, 0.594823", \
            "0.0331429, 0.0511254, 0.0917333, 0.199384, 0.594822", \
            "0.0332494, 0.0512672, 0.0918182, 0.199392, 0.594834" \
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
            "-2.62309e-05, -2.62221e-05, -2.62163e-05, -2.62129e-05, -2.62111e-05", \
            "-4.40279e-05, -4.4037e-05, -4.40394e-05, -4.40406e-05, -4.40411e-05", \
            "-8.6498e-05, -8.64942e-05, -8.64902e-05, -8.64884e-05, -8.64883e-05", \
            "-0.000133326, -0.000133324, -0.000133322, -0.000133322, -0.000133322", \
            "-0.000196289, -0.00019629, -0.000196289, -0.000196287, -0.000196287", \
            "-0.00026342, -0.000263419, -0.000263418, -0.000263418, -0.000263418", \
            "-0.000314604, -0.000314603, -0.000314604, -0.000314604, -0.000314605" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00467762, 0.00467763, 0.00467763, 0.00467764, 0.00467764", \
            "0.00467036, 0.00467038, 0.00467038, 0.00467038, 0.00467038", \
            "0.00465375, 0.00465371, 0.00465371, 0.00465371, 0.00465371", \
            "0.00463802, 0.00463804, 0.00463803, 0.00463803, 0.00463803", \
            "0.00462076, 0.00462079, 0.00462079, 0.0046208, 0.0046208", \
            "0.00460494, 0.00460488, 0.00460489, 0.00460488, 0.00460488", \
            "0.00459244, 0.00459251, 0.00459251, 0.00459251, 0.00459249" \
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
            "0.0399026, 0.039932, 0.0400656, 0.0401926, 0.0402352", \
            "0.0396718, 0.0397021, 0.0398357, 0.0399632, 0.0400064", \
            "0.0389581, 0.038997, 0.0391323, 0.0392597, 0.0392992", \
            "0.0383064, 0.0383438, 0.0384722, 0.0386058, 0.0386496", \
            "0.0389688, 0.0389902, 0.0391019, 0.0392544, 0.0393152", \
            "0.043348, 0.0433421, 0.0434213, 0.0435694, 0.043616", \
            "0.0521944, 0.052149, 0.0521938, 0.0523114, 0.0521072" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0272061, 0.0273998, 0.0276349, 0.0277726, 0.0278093", \
            "0.0270253, 0.0272213, 0.0274552, 0.0275918, 0.0276306", \
            "0.0267187, 0.0269117, 0.0271418, 0.027276, 0.0273203", \
            "0.0265357, 0.0267282, 0.0269557, 0.027088, 0.0271397", \
            "0.0263771, 0.0265675, 0.0267933, 0.0269243, 0.0269936", \
            "0.026324, 0.0265149, 0.0267389, 0.0268686, 0.0269957", \
            "0.0277338, 0.0279221, 0.0281437, 0.0282746, 0.0286706" \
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
            "0.000208103, 0.0002081, 0.0002081, 0.000208099, 0.000208099", \
            "0.000208066, 0.000208068, 0.000208069, 0.000208069, 0.000208069", \
            "0.000208058, 0.000208059, 0.00020806, 0.00020806, 0.00020806", \
            "0.000208071, 0.000208068, 0.000208068, 0.000208066, 0.000208066", \
            "0.000208064, 0.000208062, 0.000208062, 0.000208062, 0.000208062", \
            "0.000208058, 0.000208057, 0.000208058, 0.000208058, 0.000208058" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "-0.000208693, -0.000208721, -0.000208704, -0.000208699, -0.000208697", \
            "-0.000208538, -0.000208506, -0.000208505, -0.000208505, -0.000208504", \
            "-0.00020805, -0.000208094, -0.000208091, -0.000208091, -0.000208091", \
            "-0.000207977, -0.00020802, -0.000208028, -0.000208032, -0.000208033", \
            "-0.000208063, -0.000208049, -0.000208034, -0.000208034, -0.000208035", \
            "-0.00020805, -0.00020805, -0.00020804, -0.000208039, -0.000208038", \
            "-0.000208006, -0.000208026, -0.00020804, -0.00020804, -0.000208041" \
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
            "0.0562866, 0.056221, 0.0562906, 0.0564277, 0.0564928", \
            "0.0553563, 0.0552958, 0.055369, 0.0555075, 0.0555712", \
            "0.0540346, 0.0539827, 0.0540608, 0.0542011, 0.0542608", \
            "0.0534318, 0.0533842, 0.0534646, 0.0536059, 0.0536576", \
            "0.0529798, 0.052935, 0.053017, 0.0531584, 0.0531904", \
            "0.0528805, 0.0528354, 0.0529128, 0.0530525, 0.0530176", \
            "0.0548699, 0.0548101, 0.0548704, 0.0550101, 0.0546624" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0243488, 0.0245857, 0.0248225, 0.0249064, 0.0249083", \
            "0.0243387, 0.0245761, 0.0248129, 0.0248966, 0.0248985", \
            "0.0246246, 0.0248581, 0.0250897, 0.0251709, 0.0251713", \
            "0.0252449, 0.0254729, 0.0256969, 0.0257757, 0.025775", \
            "0.0275361, 0.0277587, 0.0279864, 0.0280693, 0.0280619", \
            "0.0325881, 0.0328061, 0.0330461, 0.0331501, 0.0331349", \
            "0.0411205, 0.0413333, 0.0415797, 0.0417225, 0.0417125" \
          );
        }
      }
    }
  }
  cell ("tu_lsup_1") {
    area : 27.5264;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 0.00129501;
    leakage_power () {
      when : "!A";
      related_pg_pin : "VDDL";
      value : -0;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : "VPWR";
      value : 0.00185;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VDDL";
      value : 9.31655e-05;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 0.000646852;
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
      capacitance : 0.00599875;
      rise_capacitance : 0.00602852;
      fall_capacitance : 0.00596897;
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
      max_capacitance : 0.071866;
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
            "0.128984, 0.170581, 0.278503, 0.580652, 1.63542", \
            "0.138036, 0.179602, 0.287574, 0.589806, 1.64455", \
            "0.179832, 0.221179, 0.329087, 0.631632, 1.68653", \
            "0.243919, 0.285017, 0.392775, 0.695555, 1.7508", \
            "0.376349, 0.417279, 0.524855, 0.82771, 1.88332", \
            "0.632611, 0.674005, 0.781309, 1.08398, 2.13975", \
            "1.05897, 1.102, 1.2094, 1.51182, 2.56741" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.042899, 0.0929731, 0.234399, 0.642991, 2.0758", \
            "0.042866, 0.0929641, 0.234405, 0.642997, 2.0758", \
            "0.0428646, 0.0929111, 0.234394, 0.642993, 2.0758", \
            "0.0429075, 0.092981, 0.234415, 0.642997, 2.0758", \
            "0.043132, 0.093103, 0.234444, 0.643, 2.0758", \
            "0.0460897, 0.0942187, 0.234536, 0.643, 2.0758", \
            "0.0535248, 0.0974101, 0.23538, 0.643153, 2.0758" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.659834, 0.688123, 0.739954, 0.846118, 1.16408", \
            "0.661649, 0.68993, 0.741758, 0.847909, 1.16588", \
            "0.687154, 0.715373, 0.767123, 0.873235, 1.19122", \
            "0.732927, 0.761109, 0.812826, 0.918908, 1.23691", \
            "0.832077, 0.860256, 0.911939, 1.01799, 1.33601", \
            "1.03699, 1.06516, 1.11683, 1.22287, 1.54091", \
            "1.3536, 1.38176, 1.43341, 1.53944, 1.85752" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0383084, 0.0572474, 0.0990782, 0.207332, 0.603428", \
            "0.038308, 0.0572487, 0.0990939, 0.207343, 0.60343", \
            "0.0382401, 0.0572542, 0.0991028, 0.207377, 0.603431", \
            "0.0383109, 0.0572598, 0.0991089, 0.207383, 0.603434", \
            "0.0382413, 0.0572579, 0.099131, 0.207398, 0.603431", \
            "0.0382704, 0.0572522, 0.0991029, 0.207409, 0.603436", \
            "0.0382609, 0.0572864, 0.0991841, 0.20743, 0.603432" \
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
            "-0.000200937, -0.000200921, -0.000200912, -0.000200908, -0.000200907", \
            "-0.000224005, -0.000224013, -0.000224013, -0.000224012, -0.000224012", \
            "-0.000271309, -0.000271316, -0.000271322, -0.000271325, -0.000271327", \
            "-0.000323013, -0.000323, -0.000322993, -0.00032299, -0.000322989", \
            "-0.000388551, -0.000388551, -0.00038855, -0.000388551, -0.000388549", \
            "-0.000452552, -0.000452546, -0.000452545, -0.000452545, -0.000452545", \
            "-0.000498139, -0.000498139, -0.00049814, -0.000498139, -0.000498138" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00418233, 0.00418231, 0.00418232, 0.00418232, 0.00418232", \
            "0.00417518, 0.00417517, 0.00417518, 0.00417518, 0.00417518", \
            "0.00415767, 0.00415764, 0.00415764, 0.00415764, 0.00415764", \
            "0.00414155, 0.00414158, 0.00414158, 0.00414158, 0.00414158", \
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
            "0.0179712, 0.0181035, 0.0182379, 0.0182893, 0.0182944", \
            "0.0177264, 0.0178568, 0.0179976, 0.0180555, 0.0180576", \
            "0.0175373, 0.0176498, 0.0177837, 0.0178698, 0.0178864", \
            "0.0181363, 0.0182248, 0.0183448, 0.0184525, 0.0185008", \
            "0.0203955, 0.0204637, 0.0205664, 0.020681, 0.0207616", \
            "0.0253222, 0.0253621, 0.0254389, 0.0255398, 0.0256304", \
            "0.0336488, 0.0336498, 0.033697, 0.0337725, 0.0338256" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0313851, 0.0315859, 0.0318568, 0.0320654, 0.0320785", \
            "0.0306326, 0.0308315, 0.0310989, 0.0313006, 0.0313157", \
            "0.029591, 0.0297811, 0.0300366, 0.0302262, 0.0302453", \
            "0.029004, 0.0291888, 0.0294373, 0.0296192, 0.0296425", \
            "0.0285049, 0.0286904, 0.0289331, 0.0291089, 0.0291393", \
            "0.0283846, 0.0285672, 0.0288064, 0.0289758, 0.029019", \
            "0.0296435, 0.0298241, 0.0300552, 0.0302197, 0.0303014" \
          );
        }
      }
    }
  }
}
