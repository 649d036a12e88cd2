library (sg13g2_aged_tt_offline) {
  comment : "written by agedlib library --corner tt on the frozen index of liberty/sg13g2_aged_tt.lib from the transistor netlists of sg13g2_stdcell.spice";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  default_max_transition : 2.5074;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (tt) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : tt;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (TIMING_DELAY_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }

  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (CLK) {
      clock : true;
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0037447;
      rise_capacitance : 0.00374583;
      fall_capacitance : 0.00374357;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.111078, 0.299077, 0.456104, 0.616454");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.151117, 0.260014, 0.355791, 0.443103");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0017169;
      rise_capacitance : 0.00171606;
      fall_capacitance : 0.00171774;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.121094, 0.046875, 0.00585938, -0.0361328", \
            "0.282227, 0.194336, 0.146484, 0.100586", \
            "0.420898, 0.31543, 0.258789, 0.207031", \
            "0.56543, 0.445312, 0.378906, 0.322266" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.120117, -0.00585938, -0.0859375, -0.166992", \
            "0.298828, 0.173828, 0.0908203, 0.00683594", \
            "0.453125, 0.330078, 0.25, 0.166016", \
            "0.625977, 0.499023, 0.422852, 0.34082" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0419922, 0.000976562, 0.03125, 0.0664062", \
            "-0.152344, -0.128906, -0.0996094, -0.0644531", \
            "-0.212891, -0.222656, -0.195312, -0.161133", \
            "-0.262695, -0.311523, -0.293945, -0.261719" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0205078, 0.078125, 0.142578, 0.212891", \
            "-0.157227, -0.078125, -0.015625, 0.0546875", \
            "-0.236328, -0.199219, -0.147461, -0.0810547", \
            "-0.311523, -0.326172, -0.291016, -0.233398" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00437706;
      rise_capacitance : 0.00441837;
      fall_capacitance : 0.00433575;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.129883, 0.0566406, 0.015625, -0.0263672", \
            "0.28418, 0.200195, 0.15625, 0.112305", \
            "0.429688, 0.333984, 0.283203, 0.235352", \
            "0.609375, 0.50293, 0.445312, 0.392578" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.102539, -0.0419922, -0.00683594, 0.03125", \
            "-0.251953, -0.182617, -0.145508, -0.107422", \
            "-0.384766, -0.308594, -0.268555, -0.228516", \
            "-0.542969, -0.464844, -0.423828, -0.382812" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.115961, 0.446537, 0.662998, 0.881421");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.181154, 0.215553, 0.246946, 0.290214, 0.361424, 0.480409, 0.67865, 1.00894", \
            "0.214431, 0.248831, 0.280221, 0.323488, 0.394694, 0.513682, 0.711905, 1.04221", \
            "0.241178, 0.275577, 0.306969, 0.350235, 0.421439, 0.540442, 0.738636, 1.06896", \
            "0.281201, 0.315606, 0.34699, 0.390259, 0.461455, 0.580462, 0.778682, 1.109", \
            "0.338391, 0.372792, 0.404172, 0.447431, 0.518636, 0.637633, 0.835869, 1.16616", \
            "0.418717, 0.453128, 0.484494, 0.527756, 0.598967, 0.717977, 0.916222, 1.24652", \
            "0.529671, 0.564238, 0.595576, 0.638837, 0.710053, 0.829078, 1.02732, 1.35764" \
          );
        }
        rise_transition (TIMING_DELAY_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018517, 0.0583793, 0.102437, 0.164466, 0.267331, 0.439819, 0.727494, 1.20707", \
            "0.0185261, 0.05838, 0.102441, 0.164469, 0.26733, 0.43982, 0.727485, 1.20708", \
            "0.0185304, 0.0583835, 0.102438, 0.164468, 0.267331, 0.439809, 0.727485, 1.20707", \
            "0.0185596, 0.058389, 0.102445, 0.164471, 0.26733, 0.439807, 0.727487, 1.20705", \
            "0.0185894, 0.058396, 0.102444, 0.164472, 0.267326, 0.439807, 0.727484, 1.20705", \
            "0.0187775, 0.0584328, 0.10246, 0.164475, 0.267324, 0.439808, 0.727486, 1.20702", \
            "0.0196055, 0.0586216, 0.102535, 0.164518, 0.267347, 0.439819, 0.727481, 1.20702" \
          );
        }
        cell_fall (TIMING_DELAY_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.160251, 0.189877, 0.21521, 0.249739, 0.30643, 0.401193, 0.559, 0.821933", \
            "0.19373, 0.223354, 0.248686, 0.283212, 0.339906, 0.434665, 0.592447, 0.855404", \
            "0.220163, 0.249786, 0.275119, 0.309647, 0.366351, 0.461096, 0.618895, 0.881838", \
            "0.258611, 0.288234, 0.313564, 0.34809, 0.404794, 0.49952, 0.657332, 0.920273", \
            "0.311512, 0.341134, 0.366464, 0.400985, 0.45769, 0.552403, 0.710245, 0.973179", \
            "0.380983, 0.410602, 0.435927, 0.470447, 0.527137, 0.621887, 0.7797, 1.04258", \
            "0.470492, 0.500085, 0.525404, 0.559919, 0.616614, 0.711351, 0.869142, 1.13214" \
          );
        }
        fall_transition (TIMING_DELAY_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0149321, 0.0456471, 0.0779859, 0.123803, 0.200096, 0.328198, 0.541888, 0.898118", \
            "0.0149295, 0.0456452, 0.0779846, 0.1238, 0.200089, 0.3282, 0.54186, 0.898119", \
            "0.0149289, 0.0456469, 0.0779852, 0.123803, 0.200089, 0.328165, 0.541864, 0.89812", \
            "0.0149312, 0.0456468, 0.0779832, 0.1238, 0.200085, 0.328173, 0.541893, 0.898125", \
            "0.0149367, 0.0456479, 0.0779841, 0.123794, 0.200097, 0.328183, 0.541894, 0.898066", \
            "0.0149317, 0.0456448, 0.0779766, 0.123797, 0.200088, 0.328188, 0.541862, 0.898123", \
            "0.0148959, 0.0456182, 0.0779657, 0.123784, 0.200093, 0.328176, 0.541895, 0.898085" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.241513, 0.297666, 0.332316, 0.389076, 0.483826, 0.641609, 0.90453", \
            "0.274612, 0.33076, 0.365413, 0.422175, 0.516915, 0.674694, 0.937611", \
            "0.303431, 0.359582, 0.394229, 0.450981, 0.545742, 0.703489, 0.966454", \
            "0.359245, 0.414038, 0.448545, 0.505235, 0.599986, 0.757793, 1.0207", \
            "0.451583, 0.506389, 0.540895, 0.597585, 0.692338, 0.850171, 1.11307", \
            "0.578687, 0.633526, 0.66804, 0.724723, 0.819476, 0.977284, 1.24026", \
            "0.747979, 0.802866, 0.83738, 0.894083, 0.98881, 1.14664, 1.4096" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0173858, 0.0787627, 0.124311, 0.200384, 0.328316, 0.541924, 0.89808", \
            "0.0173857, 0.0787634, 0.124309, 0.200389, 0.328319, 0.541922, 0.898101", \
            "0.0173856, 0.0787648, 0.124311, 0.200375, 0.328312, 0.541903, 0.898113", \
            "0.0173917, 0.0787609, 0.124312, 0.200389, 0.328321, 0.541887, 0.898094", \
            "0.0174101, 0.0787697, 0.124306, 0.200386, 0.328317, 0.541919, 0.898139", \
            "0.0174548, 0.0787752, 0.12432, 0.200392, 0.328307, 0.541894, 0.898111", \
            "0.0175444, 0.0787956, 0.12433, 0.200398, 0.328314, 0.541907, 0.89815" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.122651, 0.149285, 0.169463, 0.204552, 0.248951, 0.32052, 0.439694, 0.638079, 0.968453", \
            "0.156138, 0.182767, 0.20294, 0.238016, 0.282405, 0.353958, 0.473171, 0.671537, 1.00195", \
            "0.182569, 0.209202, 0.229372, 0.26444, 0.308828, 0.380374, 0.499562, 0.697961, 1.02837", \
            "0.221001, 0.247649, 0.267818, 0.302874, 0.347252, 0.418801, 0.53799, 0.736365, 1.06677", \
            "0.273889, 0.300541, 0.320711, 0.35578, 0.400162, 0.471699, 0.590905, 0.789253, 1.11965", \
            "0.343428, 0.369985, 0.390132, 0.425197, 0.469587, 0.541135, 0.66034, 0.858734, 1.18915", \
            "0.433041, 0.459439, 0.479465, 0.514421, 0.558778, 0.630318, 0.749506, 0.947917, 1.27834" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246515, 0.0485258, 0.069722, 0.110524, 0.169353, 0.269754, 0.441399, 0.728984, 1.20851", \
            "0.0246361, 0.0485063, 0.0697079, 0.110519, 0.169353, 0.269745, 0.441399, 0.728954, 1.20853", \
            "0.0246324, 0.0485039, 0.0697036, 0.110526, 0.169364, 0.269747, 0.441399, 0.728979, 1.20853", \
            "0.0246426, 0.0485176, 0.069714, 0.110522, 0.169362, 0.269732, 0.441395, 0.72898, 1.20853", \
            "0.0246352, 0.0485452, 0.0697556, 0.110567, 0.169397, 0.269754, 0.44139, 0.728952, 1.20853", \
            "0.024535, 0.0484834, 0.0697264, 0.110587, 0.169426, 0.269774, 0.441465, 0.728977, 1.20851", \
            "0.0245918, 0.0482933, 0.0694801, 0.110383, 0.16933, 0.269726, 0.44139, 0.72898, 1.20852" \
          );
        }
        cell_fall (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13653, 0.168633, 0.191132, 0.226011, 0.265546, 0.324894, 0.420614, 0.578731, 0.841759", \
            "0.169779, 0.201888, 0.224393, 0.259288, 0.298831, 0.35819, 0.453906, 0.611997, 0.875089", \
            "0.196548, 0.228603, 0.251101, 0.286014, 0.32557, 0.384939, 0.480661, 0.638781, 0.901852", \
            "0.236545, 0.268556, 0.291066, 0.326018, 0.365603, 0.424994, 0.520732, 0.67882, 0.941935", \
            "0.293726, 0.325649, 0.348131, 0.38311, 0.422731, 0.482161, 0.577943, 0.736058, 0.999177", \
            "0.37334, 0.405682, 0.428273, 0.463358, 0.503038, 0.562524, 0.658331, 0.816487, 1.07956", \
            "0.481053, 0.515802, 0.539178, 0.574842, 0.614758, 0.674389, 0.770284, 0.928447, 1.19162" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0314033, 0.0549201, 0.0721689, 0.101185, 0.141143, 0.210975, 0.334491, 0.545967, 0.901574", \
            "0.0314517, 0.0549723, 0.0722166, 0.101212, 0.141157, 0.210999, 0.33451, 0.545937, 0.901592", \
            "0.0314512, 0.0550092, 0.0722545, 0.101241, 0.141177, 0.211, 0.334491, 0.545948, 0.901594", \
            "0.0315908, 0.0551776, 0.0724177, 0.101347, 0.141225, 0.211021, 0.334508, 0.545955, 0.901514", \
            "0.0319527, 0.0554158, 0.0726054, 0.101468, 0.141302, 0.211058, 0.334562, 0.545997, 0.901504", \
            "0.0338434, 0.0566214, 0.0734648, 0.101969, 0.141585, 0.211205, 0.334607, 0.546023, 0.901578", \
            "0.0396165, 0.0611731, 0.0769212, 0.104129, 0.142857, 0.211874, 0.33494, 0.546152, 0.901574" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.194521, 0.228461, 0.252207, 0.290838, 0.337178, 0.409688, 0.529215, 0.7277, 1.05821", \
            "0.227619, 0.261557, 0.285301, 0.323932, 0.370271, 0.442783, 0.562316, 0.760844, 1.09136", \
            "0.261045, 0.290374, 0.314115, 0.352741, 0.39908, 0.471598, 0.591115, 0.789668, 1.12018", \
            "0.322129, 0.348006, 0.367514, 0.401795, 0.445963, 0.517524, 0.636741, 0.835117, 1.16551", \
            "0.4142, 0.440254, 0.459791, 0.494064, 0.538201, 0.609748, 0.729029, 0.927422, 1.25787", \
            "0.540729, 0.567209, 0.586851, 0.62117, 0.665321, 0.736866, 0.856095, 1.05443, 1.38491", \
            "0.709062, 0.736279, 0.756111, 0.790509, 0.834639, 0.906158, 1.02542, 1.22385, 1.55435" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0355028, 0.0610691, 0.0816783, 0.120471, 0.176793, 0.274781, 0.444788, 0.731749, 1.21108", \
            "0.0355028, 0.0610681, 0.0816801, 0.120476, 0.176798, 0.274746, 0.444808, 0.73178, 1.21125", \
            "0.0355033, 0.0610713, 0.0816847, 0.12049, 0.176815, 0.274799, 0.444813, 0.731665, 1.21125", \
            "0.0355744, 0.0611157, 0.0817195, 0.120497, 0.176849, 0.274817, 0.444791, 0.731809, 1.21126", \
            "0.0357318, 0.0612414, 0.0818136, 0.120512, 0.176858, 0.274836, 0.444839, 0.731779, 1.21133", \
            "0.0361524, 0.0615589, 0.0820672, 0.120692, 0.17697, 0.274919, 0.444869, 0.731802, 1.21133", \
            "0.0371073, 0.0621915, 0.0825016, 0.120947, 0.177073, 0.274942, 0.445041, 0.732025, 1.21096" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
  }
}
