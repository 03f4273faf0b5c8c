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
      value : 0.00900329;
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
      value : 0.00946976;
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
      capacitance : 0.00146511;
      rise_capacitance : 0.00152341;
      fall_capacitance : 0.00140682;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00187099;
      rise_capacitance : 0.00197574;
      fall_capacitance : 0.00176625;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
    }
    pin ("X") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A & !ISO";
      max_capacitance : 0.0893067;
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
            "0.127858, 0.163256, 0.248071, 0.48267, 1.3027", \
            "0.136001, 0.171409, 0.256306, 0.490935, 1.31094", \
            "0.15901, 0.194326, 0.27938, 0.514217, 1.33426", \
            "0.189744, 0.225241, 0.310528, 0.545625, 1.36578", \
            "0.239657, 0.276819, 0.363579, 0.599012, 1.41933", \
            "0.312648, 0.352464, 0.440792, 0.677787, 1.49829", \
            "0.39924, 0.444089, 0.535567, 0.772809, 1.59469" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0410199, 0.08008, 0.192088, 0.520466, 1.67477", \
            "0.0408771, 0.0801175, 0.192091, 0.520464, 1.67477", \
            "0.040947, 0.0801434, 0.192085, 0.520463, 1.67477", \
            "0.0418175, 0.0804425, 0.192153, 0.520468, 1.67477", \
            "0.0450644, 0.0834601, 0.193715, 0.520557, 1.67477", \
            "0.0510646, 0.0882949, 0.19637, 0.522149, 1.67477", \
            "0.0623164, 0.0975042, 0.200951, 0.523503, 1.67607" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.157686, 0.186514, 0.246084, 0.393958, 0.899629", \
            "0.165295, 0.194167, 0.25381, 0.401709, 0.907382", \
            "0.194199, 0.222999, 0.282722, 0.430705, 0.936405", \
            "0.237416, 0.266124, 0.325922, 0.474046, 0.97982", \
            "0.318982, 0.348828, 0.40942, 0.557932, 1.06385", \
            "0.436935, 0.470686, 0.535814, 0.687566, 1.19376", \
            "0.579028, 0.618759, 0.690009, 0.845461, 1.35414" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0353496, 0.0598054, 0.123747, 0.311393, 0.988091", \
            "0.0352501, 0.0598777, 0.123729, 0.311394, 0.988093", \
            "0.0352084, 0.0599271, 0.12374, 0.31139, 0.988093", \
            "0.0352908, 0.0600237, 0.123777, 0.311395, 0.988094", \
            "0.0383365, 0.0623879, 0.124876, 0.311636, 0.988117", \
            "0.0473037, 0.0711643, 0.132534, 0.315601, 0.988433", \
            "0.060849, 0.0844213, 0.143528, 0.321721, 0.991478" \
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
            "0.204407, 0.239944, 0.325353, 0.56055, 1.38089", \
            "0.213286, 0.24882, 0.334231, 0.569425, 1.38977", \
            "0.247277, 0.282808, 0.368218, 0.603421, 1.42376", \
            "0.297463, 0.332987, 0.418402, 0.653637, 1.47399", \
            "0.387017, 0.422586, 0.508068, 0.743398, 1.5638", \
            "0.524704, 0.560454, 0.646169, 0.881741, 1.70222", \
            "0.711361, 0.747454, 0.833578, 1.06932, 1.88995" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0411694, 0.0803044, 0.192138, 0.520471, 1.67477", \
            "0.0413058, 0.0802327, 0.192133, 0.520468, 1.67477", \
            "0.0413121, 0.0802441, 0.192124, 0.520465, 1.67477", \
            "0.041182, 0.0803126, 0.192139, 0.52047, 1.67477", \
            "0.0415634, 0.080424, 0.192191, 0.520469, 1.67477", \
            "0.0420292, 0.0809978, 0.192553, 0.520601, 1.67477", \
            "0.0430661, 0.0818408, 0.1931, 0.5207, 1.67482" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.193804, 0.222704, 0.282173, 0.429659, 0.934797", \
            "0.201891, 0.230778, 0.29025, 0.437734, 0.942872", \
            "0.229897, 0.258729, 0.318179, 0.465667, 0.970809", \
            "0.266004, 0.294787, 0.354236, 0.501753, 1.0069", \
            "0.318896, 0.347686, 0.40726, 0.554847, 1.06002", \
            "0.392342, 0.42114, 0.480792, 0.6285, 1.13375", \
            "0.478355, 0.507328, 0.567269, 0.715204, 1.22047" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0339788, 0.0584267, 0.122359, 0.310324, 0.987237", \
            "0.0340514, 0.0584565, 0.122384, 0.310327, 0.987239", \
            "0.0340114, 0.0584663, 0.122383, 0.310327, 0.987238", \
            "0.0340899, 0.0584348, 0.1224, 0.310314, 0.987235", \
            "0.0341604, 0.0586896, 0.122532, 0.310355, 0.987237", \
            "0.0345599, 0.0588871, 0.122692, 0.310417, 0.987265", \
            "0.0352954, 0.0595469, 0.123102, 0.310499, 0.987222" \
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
            "0.00611345, 0.0062524, 0.00631787, 0.00630235, 0.00627771", \
            "0.00603694, 0.00617797, 0.00625275, 0.00624027, 0.00621211", \
            "0.00590752, 0.00603653, 0.00612907, 0.00614027, 0.00611611", \
            "0.00579035, 0.00591464, 0.00602747, 0.00606795, 0.00605691", \
            "0.00570589, 0.00581712, 0.00594027, 0.00601307, 0.00602331", \
            "0.00572257, 0.00581227, 0.00593259, 0.00603323, 0.00606971", \
            "0.00597014, 0.00603189, 0.00612971, 0.00623899, 0.00629851" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00926087, 0.00941353, 0.00951353, 0.0095438, 0.0095497", \
            "0.00916012, 0.00931345, 0.00942492, 0.00945589, 0.00946154", \
            "0.00900119, 0.00914781, 0.00927228, 0.00931668, 0.00932513", \
            "0.00891338, 0.00904765, 0.00917828, 0.00924834, 0.00926877", \
            "0.00888121, 0.0089977, 0.00914089, 0.00924087, 0.00928404", \
            "0.00902959, 0.00911874, 0.00925495, 0.00937634, 0.00944231", \
            "0.00946653, 0.00952809, 0.00964383, 0.00976951, 0.00985276" \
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
            "0.014071, 0.014212, 0.014339, 0.0143905, 0.0144009", \
            "0.0139222, 0.0140638, 0.0141907, 0.0142424, 0.0142521", \
            "0.0137231, 0.013864, 0.0139913, 0.0140438, 0.0140537", \
            "0.0135975, 0.013738, 0.0138657, 0.013922, 0.0139321", \
            "0.0134988, 0.0136331, 0.013763, 0.0138304, 0.0138457", \
            "0.0134584, 0.013583, 0.0137126, 0.0137936, 0.0138169", \
            "0.0135239, 0.0136366, 0.013766, 0.0138616, 0.0138905" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00852243, 0.00879224, 0.00901683, 0.00910711, 0.00913615", \
            "0.00837496, 0.00864554, 0.00886803, 0.00895919, 0.00898797", \
            "0.00800751, 0.00827285, 0.0084936, 0.00858592, 0.00861597", \
            "0.00775461, 0.00801143, 0.00823403, 0.00833096, 0.00836328", \
            "0.00755755, 0.00780426, 0.00802992, 0.00813736, 0.00817458", \
            "0.00747264, 0.00769459, 0.00792424, 0.00804944, 0.00809731", \
            "0.00752016, 0.00772711, 0.00795619, 0.00810583, 0.00817123" \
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
      value : 0.00664252;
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
      capacitance : 0.00154046;
      rise_capacitance : 0.00163572;
      fall_capacitance : 0.0014452;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00192848;
      rise_capacitance : 0.00202105;
      fall_capacitance : 0.00183591;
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
            "0.088604, 0.129359, 0.235059, 0.532548, 1.57171", \
            "0.0971753, 0.137929, 0.243734, 0.541226, 1.58035", \
            "0.126694, 0.167035, 0.273043, 0.570939, 1.61021", \
            "0.163752, 0.204279, 0.310266, 0.608514, 1.64805", \
            "0.217227, 0.259036, 0.365492, 0.663843, 1.70368", \
            "0.292147, 0.337518, 0.444078, 0.743079, 1.78304", \
            "0.382252, 0.435848, 0.544323, 0.842833, 1.88348" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0381718, 0.091369, 0.245031, 0.686173, 2.23031", \
            "0.0382378, 0.0913724, 0.245025, 0.686175, 2.23031", \
            "0.0383916, 0.0914186, 0.245017, 0.686172, 2.23031", \
            "0.0403227, 0.0921152, 0.245057, 0.686174, 2.23031", \
            "0.0451143, 0.0946739, 0.245955, 0.686181, 2.23031", \
            "0.0553422, 0.100273, 0.247463, 0.687162, 2.23031", \
            "0.0712203, 0.112894, 0.250926, 0.688252, 2.23098" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.162521, 0.197816, 0.264916, 0.418071, 0.923554", \
            "0.167203, 0.202522, 0.269647, 0.422813, 0.9283", \
            "0.189514, 0.224733, 0.29189, 0.445092, 0.950593", \
            "0.225556, 0.260645, 0.327862, 0.481153, 0.986696", \
            "0.288519, 0.325517, 0.394778, 0.548821, 1.05442", \
            "0.370291, 0.411183, 0.484699, 0.644214, 1.1516", \
            "0.45725, 0.505463, 0.585771, 0.749032, 1.26152" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0388843, 0.0664134, 0.131355, 0.314236, 0.985239", \
            "0.0389847, 0.0663859, 0.131377, 0.314244, 0.985238", \
            "0.0390232, 0.0663885, 0.131372, 0.314238, 0.985235", \
            "0.0389642, 0.0665572, 0.1314, 0.314232, 0.985239", \
            "0.0433597, 0.0708912, 0.134273, 0.315026, 0.985269", \
            "0.053419, 0.0796562, 0.142816, 0.322976, 0.986304", \
            "0.0684464, 0.0952266, 0.154973, 0.329491, 0.992925" \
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
            "0.101946, 0.142459, 0.247856, 0.545284, 1.58464", \
            "0.11011, 0.150676, 0.256192, 0.553616, 1.59292", \
            "0.139738, 0.18013, 0.285833, 0.583502, 1.62281", \
            "0.180673, 0.220976, 0.326723, 0.624686, 1.66416", \
            "0.241862, 0.28333, 0.389498, 0.687618, 1.72732", \
            "0.326444, 0.370705, 0.477078, 0.775829, 1.81567", \
            "0.423603, 0.474844, 0.582485, 0.880844, 1.9213" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0395572, 0.0924155, 0.245728, 0.686703, 2.23074", \
            "0.0394271, 0.0924467, 0.245742, 0.686699, 2.23074", \
            "0.0394735, 0.092437, 0.245733, 0.686701, 2.23074", \
            "0.0404047, 0.0925793, 0.245705, 0.686688, 2.23074", \
            "0.044355, 0.0947429, 0.246374, 0.686716, 2.23075", \
            "0.0531826, 0.0992294, 0.247706, 0.687595, 2.23079", \
            "0.0680625, 0.109929, 0.25037, 0.688591, 2.23144" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.19469, 0.229847, 0.296459, 0.449154, 0.954338", \
            "0.202759, 0.237936, 0.304613, 0.457345, 0.962546", \
            "0.234478, 0.269596, 0.336345, 0.489121, 0.99433", \
            "0.278321, 0.313385, 0.380227, 0.533075, 1.0383", \
            "0.362009, 0.397545, 0.464887, 0.618, 1.12329", \
            "0.501103, 0.540687, 0.613089, 0.770105, 1.27571", \
            "0.695661, 0.741064, 0.820281, 0.983282, 1.49312" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.039033, 0.06647, 0.131603, 0.314369, 0.985244", \
            "0.0389586, 0.0665054, 0.131608, 0.314373, 0.985242", \
            "0.0390421, 0.0664704, 0.131566, 0.31435, 0.985243", \
            "0.0390842, 0.0665422, 0.131573, 0.314345, 0.985241", \
            "0.0404771, 0.0674918, 0.131935, 0.314429, 0.985248", \
            "0.0471088, 0.0751876, 0.139654, 0.318492, 0.985428", \
            "0.0584245, 0.0872864, 0.150731, 0.327197, 0.98897" \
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
            "0.00357535, 0.00378965, 0.00392922, 0.0039777, 0.00391706", \
            "0.00351492, 0.00372604, 0.00387434, 0.0039233, 0.00385786", \
            "0.00331744, 0.00348898, 0.00365978, 0.0037481, 0.00368986", \
            "0.00317178, 0.00330999, 0.0034809, 0.00360442, 0.00356186", \
            "0.00313173, 0.00322864, 0.00338042, 0.00352538, 0.00349466", \
            "0.00333239, 0.00338276, 0.00349706, 0.0036433, 0.00358906", \
            "0.00393439, 0.00392895, 0.00398282, 0.00410362, 0.00391546" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00873265, 0.00886843, 0.0089707, 0.00901214, 0.00903291", \
            "0.00860958, 0.0087466, 0.00885305, 0.00889595, 0.00891817", \
            "0.00845313, 0.00858499, 0.0086942, 0.0087435, 0.008774", \
            "0.00840644, 0.00852177, 0.0086374, 0.00870152, 0.00874904", \
            "0.00847352, 0.00855612, 0.00867152, 0.00875212, 0.00883123", \
            "0.00877558, 0.008813, 0.00890916, 0.00899558, 0.00913395", \
            "0.00945283, 0.00942889, 0.00948763, 0.0095639, 0.00984694" \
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
            "0.00410379, 0.00421873, 0.00427721, 0.00428105, 0.00419993", \
            "0.00398768, 0.00410771, 0.00417737, 0.00418025, 0.00409273", \
            "0.00378574, 0.0038916, 0.00397977, 0.00400489, 0.00391033", \
            "0.00360709, 0.00369657, 0.00379289, 0.00384793, 0.00375833", \
            "0.00346045, 0.00352389, 0.00361433, 0.00368969, 0.00360153", \
            "0.00341179, 0.00344126, 0.00350889, 0.00358905, 0.00346713", \
            "0.00352488, 0.00351467, 0.00354457, 0.00361049, 0.00334233" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0109772, 0.0110928, 0.0111179, 0.011076, 0.0110503", \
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
      value : 0.00109958;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.0872689;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VDDL";
      value : 4.40026;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 1.28727;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VDDL";
      value : 0.00109957;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.0245052;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VDDL";
      value : 4.40026;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.0435449;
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
      capacitance : 0.00421122;
      rise_capacitance : 0.0043902;
      fall_capacitance : 0.00403224;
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
      capacitance : 0.00192518;
      rise_capacitance : 0.00196227;
      fall_capacitance : 0.00188809;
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
      max_capacitance : 0.0743786;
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
            "0.223887, 0.295704, 0.435135, 0.732709, 1.73545", \
            "0.233489, 0.305175, 0.444439, 0.741968, 1.74472", \
            "0.265588, 0.336741, 0.4753, 0.7726, 1.77534", \
            "0.31081, 0.380794, 0.518089, 0.815102, 1.81792", \
            "0.417998, 0.486465, 0.622583, 0.91961, 1.92283", \
            "0.651, 0.720775, 0.857154, 1.15434, 2.15812", \
            "1.05107, 1.13079, 1.27275, 1.57021, 2.5741" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0816032, 0.144379, 0.268765, 0.629167, 2.00132", \
            "0.0813995, 0.144214, 0.268551, 0.629119, 2.00132", \
            "0.0805329, 0.143212, 0.267729, 0.628957, 2.00132", \
            "0.0789376, 0.141509, 0.266412, 0.628687, 2.00132", \
            "0.0777349, 0.140215, 0.265577, 0.628496, 2.00131", \
            "0.0849966, 0.143484, 0.266902, 0.628735, 2.00132", \
            "0.105381, 0.160576, 0.274205, 0.629519, 2.00132" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.5824, 0.615362, 0.672348, 0.790051, 1.1605", \
            "0.587576, 0.620502, 0.6775, 0.795198, 1.16565", \
            "0.610506, 0.643414, 0.700388, 0.81808, 1.18854", \
            "0.646521, 0.679454, 0.736389, 0.854074, 1.22454", \
            "0.721398, 0.754291, 0.811231, 0.928905, 1.29938", \
            "0.848156, 0.881022, 0.937933, 1.05561, 1.4261", \
            "0.9535, 0.98636, 1.04329, 1.16109, 1.53187" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0440388, 0.0641489, 0.109221, 0.238865, 0.72514", \
            "0.0439174, 0.0641865, 0.109269, 0.238881, 0.725146", \
            "0.0439113, 0.0641715, 0.109277, 0.238888, 0.725147", \
            "0.0440111, 0.0640882, 0.109222, 0.238876, 0.725144", \
            "0.0439338, 0.0641611, 0.109266, 0.238883, 0.725145", \
            "0.0438719, 0.0641164, 0.109278, 0.238892, 0.725146", \
            "0.0440081, 0.064221, 0.109372, 0.239066, 0.725506" \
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
            "0.383109, 0.460361, 0.608475, 0.909233, 1.9123", \
            "0.389764, 0.46627, 0.613207, 0.913548, 1.91661", \
            "0.420241, 0.495569, 0.640645, 0.940345, 1.94339", \
            "0.469214, 0.543937, 0.688064, 0.987451, 1.99049", \
            "0.570465, 0.644733, 0.788142, 1.0873, 2.09035", \
            "0.763761, 0.837827, 0.980815, 1.27992, 2.2832", \
            "1.04054, 1.1157, 1.25942, 1.55885, 2.56241" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0893149, 0.155473, 0.280074, 0.631642, 2.00134", \
            "0.0884477, 0.154099, 0.278565, 0.631285, 2.00134", \
            "0.0871509, 0.151897, 0.276218, 0.630749, 2.00133", \
            "0.0864615, 0.150777, 0.275045, 0.630487, 2.00133", \
            "0.0859392, 0.149943, 0.274195, 0.630295, 2.00133", \
            "0.0863325, 0.150025, 0.274067, 0.630244, 2.00133", \
            "0.088869, 0.15248, 0.275498, 0.630585, 2.00133" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.280734, 0.307728, 0.359355, 0.473507, 0.842275", \
            "0.289789, 0.316812, 0.368435, 0.482584, 0.851353", \
            "0.322516, 0.349531, 0.401142, 0.515282, 0.884046", \
            "0.370963, 0.397955, 0.449533, 0.563661, 0.932417", \
            "0.468176, 0.495144, 0.54672, 0.66087, 1.02962", \
            "0.64811, 0.675103, 0.726843, 0.841143, 1.2099", \
            "0.934879, 0.961957, 1.01386, 1.12842, 1.49722" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0336397, 0.0537055, 0.101624, 0.234669, 0.723289", \
            "0.0336511, 0.0536136, 0.101625, 0.234646, 0.72329", \
            "0.0336959, 0.0536376, 0.10162, 0.234657, 0.723291", \
            "0.0336916, 0.0536403, 0.101624, 0.234656, 0.723291", \
            "0.033664, 0.053646, 0.101637, 0.234644, 0.72329", \
            "0.0338492, 0.0539278, 0.101806, 0.234704, 0.723289", \
            "0.0341276, 0.0541369, 0.101983, 0.23472, 0.72328" \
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
            "-0.000103477, -0.000103506, -0.000103493, -0.000103499, -0.000103496", \
            "-0.000137922, -0.000137859, -0.00013787, -0.000137858, -0.00013786", \
            "-0.00022139, -0.000221356, -0.000221331, -0.000221335, -0.000221332", \
            "-0.000303003, -0.000302961, -0.000302961, -0.00030295, -0.000302951", \
            "-0.000397244, -0.000397259, -0.000397274, -0.000397272, -0.000397276", \
            "-0.000473748, -0.000473762, -0.000473763, -0.000473772, -0.000473775", \
            "-0.000493025, -0.000492987, -0.000492965, -0.000492955, -0.000492959" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00508429, 0.00508422, 0.00508423, 0.00508422, 0.00508423", \
            "0.00507114, 0.00507123, 0.00507115, 0.00507118, 0.00507118", \
            "0.00504066, 0.00504054, 0.00504063, 0.00504062, 0.00504062", \
            "0.00501897, 0.00501887, 0.00501894, 0.00501893, 0.00501893", \
            "0.00500591, 0.00500592, 0.00500594, 0.00500593, 0.00500592", \
            "0.0050181, 0.00501796, 0.00501804, 0.00501801, 0.00501801", \
            "0.00507451, 0.0050745, 0.00507454, 0.00507453, 0.00507453" \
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
            "0.054774, 0.0546919, 0.0547502, 0.0548706, 0.0549359", \
            "0.0546246, 0.0545431, 0.0546007, 0.054722, 0.0547871", \
            "0.0538676, 0.0537926, 0.0538538, 0.0539742, 0.0540383", \
            "0.0529937, 0.0529214, 0.0529799, 0.053105, 0.0531759", \
            "0.0546647, 0.0545673, 0.0546033, 0.0547489, 0.0548527", \
            "0.0634382, 0.0632862, 0.0632678, 0.0634012, 0.0635391", \
            "0.0812238, 0.0809601, 0.0808508, 0.0809276, 0.0809919" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0267015, 0.0269178, 0.0272124, 0.0274044, 0.0274634", \
            "0.026527, 0.0267436, 0.0270356, 0.0272271, 0.0272878", \
            "0.0262378, 0.0264511, 0.0267414, 0.0269297, 0.026994", \
            "0.0260532, 0.026265, 0.0265527, 0.0267388, 0.0268062", \
            "0.0259254, 0.0261372, 0.0264228, 0.0266066, 0.0266802", \
            "0.0269367, 0.0271452, 0.0274258, 0.0276103, 0.0277046", \
            "0.028361, 0.0285641, 0.0288374, 0.0290238, 0.0292065" \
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
            "0.000208171, 0.000208214, 0.0002082, 0.000208181, 0.000208181", \
            "0.000208145, 0.000208151, 0.000208133, 0.000208131, 0.000208124", \
            "0.000208025, 0.000208032, 0.000208013, 0.000208016, 0.000208015", \
            "0.000208095, 0.000208116, 0.000208102, 0.000208101, 0.000208094", \
            "0.000208016, 0.000208006, 0.000208015, 0.000208005, 0.000208007", \
            "0.000208087, 0.000208131, 0.000208102, 0.0002081, 0.000208095", \
            "0.00020803, 0.000208064, 0.000208084, 0.000208099, 0.0002081" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "-0.000208553, -0.000208614, -0.000208502, -0.000208506, -0.000208511", \
            "-0.000208439, -0.000208358, -0.000208398, -0.000208398, -0.000208382", \
            "-0.000208069, -0.000208046, -0.000208078, -0.00020805, -0.000208052", \
            "-0.000208173, -0.000208105, -0.000208142, -0.000208151, -0.000208139", \
            "-0.000208007, -0.000207989, -0.000208004, -0.000207978, -0.000207984", \
            "-0.000207979, -0.000208063, -0.000207978, -0.000207993, -0.000208001", \
            "-0.000207968, -0.000208098, -0.000208008, -0.000208023, -0.00020803" \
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
            "0.0716487, 0.0714892, 0.0714665, 0.0715815, 0.0716623", \
            "0.0705084, 0.070354, 0.0703383, 0.0704566, 0.0705375", \
            "0.0687226, 0.0685785, 0.0685737, 0.0686961, 0.0687759", \
            "0.0678092, 0.06767, 0.0676713, 0.0677958, 0.0678751", \
            "0.0672071, 0.0670716, 0.067075, 0.0672001, 0.0672751", \
            "0.0685578, 0.0684108, 0.0683977, 0.0685252, 0.0686031", \
            "0.0720279, 0.0718542, 0.071814, 0.071937, 0.0719631" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.024497, 0.0247604, 0.0250527, 0.0251856, 0.0252189", \
            "0.0244789, 0.0247468, 0.0250356, 0.0251696, 0.0252031", \
            "0.0246919, 0.0249551, 0.0252424, 0.0253754, 0.0254077", \
            "0.0252885, 0.0255516, 0.0258322, 0.0259647, 0.025996", \
            "0.0273004, 0.0275535, 0.0278354, 0.0279749, 0.0280048", \
            "0.0316853, 0.0319248, 0.0322143, 0.0323762, 0.0324092", \
            "0.039066, 0.0392916, 0.0395804, 0.0397796, 0.0398258" \
          );
        }
      }
    }
  }
  cell ("tu_lsup_1") {
    area : 27.5264;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 2.70722;
    leakage_power () {
      when : "!A";
      related_pg_pin : "VDDL";
      value : 0.00109957;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : "VPWR";
      value : 0.0342649;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VDDL";
      value : 4.40026;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 0.978818;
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
      capacitance : 0.00644852;
      rise_capacitance : 0.00654766;
      fall_capacitance : 0.00634939;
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
      max_capacitance : 0.0953658;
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
            "0.108796, 0.141221, 0.221634, 0.441856, 1.20957", \
            "0.117211, 0.149643, 0.230121, 0.450375, 1.21807", \
            "0.15597, 0.188167, 0.268665, 0.48918, 1.25699", \
            "0.216018, 0.247983, 0.328438, 0.549216, 1.3173", \
            "0.335498, 0.367882, 0.448231, 0.669086, 1.43746", \
            "0.556457, 0.591965, 0.673075, 0.89372, 1.66221", \
            "0.920207, 0.96323, 1.04602, 1.26663, 2.03486" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0361123, 0.0744395, 0.180309, 0.487904, 1.5717", \
            "0.0360325, 0.0744521, 0.180318, 0.487913, 1.57171", \
            "0.0360272, 0.0745023, 0.180338, 0.487914, 1.5717", \
            "0.0363346, 0.0745842, 0.180364, 0.48791, 1.5717", \
            "0.0392543, 0.0757685, 0.180567, 0.487922, 1.5717", \
            "0.0492559, 0.0813836, 0.182017, 0.487975, 1.5717", \
            "0.06738, 0.0935305, 0.185017, 0.488576, 1.5717" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.544471, 0.573599, 0.628756, 0.747157, 1.11993", \
            "0.544247, 0.573339, 0.628471, 0.746847, 1.11964", \
            "0.560522, 0.589517, 0.644571, 0.762891, 1.13571", \
            "0.593489, 0.622473, 0.677485, 0.795771, 1.1686", \
            "0.665985, 0.694955, 0.749938, 0.868192, 1.24104", \
            "0.780011, 0.808978, 0.863914, 0.982158, 1.35505", \
            "0.858162, 0.887286, 0.942527, 1.06153, 1.43614" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0379034, 0.0587233, 0.10744, 0.240588, 0.730726", \
            "0.0378377, 0.0587383, 0.107457, 0.240591, 0.730723", \
            "0.0378969, 0.058788, 0.107489, 0.240618, 0.730727", \
            "0.0379106, 0.0587783, 0.107504, 0.240633, 0.730728", \
            "0.0378722, 0.0588075, 0.107515, 0.240637, 0.730727", \
            "0.0378889, 0.0588464, 0.10757, 0.240655, 0.730727", \
            "0.0381729, 0.0592814, 0.108287, 0.242148, 0.732184" \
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
            "-0.000281085, -0.00028108, -0.000281079, -0.000281082, -0.000281083", \
            "-0.000321603, -0.000321614, -0.000321611, -0.000321608, -0.000321607", \
            "-0.000414831, -0.000414834, -0.000414839, -0.000414842, -0.000414842", \
            "-0.000502028, -0.000502032, -0.000502028, -0.000502025, -0.000502024", \
            "-0.000595228, -0.000595225, -0.000595224, -0.000595227, -0.000595227", \
            "-0.000662681, -0.000662678, -0.000662674, -0.000662674, -0.000662674", \
            "-0.000670512, -0.0006705, -0.000670512, -0.000670512, -0.000670513" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00456207, 0.00456205, 0.00456207, 0.00456206, 0.00456206", \
            "0.00454847, 0.00454841, 0.00454847, 0.00454846, 0.00454846", \
            "0.00451651, 0.00451652, 0.00451653, 0.00451651, 0.00451652", \
            "0.00449506, 0.004495, 0.00449504, 0.00449502, 0.00449502", \
            "0.00448407, 0.00448412, 0.00448407, 0.0044841, 0.0044841", \
            "0.00450006, 0.00449999, 0.00450004, 0.00450003, 0.00450001", \
            "0.00456098, 0.00456092, 0.00456097, 0.00456097, 0.00456084" \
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
            "0.0210571, 0.0212115, 0.0213563, 0.0214141, 0.0214302", \
            "0.0209185, 0.0210697, 0.0212216, 0.0212829, 0.0212958", \
            "0.0210838, 0.021207, 0.0213595, 0.0214531, 0.0214798", \
            "0.0224651, 0.0225568, 0.0227014, 0.0228288, 0.0228894", \
            "0.0263813, 0.0264285, 0.0265457, 0.0266845, 0.0267822", \
            "0.0340297, 0.0339947, 0.0340529, 0.0341672, 0.034283", \
            "0.0469843, 0.0468277, 0.0467982, 0.0468574, 0.0469454" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0309317, 0.0311629, 0.0315017, 0.0317609, 0.0317985", \
            "0.0301422, 0.0303675, 0.0307016, 0.0309518, 0.0309933", \
            "0.0290477, 0.029263, 0.0295801, 0.0298157, 0.0298625", \
            "0.0284755, 0.0286889, 0.0289992, 0.0292257, 0.0292761", \
            "0.0281635, 0.0283773, 0.0286795, 0.0289, 0.028955", \
            "0.0291325, 0.0293381, 0.0296291, 0.0298405, 0.0299091", \
            "0.0300877, 0.0302869, 0.030563, 0.0307664, 0.0308539" \
          );
        }
      }
    }
  }
}
