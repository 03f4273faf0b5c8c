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
      value : 0.0040008;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00411331;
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
      capacitance : 0.00155674;
      rise_capacitance : 0.00164022;
      fall_capacitance : 0.00147327;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00201805;
      rise_capacitance : 0.00216072;
      fall_capacitance : 0.00187538;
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
            "0.079942, 0.105218, 0.167004, 0.339523, 0.943444", \
            "0.086231, 0.111491, 0.173354, 0.345927, 0.94984", \
            "0.104375, 0.129665, 0.191798, 0.364663, 0.968666", \
            "0.124307, 0.150437, 0.213262, 0.386343, 0.990448", \
            "0.150345, 0.177717, 0.24126, 0.415139, 1.01934", \
            "0.177438, 0.207672, 0.272514, 0.446512, 1.05141", \
            "0.193051, 0.228875, 0.296904, 0.471057, 1.0762" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0282741, 0.0576746, 0.14223, 0.38899, 1.25518", \
            "0.0283043, 0.0576656, 0.142224, 0.388992, 1.25518", \
            "0.028636, 0.057803, 0.142238, 0.388988, 1.25518", \
            "0.0303394, 0.0593568, 0.142835, 0.38901, 1.25518", \
            "0.0336546, 0.0615537, 0.144136, 0.389674, 1.25518", \
            "0.0405866, 0.0667756, 0.146114, 0.390472, 1.25571", \
            "0.051549, 0.0769842, 0.150923, 0.391187, 1.25653" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.107025, 0.126875, 0.166816, 0.263594, 0.592049", \
            "0.114246, 0.134121, 0.174127, 0.270935, 0.5994", \
            "0.142596, 0.162389, 0.202451, 0.299338, 0.627834", \
            "0.184216, 0.204067, 0.244269, 0.341291, 0.669843", \
            "0.250186, 0.272249, 0.314655, 0.412906, 0.741497", \
            "0.342849, 0.369027, 0.415283, 0.516102, 0.845938", \
            "0.460598, 0.49224, 0.54444, 0.648966, 0.979232" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0246565, 0.0406052, 0.0820072, 0.202788, 0.641595", \
            "0.0246128, 0.0406596, 0.0819886, 0.202783, 0.641596", \
            "0.0246273, 0.0406888, 0.0819889, 0.202779, 0.641596", \
            "0.0252047, 0.0410273, 0.0821424, 0.202814, 0.641602", \
            "0.0304532, 0.0458545, 0.0858605, 0.204263, 0.64169", \
            "0.0396668, 0.0548656, 0.0927411, 0.20847, 0.643134", \
            "0.0510644, 0.0674566, 0.103477, 0.214008, 0.645384" \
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
            "0.130934, 0.156371, 0.21872, 0.391786, 0.99601", \
            "0.139539, 0.164969, 0.227302, 0.400377, 1.0046", \
            "0.173063, 0.198489, 0.260827, 0.433925, 1.03815", \
            "0.218459, 0.243881, 0.306271, 0.479417, 1.08367", \
            "0.289501, 0.315026, 0.377572, 0.550827, 1.15512", \
            "0.399226, 0.424936, 0.487687, 0.661073, 1.26547", \
            "0.550105, 0.576206, 0.639348, 0.812966, 1.41742" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0285101, 0.0578593, 0.142275, 0.388998, 1.25518", \
            "0.0286642, 0.057822, 0.142256, 0.388998, 1.25518", \
            "0.0286619, 0.0578157, 0.142261, 0.388997, 1.25518", \
            "0.0285852, 0.0579298, 0.142298, 0.388996, 1.25518", \
            "0.028977, 0.0581695, 0.142507, 0.389028, 1.25518", \
            "0.0295892, 0.0587255, 0.142779, 0.389118, 1.25519", \
            "0.0309635, 0.0596513, 0.14342, 0.389266, 1.25521" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.126504, 0.146329, 0.18617, 0.282751, 0.611", \
            "0.13329, 0.153097, 0.192932, 0.289513, 0.617762", \
            "0.1546, 0.174342, 0.214172, 0.310759, 0.639017", \
            "0.173798, 0.193562, 0.233428, 0.330046, 0.658309", \
            "0.195792, 0.215506, 0.255405, 0.352074, 0.680371", \
            "0.215339, 0.235071, 0.275074, 0.371843, 0.70014", \
            "0.217995, 0.237976, 0.278274, 0.375243, 0.703589" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0232135, 0.0391313, 0.0807938, 0.202038, 0.641156", \
            "0.0232149, 0.0391271, 0.080796, 0.202039, 0.641156", \
            "0.0230488, 0.0392825, 0.0807392, 0.202046, 0.641157", \
            "0.0232238, 0.0393695, 0.0808305, 0.202048, 0.641158", \
            "0.0233709, 0.0394041, 0.0809355, 0.202081, 0.641164", \
            "0.0236023, 0.0396978, 0.0810549, 0.202109, 0.641144", \
            "0.0245583, 0.0402924, 0.0815492, 0.202272, 0.641122" \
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
            "0.0075315, 0.00769466, 0.0077384, 0.00768278, 0.00763328", \
            "0.00743798, 0.00759629, 0.0076547, 0.00760934, 0.00755768", \
            "0.00721987, 0.00736319, 0.00747272, 0.0074846, 0.00744968", \
            "0.00711104, 0.00724089, 0.00737624, 0.00743294, 0.00742088", \
            "0.00712528, 0.00723182, 0.00737084, 0.00746714, 0.00748568", \
            "0.00750027, 0.00756081, 0.00767342, 0.00778826, 0.00783848", \
            "0.00861222, 0.0085925, 0.00861068, 0.00868448, 0.00874568" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0114216, 0.0115735, 0.0116693, 0.0116862, 0.0116839", \
            "0.0112325, 0.0113945, 0.0115056, 0.0115274, 0.0115262", \
            "0.0110394, 0.0111842, 0.0113132, 0.01136, 0.0113672", \
            "0.0110194, 0.0111312, 0.0112758, 0.0113572, 0.0113809", \
            "0.0112048, 0.0113002, 0.0114352, 0.0115402, 0.0115793", \
            "0.0118656, 0.0119148, 0.0120286, 0.0121318, 0.0121697", \
            "0.01328, 0.0132724, 0.0133404, 0.0134204, 0.0134279" \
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
            "0.0175444, 0.0177135, 0.0178564, 0.0179079, 0.0179167", \
            "0.017289, 0.0174553, 0.0175993, 0.0176508, 0.0176593", \
            "0.0170437, 0.017214, 0.0173594, 0.0174154, 0.0174235", \
            "0.016947, 0.0171043, 0.0172523, 0.0173196, 0.0173335", \
            "0.0169353, 0.0170809, 0.0172323, 0.0173157, 0.0173389", \
            "0.0171029, 0.0172401, 0.0173925, 0.0174957, 0.0175333", \
            "0.0176049, 0.0177252, 0.0178749, 0.0179934, 0.0180481" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0104126, 0.0107656, 0.0110582, 0.011177, 0.011218", \
            "0.0101793, 0.0105226, 0.0108047, 0.010926, 0.010968", \
            "0.00960461, 0.00993481, 0.0102243, 0.0103497, 0.0103931", \
            "0.00934448, 0.00966076, 0.00995567, 0.0100883, 0.0101354", \
            "0.00924476, 0.00954289, 0.00983023, 0.00997979, 0.0100363", \
            "0.0093826, 0.00965537, 0.00995196, 0.0101276, 0.0101996", \
            "0.0099102, 0.0101554, 0.0104534, 0.0106616, 0.0107566" \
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
      value : 0.000570602;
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
      capacitance : 0.00164496;
      rise_capacitance : 0.00178296;
      fall_capacitance : 0.00150695;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00208095;
      rise_capacitance : 0.00223303;
      fall_capacitance : 0.00192887;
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
            "0.0583327, 0.0886847, 0.167891, 0.39055, 1.16813", \
            "0.0657227, 0.0959537, 0.175263, 0.398007, 1.1756", \
            "0.0885054, 0.118438, 0.197851, 0.421044, 1.19887", \
            "0.108477, 0.138758, 0.218311, 0.441687, 1.21974", \
            "0.132102, 0.16339, 0.242742, 0.466491, 1.24476", \
            "0.155357, 0.190214, 0.269546, 0.493106, 1.27181", \
            "0.166845, 0.209012, 0.290405, 0.513584, 1.2926" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0271339, 0.0679286, 0.185191, 0.521148, 1.69703", \
            "0.0271135, 0.0679251, 0.185196, 0.521151, 1.69703", \
            "0.0280831, 0.0681616, 0.185196, 0.52115, 1.69703", \
            "0.0300865, 0.0692637, 0.185563, 0.521149, 1.69703", \
            "0.0346436, 0.0710715, 0.186232, 0.521574, 1.69703", \
            "0.0433289, 0.0764364, 0.18711, 0.52218, 1.69726", \
            "0.0550499, 0.0880361, 0.190875, 0.522888, 1.69793" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.10461, 0.128346, 0.173081, 0.273786, 0.602642", \
            "0.109358, 0.133098, 0.17785, 0.278565, 0.607427", \
            "0.133351, 0.156977, 0.201754, 0.302506, 0.631386", \
            "0.168884, 0.192881, 0.237968, 0.33888, 0.667789", \
            "0.219913, 0.246168, 0.29394, 0.397504, 0.726581", \
            "0.289331, 0.31998, 0.371681, 0.477739, 0.810177", \
            "0.378384, 0.413989, 0.472471, 0.58262, 0.915271" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0258839, 0.0443152, 0.0870166, 0.205394, 0.639875", \
            "0.0259217, 0.0443579, 0.0870221, 0.205368, 0.639878", \
            "0.0258555, 0.0444035, 0.0870158, 0.205364, 0.639877", \
            "0.0276532, 0.0453146, 0.0875178, 0.205538, 0.639883", \
            "0.0330602, 0.0505828, 0.0926303, 0.208763, 0.640085", \
            "0.0420578, 0.0601971, 0.0996758, 0.213934, 0.643421", \
            "0.0525195, 0.0728693, 0.111583, 0.220045, 0.646773" \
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
            "0.0659163, 0.0956838, 0.174126, 0.396346, 1.17381", \
            "0.0730236, 0.102789, 0.181345, 0.403588, 1.18101", \
            "0.0978621, 0.127457, 0.206182, 0.428724, 1.2062", \
            "0.121916, 0.151932, 0.230887, 0.453587, 1.23119", \
            "0.150393, 0.181249, 0.2602, 0.483279, 1.261", \
            "0.177074, 0.210846, 0.289742, 0.512746, 1.2908", \
            "0.185531, 0.225563, 0.305613, 0.52795, 1.30622" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.028005, 0.0684937, 0.185508, 0.52133, 1.69716", \
            "0.0280115, 0.068506, 0.185505, 0.52133, 1.69716", \
            "0.028302, 0.0685787, 0.185477, 0.521323, 1.69716", \
            "0.0301297, 0.0695233, 0.185748, 0.521331, 1.69716", \
            "0.0339118, 0.0710122, 0.186382, 0.521722, 1.69717", \
            "0.0418486, 0.0754047, 0.187038, 0.522295, 1.69742", \
            "0.0527072, 0.085057, 0.189443, 0.522534, 1.69809" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.126636, 0.150214, 0.194533, 0.294912, 0.62356", \
            "0.134359, 0.157939, 0.202312, 0.302721, 0.631385", \
            "0.163986, 0.187495, 0.231935, 0.332385, 0.661054", \
            "0.204214, 0.227787, 0.272416, 0.372963, 0.701655", \
            "0.272712, 0.29837, 0.345518, 0.447342, 0.776122", \
            "0.382906, 0.411739, 0.462795, 0.568772, 0.899746", \
            "0.533377, 0.567796, 0.6259, 0.737356, 1.07053" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0260171, 0.0444019, 0.0872517, 0.205523, 0.639879", \
            "0.0259466, 0.0444791, 0.0872499, 0.205507, 0.639884", \
            "0.0258848, 0.0445049, 0.0872096, 0.205478, 0.639885", \
            "0.0263654, 0.0445712, 0.0872823, 0.20551, 0.639879", \
            "0.0298072, 0.0485505, 0.0906577, 0.206811, 0.639955", \
            "0.0359854, 0.0552753, 0.0973352, 0.212743, 0.641683", \
            "0.0470862, 0.0682082, 0.109468, 0.220012, 0.645362" \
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
            "0.00425205, 0.00455927, 0.00476499, 0.00483897, 0.00485517", \
            "0.00416514, 0.00444555, 0.00466797, 0.00475635, 0.00477417", \
            "0.00388377, 0.00408915, 0.00433641, 0.00449931, 0.00455457", \
            "0.00381036, 0.00395813, 0.00418395, 0.00438465, 0.00447897", \
            "0.00400622, 0.00408956, 0.00426963, 0.00448185, 0.00461937", \
            "0.00482929, 0.004815, 0.00490593, 0.00509295, 0.00525837", \
            "0.00674105, 0.00659493, 0.00647787, 0.00654249, 0.00668577" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.010858, 0.0110028, 0.0111038, 0.0111432, 0.0111576", \
            "0.010641, 0.0107821, 0.0108933, 0.0109343, 0.0109504", \
            "0.0105034, 0.0106318, 0.0107455, 0.0108015, 0.0108236", \
            "0.0105885, 0.010687, 0.0108053, 0.0108763, 0.0109083", \
            "0.0110008, 0.0110372, 0.0111378, 0.0112114, 0.0112479", \
            "0.0120387, 0.0119802, 0.0120332, 0.0120859, 0.0121145", \
            "0.0140523, 0.0138668, 0.0138461, 0.0138556, 0.0138621" \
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
            "0.00465056, 0.00476965, 0.00480491, 0.00478097, 0.00475199", \
            "0.00446713, 0.00459287, 0.00464615, 0.00462509, 0.00458819", \
            "0.00414655, 0.00424571, 0.00433475, 0.00436013, 0.00433259", \
            "0.00397292, 0.00404731, 0.00413927, 0.00419525, 0.00418679", \
            "0.0039086, 0.00394316, 0.00401687, 0.00408617, 0.00410039", \
            "0.00410524, 0.00408509, 0.00411533, 0.00417455, 0.00419399", \
            "0.00469841, 0.00461599, 0.00457667, 0.00459665, 0.00458819" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0137756, 0.013882, 0.0138589, 0.0137824, 0.013735", \
            "0.0135509, 0.0136574, 0.0136417, 0.0135761, 0.0135316", \
            "0.0133551, 0.0134501, 0.0134548, 0.0134024, 0.0133609", \
            "0.0132555, 0.0133465, 0.0133899, 0.0133621, 0.0133282", \
            "0.0132064, 0.0132851, 0.0133588, 0.0133639, 0.0133415", \
            "0.0132567, 0.0132668, 0.0133446, 0.0133822, 0.013381", \
            "0.0135976, 0.0134847, 0.0135081, 0.0135517, 0.0135806" \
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
    cell_leakage_power : 1.31528;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VDDL";
      value : 2.36478e-05;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.0164221;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VDDL";
      value : 2.51804;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.189666;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VDDL";
      value : 2.36811e-05;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00894644;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VDDL";
      value : 2.51804;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00994724;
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
      capacitance : 0.00435259;
      rise_capacitance : 0.00454738;
      fall_capacitance : 0.0041578;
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
      capacitance : 0.00205607;
      rise_capacitance : 0.00213042;
      fall_capacitance : 0.00198172;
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
            "0.130547, 0.17283, 0.258957, 0.459323, 1.1437", \
            "0.138339, 0.180472, 0.266368, 0.466683, 1.15106", \
            "0.165122, 0.206578, 0.291592, 0.491757, 1.17618", \
            "0.209955, 0.250498, 0.334729, 0.534937, 1.21962", \
            "0.304552, 0.346064, 0.430089, 0.63033, 1.3154", \
            "0.482391, 0.528985, 0.615822, 0.816093, 1.50137", \
            "0.778331, 0.833881, 0.924964, 1.1256, 1.81076" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0459951, 0.0855751, 0.173365, 0.432634, 1.38703", \
            "0.0457555, 0.0853368, 0.17311, 0.432594, 1.38703", \
            "0.0448842, 0.0843125, 0.172264, 0.432474, 1.38703", \
            "0.0442131, 0.0834991, 0.171671, 0.432377, 1.38703", \
            "0.0484805, 0.0855729, 0.172035, 0.432396, 1.38703", \
            "0.0603081, 0.094646, 0.176035, 0.432825, 1.38703", \
            "0.0798799, 0.109748, 0.182185, 0.433946, 1.38711" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.368218, 0.392951, 0.435745, 0.518279, 0.769284", \
            "0.373065, 0.397787, 0.44054, 0.523081, 0.774093", \
            "0.396342, 0.42104, 0.463763, 0.546294, 0.797312", \
            "0.433373, 0.45806, 0.500787, 0.583309, 0.834329", \
            "0.502801, 0.527485, 0.570207, 0.652723, 0.903748", \
            "0.577794, 0.602501, 0.645258, 0.727845, 0.978953", \
            "0.618851, 0.643481, 0.686152, 0.768735, 1.01997" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0319857, 0.0480484, 0.079415, 0.16398, 0.487329", \
            "0.0319434, 0.0480807, 0.0793387, 0.163945, 0.487324", \
            "0.0319216, 0.0480701, 0.0793274, 0.163946, 0.487323", \
            "0.0319625, 0.0480457, 0.0793698, 0.163964, 0.487325", \
            "0.0319547, 0.0480164, 0.0793965, 0.163975, 0.487328", \
            "0.0320265, 0.0481121, 0.0794956, 0.164074, 0.487399", \
            "0.0319464, 0.0480375, 0.0794138, 0.164039, 0.487701" \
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
            "0.220323, 0.264265, 0.353475, 0.554796, 1.2394", \
            "0.226909, 0.270411, 0.358897, 0.560038, 1.24463", \
            "0.257277, 0.300311, 0.388025, 0.588983, 1.27357", \
            "0.303727, 0.34657, 0.433984, 0.634874, 1.31948", \
            "0.392547, 0.435297, 0.522512, 0.723417, 1.40816", \
            "0.533777, 0.577018, 0.664589, 0.865742, 1.55071", \
            "0.725477, 0.769538, 0.8576, 1.05909, 1.74434" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0481674, 0.0894446, 0.177215, 0.433249, 1.38703", \
            "0.0477334, 0.0886383, 0.176374, 0.433112, 1.38703", \
            "0.0471418, 0.0877489, 0.175495, 0.432966, 1.38703", \
            "0.0470769, 0.0874199, 0.17514, 0.432919, 1.38703", \
            "0.0471948, 0.0875088, 0.175169, 0.432916, 1.38703", \
            "0.0486409, 0.0887294, 0.175966, 0.433173, 1.38704", \
            "0.0507908, 0.0905664, 0.176979, 0.433647, 1.38709" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.187232, 0.206607, 0.24302, 0.321804, 0.571582", \
            "0.195237, 0.214612, 0.251033, 0.329816, 0.579593", \
            "0.224583, 0.24393, 0.28032, 0.359084, 0.608853", \
            "0.265823, 0.285162, 0.32153, 0.400298, 0.650059", \
            "0.340128, 0.359483, 0.395933, 0.474751, 0.724511", \
            "0.471154, 0.490518, 0.527048, 0.605995, 0.855766", \
            "0.673279, 0.692703, 0.729337, 0.808527, 1.05836" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.023989, 0.0378036, 0.0704851, 0.159475, 0.486096", \
            "0.0238216, 0.0377429, 0.0704836, 0.159494, 0.486098", \
            "0.0237783, 0.0378292, 0.0704466, 0.159507, 0.486101", \
            "0.0239737, 0.0378124, 0.0704936, 0.159471, 0.486095", \
            "0.0239657, 0.0379772, 0.0704843, 0.159525, 0.486104", \
            "0.0242394, 0.0380864, 0.0706102, 0.159496, 0.486095", \
            "0.0244665, 0.0382662, 0.0708138, 0.159583, 0.486021" \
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
            "-0.000196198, -0.000196214, -0.000196209, -0.000196206, -0.000196208", \
            "-0.000259405, -0.000259412, -0.000259414, -0.00025942, -0.000259418", \
            "-0.000390565, -0.000390562, -0.000390559, -0.000390566, -0.000390565", \
            "-0.000500524, -0.000500532, -0.000500546, -0.000500538, -0.000500539", \
            "-0.000595345, -0.00059532, -0.000595339, -0.000595326, -0.000595333", \
            "-0.000613468, -0.000613478, -0.000613486, -0.000613489, -0.000613488", \
            "-0.000482614, -0.000482622, -0.000482618, -0.000482622, -0.000482619" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00636554, 0.00636559, 0.00636563, 0.00636566, 0.00636565", \
            "0.00632662, 0.00632651, 0.00632668, 0.00632665, 0.00632665", \
            "0.00627094, 0.00627104, 0.00627095, 0.00627101, 0.00627101", \
            "0.00625573, 0.00625585, 0.00625573, 0.00625577, 0.00625577", \
            "0.00627847, 0.00627833, 0.00627846, 0.00627842, 0.00627842", \
            "0.00637784, 0.00637792, 0.00637793, 0.00637796, 0.00637795", \
            "0.00660397, 0.00660403, 0.00660392, 0.00660391, 0.00660391" \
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
            "0.0574786, 0.0574811, 0.0576775, 0.0578884, 0.0580085", \
            "0.0569686, 0.0569766, 0.0571751, 0.0573864, 0.0575063", \
            "0.0556145, 0.0556303, 0.0558238, 0.0560395, 0.0561689", \
            "0.056469, 0.0564535, 0.0566214, 0.0568653, 0.0570401", \
            "0.0629826, 0.0628845, 0.0629823, 0.0632274, 0.0634697", \
            "0.0780735, 0.0778238, 0.0777957, 0.0779674, 0.0782513", \
            "0.103979, 0.103528, 0.103337, 0.103394, 0.103639" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0338926, 0.0341453, 0.034526, 0.0347829, 0.0348626", \
            "0.0336024, 0.0338528, 0.0342346, 0.0344875, 0.0345697", \
            "0.0331931, 0.0334429, 0.0338114, 0.034063, 0.0341485", \
            "0.0329784, 0.0332298, 0.0335945, 0.0338433, 0.0339307", \
            "0.0338946, 0.0341392, 0.0345085, 0.0347546, 0.0348448", \
            "0.0358222, 0.0360614, 0.0364156, 0.0366669, 0.0367652", \
            "0.038599, 0.0388352, 0.039179, 0.0394328, 0.0395415" \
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
            "0.000260222, 0.000260235, 0.00026021, 0.000260218, 0.000260214", \
            "0.000260103, 0.000260084, 0.000260099, 0.000260087, 0.000260087", \
            "0.000260086, 0.000260062, 0.000260088, 0.000260079, 0.00026008", \
            "0.000260068, 0.000260087, 0.000260082, 0.0002601, 0.000260096", \
            "0.000260012, 0.000260034, 0.000260002, 0.000260003, 0.000260006", \
            "0.000260088, 0.000260091, 0.000260082, 0.000260078, 0.000260082", \
            "0.000260066, 0.000260075, 0.000260055, 0.000260064, 0.00026006" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "-0.000260856, -0.000260996, -0.000260872, -0.000260907, -0.000260911", \
            "-0.000260438, -0.000260137, -0.000260302, -0.000260256, -0.000260246", \
            "-0.000260472, -0.000260211, -0.000260338, -0.000260295, -0.000260292", \
            "-0.000259953, -0.000260067, -0.000260008, -0.000259992, -0.000260006", \
            "-0.000260316, -0.000259948, -0.00026006, -0.000260083, -0.00026007", \
            "-0.000260128, -0.000260026, -0.000260089, -0.000260047, -0.000260059", \
            "-0.000259909, -0.000260161, -0.00026003, -0.000260056, -0.000260067" \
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
            "0.0734727, 0.0733938, 0.0735162, 0.0737389, 0.0738899", \
            "0.0719666, 0.0718959, 0.0720271, 0.0722521, 0.0724031", \
            "0.0703876, 0.0703261, 0.0704661, 0.0706942, 0.0708461", \
            "0.0698484, 0.0697902, 0.0699304, 0.0701603, 0.0703133", \
            "0.0710191, 0.0709458, 0.0710648, 0.0712981, 0.0714761", \
            "0.0744162, 0.0743044, 0.0743849, 0.0746158, 0.0748313", \
            "0.0795104, 0.0793524, 0.079392, 0.0796083, 0.0798569" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0310096, 0.0313451, 0.0317325, 0.0319216, 0.0319789", \
            "0.0310443, 0.031375, 0.0317568, 0.0319486, 0.0320055", \
            "0.0318131, 0.0321382, 0.0325111, 0.0326996, 0.0327541", \
            "0.0337735, 0.034089, 0.0344647, 0.0346549, 0.0347071", \
            "0.038202, 0.0385131, 0.0388889, 0.0390961, 0.0391492", \
            "0.0469448, 0.0472314, 0.0476103, 0.0478603, 0.0479206", \
            "0.0608826, 0.0611466, 0.0615189, 0.0618157, 0.0619084" \
          );
        }
      }
    }
  }
  cell ("tu_lsup_1") {
    area : 27.5264;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 1.32789;
    leakage_power () {
      when : "!A";
      related_pg_pin : "VDDL";
      value : 2.36478e-05;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : "VPWR";
      value : 0.00830888;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VDDL";
      value : 2.51804;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 0.129403;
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
      capacitance : 0.00685044;
      rise_capacitance : 0.00710775;
      fall_capacitance : 0.00659313;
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
            "0.0719615, 0.0947915, 0.152685, 0.313274, 0.873617", \
            "0.0801675, 0.102939, 0.160887, 0.321529, 0.881866", \
            "0.117074, 0.139619, 0.197557, 0.358496, 0.91901", \
            "0.169913, 0.192593, 0.250417, 0.411479, 0.972216", \
            "0.264388, 0.28849, 0.346503, 0.507454, 1.06833", \
            "0.435592, 0.464401, 0.522868, 0.683691, 1.24444", \
            "0.718833, 0.755666, 0.81612, 0.976137, 1.53666" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0243289, 0.0526671, 0.131838, 0.361091, 1.1662", \
            "0.0244722, 0.0525868, 0.131837, 0.361087, 1.16621", \
            "0.0244491, 0.0527502, 0.13186, 0.361093, 1.1662", \
            "0.0262466, 0.0533289, 0.13193, 0.361096, 1.1662", \
            "0.0318889, 0.0560623, 0.132575, 0.36112, 1.16621", \
            "0.0433203, 0.063505, 0.134038, 0.36149, 1.16621", \
            "0.0598792, 0.077156, 0.137367, 0.361715, 1.16647" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.337084, 0.35782, 0.396609, 0.478363, 0.731486", \
            "0.338154, 0.358838, 0.397587, 0.479317, 0.732457", \
            "0.357983, 0.378649, 0.417341, 0.499044, 0.752203", \
            "0.393596, 0.414253, 0.452902, 0.53459, 0.787761", \
            "0.457214, 0.477856, 0.5165, 0.598179, 0.851373", \
            "0.515449, 0.536236, 0.57514, 0.657485, 0.911236", \
            "0.536585, 0.55731, 0.596064, 0.678145, 0.932581" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0266691, 0.0411854, 0.0745077, 0.164015, 0.492459", \
            "0.0266945, 0.0411689, 0.074512, 0.16403, 0.49246", \
            "0.0265988, 0.041248, 0.0745379, 0.164031, 0.49246", \
            "0.0266553, 0.0412032, 0.0744675, 0.164036, 0.492457", \
            "0.0266711, 0.0412145, 0.0745764, 0.164062, 0.492463", \
            "0.0269316, 0.0415693, 0.0751707, 0.165133, 0.492786", \
            "0.0268588, 0.0415168, 0.0749259, 0.164819, 0.494467" \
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
            "-0.000421369, -0.000421369, -0.000421386, -0.000421394, -0.000421398", \
            "-0.000493922, -0.000493917, -0.000493897, -0.000493887, -0.000493884", \
            "-0.000636574, -0.000636577, -0.000636588, -0.000636597, -0.000636601", \
            "-0.00074913, -0.000749113, -0.000749101, -0.000749094, -0.000749089", \
            "-0.000834489, -0.000834476, -0.000834469, -0.00083447, -0.000834468", \
            "-0.000834631, -0.00083464, -0.000834646, -0.000834616, -0.000834615", \
            "-0.000681145, -0.000681103, -0.000681072, -0.000681069, -0.000681054" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00570438, 0.00570426, 0.00570433, 0.00570431, 0.00570431", \
            "0.00566437, 0.00566423, 0.00566431, 0.00566429, 0.00566429", \
            "0.00560948, 0.00560964, 0.0056096, 0.00560959, 0.00560962", \
            "0.00559667, 0.00559676, 0.00559676, 0.00559673, 0.00559674", \
            "0.00562374, 0.00562391, 0.00562388, 0.00562386, 0.00562387", \
            "0.00572998, 0.00572984, 0.00572992, 0.00572993, 0.00572986", \
            "0.0059649, 0.00596498, 0.00596513, 0.00596518, 0.00596496" \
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
            "0.0238359, 0.0240674, 0.024273, 0.0243522, 0.0243725", \
            "0.0236115, 0.0238287, 0.0240453, 0.024136, 0.0241547", \
            "0.024697, 0.0248635, 0.0250768, 0.0252318, 0.0252887", \
            "0.0276321, 0.0277356, 0.0279165, 0.0280999, 0.0282065", \
            "0.0335174, 0.0335264, 0.0336375, 0.033804, 0.0339467", \
            "0.0447665, 0.0446304, 0.0446295, 0.0447249, 0.0448529", \
            "0.0639061, 0.0635878, 0.0634275, 0.0633963, 0.0634343" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0373589, 0.0376336, 0.038078, 0.038388, 0.0384287", \
            "0.0363225, 0.0365851, 0.0370144, 0.0373116, 0.0373598", \
            "0.0351791, 0.0354425, 0.0358431, 0.0361254, 0.0361828", \
            "0.0347014, 0.0349566, 0.0353532, 0.0356273, 0.0356903", \
            "0.0356099, 0.0358664, 0.0362456, 0.0365136, 0.0365882", \
            "0.0368555, 0.0370949, 0.0374579, 0.0377214, 0.0378131", \
            "0.0390036, 0.0392345, 0.0395798, 0.0398357, 0.0399399" \
          );
        }
      }
    }
  }
}
