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
    cell_leakage_power : 6.56928;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.457548;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 24.9953;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.395197;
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
      capacitance : 0.00169615;
      rise_capacitance : 0.00176988;
      fall_capacitance : 0.00162242;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00224049;
      rise_capacitance : 0.00231973;
      fall_capacitance : 0.00216125;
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
            "0.0575734, 0.0771699, 0.124403, 0.254387, 0.707429", \
            "0.0616218, 0.0811789, 0.128411, 0.258449, 0.711517", \
            "0.0725344, 0.0923812, 0.139636, 0.269791, 0.722981", \
            "0.0812204, 0.101791, 0.149583, 0.279913, 0.733176", \
            "0.0877752, 0.11032, 0.159418, 0.290132, 0.743508", \
            "0.0849346, 0.11082, 0.163622, 0.296598, 0.750781", \
            "0.0623705, 0.0917675, 0.151246, 0.289298, 0.748901" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0217349, 0.0424505, 0.103405, 0.283235, 0.91545", \
            "0.021576, 0.0424982, 0.103412, 0.283238, 0.915454", \
            "0.0228907, 0.0434998, 0.103672, 0.283245, 0.915452", \
            "0.025546, 0.0456381, 0.104963, 0.28349, 0.915454", \
            "0.0303304, 0.0506785, 0.107775, 0.284544, 0.915503", \
            "0.0378369, 0.0600467, 0.115513, 0.288785, 0.916517", \
            "0.0482514, 0.0731821, 0.129362, 0.299812, 0.922541" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0676619, 0.0829442, 0.114019, 0.189998, 0.449668", \
            "0.0734419, 0.0886858, 0.119758, 0.195757, 0.455436", \
            "0.0964811, 0.111618, 0.142706, 0.218802, 0.478553", \
            "0.121861, 0.13813, 0.170506, 0.247031, 0.50675", \
            "0.158501, 0.176401, 0.210712, 0.288662, 0.548797", \
            "0.216336, 0.236617, 0.274106, 0.354236, 0.615028", \
            "0.300458, 0.323993, 0.366725, 0.452405, 0.71517" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0190413, 0.0316671, 0.0641373, 0.161437, 0.514883", \
            "0.0188538, 0.0316264, 0.0640986, 0.161428, 0.514883", \
            "0.0193852, 0.032082, 0.064279, 0.161464, 0.514887", \
            "0.0231132, 0.0354478, 0.0667308, 0.162137, 0.51492", \
            "0.0280016, 0.0404555, 0.0710556, 0.164755, 0.515428", \
            "0.0354, 0.0485769, 0.0783492, 0.168424, 0.517007", \
            "0.0466869, 0.0610501, 0.0912847, 0.178089, 0.519911" \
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
            "0.0896986, 0.109258, 0.156524, 0.286639, 0.73978", \
            "0.0969706, 0.116523, 0.163796, 0.293911, 0.74705", \
            "0.123341, 0.142871, 0.19012, 0.320273, 0.77344", \
            "0.151042, 0.170586, 0.217917, 0.3481, 0.801297", \
            "0.194096, 0.213696, 0.261021, 0.39127, 0.844519", \
            "0.26531, 0.28506, 0.332452, 0.462748, 0.916059", \
            "0.373067, 0.393215, 0.440732, 0.571135, 1.02448" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0218986, 0.0427435, 0.103491, 0.283243, 0.915447", \
            "0.0219621, 0.0427438, 0.103482, 0.283238, 0.91545", \
            "0.022093, 0.0427426, 0.10352, 0.283245, 0.915453", \
            "0.0224136, 0.043006, 0.103679, 0.283259, 0.915452", \
            "0.0229019, 0.0434635, 0.103818, 0.283322, 0.915455", \
            "0.0238555, 0.0441897, 0.104217, 0.283385, 0.915467", \
            "0.02562, 0.0454153, 0.104912, 0.283656, 0.915477" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0827399, 0.0975299, 0.128105, 0.20377, 0.463249", \
            "0.087762, 0.102514, 0.13307, 0.208736, 0.468216", \
            "0.0991403, 0.113879, 0.144464, 0.220149, 0.47964", \
            "0.104535, 0.119262, 0.14989, 0.225639, 0.485142", \
            "0.105098, 0.119845, 0.150545, 0.226344, 0.485877", \
            "0.091245, 0.106246, 0.137237, 0.213194, 0.472752", \
            "0.0484181, 0.0640646, 0.0958293, 0.172128, 0.431731" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0174962, 0.0303606, 0.063177, 0.160961, 0.514637", \
            "0.0175706, 0.0301672, 0.0632067, 0.160974, 0.514642", \
            "0.0177147, 0.0304714, 0.0632788, 0.160986, 0.514637", \
            "0.0177918, 0.0305641, 0.063345, 0.161022, 0.514643", \
            "0.018, 0.030768, 0.0634974, 0.16104, 0.514652", \
            "0.0189273, 0.031722, 0.0640793, 0.161229, 0.514652", \
            "0.0208801, 0.0337412, 0.065618, 0.161764, 0.514727" \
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
            "0.00923064, 0.00948523, 0.00979274, 0.00995557, 0.0100168", \
            "0.00907062, 0.00930953, 0.00961861, 0.00979957, 0.00987055", \
            "0.0091417, 0.0092641, 0.00952325, 0.00975043, 0.00986275", \
            "0.0100503, 0.0100521, 0.0102128, 0.0104421, 0.010594", \
            "0.0127806, 0.0126216, 0.0126033, 0.0127509, 0.0129242", \
            "0.0193875, 0.018985, 0.0186912, 0.0186194, 0.0187255", \
            "0.0318593, 0.0311084, 0.0304585, 0.0300246, 0.0299068" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0141904, 0.0143778, 0.0146231, 0.0147848, 0.014858", \
            "0.0140018, 0.0141316, 0.0143825, 0.0145621, 0.0146412", \
            "0.014241, 0.0142962, 0.0145206, 0.0147438, 0.0148694", \
            "0.0155074, 0.0153727, 0.0154918, 0.0156987, 0.0158489", \
            "0.0185262, 0.0181818, 0.0181152, 0.0182499, 0.0184096", \
            "0.0252859, 0.024629, 0.0242677, 0.0242244, 0.0243388", \
            "0.0378496, 0.0367954, 0.0359714, 0.0355981, 0.035549" \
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
            "0.021687, 0.0218872, 0.0221901, 0.0223956, 0.0224909", \
            "0.0213046, 0.0214988, 0.021802, 0.0220093, 0.0221029", \
            "0.0213211, 0.0214974, 0.0217942, 0.0220138, 0.0221165", \
            "0.0219407, 0.0220891, 0.0223624, 0.0225929, 0.0227093", \
            "0.0236239, 0.023737, 0.0239819, 0.0242208, 0.0243551", \
            "0.0276111, 0.0276612, 0.0278542, 0.0280947, 0.0282512", \
            "0.0353473, 0.0353196, 0.0354358, 0.0356558, 0.0358309" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0125548, 0.0128217, 0.0130953, 0.0132542, 0.0133198", \
            "0.0120679, 0.0122981, 0.0125931, 0.0127591, 0.0128228", \
            "0.0118402, 0.0120638, 0.0123562, 0.0125323, 0.0126041", \
            "0.0123968, 0.0125808, 0.0128505, 0.0130476, 0.013132", \
            "0.0141515, 0.0142839, 0.014569, 0.0147837, 0.0148835", \
            "0.0184406, 0.0185012, 0.0187684, 0.018995, 0.0191192", \
            "0.0266115, 0.0265943, 0.0267758, 0.0270075, 0.0271524" \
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
      related_pg_pin : "VPWR";
      value : 33.9605;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 33.8509;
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
      capacitance : 0.00176331;
      rise_capacitance : 0.00188648;
      fall_capacitance : 0.00164014;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00230476;
      rise_capacitance : 0.00243125;
      fall_capacitance : 0.00217826;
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
            "0.0393981, 0.0581293, 0.106775, 0.243582, 0.721144", \
            "0.0452736, 0.0637546, 0.112438, 0.249352, 0.726957", \
            "0.0580749, 0.0768984, 0.125512, 0.262564, 0.740318", \
            "0.0649252, 0.0847602, 0.133429, 0.270566, 0.748375", \
            "0.0664595, 0.0889789, 0.138433, 0.275902, 0.753786", \
            "0.053554, 0.0802768, 0.132968, 0.272206, 0.751243", \
            "0.0142333, 0.0450824, 0.105286, 0.247868, 0.732653" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0179509, 0.0432381, 0.117536, 0.331142, 1.07887", \
            "0.0179959, 0.0432895, 0.117517, 0.331134, 1.07888", \
            "0.0200932, 0.0444617, 0.117731, 0.331132, 1.07888", \
            "0.0238142, 0.0464312, 0.118525, 0.331373, 1.07888", \
            "0.0290717, 0.0515976, 0.120733, 0.332433, 1.07895", \
            "0.0362981, 0.0615259, 0.127171, 0.336477, 1.0802", \
            "0.0473883, 0.0757878, 0.140686, 0.345291, 1.0868" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0670827, 0.0845219, 0.118977, 0.197918, 0.45777", \
            "0.0709883, 0.0883839, 0.122826, 0.201772, 0.46163", \
            "0.0915507, 0.108884, 0.143418, 0.222453, 0.482331", \
            "0.113701, 0.131856, 0.167873, 0.247953, 0.507805", \
            "0.148658, 0.167851, 0.204878, 0.286705, 0.547914", \
            "0.207382, 0.228867, 0.268713, 0.35275, 0.61542", \
            "0.296093, 0.320989, 0.366457, 0.457439, 0.723322" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.020213, 0.0344612, 0.0686991, 0.163964, 0.514179", \
            "0.0203818, 0.0346099, 0.068641, 0.163992, 0.514174", \
            "0.0211486, 0.0350488, 0.0690459, 0.164069, 0.514185", \
            "0.0239082, 0.0381378, 0.0720651, 0.165471, 0.514243", \
            "0.0284856, 0.0420809, 0.0752266, 0.169159, 0.515401", \
            "0.0361233, 0.049969, 0.0820944, 0.172821, 0.518199", \
            "0.0482457, 0.0638325, 0.0964284, 0.18521, 0.522134" \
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
            "0.045989, 0.0649204, 0.113813, 0.250808, 0.728527", \
            "0.0514748, 0.0703192, 0.119198, 0.256265, 0.734008", \
            "0.066858, 0.0856804, 0.13436, 0.271515, 0.749392", \
            "0.0752053, 0.0948497, 0.143404, 0.280582, 0.758501", \
            "0.0773805, 0.0991218, 0.147625, 0.284535, 0.762525", \
            "0.0629265, 0.0882641, 0.138345, 0.274694, 0.752651", \
            "0.0175967, 0.0467194, 0.101709, 0.238665, 0.716562" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0189163, 0.0437929, 0.117833, 0.331311, 1.07898", \
            "0.0187449, 0.0438344, 0.117843, 0.331313, 1.07899", \
            "0.0207413, 0.0447379, 0.117943, 0.331313, 1.07899", \
            "0.0238456, 0.0463426, 0.11856, 0.331521, 1.079", \
            "0.0285187, 0.0503355, 0.119487, 0.33206, 1.0791", \
            "0.0348567, 0.0581767, 0.122964, 0.332918, 1.07973", \
            "0.0435373, 0.0698222, 0.131655, 0.3361, 1.08101" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0828263, 0.100308, 0.134747, 0.213649, 0.473472", \
            "0.0890035, 0.106428, 0.140868, 0.219779, 0.479606", \
            "0.109861, 0.127221, 0.161706, 0.24067, 0.500519", \
            "0.133088, 0.15153, 0.187422, 0.266993, 0.526824", \
            "0.172158, 0.191809, 0.229597, 0.311799, 0.572482", \
            "0.242882, 0.264658, 0.305368, 0.390399, 0.653015", \
            "0.352807, 0.377632, 0.423199, 0.514159, 0.779198" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0203554, 0.0345368, 0.0686612, 0.163975, 0.514177", \
            "0.0202765, 0.0344925, 0.068693, 0.163965, 0.514179", \
            "0.0206025, 0.034803, 0.0687859, 0.164028, 0.514179", \
            "0.0232928, 0.0376356, 0.0711971, 0.164825, 0.514219", \
            "0.0272795, 0.0418528, 0.0756067, 0.168807, 0.514853", \
            "0.0343939, 0.0492062, 0.0824692, 0.173392, 0.517416", \
            "0.0446541, 0.0609047, 0.0945313, 0.183569, 0.52068" \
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
            "0.00507143, 0.00538735, 0.00565033, 0.00576148, 0.00579814", \
            "0.00496883, 0.00523986, 0.00552066, 0.00566398, 0.00571429", \
            "0.00539703, 0.00547315, 0.00568699, 0.0058896, 0.00598924", \
            "0.00675269, 0.00670411, 0.00678894, 0.00696717, 0.00709879", \
            "0.0102782, 0.0100468, 0.00992376, 0.0099729, 0.010092", \
            "0.0181475, 0.0176604, 0.0172292, 0.0169839, 0.0169599", \
            "0.0326498, 0.0317519, 0.0309247, 0.0302086, 0.0298104" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0137736, 0.0136469, 0.0136605, 0.013677, 0.0136678", \
            "0.0135775, 0.0134295, 0.0134421, 0.0134631, 0.0134578", \
            "0.0142219, 0.01399, 0.0139789, 0.0140233, 0.0140344", \
            "0.0158622, 0.0154753, 0.0153455, 0.0153588, 0.0153672", \
            "0.0193806, 0.0187798, 0.0184776, 0.0184207, 0.0184143", \
            "0.0269391, 0.0260437, 0.0254121, 0.0251789, 0.0251058", \
            "0.040931, 0.039676, 0.0384874, 0.0378777, 0.0376168" \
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
            "0.0056067, 0.00585207, 0.00611093, 0.00624548, 0.00629599", \
            "0.00537726, 0.00558911, 0.00585295, 0.00600895, 0.00606979", \
            "0.0053649, 0.00537695, 0.0055505, 0.00574492, 0.00584944", \
            "0.00592767, 0.00583616, 0.00587342, 0.00602669, 0.00615169", \
            "0.00771362, 0.00746577, 0.00730258, 0.00731681, 0.00741919", \
            "0.0120267, 0.0115524, 0.0111105, 0.0108432, 0.0108024", \
            "0.0201858, 0.0193986, 0.0186143, 0.0179262, 0.0175436" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0177643, 0.0176553, 0.0176625, 0.0176571, 0.0176315", \
            "0.0174558, 0.017319, 0.0173276, 0.0173261, 0.0173032", \
            "0.0171987, 0.0170328, 0.0170314, 0.0170526, 0.0170416", \
            "0.0175337, 0.0172045, 0.0171244, 0.0171286, 0.0171137", \
            "0.0188779, 0.0183542, 0.0181042, 0.0180549, 0.0180261", \
            "0.0226967, 0.0218847, 0.0213255, 0.021124, 0.0210406", \
            "0.0301524, 0.0290095, 0.0279734, 0.0274612, 0.0272314" \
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
      related_pg_pin : "VDDL";
      value : 0.0209667;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 4.53724;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VDDL";
      value : 493.128;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 51.309;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VDDL";
      value : 0.0209667;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.24922;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VDDL";
      value : 493.128;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.337108;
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
      capacitance : 0.00490958;
      rise_capacitance : 0.00518736;
      fall_capacitance : 0.0046318;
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
      capacitance : 0.00224869;
      rise_capacitance : 0.00236818;
      fall_capacitance : 0.00212921;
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
            "0.0839493, 0.112629, 0.171619, 0.308674, 0.77527", \
            "0.0890609, 0.117611, 0.176429, 0.313438, 0.780037", \
            "0.109116, 0.13687, 0.194997, 0.331947, 0.798708", \
            "0.143784, 0.172057, 0.229679, 0.366454, 0.833398", \
            "0.206759, 0.237431, 0.296202, 0.432519, 0.89936", \
            "0.319274, 0.352757, 0.412597, 0.548294, 1.01443", \
            "0.493303, 0.528443, 0.588646, 0.72333, 1.1881" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.032368, 0.0606165, 0.123523, 0.309073, 0.991241", \
            "0.0322551, 0.0603315, 0.123313, 0.309041, 0.991237", \
            "0.0313946, 0.0595902, 0.122915, 0.308971, 0.991239", \
            "0.0343498, 0.0611603, 0.123189, 0.309, 0.991241", \
            "0.0409307, 0.0669055, 0.125874, 0.309299, 0.991242", \
            "0.0494457, 0.0743864, 0.129359, 0.310179, 0.991326", \
            "0.0557548, 0.0799862, 0.132168, 0.310876, 0.991538" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.210518, 0.227633, 0.259733, 0.322913, 0.516934", \
            "0.214069, 0.231195, 0.263282, 0.326453, 0.520483", \
            "0.233294, 0.250426, 0.282468, 0.345633, 0.539669", \
            "0.258347, 0.275428, 0.307458, 0.370617, 0.564658", \
            "0.277184, 0.294328, 0.32641, 0.38966, 0.58375", \
            "0.277595, 0.294725, 0.326879, 0.390233, 0.584654", \
            "0.253603, 0.271437, 0.305021, 0.370579, 0.568323" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0220735, 0.0350088, 0.0608134, 0.126003, 0.377657", \
            "0.0221462, 0.0348235, 0.0607442, 0.125999, 0.377665", \
            "0.022155, 0.0349351, 0.0607063, 0.125972, 0.377664", \
            "0.0220699, 0.034992, 0.0607731, 0.125968, 0.377653", \
            "0.0222328, 0.0351149, 0.0608643, 0.126079, 0.377695", \
            "0.0223011, 0.035112, 0.0610135, 0.126266, 0.378247", \
            "0.023658, 0.0370602, 0.0638238, 0.129971, 0.381968" \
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
            "0.148708, 0.177909, 0.237694, 0.375049, 0.84181", \
            "0.153926, 0.182857, 0.242224, 0.379481, 0.846234", \
            "0.179281, 0.207992, 0.267016, 0.404185, 0.870944", \
            "0.215703, 0.24432, 0.303158, 0.44029, 0.907117", \
            "0.272747, 0.301521, 0.360346, 0.497496, 0.964408", \
            "0.362164, 0.390816, 0.449116, 0.586181, 1.05322", \
            "0.495817, 0.524407, 0.582203, 0.719239, 1.18637" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0335637, 0.0621986, 0.124883, 0.309315, 0.991241", \
            "0.0334075, 0.0617056, 0.124407, 0.309212, 0.99124", \
            "0.0331326, 0.0612869, 0.124015, 0.309156, 0.991241", \
            "0.0333324, 0.0613113, 0.123973, 0.309146, 0.991241", \
            "0.0341166, 0.0618946, 0.124325, 0.309243, 0.991244", \
            "0.0348264, 0.0621306, 0.124129, 0.309381, 0.991283", \
            "0.0357259, 0.062498, 0.124133, 0.309678, 0.991318" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.118184, 0.132333, 0.159385, 0.219, 0.41223", \
            "0.124619, 0.138763, 0.165809, 0.225423, 0.418651", \
            "0.147317, 0.161431, 0.188449, 0.248065, 0.441291", \
            "0.174505, 0.188629, 0.215709, 0.275371, 0.468613", \
            "0.215542, 0.229751, 0.256967, 0.316754, 0.510037", \
            "0.272103, 0.286541, 0.314065, 0.374117, 0.567449", \
            "0.332885, 0.347769, 0.375773, 0.436184, 0.629656" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0175056, 0.0281681, 0.0528999, 0.12175, 0.37679", \
            "0.0174494, 0.0281865, 0.0529117, 0.121747, 0.376787", \
            "0.0174287, 0.0282416, 0.0529462, 0.121742, 0.376788", \
            "0.0176203, 0.0284365, 0.0530536, 0.121757, 0.376796", \
            "0.0179455, 0.0287393, 0.0532835, 0.121813, 0.376809", \
            "0.0187682, 0.0295054, 0.0538458, 0.122098, 0.376763", \
            "0.020299, 0.0309876, 0.0548151, 0.122524, 0.376824" \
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
            "-0.000447843, -0.000447684, -0.000447684, -0.000447698, -0.000447684", \
            "-0.000565666, -0.000565666, -0.000565745, -0.000565719, -0.000565706", \
            "-0.000727802, -0.000727828, -0.000727815, -0.000727841, -0.000727841", \
            "-0.000720779, -0.000720726, -0.000720713, -0.00072074, -0.000720713", \
            "-0.000371441, -0.000371481, -0.000371507, -0.000371507, -0.000371507", \
            "0.000735036, 0.000735022, 0.000734983, 0.000734956, 0.000734943", \
            "0.00306568, 0.00306544, 0.00306555, 0.00306552, 0.0030655" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00824275, 0.00824323, 0.0082429, 0.00824302, 0.00824305", \
            "0.00815615, 0.0081562, 0.00815626, 0.00815626, 0.00815627", \
            "0.00820511, 0.00820506, 0.00820499, 0.008205, 0.00820502", \
            "0.00846854, 0.0084684, 0.00846838, 0.00846837, 0.00846837", \
            "0.00914107, 0.00914146, 0.00914133, 0.00914129, 0.00914131", \
            "0.0106691, 0.010669, 0.010669, 0.0106691, 0.0106691", \
            "0.0135658, 0.013566, 0.013566, 0.013566, 0.013566" \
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
            "0.068793, 0.0687158, 0.0689445, 0.0692603, 0.0694568", \
            "0.0681821, 0.0681117, 0.0683414, 0.0686567, 0.0688543", \
            "0.0689849, 0.0688798, 0.0690471, 0.0693675, 0.0696148", \
            "0.0758158, 0.0755716, 0.0755796, 0.0758409, 0.0761453", \
            "0.0908161, 0.0903454, 0.0900835, 0.0901268, 0.0904057", \
            "0.117865, 0.117131, 0.116533, 0.116191, 0.116226", \
            "0.158816, 0.1579, 0.157022, 0.156242, 0.155822" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0408414, 0.0409352, 0.0412201, 0.0414216, 0.0414836", \
            "0.0403577, 0.0404602, 0.0407361, 0.0409395, 0.0410051", \
            "0.0398664, 0.0399651, 0.0402334, 0.0404318, 0.0405016", \
            "0.0407958, 0.0408824, 0.0411468, 0.041343, 0.04142", \
            "0.0420928, 0.0421624, 0.0424083, 0.0426152, 0.0427045", \
            "0.044041, 0.044104, 0.0443343, 0.0445468, 0.0446521", \
            "0.0524163, 0.052436, 0.0526409, 0.0528523, 0.0529712" \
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
            "0.000309481, 0.000309441, 0.000309441, 0.000309388, 0.000309415", \
            "0.000309468, 0.000309388, 0.000309388, 0.000309415, 0.000309402", \
            "0.0003096, 0.000309613, 0.000309534, 0.000309573, 0.000309573", \
            "0.000309362, 0.000309388, 0.000309362, 0.000309349, 0.000309349", \
            "0.000309349, 0.000309402, 0.000309375, 0.000309375, 0.000309375", \
            "0.000309243, 0.000309243, 0.000309256, 0.000309243, 0.000309256", \
            "0.000309243, 0.00030923, 0.000309217, 0.000309217, 0.000309217" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "-0.000309375, -0.000310074, -0.000309784, -0.000309797, -0.00030981", \
            "-0.000310246, -0.000309771, -0.000309626, -0.000309731, -0.000309705", \
            "-0.000308504, -0.000309282, -0.000309084, -0.000309018, -0.000309045", \
            "-0.000308886, -0.000309256, -0.00030923, -0.000309282, -0.000309243", \
            "-0.000309929, -0.000309441, -0.000309309, -0.000309401, -0.000309362", \
            "-0.000308768, -0.000309335, -0.000309335, -0.000309296, -0.000309296", \
            "-0.000309401, -0.000309071, -0.000309401, -0.000309309, -0.000309296" \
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
            "0.0852709, 0.0850983, 0.0852228, 0.0855326, 0.0857744", \
            "0.0835943, 0.0834344, 0.083568, 0.0838829, 0.0841228", \
            "0.0826359, 0.0824824, 0.0826191, 0.0829352, 0.083179", \
            "0.0843414, 0.08417, 0.0842768, 0.0845849, 0.0848501", \
            "0.0883404, 0.0881191, 0.088163, 0.0884459, 0.0887365", \
            "0.0938915, 0.0936267, 0.0936097, 0.0938533, 0.0941633", \
            "0.104077, 0.103758, 0.103664, 0.103843, 0.104161" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0384337, 0.0386772, 0.0390504, 0.0392396, 0.0393063", \
            "0.0385136, 0.038786, 0.0391435, 0.0393287, 0.0393948", \
            "0.0403452, 0.040566, 0.0409146, 0.0411085, 0.0411763", \
            "0.0439613, 0.044175, 0.0444892, 0.0447004, 0.0447829", \
            "0.0510324, 0.0512001, 0.051532, 0.0517715, 0.0518762", \
            "0.0640689, 0.064146, 0.0644174, 0.0646957, 0.0648425", \
            "0.0844765, 0.0844613, 0.0846611, 0.0849441, 0.0851321" \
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
      related_pg_pin : "VDDL";
      value : 0.0209667;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : "VPWR";
      value : 0.946846;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VDDL";
      value : 493.128;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 35.5903;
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
      capacitance : 0.00826889;
      rise_capacitance : 0.00920402;
      fall_capacitance : 0.00733377;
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
            "0.0354046, 0.0537949, 0.100671, 0.230579, 0.683587", \
            "0.0449135, 0.0628977, 0.10984, 0.239905, 0.692983", \
            "0.073206, 0.0909376, 0.137615, 0.267989, 0.721395", \
            "0.105523, 0.124082, 0.170469, 0.300622, 0.754186", \
            "0.16075, 0.182271, 0.22825, 0.357756, 0.81112", \
            "0.259996, 0.284727, 0.33104, 0.458796, 0.911274", \
            "0.417453, 0.443242, 0.490156, 0.615798, 1.06625" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0176839, 0.0403098, 0.102875, 0.283026, 0.915201", \
            "0.0178905, 0.0403621, 0.10283, 0.283011, 0.915202", \
            "0.019679, 0.0410509, 0.102925, 0.283021, 0.915205", \
            "0.0243221, 0.0432554, 0.10342, 0.283035, 0.915206", \
            "0.0311373, 0.0489017, 0.10447, 0.283264, 0.915206", \
            "0.0393142, 0.0571157, 0.107072, 0.28343, 0.915359", \
            "0.0444457, 0.0628114, 0.110058, 0.283457, 0.915557" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.191017, 0.205496, 0.233795, 0.294883, 0.488481", \
            "0.192354, 0.206775, 0.235028, 0.296093, 0.48971", \
            "0.210481, 0.224891, 0.253109, 0.314153, 0.507787", \
            "0.232727, 0.247144, 0.275347, 0.336389, 0.530046", \
            "0.244534, 0.259058, 0.287493, 0.349144, 0.543014", \
            "0.238853, 0.253357, 0.28175, 0.343269, 0.538121", \
            "0.208848, 0.223552, 0.252399, 0.314855, 0.510783" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0189122, 0.0301105, 0.0551597, 0.123662, 0.377383", \
            "0.0189684, 0.0301561, 0.0552164, 0.123685, 0.37739", \
            "0.0190257, 0.0301806, 0.0552574, 0.123702, 0.37739", \
            "0.0192217, 0.030232, 0.0553508, 0.123722, 0.377383", \
            "0.0191821, 0.0305231, 0.0559238, 0.124507, 0.377502", \
            "0.0195532, 0.030619, 0.0559276, 0.124604, 0.37918", \
            "0.019753, 0.0311376, 0.0569252, 0.126145, 0.380092" \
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
            "-0.000717875, -0.000717915, -0.000717928, -0.000717928, -0.000717928", \
            "-0.000853386, -0.000853386, -0.0008534, -0.0008534, -0.0008534", \
            "-0.00102093, -0.00102093, -0.00102095, -0.00102095, -0.00102095", \
            "-0.000993821, -0.000993848, -0.000993874, -0.000993874, -0.000993874", \
            "-0.000607774, -0.000607893, -0.000607959, -0.000607998, -0.000608012", \
            "0.00055207, 0.00055182, 0.000551674, 0.000551542, 0.000551503", \
            "0.00294441, 0.0029438, 0.00294347, 0.00294344, 0.00294314" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00737058, 0.00737056, 0.00737056, 0.00737058, 0.00737058", \
            "0.00728508, 0.00728504, 0.00728504, 0.00728504, 0.00728504", \
            "0.00735795, 0.00735792, 0.00735796, 0.00735796, 0.00735795", \
            "0.00763998, 0.00763994, 0.00763998, 0.00763998, 0.00763998", \
            "0.00833872, 0.00833871, 0.0083388, 0.00833881, 0.00833881", \
            "0.00990767, 0.00990759, 0.00990778, 0.00990783, 0.00990786", \
            "0.0128661, 0.0128658, 0.0128663, 0.0128667, 0.0128667" \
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
            "0.0302843, 0.0307129, 0.0310535, 0.0312031, 0.0312575", \
            "0.0302357, 0.0305684, 0.030927, 0.0311296, 0.0312068", \
            "0.034302, 0.0344116, 0.0346981, 0.0350114, 0.0351984", \
            "0.0398116, 0.0397301, 0.039827, 0.0400929, 0.0403425", \
            "0.0498022, 0.0494555, 0.0492435, 0.0492767, 0.04949", \
            "0.0673538, 0.066696, 0.0660584, 0.0656056, 0.0655131", \
            "0.0937234, 0.0928633, 0.0918504, 0.090791, 0.0900695" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0438353, 0.0438776, 0.0442113, 0.0444913, 0.0445159", \
            "0.0422706, 0.0422895, 0.0425904, 0.0428482, 0.0428872", \
            "0.0411872, 0.0411734, 0.0414715, 0.0417082, 0.0417601", \
            "0.0419861, 0.0419619, 0.0422305, 0.0424592, 0.0425302", \
            "0.0425167, 0.0424442, 0.0426842, 0.0429065, 0.0430001", \
            "0.043729, 0.0436643, 0.043861, 0.0440818, 0.0441972", \
            "0.0481247, 0.048034, 0.0481973, 0.0484178, 0.0485535" \
          );
        }
      }
    }
  }
}
