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
      value : 0.429083;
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
      capacitance : 0.00176897;
      rise_capacitance : 0.00178412;
      fall_capacitance : 0.00175383;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00232248;
      rise_capacitance : 0.00232689;
      fall_capacitance : 0.00231807;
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
            "0.0631901, 0.0851842, 0.138172, 0.28534, 0.800449", \
            "0.0672656, 0.0892497, 0.142292, 0.289547, 0.804674", \
            "0.0781148, 0.100461, 0.153776, 0.301231, 0.816438", \
            "0.0868818, 0.109879, 0.163837, 0.311482, 0.826687", \
            "0.0936912, 0.118415, 0.173204, 0.321103, 0.836231", \
            "0.0907909, 0.118781, 0.176528, 0.325335, 0.840479", \
            "0.0675026, 0.098989, 0.162347, 0.314866, 0.831985" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0249768, 0.0496338, 0.12057, 0.329304, 1.06312", \
            "0.0251319, 0.0495866, 0.120597, 0.32931, 1.06313", \
            "0.0264288, 0.0505975, 0.120776, 0.329315, 1.06312", \
            "0.0286106, 0.0525031, 0.121982, 0.329499, 1.06313", \
            "0.033401, 0.0569829, 0.124099, 0.330343, 1.06313", \
            "0.0409096, 0.0659458, 0.130633, 0.332939, 1.06387", \
            "0.0510494, 0.078798, 0.142962, 0.341865, 1.06708" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0743107, 0.0911447, 0.125157, 0.208043, 0.490861", \
            "0.0798489, 0.0966797, 0.13075, 0.213664, 0.496497", \
            "0.102657, 0.11937, 0.15348, 0.236437, 0.519276", \
            "0.128743, 0.146549, 0.18183, 0.265047, 0.54773", \
            "0.166558, 0.185848, 0.222939, 0.307596, 0.590401", \
            "0.226328, 0.247671, 0.287396, 0.373441, 0.656537", \
            "0.313404, 0.337543, 0.38128, 0.470652, 0.753114" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0219931, 0.0363297, 0.0726608, 0.180759, 0.574598", \
            "0.022001, 0.0362877, 0.0726475, 0.180741, 0.5746", \
            "0.0222353, 0.0364593, 0.0727278, 0.180755, 0.574604", \
            "0.0255521, 0.0396362, 0.0749714, 0.181366, 0.574634", \
            "0.0305386, 0.0447508, 0.0792375, 0.184148, 0.575067", \
            "0.0381082, 0.0523095, 0.0858017, 0.187277, 0.576771", \
            "0.0493925, 0.0642404, 0.0968336, 0.194035, 0.578351" \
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
            "0.0987456, 0.120841, 0.174274, 0.321916, 0.837312", \
            "0.105824, 0.127925, 0.181354, 0.329001, 0.844395", \
            "0.132583, 0.154659, 0.208098, 0.35577, 0.871173", \
            "0.161074, 0.183204, 0.236752, 0.384453, 0.899867", \
            "0.205316, 0.227477, 0.281028, 0.428811, 0.944237", \
            "0.278787, 0.301063, 0.35471, 0.502509, 1.01796", \
            "0.390271, 0.412909, 0.466678, 0.614568, 1.12997" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.025476, 0.0499445, 0.120681, 0.329317, 1.06313", \
            "0.0255194, 0.0499414, 0.120686, 0.329317, 1.06313", \
            "0.0253305, 0.0499619, 0.120674, 0.329314, 1.06312", \
            "0.0257486, 0.0502532, 0.120857, 0.329332, 1.06312", \
            "0.0261253, 0.0505297, 0.121013, 0.329405, 1.06313", \
            "0.0271121, 0.0512474, 0.121414, 0.329461, 1.06315", \
            "0.028977, 0.0524686, 0.122083, 0.329732, 1.06315" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0923126, 0.108842, 0.142764, 0.225633, 0.50846", \
            "0.0974469, 0.113938, 0.147843, 0.230718, 0.513541", \
            "0.109363, 0.125842, 0.159753, 0.242648, 0.525478", \
            "0.115121, 0.131579, 0.165524, 0.248485, 0.531328", \
            "0.115878, 0.132349, 0.16638, 0.249349, 0.532214", \
            "0.101855, 0.118481, 0.152783, 0.235979, 0.518858", \
            "0.0579673, 0.0750662, 0.110014, 0.193695, 0.476954" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0198603, 0.0341177, 0.0711885, 0.180072, 0.574295", \
            "0.0196639, 0.0342351, 0.0712334, 0.180089, 0.574293", \
            "0.020039, 0.0343823, 0.071244, 0.180089, 0.574288", \
            "0.0200149, 0.0344775, 0.0713315, 0.180142, 0.574296", \
            "0.0203398, 0.0345887, 0.0714277, 0.180125, 0.574301", \
            "0.0209826, 0.0352732, 0.0719815, 0.18036, 0.574266", \
            "0.0227482, 0.0370045, 0.0732696, 0.181117, 0.574613" \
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
            "0.00912063, 0.00925144, 0.00929921, 0.00924325, 0.00918221", \
            "0.00895533, 0.00907828, 0.00914672, 0.00911299, 0.00905741", \
            "0.00899989, 0.00906424, 0.00916193, 0.00918806, 0.00915491", \
            "0.00974159, 0.00970774, 0.00975142, 0.00978769, 0.00976331", \
            "0.012086, 0.0117948, 0.0116168, 0.0115698, 0.0115203", \
            "0.0180988, 0.0174471, 0.0165924, 0.0160211, 0.0157927", \
            "0.029681, 0.028668, 0.0271507, 0.0251322, 0.0240549" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0139863, 0.013934, 0.0139192, 0.01387, 0.0138395", \
            "0.0137605, 0.0137356, 0.0137328, 0.0136916, 0.0136638", \
            "0.0140163, 0.0139305, 0.0139282, 0.0139097, 0.0138826", \
            "0.0151906, 0.0149943, 0.0148963, 0.014823, 0.014755", \
            "0.0180403, 0.01765, 0.0173904, 0.0171795, 0.0169917", \
            "0.0242994, 0.0235791, 0.0230181, 0.0225489, 0.0220798", \
            "0.0359706, 0.034776, 0.0335953, 0.0325349, 0.0315289" \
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
            "0.0212588, 0.0213789, 0.0215259, 0.0215981, 0.0216135", \
            "0.0209288, 0.0210454, 0.0211944, 0.0212662, 0.021282", \
            "0.0209719, 0.0210801, 0.0212303, 0.0213106, 0.0213288", \
            "0.0216076, 0.0216956, 0.0218338, 0.0219233, 0.021945", \
            "0.0232491, 0.0233008, 0.0234213, 0.0235139, 0.0235401", \
            "0.0270436, 0.0270458, 0.0271265, 0.0272133, 0.0272431", \
            "0.0343754, 0.0343066, 0.0343243, 0.0343828, 0.0344074" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0126277, 0.0128741, 0.0131594, 0.0132997, 0.0133568", \
            "0.0122655, 0.0125193, 0.0127884, 0.0129322, 0.0129903", \
            "0.0120025, 0.0122191, 0.0124934, 0.0126445, 0.0127073", \
            "0.012434, 0.0126383, 0.0129107, 0.0130777, 0.0131491", \
            "0.0139276, 0.0140942, 0.0143613, 0.0145521, 0.0146373", \
            "0.0176882, 0.0177695, 0.0180296, 0.0182506, 0.0183606", \
            "0.0251335, 0.0251359, 0.0253496, 0.0255842, 0.0257263" \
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
      value : 0.0564462;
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
      capacitance : 0.00187871;
      rise_capacitance : 0.00189022;
      fall_capacitance : 0.00186719;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00243073;
      rise_capacitance : 0.00244216;
      fall_capacitance : 0.00241929;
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
            "0.0438804, 0.06564, 0.121732, 0.27913, 0.828615", \
            "0.0497333, 0.0713204, 0.127439, 0.284947, 0.834472", \
            "0.0631177, 0.0848228, 0.140937, 0.298645, 0.848322", \
            "0.0706141, 0.0930813, 0.149139, 0.306939, 0.856696", \
            "0.0729208, 0.0976979, 0.154209, 0.312104, 0.861893", \
            "0.0604873, 0.089316, 0.148258, 0.307484, 0.857629", \
            "0.0206466, 0.0536933, 0.118567, 0.280682, 0.834862" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0209302, 0.0509819, 0.138383, 0.389717, 1.2695", \
            "0.0210194, 0.0509826, 0.138399, 0.389722, 1.2695", \
            "0.0231506, 0.0519758, 0.138542, 0.389721, 1.2695", \
            "0.0262914, 0.0537119, 0.139237, 0.389881, 1.2695", \
            "0.0314238, 0.0584087, 0.141006, 0.390616, 1.2695", \
            "0.0387238, 0.067658, 0.14687, 0.393862, 1.27026", \
            "0.0490697, 0.0812396, 0.158387, 0.402858, 1.27482" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0720071, 0.0910811, 0.128764, 0.215045, 0.498128", \
            "0.0757093, 0.0947416, 0.132445, 0.218736, 0.501824", \
            "0.0961782, 0.115053, 0.152758, 0.239071, 0.522144", \
            "0.118736, 0.138411, 0.177596, 0.264684, 0.54766", \
            "0.154582, 0.175132, 0.215082, 0.30403, 0.588088", \
            "0.21498, 0.237733, 0.280257, 0.370879, 0.656512", \
            "0.306388, 0.332539, 0.380449, 0.477624, 0.765245" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.022721, 0.0385366, 0.0767915, 0.183106, 0.572901", \
            "0.0226426, 0.038591, 0.0767751, 0.183098, 0.572902", \
            "0.0232388, 0.0390089, 0.0769946, 0.183182, 0.572901", \
            "0.0261141, 0.0420173, 0.0799796, 0.184386, 0.572975", \
            "0.0306978, 0.0458146, 0.0830557, 0.188299, 0.573944", \
            "0.0389804, 0.0540017, 0.0898154, 0.191833, 0.577041", \
            "0.0523507, 0.0686048, 0.104353, 0.203985, 0.580894" \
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
            "0.0505811, 0.0721226, 0.127598, 0.284636, 0.834017", \
            "0.0560173, 0.077462, 0.133052, 0.290143, 0.839514", \
            "0.0718824, 0.0934645, 0.148928, 0.306051, 0.855427", \
            "0.0809972, 0.103208, 0.158687, 0.315812, 0.865123", \
            "0.0841358, 0.10816, 0.163421, 0.320261, 0.869431", \
            "0.0706605, 0.0980347, 0.154149, 0.309866, 0.858608", \
            "0.0258277, 0.0568284, 0.116361, 0.271405, 0.818713" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.022362, 0.0518566, 0.13868, 0.389798, 1.26951", \
            "0.0223615, 0.0518252, 0.13866, 0.389801, 1.26951", \
            "0.023845, 0.0526008, 0.138776, 0.389807, 1.26951", \
            "0.0268776, 0.0540443, 0.139404, 0.389966, 1.26952", \
            "0.0315611, 0.0576789, 0.140131, 0.390453, 1.26957", \
            "0.0380076, 0.0650196, 0.142792, 0.390832, 1.27013", \
            "0.0463027, 0.0760349, 0.149829, 0.392688, 1.27073" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0906191, 0.109475, 0.146735, 0.232679, 0.515537", \
            "0.0965821, 0.115425, 0.152736, 0.238713, 0.52159", \
            "0.117294, 0.136145, 0.173594, 0.259657, 0.542561", \
            "0.140861, 0.160906, 0.19979, 0.286383, 0.569254", \
            "0.180314, 0.201542, 0.242466, 0.331929, 0.615485", \
            "0.252283, 0.275441, 0.318867, 0.410514, 0.696276", \
            "0.364519, 0.39033, 0.437711, 0.533328, 0.81927" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.022691, 0.0388023, 0.0770244, 0.183256, 0.572911", \
            "0.0226452, 0.0388107, 0.077031, 0.183239, 0.572912", \
            "0.0230432, 0.0388652, 0.0770813, 0.183245, 0.572908", \
            "0.0260048, 0.0420433, 0.0792445, 0.183968, 0.572948", \
            "0.0298305, 0.0460906, 0.0837712, 0.188082, 0.57348", \
            "0.0372834, 0.0532551, 0.0901626, 0.192287, 0.576332", \
            "0.048186, 0.0648077, 0.100848, 0.199794, 0.578503" \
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
            "0.00502694, 0.00536244, 0.00561044, 0.00570014, 0.00569683", \
            "0.00494945, 0.00523834, 0.00550865, 0.0056278, 0.00563443", \
            "0.00533489, 0.00542389, 0.00565022, 0.00583177, 0.00588208", \
            "0.00647753, 0.00640312, 0.00649847, 0.00666871, 0.00674983", \
            "0.00964053, 0.00925109, 0.00895547, 0.00895723, 0.00902353", \
            "0.0169609, 0.0162442, 0.0152483, 0.0144365, 0.014232", \
            "0.0305234, 0.0294385, 0.0278767, 0.0256288, 0.0241204" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0135926, 0.0133783, 0.0132864, 0.013235, 0.0131894", \
            "0.0133935, 0.0131745, 0.0130882, 0.0130404, 0.0129974", \
            "0.0139674, 0.0136914, 0.0135786, 0.0135226, 0.0134751", \
            "0.0155445, 0.0151079, 0.0148748, 0.0147487, 0.0146621", \
            "0.0188966, 0.0182659, 0.0178473, 0.0175835, 0.0173986", \
            "0.0261022, 0.0251756, 0.0244358, 0.02391, 0.0234807", \
            "0.0394264, 0.0381302, 0.03685, 0.0358967, 0.0350137" \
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
            "0.00555187, 0.00561586, 0.00562831, 0.00559535, 0.00556474", \
            "0.00530106, 0.00535923, 0.00539587, 0.00537344, 0.00534049", \
            "0.00528988, 0.00523212, 0.00523597, 0.00523109, 0.00520009", \
            "0.00580193, 0.00565243, 0.00555655, 0.00551365, 0.00547114", \
            "0.00737636, 0.00705916, 0.0067868, 0.0066152, 0.00650854", \
            "0.0112465, 0.0106084, 0.00992962, 0.00943588, 0.00912739", \
            "0.0187541, 0.0177193, 0.0163432, 0.0150045, 0.0141779" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0175419, 0.0172611, 0.016975, 0.0167524, 0.016613", \
            "0.0172138, 0.0169337, 0.0166633, 0.0164529, 0.0163205", \
            "0.016963, 0.0166517, 0.0164253, 0.0162501, 0.0161273", \
            "0.0172453, 0.0168473, 0.0165899, 0.0164079, 0.016271", \
            "0.0185295, 0.0179466, 0.0175632, 0.0173179, 0.0171364", \
            "0.0220874, 0.0212005, 0.0205071, 0.0200742, 0.0197595", \
            "0.0290471, 0.0277328, 0.0264238, 0.0255012, 0.0248794" \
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
      value : 4.5372;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VDDL";
      value : 491.197;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 51.3235;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VDDL";
      value : 0.0209666;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.249222;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VDDL";
      value : 491.197;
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
      capacitance : 0.00537776;
      rise_capacitance : 0.00541413;
      fall_capacitance : 0.00534139;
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
      capacitance : 0.00234325;
      rise_capacitance : 0.00240827;
      fall_capacitance : 0.00227823;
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
            "0.0995275, 0.13213, 0.199251, 0.349942, 0.858777", \
            "0.104379, 0.136831, 0.203667, 0.354261, 0.86309", \
            "0.122598, 0.154183, 0.219905, 0.370259, 0.879208", \
            "0.155316, 0.18702, 0.252081, 0.40231, 0.911463", \
            "0.21587, 0.250069, 0.316558, 0.466439, 0.97558", \
            "0.324531, 0.362398, 0.431041, 0.580487, 1.08895", \
            "0.494906, 0.535829, 0.606008, 0.754303, 1.26115" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0366416, 0.0690341, 0.139776, 0.342701, 1.09547", \
            "0.0362965, 0.0686342, 0.139429, 0.34262, 1.09547", \
            "0.0353604, 0.0675898, 0.138393, 0.342399, 1.09547", \
            "0.0379194, 0.0688552, 0.138548, 0.342404, 1.09547", \
            "0.0447154, 0.075231, 0.141814, 0.342799, 1.09547", \
            "0.0553039, 0.0850981, 0.147276, 0.344105, 1.09556", \
            "0.0661981, 0.0949847, 0.152652, 0.345286, 1.09585" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.240372, 0.260056, 0.297332, 0.370062, 0.587257", \
            "0.243029, 0.262702, 0.299948, 0.372673, 0.589874", \
            "0.261052, 0.280701, 0.317916, 0.390626, 0.607833", \
            "0.285616, 0.305253, 0.342454, 0.415153, 0.632364", \
            "0.303942, 0.323595, 0.360865, 0.433566, 0.650788", \
            "0.302917, 0.322585, 0.359927, 0.432857, 0.650514", \
            "0.279576, 0.300201, 0.339466, 0.415092, 0.636114" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0258648, 0.0408163, 0.0716873, 0.147215, 0.434719", \
            "0.0259129, 0.0407403, 0.0716882, 0.14721, 0.434718", \
            "0.025886, 0.0407484, 0.0716719, 0.147205, 0.434717", \
            "0.0258364, 0.0406359, 0.0716815, 0.147196, 0.434712", \
            "0.0259279, 0.0409209, 0.0717579, 0.147191, 0.434704", \
            "0.025933, 0.0409542, 0.0720292, 0.147526, 0.43535", \
            "0.0275668, 0.0434599, 0.0756206, 0.151686, 0.438975" \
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
            "0.159619, 0.193021, 0.262145, 0.413706, 0.922691", \
            "0.164793, 0.197897, 0.266401, 0.41773, 0.926711", \
            "0.189852, 0.222688, 0.290653, 0.441799, 0.950775", \
            "0.225968, 0.258676, 0.326417, 0.477524, 0.986564", \
            "0.282939, 0.315775, 0.383546, 0.534688, 1.04382", \
            "0.37244, 0.404999, 0.471895, 0.622824, 1.13211", \
            "0.506501, 0.538825, 0.604828, 0.755585, 1.265" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0378327, 0.0713687, 0.142651, 0.343373, 1.09548", \
            "0.0375613, 0.0707911, 0.141866, 0.343181, 1.09548", \
            "0.0373285, 0.0702605, 0.141203, 0.343024, 1.09547", \
            "0.0373583, 0.0702097, 0.141153, 0.343009, 1.09548", \
            "0.0381092, 0.0709033, 0.141561, 0.343103, 1.09548", \
            "0.0386784, 0.0708277, 0.140984, 0.343125, 1.09553", \
            "0.0395716, 0.071029, 0.140556, 0.343304, 1.09556" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.137853, 0.154012, 0.185004, 0.252589, 0.468502", \
            "0.144226, 0.160379, 0.191367, 0.25895, 0.474861", \
            "0.16699, 0.18311, 0.214067, 0.281643, 0.497551", \
            "0.194452, 0.210552, 0.241525, 0.309129, 0.525048", \
            "0.235972, 0.252146, 0.28323, 0.350929, 0.566904", \
            "0.294237, 0.310567, 0.341865, 0.409802, 0.625783", \
            "0.358655, 0.375255, 0.406952, 0.475229, 0.691379" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0203073, 0.0327077, 0.0615557, 0.141113, 0.433436", \
            "0.0202605, 0.0327163, 0.0615646, 0.141111, 0.433436", \
            "0.0201268, 0.0327303, 0.0616089, 0.141102, 0.433436", \
            "0.0201306, 0.0328648, 0.0616932, 0.141104, 0.433435", \
            "0.0206389, 0.0330823, 0.0618141, 0.141193, 0.433452", \
            "0.0213199, 0.0337188, 0.0623188, 0.141353, 0.433401", \
            "0.0224616, 0.0347843, 0.0631317, 0.14175, 0.433451" \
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
            "-0.000451042, -0.000451042, -0.000451042, -0.000451068, -0.000451055", \
            "-0.000561407, -0.000561354, -0.00056142, -0.000561407, -0.000561394", \
            "-0.00071755, -0.000717616, -0.000717616, -0.000717602, -0.000717616", \
            "-0.000710474, -0.000710488, -0.000710488, -0.000710501, -0.000710514", \
            "-0.000382124, -0.000382085, -0.000382032, -0.000382006, -0.000381992", \
            "0.000687049, 0.00068701, 0.000686996, 0.00068701, 0.00068701", \
            "0.00295263, 0.00295258, 0.00295253, 0.00295251, 0.00295251" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00824419, 0.00824414, 0.00824426, 0.00824426, 0.00824427", \
            "0.00816197, 0.00816183, 0.00816198, 0.008162, 0.00816201", \
            "0.00819525, 0.00819518, 0.00819513, 0.00819517, 0.00819516", \
            "0.00844528, 0.00844532, 0.00844524, 0.00844526, 0.00844526", \
            "0.00909903, 0.0090988, 0.00909877, 0.00909877, 0.00909877", \
            "0.0105929, 0.0105927, 0.0105928, 0.0105928, 0.0105928", \
            "0.0134322, 0.0134324, 0.0134324, 0.0134324, 0.0134324" \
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
            "0.0697228, 0.0695992, 0.069796, 0.0700879, 0.0702659", \
            "0.0688939, 0.0687802, 0.068983, 0.0692771, 0.0694567", \
            "0.0679497, 0.067822, 0.0679914, 0.0682989, 0.0685129", \
            "0.0728085, 0.0725427, 0.0725616, 0.0728354, 0.0731071", \
            "0.0858702, 0.085357, 0.0850801, 0.0851503, 0.0854194", \
            "0.110536, 0.109695, 0.109028, 0.108675, 0.108716", \
            "0.148474, 0.147344, 0.146296, 0.145403, 0.144929" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0405025, 0.0405647, 0.0408237, 0.0410115, 0.0410637", \
            "0.0400747, 0.040133, 0.0403855, 0.0405723, 0.0406289", \
            "0.0396098, 0.0396611, 0.0399029, 0.0400882, 0.0401484", \
            "0.0404004, 0.0404464, 0.0406837, 0.0408682, 0.0409327", \
            "0.0414672, 0.0415004, 0.0417223, 0.0419093, 0.0419877", \
            "0.042863, 0.0428878, 0.0430919, 0.0432862, 0.0433809", \
            "0.0504261, 0.0504064, 0.0505723, 0.0507662, 0.0508722" \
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
            "0.000309622, 0.000309635, 0.000309701, 0.000309688, 0.000309688", \
            "0.000309437, 0.000309516, 0.000309516, 0.000309516, 0.000309529", \
            "0.00030941, 0.000309371, 0.000309397, 0.000309371, 0.000309371", \
            "0.000309371, 0.000309305, 0.000309358, 0.000309358, 0.000309344", \
            "0.000309344, 0.000309305, 0.000309344, 0.000309344, 0.000309344", \
            "0.000309318, 0.000309331, 0.000309344, 0.000309358, 0.000309358", \
            "0.000309344, 0.000309278, 0.000309292, 0.000309292, 0.000309292" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "-0.000310831, -0.000310382, -0.000310382, -0.000310409, -0.000310409", \
            "-0.000309274, -0.000309208, -0.000309445, -0.000309366, -0.000309379", \
            "-0.000309828, -0.000309498, -0.000309406, -0.000309472, -0.000309472", \
            "-0.000309538, -0.000309181, -0.000309458, -0.000309406, -0.000309406", \
            "-0.000309353, -0.000309274, -0.000309511, -0.000309445, -0.000309458", \
            "-0.000309643, -0.000309313, -0.000309419, -0.000309419, -0.000309432", \
            "-0.000309366, -0.0003093, -0.000309432, -0.000309379, -0.000309392" \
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
            "0.0869854, 0.0867637, 0.0868514, 0.0871354, 0.0873421", \
            "0.0852019, 0.0849896, 0.0850883, 0.0853765, 0.0855851", \
            "0.0839935, 0.0837907, 0.0838986, 0.0841909, 0.0844015", \
            "0.0852487, 0.0850309, 0.085113, 0.0854057, 0.0856339", \
            "0.0887034, 0.0884307, 0.0884557, 0.0887324, 0.0889859", \
            "0.0930347, 0.0927192, 0.0926833, 0.0929327, 0.0932116", \
            "0.101598, 0.101231, 0.101122, 0.101316, 0.101612" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0379544, 0.0381952, 0.0385473, 0.0387408, 0.0388094", \
            "0.0380528, 0.0382935, 0.0386333, 0.0388293, 0.0388974", \
            "0.0397478, 0.0399646, 0.0403045, 0.0404956, 0.0405635", \
            "0.0430969, 0.04331, 0.0436246, 0.0438313, 0.0439052", \
            "0.049737, 0.0499086, 0.0502095, 0.0504425, 0.0505361", \
            "0.0619871, 0.062087, 0.0623629, 0.0626287, 0.0627576", \
            "0.081327, 0.0813448, 0.0815499, 0.0818315, 0.0820025" \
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
      value : 0.0209666;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : "VPWR";
      value : 0.946845;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VDDL";
      value : 491.197;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 35.595;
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
      capacitance : 0.00918811;
      rise_capacitance : 0.00927735;
      fall_capacitance : 0.00909886;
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
            "0.0536614, 0.073252, 0.123329, 0.262454, 0.748031", \
            "0.0609022, 0.0804208, 0.130557, 0.26976, 0.755349", \
            "0.0898624, 0.109067, 0.158998, 0.298417, 0.784187", \
            "0.123347, 0.143467, 0.193157, 0.332333, 0.818156", \
            "0.178535, 0.201832, 0.251324, 0.389798, 0.875264", \
            "0.275673, 0.303001, 0.353684, 0.490143, 0.974399", \
            "0.431219, 0.46064, 0.513073, 0.64675, 1.12817" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0205622, 0.0446107, 0.112306, 0.30831, 0.99645", \
            "0.0204343, 0.0446231, 0.112322, 0.308319, 0.99645", \
            "0.0221588, 0.0451831, 0.112427, 0.308326, 0.99645", \
            "0.0267418, 0.0475325, 0.112972, 0.308343, 0.996449", \
            "0.0341514, 0.0538718, 0.114363, 0.308611, 0.996448", \
            "0.0434309, 0.0646343, 0.118451, 0.308867, 0.996621", \
            "0.0529339, 0.0744937, 0.124101, 0.308988, 0.99686" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.221933, 0.238416, 0.270789, 0.340378, 0.558923", \
            "0.222052, 0.238494, 0.270806, 0.340383, 0.558942", \
            "0.237865, 0.254306, 0.286584, 0.356134, 0.574714", \
            "0.259426, 0.275819, 0.308062, 0.377614, 0.596215", \
            "0.270342, 0.2869, 0.319487, 0.389611, 0.608353", \
            "0.26375, 0.280299, 0.312775, 0.382934, 0.603093", \
            "0.234908, 0.251759, 0.284862, 0.356077, 0.577013" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.022047, 0.0347678, 0.0643967, 0.144481, 0.438982", \
            "0.0219644, 0.0348917, 0.0643439, 0.144453, 0.438973", \
            "0.0220674, 0.0346877, 0.0644296, 0.144508, 0.438985", \
            "0.0220093, 0.0348907, 0.0644313, 0.144497, 0.438979", \
            "0.0224562, 0.0352759, 0.0652329, 0.1452, 0.439056", \
            "0.0224454, 0.0353411, 0.0650987, 0.145564, 0.440959", \
            "0.0230422, 0.0362021, 0.0663586, 0.147142, 0.441703" \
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
            "-0.000708641, -0.000708694, -0.000708694, -0.000708694, -0.000708694", \
            "-0.00082946, -0.000829368, -0.000829355, -0.000829342, -0.000829328", \
            "-0.000982594, -0.000982528, -0.000982528, -0.000982514, -0.000982514", \
            "-0.000952022, -0.00095197, -0.000951904, -0.000951877, -0.000951864", \
            "-0.000577684, -0.000577763, -0.000577763, -0.000577736, -0.000577723", \
            "0.000551774, 0.000551603, 0.000551537, 0.000551431, 0.000551405", \
            "0.00288361, 0.00288296, 0.00288258, 0.00288249, 0.00288205" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00738424, 0.00738409, 0.0073842, 0.00738419, 0.0073842", \
            "0.00730235, 0.00730216, 0.00730222, 0.00730222, 0.00730222", \
            "0.00734675, 0.00734665, 0.00734675, 0.00734673, 0.00734673", \
            "0.00760954, 0.00760935, 0.00760943, 0.00760943, 0.00760942", \
            "0.00828535, 0.00828523, 0.00828535, 0.00828534, 0.00828527", \
            "0.00981707, 0.00981684, 0.00981699, 0.00981704, 0.00981674", \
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
            "0.028857, 0.0291152, 0.0293677, 0.0294744, 0.0295083", \
            "0.028827, 0.0290682, 0.0293357, 0.0294625, 0.0295005", \
            "0.0319074, 0.0319581, 0.0321507, 0.0323442, 0.0324353", \
            "0.0370263, 0.0368885, 0.0369015, 0.0370384, 0.0371523", \
            "0.0464093, 0.0460084, 0.0457109, 0.0456081, 0.0456387", \
            "0.0630674, 0.0623213, 0.0615634, 0.0609405, 0.0605952", \
            "0.0884205, 0.0873644, 0.0861199, 0.0847596, 0.0836208" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0434898, 0.0434679, 0.0437743, 0.0440247, 0.0440502", \
            "0.0422431, 0.0422078, 0.0424879, 0.042723, 0.0427585", \
            "0.0411234, 0.0410698, 0.0413268, 0.0415454, 0.0415948", \
            "0.0417172, 0.0416616, 0.0418956, 0.0421066, 0.0421694", \
            "0.0420557, 0.0419655, 0.0421554, 0.0423586, 0.0424446", \
            "0.0430251, 0.0429286, 0.0430908, 0.0432909, 0.0433966", \
            "0.0473707, 0.0472022, 0.0472821, 0.0474256, 0.0475253" \
          );
        }
      }
    }
  }
}
