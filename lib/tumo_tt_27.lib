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
    index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
    index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
  }
  power_lut_template ("energy_template") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
    index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
  }
  cell ("tu_iso0_1") {
    area : 7.5072;
    is_isolation_cell : true;
    cell_leakage_power : 0.015855;
    leakage_power () {
      when : "!A & !ISO";
      value : 0.00286918;
    }
    leakage_power () {
      when : "A & !ISO";
      value : 0.052437;
    }
    leakage_power () {
      when : "!A & ISO";
      value : 0.0040004;
    }
    leakage_power () {
      when : "A & ISO";
      value : 0.00411326;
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
      capacitance : 0.00157081;
      rise_capacitance : 0.00165746;
      fall_capacitance : 0.00148416;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00204381;
      rise_capacitance : 0.00217209;
      fall_capacitance : 0.00191553;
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
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0722665, 0.0941645, 0.147526, 0.294916, 0.808846", \
            "0.0786441, 0.100533, 0.15389, 0.301327, 0.815255", \
            "0.0969051, 0.118738, 0.172115, 0.319732, 0.83378", \
            "0.142208, 0.166147, 0.220686, 0.369124, 0.883421", \
            "0.182982, 0.215914, 0.276039, 0.425119, 0.94035" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0241948, 0.0487148, 0.119948, 0.328572, 1.06107", \
            "0.0241526, 0.0486383, 0.119968, 0.328581, 1.06107", \
            "0.0246107, 0.0488527, 0.119993, 0.328575, 1.06107", \
            "0.0299562, 0.0530335, 0.122009, 0.329317, 1.06107", \
            "0.0481187, 0.0697719, 0.130585, 0.331529, 1.06251" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0987763, 0.116944, 0.153653, 0.242742, 0.54553", \
            "0.106229, 0.124408, 0.16113, 0.25023, 0.55302", \
            "0.135031, 0.153093, 0.189815, 0.278993, 0.581833", \
            "0.24168, 0.262186, 0.301306, 0.391965, 0.694983", \
            "0.448199, 0.478256, 0.527509, 0.624595, 0.929332" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0216992, 0.0361227, 0.0733994, 0.183093, 0.580856", \
            "0.0218007, 0.036112, 0.0734317, 0.183099, 0.580852", \
            "0.0217854, 0.0362224, 0.0734951, 0.18309, 0.58086", \
            "0.0281734, 0.0419613, 0.0776735, 0.18475, 0.580953", \
            "0.0482224, 0.0636703, 0.0960502, 0.194701, 0.584494" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.118293, 0.140183, 0.193626, 0.341189, 0.855223", \
            "0.127146, 0.149023, 0.20248, 0.350046, 0.864078", \
            "0.161077, 0.182966, 0.236392, 0.383977, 0.898014", \
            "0.27597, 0.297937, 0.351455, 0.499205, 1.01335", \
            "0.533258, 0.555824, 0.609871, 0.757952, 1.27229" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0245363, 0.0488535, 0.119985, 0.328576, 1.06107", \
            "0.0244546, 0.0488649, 0.12, 0.32858, 1.06107", \
            "0.0245135, 0.0488405, 0.120018, 0.328583, 1.06107", \
            "0.0249972, 0.0492333, 0.120244, 0.328632, 1.06107", \
            "0.027119, 0.0508704, 0.121237, 0.328886, 1.06109" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.115167, 0.133033, 0.169319, 0.257998, 0.560457", \
            "0.121951, 0.139802, 0.176083, 0.26476, 0.567221", \
            "0.142947, 0.160771, 0.197033, 0.285717, 0.588184", \
            "0.182866, 0.200679, 0.237017, 0.325786, 0.628297", \
            "0.203326, 0.221488, 0.258272, 0.347343, 0.649924" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0207348, 0.0352814, 0.0726688, 0.182562, 0.580487", \
            "0.0207447, 0.0353043, 0.0726916, 0.18257, 0.580489", \
            "0.0208973, 0.0353634, 0.0727116, 0.18257, 0.580491", \
            "0.0210775, 0.0355632, 0.0728511, 0.182627, 0.5805", \
            "0.0222519, 0.036572, 0.0735725, 0.182812, 0.580494" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00759159, 0.00786261, 0.00811136, 0.00822278, 0.00825788", \
            "0.00748935, 0.00774315, 0.00799436, 0.0081146, 0.00814988", \
            "0.00725101, 0.00746793, 0.00772112, 0.00788888, 0.00795188", \
            "0.00716407, 0.00730033, 0.00751574, 0.00774146, 0.00789068", \
            "0.00878852, 0.0088328, 0.00895646, 0.00915734, 0.00938288" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0114688, 0.0117652, 0.0120502, 0.0121999, 0.0122605", \
            "0.0113432, 0.0116121, 0.0118982, 0.012052, 0.0121131", \
            "0.0111381, 0.0113789, 0.0116566, 0.0118389, 0.0119216", \
            "0.01128, 0.0114181, 0.0116691, 0.011931, 0.0121004", \
            "0.0133928, 0.0134124, 0.0135573, 0.0138044, 0.0140511" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0177243, 0.0179577, 0.0182203, 0.0183746, 0.0184351", \
            "0.0175077, 0.0177358, 0.0179995, 0.0181541, 0.0182155", \
            "0.0172199, 0.0174528, 0.0177133, 0.017871, 0.0179329", \
            "0.0170557, 0.0172528, 0.0174985, 0.0176868, 0.0177763", \
            "0.0176978, 0.0178441, 0.0180663, 0.0182895, 0.0184333" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0104249, 0.0107562, 0.0110432, 0.0111667, 0.0112098", \
            "0.0101243, 0.0104312, 0.0107171, 0.0108444, 0.0108888", \
            "0.00955789, 0.00987712, 0.0101607, 0.0102879, 0.0103344", \
            "0.00922156, 0.00948911, 0.00977376, 0.00993056, 0.00999313", \
            "0.00992086, 0.0101486, 0.0104395, 0.0106534, 0.0107583" \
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
      value : 0.122652;
    }
    leakage_power () {
      when : "A & !ISO";
      value : 0.122647;
    }
    leakage_power () {
      when : "!A & ISO";
      value : 0.000570544;
    }
    leakage_power () {
      when : "A & ISO";
      value : 0.00231976;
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
      capacitance : 0.00165316;
      rise_capacitance : 0.00179312;
      fall_capacitance : 0.00151319;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00210937;
      rise_capacitance : 0.00225773;
      fall_capacitance : 0.00196101;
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
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0528055, 0.0795781, 0.150171, 0.348691, 1.04191", \
            "0.0602426, 0.0868645, 0.157561, 0.356187, 1.04943", \
            "0.0826997, 0.109169, 0.179852, 0.37888, 1.07237", \
            "0.124973, 0.153081, 0.223646, 0.423099, 1.11696", \
            "0.157408, 0.197299, 0.271202, 0.4706, 1.16514" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0237246, 0.0595806, 0.162916, 0.458709, 1.49401", \
            "0.0237455, 0.0596083, 0.162928, 0.458715, 1.49401", \
            "0.0247919, 0.0599225, 0.162926, 0.458708, 1.49401", \
            "0.0318352, 0.0631181, 0.163934, 0.459173, 1.49401", \
            "0.0527163, 0.0818545, 0.17012, 0.461133, 1.495" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0983937, 0.120289, 0.161448, 0.254056, 0.557177", \
            "0.10333, 0.125178, 0.16634, 0.258954, 0.562078", \
            "0.127737, 0.149498, 0.190687, 0.28335, 0.586499", \
            "0.213279, 0.237973, 0.28233, 0.378034, 0.681471", \
            "0.368385, 0.40234, 0.457922, 0.560728, 0.867664" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.023465, 0.0400923, 0.0787338, 0.185866, 0.579974", \
            "0.0236288, 0.0401183, 0.0787491, 0.185887, 0.579974", \
            "0.0235881, 0.040336, 0.0787706, 0.185873, 0.579972", \
            "0.0310776, 0.0471207, 0.0847195, 0.189541, 0.580209", \
            "0.0499614, 0.0692288, 0.10461, 0.201308, 0.586483" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0602142, 0.0871263, 0.157991, 0.356806, 1.05025", \
            "0.0674046, 0.094294, 0.165196, 0.364051, 1.0575", \
            "0.0920969, 0.118603, 0.189446, 0.388644, 1.08231", \
            "0.14306, 0.170801, 0.241497, 0.441094, 1.13518", \
            "0.17524, 0.212611, 0.284718, 0.483351, 1.17802" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0242471, 0.0601437, 0.163253, 0.458945, 1.4942", \
            "0.0243485, 0.0601306, 0.163244, 0.458943, 1.4942", \
            "0.0247136, 0.0602165, 0.163237, 0.458934, 1.49419", \
            "0.0309976, 0.0627786, 0.164092, 0.45937, 1.49422", \
            "0.0495058, 0.0777371, 0.167685, 0.460252, 1.49518" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.117069, 0.139019, 0.180153, 0.272716, 0.5758", \
            "0.125139, 0.147041, 0.188192, 0.28076, 0.583847", \
            "0.155003, 0.176836, 0.217986, 0.310572, 0.613667", \
            "0.263215, 0.287027, 0.33069, 0.424814, 0.728034", \
            "0.521422, 0.553833, 0.608395, 0.711984, 1.01927" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0234537, 0.0401038, 0.0787532, 0.185886, 0.57997", \
            "0.0234606, 0.0402177, 0.078754, 0.185889, 0.579968", \
            "0.0234693, 0.0401043, 0.0787687, 0.185892, 0.579974", \
            "0.0272194, 0.0444233, 0.0824948, 0.187473, 0.580053", \
            "0.0441845, 0.0638918, 0.101539, 0.200758, 0.585231" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00428222, 0.00456723, 0.00477273, 0.00485121, 0.00487497", \
            "0.00415757, 0.00443007, 0.00466077, 0.00476085, 0.00478857", \
            "0.00387288, 0.00406382, 0.00430473, 0.00448041, 0.00455277", \
            "0.00403585, 0.00411199, 0.00428007, 0.00448995, 0.00464997", \
            "0.00697259, 0.00692035, 0.00693903, 0.00706683, 0.00725637" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0108744, 0.0110904, 0.0112726, 0.0113559, 0.0113893", \
            "0.0106942, 0.0109024, 0.01108, 0.0111653, 0.0111993", \
            "0.0105587, 0.0107426, 0.0109281, 0.0110337, 0.0110803", \
            "0.0110735, 0.0111362, 0.0113033, 0.0114564, 0.0115438", \
            "0.0142108, 0.0140293, 0.0140611, 0.0141908, 0.0143114" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00469657, 0.00494647, 0.00516833, 0.00527129, 0.00530819", \
            "0.00451825, 0.00475392, 0.00498149, 0.00509309, 0.00512999", \
            "0.00417344, 0.00434482, 0.00457163, 0.00474803, 0.00482579", \
            "0.00393134, 0.00399536, 0.00414935, 0.00435437, 0.00451799", \
            "0.00475261, 0.0046897, 0.00469385, 0.00480905, 0.00499679" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0137738, 0.0140011, 0.0141808, 0.0142446, 0.0142634", \
            "0.0136045, 0.013819, 0.014001, 0.0140674, 0.0140869", \
            "0.0134283, 0.0136344, 0.013818, 0.0138924, 0.0139148", \
            "0.0132846, 0.0134136, 0.0136052, 0.0137306, 0.0137827", \
            "0.0136727, 0.0135739, 0.013654, 0.0138015, 0.0139103" \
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
    cell_leakage_power : 1.31533;
    leakage_power () {
      when : "!A & !ISO";
      value : 0.0164385;
    }
    leakage_power () {
      when : "A & !ISO";
      value : 2.70783;
    }
    leakage_power () {
      when : "!A & ISO";
      value : 0.00896361;
    }
    leakage_power () {
      when : "A & ISO";
      value : 2.52811;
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
      capacitance : 0.00446516;
      rise_capacitance : 0.00469513;
      fall_capacitance : 0.00423519;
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
      capacitance : 0.00208961;
      rise_capacitance : 0.00219087;
      fall_capacitance : 0.00198835;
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
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.109261, 0.146135, 0.222483, 0.406581, 1.03823", \
            "0.118026, 0.1548, 0.231034, 0.415112, 1.04676", \
            "0.145695, 0.181775, 0.257383, 0.441421, 1.07317", \
            "0.288065, 0.324708, 0.399655, 0.583671, 1.21601", \
            "0.760448, 0.808176, 0.887698, 1.07176, 1.70403" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0398505, 0.0750851, 0.155383, 0.395891, 1.27193", \
            "0.0397449, 0.0749189, 0.155283, 0.395879, 1.27193", \
            "0.0387923, 0.0740384, 0.154802, 0.395818, 1.27193", \
            "0.0432417, 0.0758226, 0.154834, 0.395801, 1.27193", \
            "0.0697794, 0.0946363, 0.161786, 0.396911, 1.27202" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.330232, 0.351799, 0.388746, 0.461593, 0.687027", \
            "0.335919, 0.357488, 0.394445, 0.46728, 0.69272", \
            "0.360104, 0.381653, 0.418564, 0.491401, 0.716848", \
            "0.467756, 0.489291, 0.526197, 0.599017, 0.824474", \
            "0.583697, 0.605169, 0.642024, 0.714908, 0.940511" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0279387, 0.0414971, 0.0683001, 0.142948, 0.428922", \
            "0.0278556, 0.0415411, 0.0683537, 0.142952, 0.42893", \
            "0.0279271, 0.041488, 0.0683023, 0.142949, 0.428923", \
            "0.0278243, 0.0415222, 0.0683465, 0.142952, 0.42893", \
            "0.0279092, 0.0414954, 0.0683332, 0.142998, 0.429195" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.204026, 0.242038, 0.319792, 0.504317, 1.13623", \
            "0.210874, 0.248556, 0.325876, 0.510328, 1.14224", \
            "0.241652, 0.278963, 0.355812, 0.540187, 1.17209", \
            "0.377628, 0.414795, 0.491331, 0.675673, 1.30773", \
            "0.710253, 0.7488, 0.82606, 1.01095, 1.64343" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.04208, 0.0776137, 0.157277, 0.396124, 1.27193", \
            "0.0417733, 0.0770841, 0.156808, 0.396058, 1.27193", \
            "0.0413287, 0.0764235, 0.15629, 0.395999, 1.27193", \
            "0.0416103, 0.0764073, 0.156177, 0.395988, 1.27193", \
            "0.0453233, 0.0793306, 0.157806, 0.396753, 1.27198" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.163581, 0.180695, 0.212827, 0.282891, 0.507452", \
            "0.171599, 0.188714, 0.220845, 0.290905, 0.515466", \
            "0.200862, 0.217897, 0.250016, 0.320064, 0.544619", \
            "0.315914, 0.332964, 0.365139, 0.435271, 0.659828", \
            "0.650937, 0.668131, 0.700553, 0.771063, 0.995737" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0211471, 0.0331281, 0.0615589, 0.13961, 0.428019", \
            "0.0211362, 0.0331137, 0.0615428, 0.139617, 0.428021", \
            "0.0209347, 0.0331909, 0.0615471, 0.139628, 0.428027", \
            "0.0210459, 0.0333128, 0.0615912, 0.139658, 0.428029", \
            "0.0216443, 0.0336837, 0.0619556, 0.139757, 0.427958" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0554133, 0.0554594, 0.0556841, 0.0559085, 0.0560369", \
            "0.0550225, 0.0550691, 0.0552927, 0.0555169, 0.0556449", \
            "0.0540705, 0.0541169, 0.0543214, 0.0545518, 0.0546988", \
            "0.0635989, 0.0635265, 0.0636264, 0.0638617, 0.0641218", \
            "0.106424, 0.106052, 0.105913, 0.10598, 0.106219" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0403732, 0.0406385, 0.0410103, 0.0412602, 0.0413398", \
            "0.0400405, 0.0402849, 0.04066, 0.0409076, 0.0409897", \
            "0.0395214, 0.0397848, 0.0401467, 0.0403894, 0.0404767", \
            "0.040385, 0.0406364, 0.0409899, 0.0412335, 0.0413255", \
            "0.0458919, 0.0461283, 0.0464601, 0.0467149, 0.0468244" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0712028, 0.0711731, 0.0713291, 0.0715704, 0.0717431", \
            "0.0699357, 0.0699186, 0.0700774, 0.0703217, 0.0704941", \
            "0.0685502, 0.0685408, 0.0687049, 0.0689508, 0.0691243", \
            "0.0697709, 0.0697427, 0.0698832, 0.0701277, 0.0703303", \
            "0.0796367, 0.0795264, 0.0795905, 0.0798051, 0.080072" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0310132, 0.0313545, 0.0317283, 0.0319095, 0.0319636", \
            "0.0310443, 0.0313921, 0.031769, 0.0319445, 0.0319987", \
            "0.0317828, 0.0321075, 0.0324875, 0.0326615, 0.0327119", \
            "0.0386754, 0.0389646, 0.0393339, 0.0395418, 0.0395967", \
            "0.0630373, 0.0632925, 0.0636529, 0.0639599, 0.0640665" \
          );
        }
      }
    }
  }
  cell ("tu_lsup_1") {
    area : 27.5264;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 1.32754;
    leakage_power () {
      when : "!A";
      value : 0.00823958;
    }
    leakage_power () {
      when : "A";
      value : 2.64684;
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
      capacitance : 0.0074988;
      rise_capacitance : 0.00821561;
      fall_capacitance : 0.006782;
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
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0480845, 0.0689215, 0.122083, 0.26944, 0.783351", \
            "0.0591759, 0.0798715, 0.133072, 0.280551, 0.794491", \
            "0.0984655, 0.118778, 0.171961, 0.319828, 0.834093", \
            "0.243397, 0.265199, 0.318242, 0.466128, 0.980886", \
            "0.698558, 0.730101, 0.784218, 0.93129, 1.4461" \
          );
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0211819, 0.0472743, 0.119606, 0.328268, 1.0607", \
            "0.0212558, 0.0472499, 0.119598, 0.328271, 1.0607", \
            "0.0214038, 0.0472716, 0.119604, 0.328264, 1.0607", \
            "0.0288745, 0.0504402, 0.120184, 0.328321, 1.0607", \
            "0.0522288, 0.0665187, 0.12324, 0.328793, 1.06096" \
          );
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.299297, 0.317702, 0.352023, 0.424444, 0.649778", \
            "0.301258, 0.319629, 0.35389, 0.426279, 0.651634", \
            "0.322834, 0.341171, 0.375373, 0.44773, 0.673102", \
            "0.424045, 0.44235, 0.47653, 0.548872, 0.774281", \
            "0.503987, 0.522309, 0.55659, 0.629256, 0.855638" \
          );
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0235299, 0.0363648, 0.0651484, 0.14264, 0.42902", \
            "0.0236305, 0.0363856, 0.0651361, 0.142633, 0.429017", \
            "0.0236449, 0.0363885, 0.0651461, 0.142647, 0.429016", \
            "0.0235488, 0.0364119, 0.0652231, 0.142686, 0.429022", \
            "0.0238402, 0.0365804, 0.0655682, 0.143303, 0.430638" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0233772, 0.0236811, 0.0239257, 0.0240308, 0.0240672", \
            "0.0231449, 0.0234324, 0.0237004, 0.0238358, 0.0238806", \
            "0.0243698, 0.0245619, 0.0248292, 0.0250614, 0.0251831", \
            "0.0334845, 0.0335128, 0.0336704, 0.0339179, 0.0341705", \
            "0.065003, 0.064743, 0.0646491, 0.0647277, 0.0649671" \
          );
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.03, 0.1, 0.4, 1.5");
          index_2 ("0.0005, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0433766, 0.043663, 0.0441051, 0.0444225, 0.0444603", \
            "0.0420006, 0.0422632, 0.042693, 0.042992, 0.0430378", \
            "0.0407312, 0.040986, 0.0413972, 0.0416751, 0.0417302", \
            "0.0414046, 0.0416776, 0.0420477, 0.0423157, 0.0423915", \
            "0.0456279, 0.0458594, 0.0461948, 0.0464516, 0.0465582" \
          );
        }
      }
    }
  }
}
