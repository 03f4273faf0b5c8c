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
    cell_leakage_power : 6.56884;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.457548;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 24.9935;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.395196;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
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
      capacitance : 0.00168119;
      rise_capacitance : 0.00176036;
      fall_capacitance : 0.00160203;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00220425;
      rise_capacitance : 0.00231471;
      fall_capacitance : 0.00209378;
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
            "0.0631855, 0.0851802, 0.138171, 0.285341, 0.800452", \
            "0.0672608, 0.0892454, 0.14229, 0.289547, 0.804677", \
            "0.0781091, 0.100455, 0.153772, 0.301229, 0.816438", \
            "0.0868744, 0.109871, 0.16383, 0.311477, 0.826684", \
            "0.0936798, 0.118403, 0.173192, 0.321094, 0.836225", \
            "0.0907711, 0.118761, 0.176509, 0.325319, 0.840467", \
            "0.0674674, 0.0989548, 0.162313, 0.314836, 0.831961" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0249739, 0.0496313, 0.120568, 0.329304, 1.06312", \
            "0.0251302, 0.0495845, 0.120596, 0.329309, 1.06313", \
            "0.0264258, 0.050595, 0.120775, 0.329314, 1.06312", \
            "0.028607, 0.0525006, 0.121981, 0.329499, 1.06313", \
            "0.0333967, 0.05698, 0.124097, 0.330342, 1.06313", \
            "0.0409084, 0.0659409, 0.13063, 0.332938, 1.06386", \
            "0.0510458, 0.0787928, 0.142958, 0.341864, 1.06708" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0743058, 0.0911373, 0.125143, 0.208009, 0.490753", \
            "0.0798443, 0.0966724, 0.130736, 0.21363, 0.496389", \
            "0.102653, 0.119364, 0.153467, 0.236403, 0.519168", \
            "0.128739, 0.146543, 0.181817, 0.265015, 0.547624", \
            "0.166556, 0.185843, 0.222928, 0.307565, 0.590297", \
            "0.22633, 0.247672, 0.287392, 0.373419, 0.656442", \
            "0.313417, 0.337556, 0.381292, 0.470652, 0.753046" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0219913, 0.0363243, 0.0726448, 0.18071, 0.574435", \
            "0.0219987, 0.0362816, 0.0726307, 0.180691, 0.574439", \
            "0.0222327, 0.0364534, 0.0727106, 0.180704, 0.574442", \
            "0.0255509, 0.039632, 0.0749551, 0.181316, 0.574473", \
            "0.0305364, 0.0447458, 0.0792231, 0.1841, 0.574906", \
            "0.0381077, 0.0523067, 0.0857895, 0.187231, 0.57661", \
            "0.0493957, 0.0642423, 0.0968291, 0.193999, 0.578193" \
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
            "0.0987419, 0.120837, 0.174271, 0.321914, 0.83731", \
            "0.105821, 0.127921, 0.181351, 0.328999, 0.844393", \
            "0.13258, 0.154656, 0.208096, 0.355769, 0.871172", \
            "0.161071, 0.183201, 0.23675, 0.384452, 0.899867", \
            "0.205314, 0.227475, 0.281027, 0.428812, 0.94424", \
            "0.27879, 0.301065, 0.354714, 0.502515, 1.01797", \
            "0.390283, 0.412921, 0.466691, 0.614584, 1.13" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0254736, 0.0499423, 0.12068, 0.329317, 1.06312", \
            "0.0255171, 0.0499393, 0.120685, 0.329317, 1.06313", \
            "0.0253281, 0.0499595, 0.120672, 0.329314, 1.06312", \
            "0.0257462, 0.050251, 0.120856, 0.329331, 1.06312", \
            "0.0261238, 0.0505274, 0.121011, 0.329405, 1.06313", \
            "0.0271107, 0.0512453, 0.121412, 0.32946, 1.06315", \
            "0.0289752, 0.0524668, 0.122081, 0.329732, 1.06315" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0923057, 0.108832, 0.142747, 0.225595, 0.508348", \
            "0.0974393, 0.113928, 0.147826, 0.230681, 0.513429", \
            "0.109353, 0.125829, 0.159733, 0.242607, 0.525364", \
            "0.115108, 0.131564, 0.165502, 0.248442, 0.531211", \
            "0.115862, 0.13233, 0.166354, 0.249302, 0.532093", \
            "0.101833, 0.118454, 0.15275, 0.235925, 0.518729", \
            "0.0579326, 0.0750274, 0.109968, 0.193627, 0.476811" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0198564, 0.0341093, 0.0711728, 0.180023, 0.574132", \
            "0.0196635, 0.0342299, 0.0712167, 0.180039, 0.574129", \
            "0.0200376, 0.0343759, 0.0712261, 0.180039, 0.574126", \
            "0.0200147, 0.0344718, 0.0713152, 0.180093, 0.574133", \
            "0.020335, 0.0345791, 0.0714126, 0.180075, 0.574137", \
            "0.0209748, 0.0352642, 0.0719664, 0.180311, 0.574104", \
            "0.0227424, 0.0369938, 0.0732488, 0.181065, 0.57445" \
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
            "0.00912095, 0.00925222, 0.00930097, 0.00924578, 0.00918416", \
            "0.00895568, 0.00907925, 0.00914848, 0.00911533, 0.00905936", \
            "0.00900026, 0.00906482, 0.0091633, 0.00919001, 0.00915686", \
            "0.009742, 0.00970852, 0.00975259, 0.00978944, 0.00976526", \
            "0.0120865, 0.0117954, 0.0116178, 0.0115715, 0.0115222", \
            "0.0180996, 0.0174481, 0.0165936, 0.016023, 0.0157947", \
            "0.0296824, 0.0286693, 0.0271524, 0.0251346, 0.0240588" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0139863, 0.0139339, 0.013919, 0.0138698, 0.0138394", \
            "0.0137605, 0.0137355, 0.0137327, 0.0136915, 0.0136636", \
            "0.0140164, 0.0139306, 0.0139282, 0.0139097, 0.0138825", \
            "0.0151909, 0.0149945, 0.0148964, 0.0148231, 0.014755", \
            "0.0180408, 0.0176504, 0.0173908, 0.0171799, 0.016992", \
            "0.0243008, 0.0235805, 0.0230195, 0.0225503, 0.0220809", \
            "0.0359735, 0.0347793, 0.0335992, 0.0325392, 0.0315332" \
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
            "0.0212588, 0.0213793, 0.0215269, 0.0215992, 0.0216154", \
            "0.020929, 0.0210458, 0.0211954, 0.0212673, 0.0212839", \
            "0.0209723, 0.0210807, 0.0212313, 0.021312, 0.0213288", \
            "0.021608, 0.0216961, 0.0218348, 0.0219249, 0.021945", \
            "0.0232497, 0.0233016, 0.0234225, 0.0235157, 0.023544", \
            "0.0270448, 0.0270471, 0.0271283, 0.027216, 0.027247", \
            "0.0343778, 0.0343089, 0.0343273, 0.0343867, 0.0344133" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0126286, 0.012875, 0.0131603, 0.0133005, 0.0133576", \
            "0.0122663, 0.01252, 0.0127892, 0.0129329, 0.0129909", \
            "0.0120031, 0.0122197, 0.0124939, 0.012645, 0.0127078", \
            "0.0124346, 0.0126388, 0.0129112, 0.0130781, 0.0131495", \
            "0.0139282, 0.0140948, 0.0143618, 0.0145526, 0.0146378", \
            "0.017689, 0.0177703, 0.0180303, 0.0182512, 0.0183613", \
            "0.0251347, 0.0251369, 0.0253506, 0.0255854, 0.0257273" \
          );
        }
      }
    }
  }
  cell ("tu_iso1_1") {
    area : 6.256;
    is_isolation_cell : true;
    cell_leakage_power : 16.9775;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 33.9574;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 33.8423;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.0564463;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.0537532;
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
      capacitance : 0.00175367;
      rise_capacitance : 0.001885;
      fall_capacitance : 0.00162234;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00227759;
      rise_capacitance : 0.00242691;
      fall_capacitance : 0.00212828;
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
            "0.043878, 0.0656386, 0.121733, 0.279132, 0.828618", \
            "0.0497309, 0.0713187, 0.127439, 0.284949, 0.834475", \
            "0.063114, 0.084819, 0.140934, 0.298645, 0.848322", \
            "0.0706085, 0.0930756, 0.149134, 0.306936, 0.856694", \
            "0.0729117, 0.0976888, 0.154201, 0.312098, 0.861888", \
            "0.0604707, 0.0892999, 0.148243, 0.307471, 0.857619", \
            "0.0206165, 0.0536644, 0.11854, 0.280658, 0.834843" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0209287, 0.050981, 0.138383, 0.389717, 1.2695", \
            "0.0210186, 0.0509819, 0.138399, 0.389722, 1.2695", \
            "0.0231493, 0.0519745, 0.138542, 0.38972, 1.2695", \
            "0.0262903, 0.0537105, 0.139237, 0.389881, 1.2695", \
            "0.0314234, 0.0584065, 0.141006, 0.390616, 1.2695", \
            "0.038721, 0.0676556, 0.146869, 0.393862, 1.27026", \
            "0.0490639, 0.0812351, 0.158384, 0.402857, 1.27482" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0720034, 0.0910751, 0.128752, 0.215018, 0.498044", \
            "0.0757059, 0.0947359, 0.132434, 0.21871, 0.501741", \
            "0.0961754, 0.115048, 0.152748, 0.239045, 0.522061", \
            "0.118734, 0.138407, 0.177586, 0.264659, 0.547579", \
            "0.154581, 0.17513, 0.215075, 0.304008, 0.588009", \
            "0.214985, 0.237737, 0.280258, 0.370869, 0.656446", \
            "0.306403, 0.332555, 0.380467, 0.477641, 0.765219" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0227195, 0.0385326, 0.0767791, 0.18307, 0.572775", \
            "0.0226412, 0.038586, 0.0767635, 0.18306, 0.572777", \
            "0.0232368, 0.0390049, 0.076982, 0.183145, 0.572774", \
            "0.0261131, 0.0420129, 0.079968, 0.184348, 0.57285", \
            "0.0306969, 0.045811, 0.0830442, 0.188263, 0.573819", \
            "0.0389817, 0.0540016, 0.0898087, 0.191801, 0.576917", \
            "0.0523554, 0.0686103, 0.104357, 0.20397, 0.58078" \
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
            "0.0505777, 0.07212, 0.127598, 0.284637, 0.834019", \
            "0.056014, 0.0774595, 0.133051, 0.290144, 0.839517", \
            "0.0718777, 0.0934599, 0.148925, 0.30605, 0.855427", \
            "0.0809902, 0.103202, 0.158682, 0.315808, 0.865122", \
            "0.0841256, 0.10815, 0.163413, 0.320255, 0.869427", \
            "0.0706439, 0.0980186, 0.154135, 0.309854, 0.858598", \
            "0.0258003, 0.0568016, 0.116336, 0.271383, 0.818697" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0223601, 0.0518552, 0.13868, 0.389798, 1.26951", \
            "0.0223596, 0.0518237, 0.13866, 0.389801, 1.26951", \
            "0.0238427, 0.0525995, 0.138776, 0.389807, 1.26951", \
            "0.0268763, 0.0540432, 0.139403, 0.389966, 1.26952", \
            "0.0315587, 0.0576764, 0.14013, 0.390453, 1.26957", \
            "0.0380044, 0.0650158, 0.142791, 0.390831, 1.27013", \
            "0.046303, 0.0760306, 0.149828, 0.392688, 1.27073" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0906153, 0.109469, 0.146723, 0.232652, 0.515454", \
            "0.0965786, 0.115419, 0.152725, 0.238687, 0.521507", \
            "0.117291, 0.136139, 0.173583, 0.259631, 0.542478", \
            "0.140858, 0.1609, 0.19978, 0.286358, 0.569172", \
            "0.180311, 0.201537, 0.242456, 0.331904, 0.615404", \
            "0.252283, 0.275439, 0.31886, 0.410494, 0.696199", \
            "0.364525, 0.390335, 0.437714, 0.533321, 0.819209" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0226885, 0.0387981, 0.0770112, 0.183219, 0.572786", \
            "0.022644, 0.0388061, 0.0770196, 0.183201, 0.572787", \
            "0.0230419, 0.0388612, 0.0770691, 0.183208, 0.572782", \
            "0.026003, 0.0420388, 0.0792318, 0.183931, 0.572824", \
            "0.0298296, 0.0460869, 0.0837601, 0.188045, 0.573356", \
            "0.0372828, 0.0532523, 0.090152, 0.192252, 0.576207", \
            "0.048187, 0.0648085, 0.100843, 0.199766, 0.57838" \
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
            "0.00502727, 0.00536326, 0.00561181, 0.0057019, 0.00569878", \
            "0.00494976, 0.00523906, 0.00550982, 0.00562955, 0.00563638", \
            "0.00533516, 0.00542439, 0.0056512, 0.00583333, 0.00588403", \
            "0.00647784, 0.00640358, 0.00649925, 0.00667007, 0.00675178", \
            "0.00964096, 0.00925168, 0.00895645, 0.00895859, 0.00902548", \
            "0.0169615, 0.0162448, 0.0152493, 0.0144379, 0.0142339", \
            "0.0305244, 0.0294396, 0.0278781, 0.0256307, 0.0241243" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0135926, 0.0133782, 0.0132863, 0.0132349, 0.0131894", \
            "0.0133936, 0.0131745, 0.0130882, 0.0130404, 0.0129973", \
            "0.0139675, 0.0136915, 0.0135786, 0.0135226, 0.0134751", \
            "0.0155447, 0.0151082, 0.014875, 0.0147488, 0.0146622", \
            "0.0188971, 0.0182664, 0.0178478, 0.0175839, 0.017399", \
            "0.0261034, 0.0251772, 0.0244373, 0.0239118, 0.0234824", \
            "0.0394287, 0.0381331, 0.0368541, 0.035902, 0.0350196" \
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
            "0.00555218, 0.0056167, 0.00562987, 0.0055973, 0.00556669", \
            "0.00530141, 0.00536002, 0.00539723, 0.00537539, 0.00534244", \
            "0.0052902, 0.00523269, 0.00523714, 0.00523265, 0.00520204", \
            "0.00580221, 0.00565291, 0.00555752, 0.00551521, 0.00547309", \
            "0.00737666, 0.00705961, 0.00678758, 0.00661657, 0.00651049", \
            "0.0112468, 0.0106088, 0.0099304, 0.00943724, 0.00912934", \
            "0.0187547, 0.0177199, 0.0163441, 0.0150061, 0.0141798" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0175419, 0.0172611, 0.0169749, 0.0167523, 0.0166129", \
            "0.0172139, 0.0169337, 0.0166633, 0.0164529, 0.0163205", \
            "0.016963, 0.0166518, 0.0164253, 0.0162501, 0.0161273", \
            "0.0172455, 0.0168474, 0.0165899, 0.0164079, 0.016271", \
            "0.0185298, 0.0179468, 0.0175634, 0.017318, 0.0171365", \
            "0.0220882, 0.0212013, 0.0205077, 0.0200748, 0.0197601", \
            "0.0290487, 0.0277346, 0.0264257, 0.0255034, 0.0248815" \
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
    cell_leakage_power : 259.721;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VDDL";
      value : 0.0209666;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 4.53721;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VDDL";
      value : 491.197;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 51.3236;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VDDL";
      value : 0.0209666;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.249231;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VDDL";
      value : 491.197;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.337117;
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
      capacitance : 0.00475876;
      rise_capacitance : 0.00498649;
      fall_capacitance : 0.00453102;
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
      capacitance : 0.00221381;
      rise_capacitance : 0.00231486;
      fall_capacitance : 0.00211276;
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
            "0.0994949, 0.132086, 0.199187, 0.349849, 0.8586", \
            "0.104347, 0.136787, 0.203603, 0.354168, 0.862914", \
            "0.122562, 0.154136, 0.219839, 0.370164, 0.879029", \
            "0.155267, 0.186962, 0.252005, 0.402204, 0.911273", \
            "0.215795, 0.249984, 0.316454, 0.466306, 0.975363", \
            "0.324397, 0.362257, 0.43088, 0.580299, 1.08868", \
            "0.494677, 0.535587, 0.605749, 0.754016, 1.26078" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0366279, 0.0690124, 0.139744, 0.342643, 1.0953", \
            "0.0362802, 0.0686093, 0.139395, 0.342561, 1.0953", \
            "0.0353431, 0.0675702, 0.138363, 0.342342, 1.0953", \
            "0.0378986, 0.0688366, 0.138517, 0.342346, 1.0953", \
            "0.044707, 0.0752113, 0.141778, 0.342743, 1.0953", \
            "0.0552983, 0.0850668, 0.147239, 0.344048, 1.09539", \
            "0.066169, 0.0949369, 0.152615, 0.345221, 1.09568" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.24032, 0.26, 0.297267, 0.369978, 0.587099", \
            "0.24298, 0.262649, 0.299884, 0.37259, 0.589718", \
            "0.261006, 0.280648, 0.317855, 0.390546, 0.607678", \
            "0.28557, 0.305203, 0.342393, 0.415074, 0.632211", \
            "0.303894, 0.323544, 0.360805, 0.433487, 0.650635", \
            "0.302879, 0.322542, 0.359876, 0.432786, 0.65037", \
            "0.279563, 0.300183, 0.339439, 0.415046, 0.635994" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0258534, 0.0408094, 0.0716671, 0.147166, 0.434555", \
            "0.0259074, 0.0407359, 0.0716675, 0.147163, 0.434555", \
            "0.025879, 0.0407431, 0.0716534, 0.147157, 0.434555", \
            "0.0258349, 0.0406229, 0.0716628, 0.147148, 0.43455", \
            "0.0259185, 0.0409108, 0.0717442, 0.147146, 0.434539", \
            "0.0259324, 0.0409404, 0.0720124, 0.14748, 0.435187", \
            "0.027563, 0.0434525, 0.0756036, 0.151638, 0.43881" \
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
            "0.159585, 0.192973, 0.262068, 0.413596, 0.922494", \
            "0.16476, 0.19785, 0.266326, 0.417622, 0.926516", \
            "0.189822, 0.222643, 0.290582, 0.441695, 0.950585", \
            "0.225938, 0.258632, 0.326346, 0.477421, 0.986376", \
            "0.282908, 0.31573, 0.383474, 0.534585, 1.04364", \
            "0.372406, 0.404952, 0.471823, 0.622721, 1.13193", \
            "0.506462, 0.538773, 0.604753, 0.75548, 1.26481" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0378169, 0.0713411, 0.142607, 0.343312, 1.09531", \
            "0.0375437, 0.0707608, 0.141826, 0.343121, 1.0953", \
            "0.0373135, 0.0702335, 0.14116, 0.342966, 1.0953", \
            "0.0373397, 0.0701789, 0.141112, 0.342949, 1.0953", \
            "0.0380941, 0.0708736, 0.14152, 0.343044, 1.09531", \
            "0.0386597, 0.0707981, 0.140942, 0.343065, 1.09536", \
            "0.0395616, 0.071002, 0.140518, 0.343244, 1.09539" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.137806, 0.15396, 0.184944, 0.252507, 0.468345", \
            "0.144179, 0.160327, 0.191307, 0.258868, 0.474705", \
            "0.166942, 0.183056, 0.214004, 0.281558, 0.497392", \
            "0.194397, 0.210492, 0.241456, 0.309039, 0.524882", \
            "0.235903, 0.252072, 0.283147, 0.350824, 0.566725", \
            "0.294143, 0.310468, 0.34176, 0.409675, 0.625581", \
            "0.358527, 0.37512, 0.406809, 0.475065, 0.691139" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0202962, 0.0327016, 0.0615321, 0.141062, 0.433272", \
            "0.0202473, 0.0327094, 0.0615503, 0.141059, 0.433272", \
            "0.0201081, 0.0327215, 0.0615931, 0.14105, 0.433272", \
            "0.0201422, 0.0328589, 0.0616754, 0.141051, 0.433269", \
            "0.0206229, 0.0330762, 0.0617949, 0.141139, 0.433287", \
            "0.0213216, 0.0336989, 0.0623025, 0.141307, 0.433236", \
            "0.0224592, 0.0347938, 0.0631055, 0.141701, 0.433288" \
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
            "-0.00045099, -0.000451003, -0.00045099, -0.000451016, -0.000451003", \
            "-0.000561316, -0.00056125, -0.000561329, -0.000561316, -0.000561302", \
            "-0.000717353, -0.000717419, -0.000717419, -0.000717406, -0.000717419", \
            "-0.000710159, -0.000710159, -0.000710172, -0.000710185, -0.000710185", \
            "-0.000381505, -0.000381466, -0.000381413, -0.000381386, -0.000381386", \
            "0.000688183, 0.000688144, 0.00068813, 0.000688144, 0.000688144", \
            "0.00295461, 0.00295456, 0.00295452, 0.00295449, 0.00295449" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0082441, 0.00824405, 0.00824417, 0.00824418, 0.00824418", \
            "0.00816187, 0.00816173, 0.00816188, 0.0081619, 0.00816192", \
            "0.0081952, 0.00819513, 0.00819509, 0.00819512, 0.0081951", \
            "0.00844526, 0.0084453, 0.0084452, 0.00844523, 0.00844523", \
            "0.00909903, 0.0090988, 0.00909877, 0.00909877, 0.00909877", \
            "0.010593, 0.0105928, 0.0105929, 0.0105929, 0.0105929", \
            "0.0134329, 0.013433, 0.0134329, 0.0134329, 0.0134329" \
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
            "0.0697252, 0.0696017, 0.0697985, 0.0700902, 0.0702679", \
            "0.0688966, 0.0687831, 0.0689855, 0.0692796, 0.0694586", \
            "0.0679526, 0.0678249, 0.0679942, 0.0683017, 0.0685168", \
            "0.0728103, 0.0725445, 0.0725634, 0.0728372, 0.073109", \
            "0.085869, 0.085356, 0.0850793, 0.0851483, 0.0854194", \
            "0.11053, 0.109689, 0.109022, 0.108669, 0.108712", \
            "0.148461, 0.14733, 0.146283, 0.145392, 0.144918" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0405004, 0.0405626, 0.0408214, 0.041009, 0.0410614", \
            "0.0400731, 0.0401313, 0.0403838, 0.0405706, 0.0406269", \
            "0.0396087, 0.0396599, 0.0399017, 0.040087, 0.0401471", \
            "0.0403996, 0.0404458, 0.0406829, 0.0408672, 0.0409319", \
            "0.041467, 0.0415, 0.0417219, 0.0419087, 0.0419871", \
            "0.0428648, 0.0428893, 0.0430937, 0.0432877, 0.0433825", \
            "0.0504335, 0.0504138, 0.0505797, 0.0507734, 0.0508795" \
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
            "0.000309647, 0.000309647, 0.000309713, 0.0003097, 0.000309713", \
            "0.000309449, 0.000309541, 0.000309541, 0.000309541, 0.000309541", \
            "0.000309422, 0.000309383, 0.000309409, 0.00030937, 0.00030937", \
            "0.000309383, 0.000309317, 0.00030937, 0.00030937, 0.000309356", \
            "0.00030937, 0.00030933, 0.000309356, 0.000309356, 0.000309356", \
            "0.000309343, 0.000309356, 0.000309356, 0.000309383, 0.00030937", \
            "0.000309356, 0.00030929, 0.000309304, 0.000309304, 0.000309304" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "-0.000310832, -0.000310397, -0.000310384, -0.00031041, -0.00031041", \
            "-0.000309275, -0.000309209, -0.000309446, -0.000309367, -0.00030938", \
            "-0.000309816, -0.000309512, -0.000309407, -0.000309473, -0.000309473", \
            "-0.000309552, -0.000309182, -0.00030946, -0.000309407, -0.00030942", \
            "-0.000309367, -0.000309275, -0.000309512, -0.000309446, -0.00030946", \
            "-0.000309644, -0.000309328, -0.00030942, -0.00030942, -0.000309433", \
            "-0.00030938, -0.000309301, -0.000309433, -0.00030938, -0.000309394" \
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
            "0.0869704, 0.0867491, 0.086837, 0.0871217, 0.0873284", \
            "0.0851883, 0.0849761, 0.085075, 0.0853628, 0.0855715", \
            "0.0839816, 0.083779, 0.0838872, 0.0841792, 0.0843898", \
            "0.0852378, 0.0850202, 0.0851025, 0.085394, 0.0856222", \
            "0.0886926, 0.0884202, 0.0884456, 0.0887227, 0.0889762", \
            "0.0930246, 0.0927092, 0.0926736, 0.092923, 0.0932018", \
            "0.101589, 0.101222, 0.101113, 0.101308, 0.101604" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0379526, 0.038193, 0.0385452, 0.0387384, 0.0388071", \
            "0.0380507, 0.0382917, 0.0386312, 0.038827, 0.0388952", \
            "0.0397466, 0.0399627, 0.0403029, 0.040494, 0.0405617", \
            "0.0430959, 0.0433089, 0.0436234, 0.0438301, 0.0439038", \
            "0.0497361, 0.049908, 0.0502087, 0.0504418, 0.0505352", \
            "0.0619877, 0.062087, 0.0623629, 0.0626287, 0.0627576", \
            "0.0813278, 0.0813461, 0.0815509, 0.0818325, 0.0820035" \
          );
        }
      }
    }
  }
  cell ("tu_lsup_1") {
    area : 27.5264;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 263.88;
    leakage_power () {
      when : "!A";
      related_pg_pin : "VDDL";
      value : 0.0209667;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : "VPWR";
      value : 0.946604;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VDDL";
      value : 491.197;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 35.5954;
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
      capacitance : 0.00762996;
      rise_capacitance : 0.00815303;
      fall_capacitance : 0.00710689;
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
            "0.0536491, 0.0732354, 0.123306, 0.262413, 0.747916", \
            "0.0608902, 0.0804041, 0.130534, 0.269718, 0.755234", \
            "0.0898478, 0.109048, 0.15897, 0.298371, 0.784069", \
            "0.123327, 0.143443, 0.193123, 0.332282, 0.818035", \
            "0.178505, 0.201797, 0.25128, 0.389738, 0.875136", \
            "0.275625, 0.302947, 0.353623, 0.490067, 0.974257", \
            "0.431136, 0.460551, 0.512978, 0.646644, 1.12801" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0205548, 0.0445949, 0.112281, 0.308258, 0.996285", \
            "0.0204279, 0.0446078, 0.112298, 0.308266, 0.996286", \
            "0.0221447, 0.045168, 0.112403, 0.308273, 0.996286", \
            "0.0267278, 0.0475148, 0.112948, 0.308291, 0.996285", \
            "0.0341321, 0.0538553, 0.114336, 0.308559, 0.996285", \
            "0.0434181, 0.0646114, 0.118424, 0.308815, 0.996458", \
            "0.0529113, 0.0744627, 0.124073, 0.308935, 0.996695" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.221892, 0.23837, 0.270735, 0.340302, 0.558763", \
            "0.222012, 0.238452, 0.270754, 0.340309, 0.558785", \
            "0.237828, 0.254264, 0.286535, 0.356063, 0.574559", \
            "0.259389, 0.275777, 0.308012, 0.377541, 0.596059", \
            "0.270304, 0.286857, 0.319437, 0.389538, 0.608197", \
            "0.263711, 0.280256, 0.312724, 0.382862, 0.602937", \
            "0.234869, 0.251715, 0.284811, 0.356007, 0.576865" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0220409, 0.0347622, 0.0643721, 0.144421, 0.438794", \
            "0.0219638, 0.0348811, 0.0643154, 0.144395, 0.438788", \
            "0.0220582, 0.0346789, 0.0644069, 0.14445, 0.438797", \
            "0.0219964, 0.034882, 0.0644044, 0.144436, 0.43879", \
            "0.0224508, 0.03527, 0.0652065, 0.14514, 0.438867", \
            "0.0224401, 0.0353254, 0.065079, 0.145509, 0.440773", \
            "0.0230359, 0.0361875, 0.0663344, 0.147088, 0.441521" \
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
            "-0.000708628, -0.000708667, -0.000708667, -0.00070868, -0.00070868", \
            "-0.00082946, -0.000829368, -0.000829342, -0.000829328, -0.000829315", \
            "-0.000982607, -0.000982528, -0.000982528, -0.000982514, -0.000982514", \
            "-0.000952022, -0.00095197, -0.000951917, -0.000951877, -0.000951877", \
            "-0.000577697, -0.000577776, -0.000577776, -0.00057775, -0.000577736", \
            "0.000551748, 0.000551576, 0.00055151, 0.000551392, 0.000551378", \
            "0.00288355, 0.00288291, 0.00288252, 0.00288245, 0.00288201" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00738425, 0.00738411, 0.00738421, 0.00738421, 0.00738421", \
            "0.00730236, 0.00730218, 0.00730223, 0.00730223, 0.00730223", \
            "0.00734675, 0.00734665, 0.00734675, 0.00734673, 0.00734673", \
            "0.00760954, 0.00760935, 0.00760943, 0.00760943, 0.00760942", \
            "0.00828535, 0.00828523, 0.00828534, 0.00828534, 0.00828526", \
            "0.00981707, 0.00981684, 0.00981699, 0.00981704, 0.00981672", \
            "0.0127152, 0.012715, 0.0127154, 0.0127156, 0.0127145" \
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
            "0.0288564, 0.0291156, 0.0293697, 0.0294773, 0.0295102", \
            "0.0288266, 0.0290688, 0.0293377, 0.0294654, 0.0295044", \
            "0.031908, 0.0319594, 0.0321531, 0.0323477, 0.0324411", \
            "0.0370277, 0.0368906, 0.0369045, 0.0370429, 0.0371581", \
            "0.0464113, 0.046011, 0.0457144, 0.0456132, 0.0456465", \
            "0.0630694, 0.0623239, 0.0615669, 0.0609458, 0.060603", \
            "0.0884209, 0.0873656, 0.0861223, 0.0847654, 0.0836305" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0434888, 0.0434673, 0.0437751, 0.0440272, 0.0440539", \
            "0.0422424, 0.0422078, 0.042489, 0.042726, 0.0427628", \
            "0.0411236, 0.0410702, 0.0413286, 0.0415491, 0.0415992", \
            "0.0417172, 0.0416622, 0.0418976, 0.0421101, 0.0421743", \
            "0.0420561, 0.0419664, 0.0421575, 0.0423623, 0.0424494", \
            "0.0430259, 0.0429301, 0.0430933, 0.0432952, 0.043402", \
            "0.0473732, 0.0472055, 0.0472872, 0.0474336, 0.0475354" \
          );
        }
      }
    }
  }
}
