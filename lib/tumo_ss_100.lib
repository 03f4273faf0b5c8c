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
    cell_leakage_power : 0.104072;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.00900346;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.388924;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00889031;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00946994;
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
      capacitance : 0.00162021;
      rise_capacitance : 0.00166216;
      fall_capacitance : 0.00157826;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00208477;
      rise_capacitance : 0.00211691;
      fall_capacitance : 0.00205262;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
    }
    pin ("X") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A & !ISO";
      max_capacitance : 0.0893066;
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
            "0.127867, 0.163265, 0.248077, 0.482673, 1.3027", \
            "0.13601, 0.171417, 0.256313, 0.490939, 1.31094", \
            "0.159018, 0.194335, 0.279387, 0.514221, 1.33426", \
            "0.189753, 0.22525, 0.310536, 0.545631, 1.36579", \
            "0.239667, 0.27683, 0.36359, 0.599021, 1.41934", \
            "0.312661, 0.352478, 0.440806, 0.677801, 1.49831", \
            "0.399256, 0.444106, 0.535585, 0.772826, 1.59471" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0410216, 0.0800829, 0.192089, 0.520467, 1.67477", \
            "0.040878, 0.0801201, 0.192093, 0.520465, 1.67477", \
            "0.0409481, 0.080146, 0.192086, 0.520464, 1.67477", \
            "0.0418195, 0.0804443, 0.192154, 0.520469, 1.67477", \
            "0.045066, 0.0834627, 0.193717, 0.520557, 1.67477", \
            "0.0510679, 0.0882975, 0.196372, 0.52215, 1.67477", \
            "0.0623206, 0.0975084, 0.200953, 0.523504, 1.67607" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.157691, 0.186523, 0.246102, 0.394005, 0.899778", \
            "0.165301, 0.194176, 0.253828, 0.401755, 0.907531", \
            "0.194205, 0.223007, 0.28274, 0.430751, 0.936554", \
            "0.237421, 0.266133, 0.325939, 0.474092, 0.979968", \
            "0.318986, 0.348836, 0.409437, 0.557977, 1.06399", \
            "0.43694, 0.470695, 0.535831, 0.68761, 1.1939", \
            "0.579033, 0.618767, 0.690026, 0.845504, 1.35429" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0353522, 0.059814, 0.123767, 0.311455, 0.988297", \
            "0.0352524, 0.0598858, 0.123751, 0.311456, 0.988298", \
            "0.0352122, 0.0599349, 0.123761, 0.311452, 0.988298", \
            "0.0352947, 0.0600316, 0.123798, 0.311457, 0.988299", \
            "0.0383391, 0.0623949, 0.124896, 0.311699, 0.988322", \
            "0.0473067, 0.0711711, 0.132554, 0.315662, 0.988638", \
            "0.0608518, 0.0844273, 0.143547, 0.321781, 0.991681" \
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
            "0.204414, 0.239951, 0.325359, 0.560556, 1.3809", \
            "0.213293, 0.248827, 0.334237, 0.56943, 1.38977", \
            "0.247283, 0.282815, 0.368224, 0.603426, 1.42377", \
            "0.297469, 0.332994, 0.418408, 0.653642, 1.47399", \
            "0.387023, 0.422592, 0.508073, 0.743402, 1.5638", \
            "0.52471, 0.56046, 0.646175, 0.881746, 1.70222", \
            "0.711367, 0.74746, 0.833584, 1.06932, 1.88996" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0411723, 0.0803067, 0.192139, 0.520471, 1.67477", \
            "0.0413081, 0.0802346, 0.192134, 0.520468, 1.67477", \
            "0.0413141, 0.0802468, 0.192125, 0.520465, 1.67477", \
            "0.0411833, 0.080315, 0.192141, 0.520471, 1.67477", \
            "0.0415655, 0.0804265, 0.192193, 0.520469, 1.67477", \
            "0.0420317, 0.081, 0.192555, 0.520601, 1.67477", \
            "0.0430685, 0.0818429, 0.193102, 0.5207, 1.67482" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.193814, 0.222718, 0.282197, 0.429712, 0.934952", \
            "0.201901, 0.230793, 0.290274, 0.437787, 0.943028", \
            "0.229908, 0.258743, 0.318203, 0.46572, 0.970965", \
            "0.266016, 0.294803, 0.354262, 0.501807, 1.00706", \
            "0.318911, 0.347704, 0.407288, 0.554904, 1.06018", \
            "0.392358, 0.421161, 0.480823, 0.62856, 1.13391", \
            "0.478374, 0.507352, 0.567303, 0.715266, 1.22064" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0339817, 0.0584358, 0.122379, 0.310388, 0.987443", \
            "0.0340562, 0.0584646, 0.122407, 0.31039, 0.987445", \
            "0.0340166, 0.0584746, 0.122406, 0.310391, 0.987444", \
            "0.0340924, 0.0584421, 0.122421, 0.310378, 0.98744", \
            "0.0341645, 0.0586986, 0.122555, 0.310419, 0.987443", \
            "0.0345623, 0.0588945, 0.122714, 0.31048, 0.987471", \
            "0.0352986, 0.0595533, 0.123124, 0.310563, 0.987428" \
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
            "0.00611336, 0.00625211, 0.00631723, 0.00630139, 0.00627611", \
            "0.00603683, 0.00617768, 0.00625195, 0.00623931, 0.00621051", \
            "0.00590741, 0.00603624, 0.00612843, 0.00613931, 0.00611611", \
            "0.00579025, 0.00591443, 0.00602699, 0.00606715, 0.00605531", \
            "0.00570582, 0.00581696, 0.00593979, 0.00601243, 0.00602171", \
            "0.00572251, 0.00581214, 0.00593227, 0.00603275, 0.00606971", \
            "0.00597009, 0.00603179, 0.00612955, 0.00623851, 0.00629851" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00926093, 0.00941359, 0.00951359, 0.00954386, 0.00954977", \
            "0.00916018, 0.00931349, 0.00942498, 0.00945594, 0.00946159", \
            "0.00900122, 0.00914785, 0.00927231, 0.00931671, 0.00932517", \
            "0.00891341, 0.00904767, 0.00917831, 0.00924837, 0.00926879", \
            "0.00888122, 0.0089977, 0.00914089, 0.00924087, 0.00928405", \
            "0.00902959, 0.00911874, 0.00925495, 0.00937634, 0.00944231", \
            "0.00946653, 0.00952807, 0.00964381, 0.00976951, 0.00985274" \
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
            "0.014071, 0.0142118, 0.0143387, 0.01439, 0.0144009", \
            "0.0139221, 0.0140636, 0.0141904, 0.0142419, 0.0142521", \
            "0.013723, 0.0138638, 0.0139908, 0.0140433, 0.0140537", \
            "0.0135974, 0.0137379, 0.0138654, 0.0139216, 0.0139321", \
            "0.0134987, 0.0136328, 0.0137625, 0.0138297, 0.0138457", \
            "0.0134583, 0.0135828, 0.0137123, 0.0137931, 0.0138169", \
            "0.0135238, 0.0136364, 0.0137657, 0.0138611, 0.0138905" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00852216, 0.00879197, 0.00901656, 0.00910682, 0.00913587", \
            "0.00837472, 0.00864527, 0.00886778, 0.00895891, 0.00898771", \
            "0.00800733, 0.00827266, 0.00849341, 0.00858573, 0.00861579", \
            "0.00775447, 0.00801128, 0.00823389, 0.00833082, 0.00836315", \
            "0.00755744, 0.00780415, 0.00802983, 0.00813727, 0.00817448", \
            "0.00747256, 0.00769451, 0.00792416, 0.00804936, 0.00809725", \
            "0.00752011, 0.00772706, 0.00795613, 0.00810578, 0.00817119" \
          );
        }
      }
    }
  }
  cell ("tu_iso1_1") {
    area : 6.256;
    is_isolation_cell : true;
    cell_leakage_power : 0.470229;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.93326;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.934064;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00664251;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00695008;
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
      capacitance : 0.00171766;
      rise_capacitance : 0.00177087;
      fall_capacitance : 0.00166444;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00214631;
      rise_capacitance : 0.00223121;
      fall_capacitance : 0.00206141;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
    }
    pin ("X") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A | ISO";
      max_capacitance : 0.066814;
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
            "0.0886085, 0.129362, 0.23506, 0.532548, 1.57171", \
            "0.0971796, 0.137932, 0.243735, 0.541226, 1.58035", \
            "0.126698, 0.167038, 0.273045, 0.570939, 1.61021", \
            "0.163757, 0.204285, 0.310269, 0.608517, 1.64805", \
            "0.217234, 0.259043, 0.365498, 0.663848, 1.70368", \
            "0.292155, 0.337526, 0.444086, 0.743087, 1.78305", \
            "0.382263, 0.435859, 0.544334, 0.842844, 1.88348" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0381728, 0.0913699, 0.245031, 0.686173, 2.23031", \
            "0.0382393, 0.0913732, 0.245026, 0.686175, 2.23031", \
            "0.0383928, 0.0914193, 0.245018, 0.686172, 2.23031", \
            "0.0403239, 0.0921159, 0.245057, 0.686174, 2.23031", \
            "0.0451162, 0.0946749, 0.245955, 0.686181, 2.23031", \
            "0.0553438, 0.100275, 0.247464, 0.687163, 2.23031", \
            "0.0712226, 0.112897, 0.250927, 0.688253, 2.23098" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.162525, 0.197823, 0.26493, 0.418107, 0.923669", \
            "0.167207, 0.202529, 0.269661, 0.422848, 0.928415", \
            "0.189518, 0.22474, 0.291904, 0.445127, 0.950707", \
            "0.22556, 0.260651, 0.327876, 0.481188, 0.98681", \
            "0.288523, 0.325523, 0.394792, 0.548856, 1.05454", \
            "0.370294, 0.411189, 0.484712, 0.644249, 1.15171", \
            "0.457254, 0.505469, 0.585783, 0.749065, 1.26163" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0388863, 0.0664186, 0.131371, 0.314282, 0.985397", \
            "0.0389866, 0.0663917, 0.131392, 0.314291, 0.985397", \
            "0.0390255, 0.0663944, 0.131388, 0.314285, 0.985394", \
            "0.0389663, 0.0665626, 0.131415, 0.314278, 0.985397", \
            "0.0433618, 0.0708964, 0.134288, 0.315073, 0.985427", \
            "0.0534208, 0.0796615, 0.14283, 0.323021, 0.986462", \
            "0.0684485, 0.0952311, 0.154987, 0.329536, 0.993083" \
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
            "0.101952, 0.142465, 0.247859, 0.545285, 1.58464", \
            "0.110116, 0.150681, 0.256194, 0.553616, 1.59292", \
            "0.139744, 0.180135, 0.285836, 0.583502, 1.62281", \
            "0.18068, 0.220982, 0.326727, 0.624688, 1.66416", \
            "0.24187, 0.283338, 0.389505, 0.687624, 1.72732", \
            "0.326454, 0.370715, 0.477088, 0.775837, 1.81568", \
            "0.423615, 0.474858, 0.582498, 0.880856, 1.92132" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0395586, 0.0924165, 0.245729, 0.686703, 2.23074", \
            "0.0394283, 0.092448, 0.245742, 0.686699, 2.23075", \
            "0.0394756, 0.0924382, 0.245734, 0.686702, 2.23074", \
            "0.0404058, 0.0925806, 0.245705, 0.686688, 2.23074", \
            "0.0443573, 0.0947445, 0.246374, 0.686716, 2.23075", \
            "0.0531845, 0.0992309, 0.247707, 0.687596, 2.23079", \
            "0.0680643, 0.109931, 0.250371, 0.688592, 2.23144" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.194694, 0.229854, 0.296473, 0.449189, 0.954453", \
            "0.202763, 0.237942, 0.304627, 0.45738, 0.96266", \
            "0.234481, 0.269602, 0.336358, 0.489156, 0.994444", \
            "0.278324, 0.313391, 0.38024, 0.53311, 1.03842", \
            "0.362013, 0.397552, 0.464901, 0.618034, 1.1234", \
            "0.501107, 0.540694, 0.613103, 0.77014, 1.27582", \
            "0.695665, 0.741071, 0.820295, 0.983316, 1.49323" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0390352, 0.0664759, 0.131619, 0.314416, 0.985402", \
            "0.0389605, 0.0665111, 0.131623, 0.314419, 0.985402", \
            "0.0390444, 0.0664764, 0.131581, 0.314397, 0.985402", \
            "0.0390863, 0.066548, 0.131589, 0.314393, 0.985399", \
            "0.0404789, 0.0674971, 0.131951, 0.314475, 0.985406", \
            "0.047111, 0.0751926, 0.139669, 0.318537, 0.985586", \
            "0.0584268, 0.0872918, 0.150745, 0.327242, 0.989128" \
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
            "0.00357524, 0.00378936, 0.00392858, 0.00397706, 0.00391706", \
            "0.00351482, 0.00372575, 0.00387386, 0.00392266, 0.00385786", \
            "0.00331736, 0.00348879, 0.00365946, 0.00374762, 0.00368986", \
            "0.00317172, 0.00330984, 0.00348058, 0.00360394, 0.00356186", \
            "0.00313168, 0.00322855, 0.00338026, 0.00352506, 0.00349466", \
            "0.00333234, 0.00338268, 0.0034969, 0.00364298, 0.00358906", \
            "0.00393434, 0.00392888, 0.00398266, 0.0041033, 0.00391546" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00873268, 0.00886846, 0.00897075, 0.00901217, 0.00903296", \
            "0.0086096, 0.00874664, 0.00885308, 0.00889598, 0.0089182", \
            "0.00845315, 0.008585, 0.00869422, 0.00874352, 0.00877401", \
            "0.00840644, 0.00852177, 0.00863742, 0.00870152, 0.00874904", \
            "0.00847352, 0.00855612, 0.00867152, 0.00875212, 0.00883124", \
            "0.00877556, 0.008813, 0.00890915, 0.00899558, 0.00913395", \
            "0.0094528, 0.00942888, 0.00948761, 0.00956387, 0.00984692" \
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
            "0.00410368, 0.00421841, 0.00427657, 0.00428025, 0.00419993", \
            "0.00398757, 0.00410741, 0.00417673, 0.00417961, 0.00409113", \
            "0.00378565, 0.00389134, 0.00397929, 0.00400425, 0.00391033", \
            "0.00360701, 0.0036964, 0.00379257, 0.00384729, 0.00375833", \
            "0.0034604, 0.00352376, 0.00361401, 0.00368921, 0.00359993", \
            "0.00341176, 0.00344118, 0.00350873, 0.00358873, 0.00346713", \
            "0.00352485, 0.00351461, 0.00354441, 0.00361017, 0.00334233" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0109773, 0.0110929, 0.011118, 0.011076, 0.0110503", \
            "0.0108513, 0.0109719, 0.0110013, 0.0109642, 0.0109415", \
            "0.0106827, 0.0107989, 0.0108391, 0.0108096, 0.010794", \
            "0.010605, 0.0107111, 0.010767, 0.0107489, 0.0107465", \
            "0.0105272, 0.0106264, 0.01071, 0.01072, 0.0107486", \
            "0.010486, 0.01056, 0.0106574, 0.0106997, 0.0108008", \
            "0.0105064, 0.0105302, 0.0106144, 0.0106822, 0.0109636" \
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
    cell_leakage_power : 2.56133;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VDDL";
      value : 0.00109957;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.0872671;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VDDL";
      value : 4.40026;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 1.28728;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VDDL";
      value : 0.00109958;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.0245088;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VDDL";
      value : 4.40026;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.0435485;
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
      capacitance : 0.00439758;
      rise_capacitance : 0.00457994;
      fall_capacitance : 0.00421523;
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
      capacitance : 0.00210023;
      rise_capacitance : 0.00221027;
      fall_capacitance : 0.00199019;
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
      max_capacitance : 0.0743695;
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
            "0.223944, 0.295781, 0.435242, 0.732859, 1.73573", \
            "0.233546, 0.305251, 0.444547, 0.742117, 1.74499", \
            "0.265646, 0.336817, 0.475407, 0.77275, 1.77561", \
            "0.31087, 0.380873, 0.518199, 0.815254, 1.81819", \
            "0.418068, 0.486553, 0.622703, 0.919773, 1.92312", \
            "0.651096, 0.720889, 0.857302, 1.15453, 2.15843", \
            "1.05123, 1.13097, 1.27295, 1.57046, 2.57448" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.081624, 0.144414, 0.268813, 0.629245, 2.00155", \
            "0.0814233, 0.144248, 0.268598, 0.629196, 2.00155", \
            "0.0805509, 0.143249, 0.267777, 0.629035, 2.00155", \
            "0.0789631, 0.141545, 0.266461, 0.628765, 2.00155", \
            "0.0777619, 0.140248, 0.265624, 0.628574, 2.00155", \
            "0.0850191, 0.143524, 0.266956, 0.628812, 2.00155", \
            "0.105416, 0.160618, 0.274256, 0.629599, 2.00155" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.582468, 0.615437, 0.672432, 0.790164, 1.16071", \
            "0.587644, 0.620575, 0.677584, 0.795309, 1.16586", \
            "0.610574, 0.643486, 0.700471, 0.81819, 1.18875", \
            "0.646587, 0.679524, 0.73647, 0.854182, 1.22475", \
            "0.721461, 0.754361, 0.811311, 0.929012, 1.29958", \
            "0.848223, 0.881092, 0.938014, 1.05572, 1.42631", \
            "0.953568, 0.986434, 1.04338, 1.1612, 1.53208" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0440465, 0.064154, 0.109242, 0.238925, 0.725345", \
            "0.0439216, 0.0641961, 0.10929, 0.238941, 0.725349", \
            "0.043916, 0.0641825, 0.109298, 0.238948, 0.72535", \
            "0.0440154, 0.0640963, 0.109248, 0.238939, 0.725348", \
            "0.0439465, 0.0641693, 0.109285, 0.238943, 0.725348", \
            "0.0438768, 0.0641299, 0.109301, 0.238954, 0.72535", \
            "0.0440186, 0.064228, 0.109391, 0.239127, 0.72571" \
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
            "0.383189, 0.460475, 0.608647, 0.909456, 1.91265", \
            "0.389842, 0.466382, 0.613373, 0.913766, 1.91695", \
            "0.420316, 0.495676, 0.640804, 0.940554, 1.94372", \
            "0.469286, 0.544041, 0.688218, 0.987654, 1.99082", \
            "0.570537, 0.644835, 0.788293, 1.0875, 2.09068", \
            "0.763832, 0.837928, 0.980965, 1.28012, 2.28352", \
            "1.04062, 1.1158, 1.25958, 1.55905, 2.56274" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0893604, 0.155534, 0.280154, 0.631728, 2.00157", \
            "0.0884932, 0.154161, 0.278646, 0.63137, 2.00157", \
            "0.0871892, 0.151957, 0.276291, 0.630832, 2.00156", \
            "0.0864996, 0.150835, 0.275117, 0.630571, 2.00156", \
            "0.0859782, 0.150002, 0.274268, 0.63038, 2.00156", \
            "0.086371, 0.150084, 0.27414, 0.630329, 2.00156", \
            "0.0889086, 0.152538, 0.275571, 0.630669, 2.00156" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.280799, 0.307797, 0.359436, 0.473617, 0.842486", \
            "0.289853, 0.316882, 0.368515, 0.482693, 0.851564", \
            "0.322579, 0.3496, 0.401222, 0.515391, 0.884255", \
            "0.371026, 0.398024, 0.449612, 0.563769, 0.932626", \
            "0.468243, 0.495217, 0.546805, 0.660983, 1.02983", \
            "0.648189, 0.675188, 0.726939, 0.841268, 1.21012", \
            "0.934972, 0.962056, 1.01397, 1.12856, 1.49746" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0336532, 0.0537144, 0.101645, 0.234733, 0.723495", \
            "0.0336508, 0.0536205, 0.101652, 0.234708, 0.723494", \
            "0.0336982, 0.0536458, 0.101645, 0.234719, 0.723495", \
            "0.0336934, 0.0536484, 0.101649, 0.234718, 0.723495", \
            "0.033663, 0.0536526, 0.101664, 0.234705, 0.723494", \
            "0.0338473, 0.0539423, 0.101829, 0.234769, 0.723495", \
            "0.0341238, 0.0541575, 0.102009, 0.234783, 0.723484" \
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
            "-0.000103484, -0.000103514, -0.000103503, -0.000103509, -0.000103506", \
            "-0.000137938, -0.000137875, -0.000137887, -0.000137875, -0.000137876", \
            "-0.000221403, -0.00022137, -0.000221345, -0.000221349, -0.000221346", \
            "-0.000303017, -0.000302975, -0.000302975, -0.000302965, -0.000302965", \
            "-0.000397259, -0.000397273, -0.000397289, -0.000397287, -0.000397291", \
            "-0.000473767, -0.000473782, -0.000473782, -0.000473792, -0.000473795", \
            "-0.000493059, -0.000493022, -0.000493001, -0.000492993, -0.000492991" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00508431, 0.00508423, 0.00508424, 0.00508422, 0.00508423", \
            "0.00507115, 0.00507124, 0.00507116, 0.0050712, 0.00507119", \
            "0.00504068, 0.00504057, 0.00504065, 0.00504064, 0.00504064", \
            "0.00501898, 0.00501889, 0.00501897, 0.00501894, 0.00501894", \
            "0.00500592, 0.00500592, 0.00500595, 0.00500593, 0.00500593", \
            "0.00501811, 0.00501796, 0.00501805, 0.00501803, 0.00501803", \
            "0.00507451, 0.00507451, 0.00507454, 0.00507454, 0.00507453" \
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
            "0.054773, 0.0546908, 0.054749, 0.0548695, 0.0549359", \
            "0.0546236, 0.054542, 0.0545998, 0.054721, 0.0547871", \
            "0.0538668, 0.0537918, 0.053853, 0.0539734, 0.0540383", \
            "0.0529932, 0.0529207, 0.0529794, 0.0531044, 0.0531759", \
            "0.0546652, 0.0545678, 0.0546038, 0.0547494, 0.0548543", \
            "0.0634399, 0.0632879, 0.0632695, 0.063403, 0.0635423", \
            "0.0812284, 0.0809647, 0.0808554, 0.0809322, 0.0809951" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0267025, 0.026919, 0.0272134, 0.0274055, 0.0274646", \
            "0.0265279, 0.0267444, 0.0270366, 0.0272281, 0.0272887", \
            "0.0262386, 0.0264519, 0.0267422, 0.0269305, 0.0269948", \
            "0.0260538, 0.0262658, 0.0265535, 0.0267394, 0.026807", \
            "0.025926, 0.0261377, 0.0264233, 0.0266073, 0.0266809", \
            "0.0269374, 0.0271457, 0.0274263, 0.0276108, 0.0277052", \
            "0.0283615, 0.0285646, 0.0288378, 0.0290242, 0.0292071" \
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
            "0.000208167, 0.000208217, 0.000208204, 0.000208185, 0.000208184", \
            "0.00020814, 0.000208156, 0.000208136, 0.000208135, 0.000208128", \
            "0.000208028, 0.000208032, 0.000208014, 0.000208018, 0.000208015", \
            "0.000208091, 0.000208114, 0.000208105, 0.000208104, 0.000208097", \
            "0.000208016, 0.000208006, 0.000208016, 0.000208006, 0.000208008", \
            "0.000208082, 0.000208135, 0.000208105, 0.000208103, 0.000208097", \
            "0.000208026, 0.000208061, 0.00020808, 0.000208094, 0.000208095" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "-0.00020855, -0.000208615, -0.000208501, -0.000208506, -0.00020851", \
            "-0.000208438, -0.000208357, -0.000208398, -0.000208398, -0.000208381", \
            "-0.000208069, -0.000208047, -0.000208077, -0.00020805, -0.000208052", \
            "-0.000208175, -0.000208106, -0.000208143, -0.00020815, -0.000208138", \
            "-0.000208008, -0.000207991, -0.000208003, -0.000207978, -0.000207984", \
            "-0.00020798, -0.000208061, -0.000207977, -0.000207993, -0.000208001", \
            "-0.000207966, -0.000208095, -0.000208007, -0.000208022, -0.000208029" \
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
            "0.0716655, 0.0715058, 0.071483, 0.071598, 0.0716783", \
            "0.0705244, 0.0703698, 0.070354, 0.0704722, 0.0705535", \
            "0.0687372, 0.0685929, 0.0685879, 0.0687102, 0.0687903", \
            "0.0678228, 0.0676836, 0.0676847, 0.0678092, 0.0678879", \
            "0.0672202, 0.0670846, 0.0670878, 0.0672129, 0.0672879", \
            "0.0685703, 0.0684231, 0.0684098, 0.0685374, 0.0686143", \
            "0.0720401, 0.0718662, 0.0718258, 0.0719489, 0.0719743" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.024498, 0.0247615, 0.0250538, 0.0251868, 0.02522", \
            "0.02448, 0.0247479, 0.0250365, 0.0251708, 0.0252042", \
            "0.0246928, 0.0249562, 0.0252434, 0.0253765, 0.0254085", \
            "0.0252893, 0.0255524, 0.0258332, 0.0259656, 0.025997", \
            "0.0273012, 0.0275541, 0.0278362, 0.0279757, 0.0280056", \
            "0.031686, 0.0319256, 0.0322151, 0.032377, 0.03241", \
            "0.0390663, 0.039292, 0.0395807, 0.0397799, 0.0398263" \
          );
        }
      }
    }
  }
  cell ("tu_lsup_1") {
    area : 27.5264;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 2.70666;
    leakage_power () {
      when : "!A";
      related_pg_pin : "VDDL";
      value : 0.00109957;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : "VPWR";
      value : 0.0335658;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VDDL";
      value : 4.40026;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 0.978398;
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
      capacitance : 0.00731459;
      rise_capacitance : 0.00797969;
      fall_capacitance : 0.00664949;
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
      max_capacitance : 0.09535;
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
            "0.108823, 0.141257, 0.221687, 0.441946, 1.20979", \
            "0.117238, 0.149679, 0.230173, 0.450464, 1.21829", \
            "0.155997, 0.188203, 0.268718, 0.48927, 1.25721", \
            "0.216045, 0.248019, 0.328491, 0.549307, 1.31752", \
            "0.335529, 0.367922, 0.448289, 0.669181, 1.43769", \
            "0.5565, 0.592017, 0.673145, 0.893826, 1.66244", \
            "0.920275, 0.963305, 1.04612, 1.26676, 2.03511" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0361267, 0.0744645, 0.180349, 0.487987, 1.57196", \
            "0.0360431, 0.074475, 0.180357, 0.487996, 1.57196", \
            "0.0360371, 0.074525, 0.180376, 0.487997, 1.57196", \
            "0.0363512, 0.0746057, 0.180402, 0.487992, 1.57196", \
            "0.0392625, 0.0757902, 0.180606, 0.488005, 1.57196", \
            "0.0492636, 0.0814056, 0.182055, 0.488057, 1.57196", \
            "0.0673949, 0.0935595, 0.185055, 0.488658, 1.57196" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.544552, 0.573672, 0.628839, 0.747271, 1.12016", \
            "0.544311, 0.573408, 0.628552, 0.746958, 1.11987", \
            "0.560584, 0.589583, 0.644647, 0.762997, 1.13593", \
            "0.593548, 0.622537, 0.67756, 0.795876, 1.16882", \
            "0.666041, 0.695017, 0.750011, 0.868295, 1.24125", \
            "0.780069, 0.809044, 0.86399, 0.982263, 1.35527", \
            "0.858221, 0.887353, 0.942603, 1.06163, 1.43636" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0379101, 0.0587427, 0.107471, 0.24066, 0.730958", \
            "0.0378424, 0.0587471, 0.107484, 0.240665, 0.730958", \
            "0.0379018, 0.0588037, 0.107518, 0.24069, 0.730959", \
            "0.0379172, 0.0587952, 0.107533, 0.240705, 0.730961", \
            "0.0378754, 0.0588218, 0.107543, 0.240708, 0.730959", \
            "0.037896, 0.0588586, 0.107599, 0.240725, 0.730958", \
            "0.0381804, 0.0592936, 0.108316, 0.242222, 0.732417" \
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
            "-0.000281091, -0.000281085, -0.000281084, -0.000281087, -0.000281089", \
            "-0.000321606, -0.000321618, -0.000321614, -0.000321611, -0.00032161", \
            "-0.000414836, -0.000414838, -0.000414843, -0.000414845, -0.000414847", \
            "-0.000502028, -0.000502032, -0.000502028, -0.000502025, -0.000502025", \
            "-0.000595227, -0.000595224, -0.000595223, -0.000595226, -0.000595226", \
            "-0.000662683, -0.00066268, -0.000662675, -0.000662675, -0.000662675", \
            "-0.000670514, -0.000670498, -0.000670502, -0.00067051, -0.000670513" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00456207, 0.00456205, 0.00456207, 0.00456206, 0.00456206", \
            "0.00454847, 0.00454841, 0.00454847, 0.00454846, 0.00454846", \
            "0.00451651, 0.00451651, 0.00451652, 0.00451651, 0.00451652", \
            "0.00449506, 0.004495, 0.00449504, 0.00449502, 0.00449502", \
            "0.00448407, 0.00448412, 0.00448407, 0.0044841, 0.00448408", \
            "0.00450006, 0.00449999, 0.00450004, 0.00450003, 0.00450001", \
            "0.00456099, 0.00456092, 0.00456097, 0.00456097, 0.00456084" \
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
            "0.0210584, 0.0212123, 0.0213566, 0.0214139, 0.0214286", \
            "0.0209198, 0.0210705, 0.0212217, 0.0212827, 0.0212958", \
            "0.0210849, 0.0212078, 0.0213598, 0.0214529, 0.0214782", \
            "0.0224661, 0.0225574, 0.0227016, 0.0228285, 0.0228878", \
            "0.0263821, 0.0264289, 0.0265459, 0.0266841, 0.0267822", \
            "0.0340309, 0.0339957, 0.0340534, 0.034167, 0.0342814", \
            "0.0469865, 0.0468297, 0.0467997, 0.0468584, 0.0469454" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0309337, 0.0311638, 0.0315021, 0.0317605, 0.0317973", \
            "0.0301432, 0.0303683, 0.0307017, 0.0309512, 0.0309918", \
            "0.0290483, 0.0292635, 0.02958, 0.0298149, 0.0298609", \
            "0.028476, 0.0286893, 0.028999, 0.0292246, 0.0292744", \
            "0.028164, 0.0283776, 0.0286792, 0.0288989, 0.0289533", \
            "0.0291329, 0.0293382, 0.0296288, 0.0298393, 0.0299073", \
            "0.030088, 0.0302869, 0.0305625, 0.0307653, 0.030852" \
          );
        }
      }
    }
  }
}
