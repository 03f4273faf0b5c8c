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
      value : 0.0090036;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.388925;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00889016;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00946967;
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
      capacitance : 0.0014755;
      rise_capacitance : 0.00153487;
      fall_capacitance : 0.00141614;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00189347;
      rise_capacitance : 0.00199071;
      fall_capacitance : 0.00179624;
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
            "0.118733, 0.150204, 0.224882, 0.429455, 1.14252", \
            "0.126951, 0.158426, 0.233139, 0.437729, 1.15077", \
            "0.150086, 0.181428, 0.256157, 0.460891, 1.17399", \
            "0.181026, 0.212532, 0.287346, 0.492254, 1.20548", \
            "0.230774, 0.263934, 0.340164, 0.545411, 1.25881", \
            "0.303247, 0.339187, 0.417093, 0.623601, 1.33739", \
            "0.389014, 0.430226, 0.511701, 0.718714, 1.43379" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0363613, 0.0700697, 0.166914, 0.451905, 1.45455", \
            "0.0363839, 0.070053, 0.166913, 0.451905, 1.45455", \
            "0.0364111, 0.0701034, 0.166922, 0.451905, 1.45455", \
            "0.0373563, 0.0705563, 0.167015, 0.451906, 1.45455", \
            "0.0406855, 0.0736871, 0.168834, 0.452095, 1.45455", \
            "0.0467922, 0.078911, 0.171673, 0.453792, 1.45459", \
            "0.0583791, 0.0888038, 0.177041, 0.4553, 1.45605" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.148063, 0.175044, 0.230986, 0.370045, 0.845762", \
            "0.155872, 0.182869, 0.238838, 0.377902, 0.853613", \
            "0.185184, 0.21207, 0.268051, 0.407186, 0.882929", \
            "0.228886, 0.255642, 0.311661, 0.450954, 0.926809", \
            "0.310218, 0.33827, 0.395201, 0.534899, 1.01095", \
            "0.427014, 0.459, 0.520433, 0.66324, 1.13969", \
            "0.567411, 0.605459, 0.673118, 0.819728, 1.29848" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0322576, 0.0548847, 0.114182, 0.289171, 0.91916", \
            "0.0322521, 0.0549219, 0.114164, 0.289164, 0.919166", \
            "0.0322104, 0.0549645, 0.11422, 0.289177, 0.919171", \
            "0.0323128, 0.0551197, 0.11431, 0.289193, 0.919172", \
            "0.0358155, 0.0578191, 0.115675, 0.28949, 0.9192", \
            "0.04477, 0.0668045, 0.123466, 0.293499, 0.919544", \
            "0.0581501, 0.0803231, 0.134758, 0.299646, 0.922523" \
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
            "0.189581, 0.221019, 0.295844, 0.500638, 1.21381", \
            "0.198691, 0.230131, 0.304956, 0.509746, 1.22291", \
            "0.233149, 0.264583, 0.339404, 0.5442, 1.25737", \
            "0.283618, 0.315045, 0.389857, 0.594676, 1.30786", \
            "0.372329, 0.403812, 0.478671, 0.683572, 1.39682", \
            "0.509032, 0.540676, 0.615743, 0.820863, 1.5342", \
            "0.694449, 0.726456, 0.801906, 1.00721, 1.72072" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.036622, 0.0702546, 0.166972, 0.451909, 1.45455", \
            "0.0364728, 0.0701828, 0.166952, 0.451901, 1.45455", \
            "0.0365525, 0.0702437, 0.166968, 0.451908, 1.45455", \
            "0.0366242, 0.0702543, 0.166974, 0.451908, 1.45454", \
            "0.0368478, 0.0704523, 0.167047, 0.45191, 1.45455", \
            "0.0374634, 0.0710308, 0.167398, 0.452033, 1.45455", \
            "0.0385945, 0.071949, 0.168041, 0.452149, 1.4546" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.180489, 0.207184, 0.262633, 0.401045, 0.876101", \
            "0.188571, 0.215265, 0.270717, 0.409132, 0.884186", \
            "0.216713, 0.243365, 0.298801, 0.437219, 0.912277", \
            "0.252558, 0.279182, 0.334614, 0.473061, 0.94813", \
            "0.304883, 0.33151, 0.387057, 0.525578, 1.00067", \
            "0.37773, 0.404387, 0.460031, 0.598678, 1.07384", \
            "0.463176, 0.49005, 0.545993, 0.684855, 1.16008" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0312848, 0.0539805, 0.113272, 0.288307, 0.918392", \
            "0.0313215, 0.0539196, 0.113299, 0.288319, 0.918423", \
            "0.0313211, 0.0539329, 0.113301, 0.288317, 0.918423", \
            "0.0314128, 0.0540304, 0.113298, 0.28832, 0.918422", \
            "0.0315357, 0.0542154, 0.113436, 0.288348, 0.91842", \
            "0.0318633, 0.0544283, 0.113633, 0.288419, 0.918442", \
            "0.0326552, 0.0551356, 0.114088, 0.288537, 0.918434" \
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
            "0.00614661, 0.00633825, 0.00650859, 0.00657995, 0.00660251", \
            "0.00606845, 0.00626157, 0.00643819, 0.00651227, 0.00653051", \
            "0.00593389, 0.00610645, 0.00628331, 0.00637675, 0.00640251", \
            "0.00580781, 0.00596424, 0.00614203, 0.00625947, 0.00630331", \
            "0.00572033, 0.00585512, 0.00602459, 0.00616859, 0.00624091", \
            "0.00574102, 0.00584608, 0.00599947, 0.00616107, 0.00626971", \
            "0.00600217, 0.00607918, 0.00620763, 0.00636955, 0.00650971" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00933927, 0.00956599, 0.00978436, 0.00989346, 0.00993794", \
            "0.00922629, 0.00946121, 0.00967783, 0.00978802, 0.0098314", \
            "0.00905818, 0.00928097, 0.00949247, 0.00961778, 0.00966721", \
            "0.00897161, 0.00914821, 0.00936637, 0.00951978, 0.00959109", \
            "0.00892303, 0.00907426, 0.00928649, 0.00947497, 0.00958434", \
            "0.00906178, 0.0091762, 0.00936661, 0.00957676, 0.0097281", \
            "0.00949785, 0.00957644, 0.00973665, 0.00994765, 0.0101337" \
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
            "0.0142403, 0.0144142, 0.014599, 0.0147, 0.0147353", \
            "0.0140682, 0.0142428, 0.0144276, 0.0145289, 0.0145657", \
            "0.0138473, 0.0140211, 0.0142054, 0.0143073, 0.0143433", \
            "0.0136975, 0.0138697, 0.0140526, 0.0141576, 0.0141945", \
            "0.013575, 0.0137374, 0.0139176, 0.0140342, 0.0140809", \
            "0.013517, 0.0136643, 0.013839, 0.0139696, 0.0140297", \
            "0.0135672, 0.0136995, 0.0138681, 0.0140131, 0.0140921" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00853277, 0.00878994, 0.00901064, 0.00910317, 0.0091336", \
            "0.00838664, 0.00864048, 0.00885941, 0.00895354, 0.00898431", \
            "0.00799743, 0.00824672, 0.00846435, 0.00856021, 0.00859195", \
            "0.00774747, 0.00798768, 0.00820759, 0.00830792, 0.00834221", \
            "0.00755194, 0.00778048, 0.00800178, 0.00811351, 0.00815386", \
            "0.00746189, 0.00767199, 0.00789544, 0.00802527, 0.00807759", \
            "0.00750613, 0.00771226, 0.00792495, 0.00808181, 0.00815298" \
          );
        }
      }
    }
  }
  cell ("tu_iso1_1") {
    area : 6.256;
    is_isolation_cell : true;
    cell_leakage_power : 0.470233;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.933263;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.934075;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00664239;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.00695005;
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
      capacitance : 0.00155112;
      rise_capacitance : 0.00165051;
      fall_capacitance : 0.00145174;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0019504;
      rise_capacitance : 0.00203591;
      fall_capacitance : 0.00186489;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
    }
    pin ("X") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A | ISO";
      max_capacitance : 0.0739321;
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
            "0.0823412, 0.119298, 0.215782, 0.487518, 1.43671", \
            "0.090938, 0.127867, 0.224466, 0.49621, 1.44537", \
            "0.120546, 0.157137, 0.253893, 0.526039, 1.47536", \
            "0.157332, 0.194224, 0.290915, 0.563354, 1.51293", \
            "0.210206, 0.248493, 0.345655, 0.618148, 1.56799", \
            "0.284188, 0.3264, 0.423778, 0.696904, 1.64681", \
            "0.373225, 0.424072, 0.523894, 0.796576, 1.74718" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0345019, 0.082579, 0.22172, 0.621044, 2.0188", \
            "0.0345683, 0.08259, 0.221706, 0.621048, 2.0188", \
            "0.0346495, 0.0826387, 0.221722, 0.621046, 2.0188", \
            "0.036888, 0.0834604, 0.221736, 0.621048, 2.0188", \
            "0.0419164, 0.086123, 0.222708, 0.621063, 2.0188", \
            "0.0523925, 0.0921514, 0.224326, 0.622111, 2.0188", \
            "0.0683779, 0.105611, 0.228427, 0.623305, 2.01957" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.155335, 0.188523, 0.251552, 0.395411, 0.871148", \
            "0.160036, 0.193247, 0.256282, 0.400148, 0.875883", \
            "0.182688, 0.215781, 0.278819, 0.422725, 0.89848", \
            "0.219107, 0.252061, 0.315194, 0.459213, 0.935032", \
            "0.281648, 0.316628, 0.382068, 0.526968, 1.00287", \
            "0.362384, 0.401532, 0.471225, 0.621419, 1.09941", \
            "0.44773, 0.494271, 0.571072, 0.725424, 1.20774" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.036131, 0.061651, 0.121987, 0.292205, 0.917231", \
            "0.036096, 0.0615979, 0.121972, 0.292205, 0.917234", \
            "0.0361676, 0.0616953, 0.122021, 0.292208, 0.917235", \
            "0.036331, 0.0619094, 0.122104, 0.292218, 0.91723", \
            "0.0409051, 0.0665621, 0.125405, 0.293146, 0.917268", \
            "0.0511487, 0.0755808, 0.133985, 0.301225, 0.91857", \
            "0.0659359, 0.0914689, 0.146698, 0.307839, 0.924938" \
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
            "0.0953358, 0.132684, 0.229762, 0.502046, 1.45171", \
            "0.103597, 0.140942, 0.238092, 0.510374, 1.45999", \
            "0.133439, 0.170476, 0.26767, 0.540223, 1.48994", \
            "0.174172, 0.211118, 0.308198, 0.581042, 1.53101", \
            "0.234695, 0.272772, 0.37015, 0.64307, 1.59333", \
            "0.318247, 0.359344, 0.456809, 0.730288, 1.68072", \
            "0.41413, 0.46249, 0.561448, 0.834366, 1.78548" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.035578, 0.0834769, 0.222416, 0.62159, 2.01926", \
            "0.03556, 0.0835155, 0.222404, 0.621596, 2.01926", \
            "0.0356422, 0.0835266, 0.222391, 0.621593, 2.01926", \
            "0.036627, 0.0837283, 0.222395, 0.621584, 2.01926", \
            "0.0408991, 0.0860068, 0.223102, 0.621615, 2.01927", \
            "0.0499386, 0.0908734, 0.224472, 0.622551, 2.01931", \
            "0.0648065, 0.102059, 0.227449, 0.623538, 2.02007" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.183592, 0.216849, 0.279863, 0.423643, 0.899314", \
            "0.191985, 0.225224, 0.288264, 0.432052, 0.907724", \
            "0.224044, 0.257229, 0.320265, 0.464068, 0.939738", \
            "0.268086, 0.301195, 0.364266, 0.508119, 0.983809", \
            "0.351792, 0.385414, 0.448906, 0.593006, 1.06876", \
            "0.490279, 0.527768, 0.596191, 0.744264, 1.22035", \
            "0.683785, 0.727086, 0.802281, 0.956131, 1.43629" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0360758, 0.061582, 0.12195, 0.29221, 0.917235", \
            "0.0361287, 0.0616257, 0.121969, 0.292209, 0.917231", \
            "0.0360597, 0.0616185, 0.121961, 0.292211, 0.917235", \
            "0.0361382, 0.0617002, 0.122006, 0.292214, 0.917234", \
            "0.0380128, 0.0628759, 0.122563, 0.29236, 0.917241", \
            "0.0442187, 0.0705723, 0.130311, 0.296623, 0.917434", \
            "0.0554689, 0.0826886, 0.141687, 0.305126, 0.920952" \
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
            "0.00359327, 0.00379967, 0.00393914, 0.00398954, 0.00398426", \
            "0.00352983, 0.00373388, 0.0038841, 0.0039361, 0.00392666", \
            "0.00331074, 0.00347469, 0.00364538, 0.00374042, 0.00374586", \
            "0.00316791, 0.00329816, 0.00346586, 0.00359402, 0.00362426", \
            "0.00313125, 0.00322376, 0.00337066, 0.0035169, 0.00357306", \
            "0.00334658, 0.00339695, 0.00350826, 0.00365322, 0.00372026", \
            "0.00397567, 0.00398352, 0.00404938, 0.00417386, 0.00420026" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00877809, 0.00896174, 0.00911371, 0.00918648, 0.00921675", \
            "0.00864846, 0.00883006, 0.0089834, 0.00905579, 0.00908633", \
            "0.00849118, 0.00865548, 0.00881164, 0.00889228, 0.00892896", \
            "0.00844123, 0.00858161, 0.00874377, 0.0088447, 0.0088976", \
            "0.00850281, 0.00860678, 0.00876417, 0.0088886, 0.00896817", \
            "0.0088072, 0.00885816, 0.00899027, 0.00912787, 0.00924681", \
            "0.00949083, 0.00947617, 0.00956536, 0.00969852, 0.0098894" \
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
            "0.00413312, 0.00431142, 0.00446265, 0.00452969, 0.00453273", \
            "0.00401584, 0.00419649, 0.00435529, 0.00442185, 0.00441913", \
            "0.0038052, 0.00395669, 0.00412057, 0.00421673, 0.00422233", \
            "0.00362057, 0.00374093, 0.00390057, 0.00402905, 0.00405753", \
            "0.00346757, 0.00355448, 0.00369193, 0.00383753, 0.00389273", \
            "0.00342192, 0.0034656, 0.00356761, 0.00370937, 0.00377593", \
            "0.00353688, 0.00353696, 0.00359145, 0.00370825, 0.00373113" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0110351, 0.0112242, 0.0113766, 0.0114334, 0.0114515", \
            "0.0108986, 0.0110875, 0.0112425, 0.0113006, 0.0113191", \
            "0.0107307, 0.0109075, 0.0110676, 0.0111282, 0.0111484", \
            "0.01065, 0.0108189, 0.0109785, 0.0110491, 0.0110768", \
            "0.0105716, 0.0107146, 0.0108835, 0.0109764, 0.0110242", \
            "0.0105201, 0.0106229, 0.0107827, 0.0109039, 0.0109938", \
            "0.0105358, 0.0105764, 0.0107042, 0.0108421, 0.0110203" \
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
    cell_leakage_power : 2.5615;
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VDDL";
      value : 0.00109956;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : "VPWR";
      value : 0.0872665;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VDDL";
      value : 4.4006;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : "VPWR";
      value : 1.28728;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VDDL";
      value : 0.00109956;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : "VPWR";
      value : 0.0245085;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VDDL";
      value : 4.4006;
    }
    leakage_power () {
      when : "A & ISO";
      related_pg_pin : "VPWR";
      value : 0.0435472;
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
      capacitance : 0.00432081;
      rise_capacitance : 0.00452532;
      fall_capacitance : 0.00411631;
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
      capacitance : 0.0019435;
      rise_capacitance : 0.00199062;
      fall_capacitance : 0.00189638;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
      level_shifter_enable_pin : true;
    }
    pin ("X") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A & !ISO";
      max_capacitance : 0.0794609;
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
            "0.198018, 0.263065, 0.389317, 0.667661, 1.61196", \
            "0.209034, 0.274063, 0.400295, 0.678637, 1.62294", \
            "0.24152, 0.306008, 0.431697, 0.709907, 1.65421", \
            "0.288199, 0.351562, 0.476382, 0.75451, 1.69893", \
            "0.39875, 0.460817, 0.584831, 0.863057, 1.8079", \
            "0.633425, 0.697137, 0.82098, 1.09912, 2.04442", \
            "1.03408, 1.10637, 1.23462, 1.5127, 2.45801" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0739337, 0.130869, 0.245834, 0.588679, 1.87797", \
            "0.0739389, 0.130828, 0.245803, 0.588687, 1.87798", \
            "0.0730577, 0.129959, 0.245246, 0.588598, 1.87798", \
            "0.0715231, 0.128551, 0.24451, 0.588486, 1.87798", \
            "0.0706206, 0.127584, 0.244167, 0.588416, 1.87798", \
            "0.0782105, 0.130781, 0.244803, 0.588531, 1.87798", \
            "0.0964594, 0.145448, 0.250481, 0.588939, 1.87798" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.539036, 0.568202, 0.619169, 0.726307, 1.06746", \
            "0.545044, 0.574214, 0.625173, 0.73231, 1.07347", \
            "0.568653, 0.597804, 0.648745, 0.755876, 1.09705", \
            "0.605308, 0.634456, 0.685365, 0.792488, 1.13366", \
            "0.681286, 0.710411, 0.761313, 0.868425, 1.20961", \
            "0.808169, 0.837255, 0.888148, 0.995266, 1.33647", \
            "0.914025, 0.943124, 0.994032, 1.10125, 1.44272" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0389997, 0.0567749, 0.0975292, 0.215649, 0.658749", \
            "0.0389167, 0.0567636, 0.0975219, 0.215649, 0.658747", \
            "0.0389409, 0.0567602, 0.0975176, 0.215653, 0.658747", \
            "0.0389148, 0.0567206, 0.09755, 0.215635, 0.658747", \
            "0.0389672, 0.0566897, 0.0975431, 0.215629, 0.65875", \
            "0.0389852, 0.0567321, 0.0975564, 0.215653, 0.658752", \
            "0.0389384, 0.0567981, 0.0976609, 0.215796, 0.659125" \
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
            "0.363216, 0.432337, 0.56343, 0.843265, 1.78792", \
            "0.37003, 0.438541, 0.56884, 0.848469, 1.79312", \
            "0.400716, 0.468192, 0.597162, 0.876455, 1.82109", \
            "0.450137, 0.517111, 0.64543, 0.92456, 1.8692", \
            "0.552187, 0.61879, 0.746618, 1.02562, 1.97028", \
            "0.746483, 0.813002, 0.940531, 1.21951, 2.16438", \
            "1.0241, 1.09173, 1.21991, 1.49916, 2.44429" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0809077, 0.138884, 0.252111, 0.589748, 1.87799", \
            "0.0801661, 0.137789, 0.251146, 0.589586, 1.87799", \
            "0.0789214, 0.135959, 0.249562, 0.589306, 1.87799", \
            "0.078279, 0.135059, 0.2488, 0.589172, 1.87799", \
            "0.0778479, 0.134422, 0.248274, 0.589081, 1.87799", \
            "0.0784292, 0.134649, 0.248277, 0.589075, 1.87799", \
            "0.081089, 0.136986, 0.249543, 0.589407, 1.87799" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.254694, 0.27913, 0.325935, 0.430244, 0.770073", \
            "0.263864, 0.288306, 0.335102, 0.439415, 0.779242", \
            "0.296722, 0.321152, 0.367926, 0.472231, 0.812055", \
            "0.345377, 0.369783, 0.416533, 0.520834, 0.860652", \
            "0.442645, 0.467025, 0.513797, 0.618129, 0.957943", \
            "0.622743, 0.647169, 0.694098, 0.798598, 1.13843", \
            "0.911381, 0.935899, 0.983033, 1.08781, 1.42769" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0303974, 0.0484061, 0.0915177, 0.212289, 0.657266", \
            "0.0302682, 0.048359, 0.0915529, 0.212292, 0.657267", \
            "0.0301882, 0.0483621, 0.0915515, 0.212293, 0.657265", \
            "0.0302433, 0.0483709, 0.0915586, 0.212293, 0.657266", \
            "0.0303678, 0.0483985, 0.0915722, 0.212289, 0.657268", \
            "0.0305946, 0.0485479, 0.0916962, 0.212345, 0.65727", \
            "0.0309584, 0.0490169, 0.0919457, 0.212402, 0.657242" \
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
            "-9.76878e-05, -9.76477e-05, -9.76626e-05, -9.76558e-05, -9.76581e-05", \
            "-0.000132021, -0.000132014, -0.000131999, -0.000131998, -0.000131995", \
            "-0.000220123, -0.000220083, -0.000220092, -0.000220078, -0.000220081", \
            "-0.000304836, -0.000304892, -0.000304868, -0.000304849, -0.000304852", \
            "-0.000398262, -0.000398222, -0.000398228, -0.000398208, -0.000398202", \
            "-0.000475046, -0.000475048, -0.000475034, -0.000475033, -0.000475034", \
            "-0.000493534, -0.000493608, -0.000493638, -0.00049366, -0.000493663" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00509043, 0.0050905, 0.00509057, 0.00509052, 0.00509055", \
            "0.00507313, 0.00507311, 0.00507319, 0.00507317, 0.00507317", \
            "0.00504219, 0.0050422, 0.00504198, 0.00504212, 0.00504209", \
            "0.00501992, 0.00501999, 0.00501993, 0.00501995, 0.00501996", \
            "0.00500669, 0.00500675, 0.0050067, 0.00500671, 0.00500672", \
            "0.00501897, 0.00501888, 0.005019, 0.00501895, 0.00501898", \
            "0.0050757, 0.00507575, 0.0050757, 0.00507572, 0.00507572" \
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
            "0.0532647, 0.0532092, 0.0532946, 0.0534249, 0.0535007", \
            "0.0532223, 0.0531674, 0.0532542, 0.053385, 0.0534607", \
            "0.0525196, 0.0524705, 0.0525566, 0.0526866, 0.0527615", \
            "0.0520426, 0.0519882, 0.0520641, 0.0521998, 0.0522879", \
            "0.0546026, 0.0545233, 0.0545713, 0.0547228, 0.0548511", \
            "0.064143, 0.0640116, 0.0640106, 0.0641428, 0.0643103", \
            "0.082535, 0.0822975, 0.0822162, 0.0822969, 0.0824287" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0267769, 0.0269959, 0.0272796, 0.0274695, 0.0275247", \
            "0.0265903, 0.0268054, 0.0270922, 0.0272794, 0.0273366", \
            "0.0262639, 0.0264831, 0.0267652, 0.0269497, 0.0270106", \
            "0.0260649, 0.0262812, 0.0265591, 0.0267425, 0.0268055", \
            "0.0259498, 0.026165, 0.0264412, 0.026622, 0.0266889", \
            "0.0270266, 0.027241, 0.0275092, 0.0276921, 0.0277695", \
            "0.0285663, 0.0287726, 0.0290369, 0.0292212, 0.0293423" \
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
            "0.000208062, 0.000208035, 0.000208056, 0.000208049, 0.000208059", \
            "0.000208, 0.000208002, 0.000208015, 0.000208024, 0.000208023", \
            "0.000208053, 0.00020814, 0.000208136, 0.000208143, 0.000208138", \
            "0.00020801, 0.000207972, 0.000207968, 0.000207977, 0.000207977", \
            "0.000208065, 0.000208058, 0.000208075, 0.000208074, 0.000208079", \
            "0.000208121, 0.000208091, 0.000208057, 0.000208051, 0.000208038", \
            "0.000208101, 0.000208149, 0.000208131, 0.000208131, 0.000208126" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "-0.000208317, -0.000208243, -0.000208222, -0.00020826, -0.000208257", \
            "-0.000208195, -0.000208292, -0.000208275, -0.000208256, -0.000208258", \
            "-0.000208086, -0.000208123, -0.00020799, -0.000208, -0.000208023", \
            "-0.000208007, -0.000208188, -0.000208018, -0.000208013, -0.000208041", \
            "-0.000207951, -0.000208421, -0.000207899, -0.000208027, -0.000208073", \
            "-0.000208003, -0.000207949, -0.000208031, -0.000208017, -0.000208002", \
            "-0.000207657, -0.000208211, -0.000207925, -0.000208054, -0.000208038" \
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
            "0.0691278, 0.0690034, 0.0690249, 0.0691601, 0.0692639", \
            "0.0681138, 0.0679953, 0.0680215, 0.0681588, 0.0682623", \
            "0.0664428, 0.0663342, 0.0663684, 0.0665086, 0.0666111", \
            "0.0656223, 0.065518, 0.0655564, 0.065698, 0.0657999", \
            "0.0651455, 0.0650434, 0.065083, 0.0652242, 0.0653279", \
            "0.0669066, 0.0667929, 0.0668143, 0.0669551, 0.0670719", \
            "0.070879, 0.070738, 0.0707324, 0.070866, 0.0709743" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0246805, 0.0249508, 0.0252357, 0.0253629, 0.0253944", \
            "0.024672, 0.0249391, 0.0252236, 0.0253524, 0.0253834", \
            "0.0248653, 0.0251271, 0.0254109, 0.0255373, 0.0255677", \
            "0.0254743, 0.0257367, 0.0260092, 0.0261381, 0.0261684", \
            "0.0275802, 0.0278388, 0.0281116, 0.0282495, 0.0282799", \
            "0.0321882, 0.0324292, 0.0327109, 0.0328756, 0.0329104", \
            "0.0399973, 0.0402336, 0.0405029, 0.0407117, 0.0407629" \
          );
        }
      }
    }
  }
  cell ("tu_lsup_1") {
    area : 27.5264;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 2.70684;
    leakage_power () {
      when : "!A";
      related_pg_pin : "VDDL";
      value : 0.00109956;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : "VPWR";
      value : 0.033567;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VDDL";
      value : 4.4006;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 0.9784;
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
      capacitance : 0.00691329;
      rise_capacitance : 0.00728112;
      fall_capacitance : 0.00654545;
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
            "0.0807914, 0.110831, 0.185625, 0.390216, 1.10324", \
            "0.0922873, 0.122284, 0.197135, 0.401761, 1.11477", \
            "0.134009, 0.163609, 0.23842, 0.443399, 1.15662", \
            "0.196025, 0.225358, 0.300061, 0.50531, 1.21887", \
            "0.315519, 0.345408, 0.419879, 0.625192, 1.33911", \
            "0.536536, 0.5692, 0.644232, 0.849405, 1.56353", \
            "0.902357, 0.941311, 1.0174, 1.22249, 1.93661" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0323384, 0.0683544, 0.166537, 0.451031, 1.45345", \
            "0.0323378, 0.0683477, 0.166521, 0.451038, 1.45347", \
            "0.0323482, 0.0682903, 0.166458, 0.451034, 1.45348", \
            "0.0326016, 0.0683626, 0.16645, 0.451038, 1.45349", \
            "0.036017, 0.0696596, 0.166528, 0.451043, 1.45349", \
            "0.0454856, 0.0747077, 0.167839, 0.451143, 1.45349", \
            "0.0616581, 0.0849179, 0.170051, 0.451664, 1.45349" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.503085, 0.529532, 0.579637, 0.687453, 1.02826", \
            "0.503427, 0.52984, 0.579929, 0.687717, 1.02855", \
            "0.520623, 0.546957, 0.596954, 0.704678, 1.04553", \
            "0.554836, 0.581159, 0.631124, 0.738816, 1.07968", \
            "0.628988, 0.655332, 0.705269, 0.812932, 1.15381", \
            "0.743335, 0.769644, 0.819546, 0.927207, 1.26813", \
            "0.82218, 0.848614, 0.898772, 1.00706, 1.34973" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0344019, 0.0531936, 0.0968378, 0.216448, 0.658541", \
            "0.034444, 0.0532395, 0.0968385, 0.216476, 0.658555", \
            "0.0343618, 0.0532456, 0.0969005, 0.216489, 0.658558", \
            "0.0344413, 0.0532628, 0.096897, 0.216506, 0.65856", \
            "0.0343207, 0.0532061, 0.0969118, 0.216499, 0.658565", \
            "0.0343071, 0.0532725, 0.0969883, 0.216534, 0.658567", \
            "0.0346482, 0.0536861, 0.0975953, 0.217797, 0.66013" \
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
            "-0.000277366, -0.000277365, -0.000277362, -0.000277358, -0.000277357", \
            "-0.000317002, -0.000317007, -0.000317008, -0.000317008, -0.00031701", \
            "-0.000416139, -0.000416139, -0.000416138, -0.000416138, -0.000416138", \
            "-0.000505734, -0.00050573, -0.000505732, -0.000505731, -0.000505731", \
            "-0.000598005, -0.000598014, -0.000598011, -0.000598013, -0.000598028", \
            "-0.000665466, -0.000665465, -0.000665468, -0.000665467, -0.000665467", \
            "-0.00067303, -0.000672984, -0.000672988, -0.000672984, -0.000672984" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00456808, 0.00456809, 0.00456809, 0.00456809, 0.00456809", \
            "0.00454873, 0.00454874, 0.00454874, 0.00454874, 0.00454874", \
            "0.00451574, 0.00451574, 0.00451574, 0.00451574, 0.00451574", \
            "0.00449447, 0.00449448, 0.00449447, 0.00449448, 0.00449447", \
            "0.00448432, 0.00448432, 0.00448432, 0.00448432, 0.00448432", \
            "0.00450077, 0.00450071, 0.00450071, 0.00450071, 0.00450071", \
            "0.00456242, 0.00456244, 0.00456247, 0.0045625, 0.00456242" \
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
            "0.0212467, 0.0214453, 0.0216112, 0.0216837, 0.0217086", \
            "0.0209984, 0.0211905, 0.0213665, 0.0214446, 0.021467", \
            "0.0212048, 0.0213509, 0.0215309, 0.0216592, 0.0217118", \
            "0.022747, 0.0228625, 0.0230352, 0.0232022, 0.0233022", \
            "0.0269096, 0.0269733, 0.0271168, 0.0272963, 0.0274462", \
            "0.03482, 0.0348009, 0.0348849, 0.0350456, 0.0352302", \
            "0.0482653, 0.0481325, 0.0481331, 0.0482464, 0.0484334" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0313416, 0.0315782, 0.0319104, 0.0321774, 0.0322142", \
            "0.0303238, 0.0305555, 0.0308846, 0.0311382, 0.0311803", \
            "0.0290819, 0.0293062, 0.0296163, 0.029852, 0.0298992", \
            "0.028524, 0.0287406, 0.0290445, 0.029271, 0.0293221", \
            "0.0282614, 0.0284753, 0.0287761, 0.0289933, 0.0290491", \
            "0.0293072, 0.029523, 0.0298017, 0.0300158, 0.030084", \
            "0.0303853, 0.0305865, 0.0308545, 0.0310587, 0.0311425" \
          );
        }
      }
    }
  }
}
