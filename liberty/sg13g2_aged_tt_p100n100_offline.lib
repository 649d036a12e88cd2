library (sg13g2_aged_tt_p100n100_offline) {
  comment : "written by agedlib library --corner tt_p100n100 on the frozen index of liberty/sg13g2_aged_tt.lib from the transistor netlists of sg13g2_stdcell.spice";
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
  operating_conditions (tt_p100n100) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : tt_p100n100;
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
      capacitance : 0.00371316;
      rise_capacitance : 0.00371507;
      fall_capacitance : 0.00371126;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.126703, 0.322514, 0.486667, 0.638011");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.175531, 0.320561, 0.47021, 0.631724");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00170422;
      rise_capacitance : 0.00170339;
      fall_capacitance : 0.00170504;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.134766, 0.0576172, 0.0234375, -0.00292969", \
            "0.305664, 0.214844, 0.173828, 0.143555", \
            "0.457031, 0.34668, 0.294922, 0.258789", \
            "0.610352, 0.483398, 0.419922, 0.375977" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.140625, 0.00390625, -0.0791016, -0.152344", \
            "0.344727, 0.208984, 0.123047, 0.0458984", \
            "0.543945, 0.411133, 0.326172, 0.249023", \
            "0.773438, 0.636719, 0.557617, 0.483398" \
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
            "-0.0458984, -0.000976562, 0.0214844, 0.0400391", \
            "-0.168945, -0.140625, -0.119141, -0.100586", \
            "-0.232422, -0.241211, -0.22168, -0.203125", \
            "-0.276367, -0.331055, -0.319336, -0.301758" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0244141, 0.0830078, 0.148438, 0.208984", \
            "-0.186523, -0.0996094, -0.0361328, 0.0253906", \
            "-0.292969, -0.256836, -0.204102, -0.148438", \
            "-0.407227, -0.428711, -0.396484, -0.350586" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00451396;
      rise_capacitance : 0.00436602;
      fall_capacitance : 0.0046619;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.144531, 0.0673828, 0.0332031, 0.00683594", \
            "0.308594, 0.222656, 0.185547, 0.157227", \
            "0.464844, 0.364258, 0.319336, 0.287109", \
            "0.644531, 0.530273, 0.475586, 0.436523" \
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
            "-0.114258, -0.0507812, -0.0224609, 0", \
            "-0.273438, -0.202148, -0.172852, -0.150391", \
            "-0.416016, -0.334961, -0.300781, -0.276367", \
            "-0.572266, -0.486328, -0.448242, -0.421875" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.133539, 0.524663, 0.826006, 1.13561");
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
            "0.205842, 0.245227, 0.281596, 0.33172, 0.414211, 0.552071, 0.781706, 1.16437", \
            "0.240433, 0.279816, 0.316183, 0.366303, 0.448795, 0.58666, 0.816293, 1.19893", \
            "0.269304, 0.308688, 0.345055, 0.395177, 0.477665, 0.615523, 0.845164, 1.22781", \
            "0.313112, 0.352496, 0.388859, 0.438978, 0.521466, 0.659328, 0.888951, 1.2716", \
            "0.375046, 0.414426, 0.450783, 0.500902, 0.583387, 0.721247, 0.950902, 1.33356", \
            "0.459031, 0.498404, 0.534749, 0.584862, 0.667352, 0.805229, 1.03488, 1.41755", \
            "0.567864, 0.607296, 0.643618, 0.693731, 0.776235, 0.914124, 1.14379, 1.52648" \
          );
        }
        rise_transition (TIMING_DELAY_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0201397, 0.0665257, 0.117034, 0.187975, 0.305588, 0.502794, 0.831705, 1.37997", \
            "0.0201487, 0.0665267, 0.117035, 0.187979, 0.305587, 0.502807, 0.831708, 1.37996", \
            "0.0201531, 0.0665262, 0.11704, 0.187976, 0.305587, 0.502797, 0.831712, 1.37996", \
            "0.0201798, 0.0665333, 0.117039, 0.187982, 0.305582, 0.502795, 0.831699, 1.37999", \
            "0.0202017, 0.0665373, 0.117042, 0.187978, 0.305583, 0.5028, 0.831715, 1.37997", \
            "0.020306, 0.0665551, 0.11705, 0.187988, 0.305587, 0.502803, 0.831711, 1.37997", \
            "0.0208847, 0.066684, 0.117093, 0.188015, 0.305607, 0.502806, 0.831707, 1.37996" \
          );
        }
        cell_fall (TIMING_DELAY_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.179607, 0.211252, 0.238218, 0.274988, 0.33538, 0.436333, 0.604466, 0.884668", \
            "0.214325, 0.245968, 0.272931, 0.3097, 0.370094, 0.471065, 0.639192, 0.919336", \
            "0.243089, 0.274732, 0.301696, 0.338465, 0.39886, 0.499822, 0.667969, 0.948118", \
            "0.285475, 0.317115, 0.344078, 0.38084, 0.441252, 0.542181, 0.710339, 0.990502", \
            "0.343566, 0.375207, 0.402167, 0.438931, 0.499337, 0.600278, 0.768418, 1.04857", \
            "0.416741, 0.448381, 0.475338, 0.512098, 0.572496, 0.673435, 0.841566, 1.12173", \
            "0.502373, 0.533993, 0.560947, 0.597705, 0.658106, 0.759039, 0.927204, 1.20743" \
          );
        }
        fall_transition (TIMING_DELAY_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0160844, 0.0487204, 0.0830844, 0.131801, 0.212923, 0.349112, 0.57634, 0.955108", \
            "0.0160814, 0.0487188, 0.0830849, 0.131798, 0.212921, 0.349128, 0.576329, 0.955082", \
            "0.0160799, 0.0487161, 0.0830767, 0.131799, 0.212921, 0.34912, 0.576301, 0.955102", \
            "0.0160814, 0.0487178, 0.0830837, 0.131791, 0.212929, 0.349115, 0.576349, 0.955062", \
            "0.0160894, 0.0487173, 0.0830857, 0.131792, 0.212929, 0.349127, 0.576363, 0.955045", \
            "0.0160935, 0.0487192, 0.0830854, 0.1318, 0.212922, 0.349121, 0.576332, 0.955112", \
            "0.016064, 0.0487013, 0.0830707, 0.131792, 0.212931, 0.349138, 0.576352, 0.955073" \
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
            "0.269704, 0.329572, 0.366458, 0.426919, 0.527847, 0.695984, 0.976163", \
            "0.305015, 0.364883, 0.401762, 0.462209, 0.563172, 0.73127, 1.01147", \
            "0.33864, 0.398507, 0.435389, 0.495843, 0.596793, 0.764894, 1.04508", \
            "0.401818, 0.460241, 0.496981, 0.557381, 0.658332, 0.826479, 1.10666", \
            "0.515254, 0.573685, 0.61043, 0.670835, 0.771761, 0.93994, 1.22012", \
            "0.679448, 0.737906, 0.774661, 0.835063, 0.935996, 1.10416, 1.38437", \
            "0.908561, 0.96708, 1.00384, 1.06425, 1.16518, 1.33336, 1.61356" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0186127, 0.0838669, 0.132295, 0.213203, 0.349228, 0.576354, 0.955062", \
            "0.0186122, 0.083867, 0.132286, 0.213198, 0.34925, 0.576378, 0.955102", \
            "0.0186124, 0.0838682, 0.132295, 0.213186, 0.349218, 0.57637, 0.9551", \
            "0.0186145, 0.0838686, 0.132287, 0.213193, 0.349232, 0.576375, 0.955075", \
            "0.0186304, 0.0838655, 0.132291, 0.213183, 0.349246, 0.576371, 0.955102", \
            "0.0186785, 0.0838811, 0.132302, 0.213205, 0.349252, 0.576375, 0.955107", \
            "0.0187871, 0.0839054, 0.132316, 0.213213, 0.349249, 0.576374, 0.955075" \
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
            "0.138078, 0.167915, 0.190774, 0.230884, 0.282026, 0.364834, 0.502903, 0.732685, 1.11541", \
            "0.172805, 0.202636, 0.225492, 0.26559, 0.316719, 0.399525, 0.537591, 0.767378, 1.15012", \
            "0.201571, 0.231404, 0.254256, 0.294345, 0.345467, 0.428267, 0.566334, 0.796127, 1.17886", \
            "0.243945, 0.273791, 0.296636, 0.336712, 0.387827, 0.470618, 0.608681, 0.838477, 1.2212", \
            "0.302005, 0.331878, 0.354732, 0.394817, 0.445926, 0.528708, 0.66675, 0.896549, 1.27932", \
            "0.375194, 0.405032, 0.427881, 0.467976, 0.5191, 0.601886, 0.739952, 0.969726, 1.35252", \
            "0.460952, 0.490609, 0.513363, 0.553397, 0.604515, 0.687302, 0.825341, 1.05519, 1.43798" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0268139, 0.054112, 0.0784351, 0.125333, 0.192921, 0.308054, 0.504561, 0.833404, 1.38169", \
            "0.0267974, 0.0540937, 0.078421, 0.125326, 0.192922, 0.308054, 0.504567, 0.833405, 1.38169", \
            "0.02679, 0.0540856, 0.0784076, 0.12532, 0.192923, 0.308054, 0.504569, 0.833402, 1.38168", \
            "0.0268033, 0.0540876, 0.0784103, 0.125316, 0.192916, 0.308056, 0.504569, 0.83342, 1.38167", \
            "0.0268301, 0.054135, 0.07846, 0.125359, 0.192945, 0.308054, 0.504565, 0.833424, 1.38166", \
            "0.0267928, 0.0541391, 0.0784834, 0.125407, 0.192996, 0.308112, 0.504575, 0.833407, 1.38168", \
            "0.0267716, 0.0539508, 0.0782974, 0.125296, 0.192958, 0.308082, 0.504562, 0.83341, 1.38169" \
          );
        }
        cell_fall (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.153921, 0.189733, 0.21432, 0.251948, 0.294335, 0.357738, 0.459797, 0.628265, 0.908576", \
            "0.188478, 0.224301, 0.248896, 0.286538, 0.328932, 0.392338, 0.494391, 0.662867, 0.943165", \
            "0.217353, 0.253142, 0.277734, 0.315397, 0.357804, 0.421218, 0.523278, 0.691767, 0.972082", \
            "0.261107, 0.296878, 0.321477, 0.359166, 0.401597, 0.465032, 0.567101, 0.735614, 1.01591", \
            "0.323084, 0.358736, 0.383324, 0.421061, 0.46354, 0.527016, 0.629141, 0.797664, 1.078", \
            "0.40661, 0.4425, 0.467142, 0.504954, 0.547485, 0.611018, 0.713169, 0.881688, 1.16203", \
            "0.512468, 0.550562, 0.575818, 0.614057, 0.656758, 0.720406, 0.822609, 0.991184, 1.27158" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350785, 0.060629, 0.0788365, 0.109244, 0.151402, 0.2253, 0.356341, 0.58101, 0.958951", \
            "0.0351341, 0.0606838, 0.0788804, 0.109267, 0.151409, 0.225308, 0.356332, 0.581011, 0.959", \
            "0.0351498, 0.0607274, 0.0789261, 0.1093, 0.151422, 0.225308, 0.356335, 0.58101, 0.958979", \
            "0.0352866, 0.0608966, 0.0790707, 0.109371, 0.151449, 0.225324, 0.356339, 0.580998, 0.958942", \
            "0.0355162, 0.0610798, 0.0792428, 0.109503, 0.151541, 0.225396, 0.356399, 0.580988, 0.958949", \
            "0.0369521, 0.0619211, 0.0798318, 0.109832, 0.151722, 0.225476, 0.356427, 0.581028, 0.959031", \
            "0.0424853, 0.065795, 0.0826093, 0.111462, 0.152629, 0.225923, 0.356622, 0.581091, 0.958979" \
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
            "0.220052, 0.255659, 0.282221, 0.325873, 0.378867, 0.462529, 0.600903, 0.830866, 1.21376", \
            "0.255794, 0.290968, 0.317528, 0.361178, 0.414172, 0.497825, 0.636201, 0.866177, 1.24906", \
            "0.291745, 0.32459, 0.351148, 0.394795, 0.447785, 0.531458, 0.669825, 0.899807, 1.28266", \
            "0.360903, 0.389843, 0.411934, 0.451153, 0.502076, 0.585043, 0.723452, 0.953377, 1.33631", \
            "0.474148, 0.503202, 0.525294, 0.564497, 0.615424, 0.698269, 0.836364, 1.06624, 1.44901", \
            "0.637772, 0.667255, 0.689444, 0.728673, 0.779574, 0.862407, 1.00054, 1.2304, 1.61319", \
            "0.865792, 0.896133, 0.918535, 0.957849, 1.00875, 1.09156, 1.22974, 1.4596, 1.84247" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0385663, 0.0671837, 0.090705, 0.135366, 0.20036, 0.313173, 0.508201, 0.83649, 1.38478", \
            "0.0385666, 0.0671875, 0.0907065, 0.135387, 0.200369, 0.313147, 0.508198, 0.836581, 1.38478", \
            "0.0385676, 0.067187, 0.0907052, 0.135389, 0.200361, 0.313197, 0.508198, 0.836549, 1.38482", \
            "0.0385877, 0.0672028, 0.0907259, 0.135415, 0.20035, 0.313194, 0.508247, 0.836577, 1.38484", \
            "0.0387676, 0.0673202, 0.0907976, 0.135443, 0.200371, 0.313212, 0.508259, 0.836652, 1.38487", \
            "0.0392283, 0.0676516, 0.0910433, 0.135614, 0.200482, 0.313268, 0.508262, 0.836612, 1.38483", \
            "0.040439, 0.0684122, 0.0915736, 0.135898, 0.200658, 0.31337, 0.508403, 0.836712, 1.38493" \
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
