/* Written by `oscell lib slow_1p08V_125C osc_pg_1` from the runs of `oscell char CELL --corner slow_1p08V_125C`
   on build/extracted/CELL.spice, the netlist of `signoff extract`. Do not edit. */
library (osc_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5074;
  default_max_capacitance : 0.3;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  cell (osc_pg_1) {
    area : 23.5872;
    cell_leakage_power : 1464.22;
    leakage_power () {
      when : "!A&!B";
      value : 1179.25;
    }
    leakage_power () {
      when : "!A&B";
      value : 1694.69;
    }
    leakage_power () {
      when : "A&!B";
      value : 1538.29;
    }
    leakage_power () {
      when : "A&B";
      value : 1444.66;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00490962;
      rise_capacitance : 0.00493637;
      fall_capacitance : 0.00488287;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00457825;
      rise_capacitance : 0.00459409;
      fall_capacitance : 0.00456241;
      max_transition : 2.5074;
    }
    pin (G) {
      direction : output;
      function : "(A&B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "(B == 1'b1)";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.13475, 0.254468, 0.434895, 0.932084, 1.44967", \
            "0.164048, 0.28392, 0.464465, 0.961715, 1.47932", \
            "0.253854, 0.376005, 0.556594, 1.05406, 1.57174", \
            "0.448098, 0.607906, 0.790621, 1.28896, 1.80635", \
            "0.592164, 0.797314, 0.985178, 1.48254, 2.00116" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0380912, 0.170565, 0.418798, 1.1293, 1.87043", \
            "0.0380885, 0.170663, 0.418815, 1.12932, 1.87048", \
            "0.0443511, 0.171264, 0.418799, 1.12931, 1.87047", \
            "0.0812314, 0.194031, 0.425486, 1.13149, 1.87107", \
            "0.114037, 0.230156, 0.435124, 1.13503, 1.87454" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.106512, 0.207685, 0.362771, 0.785157, 1.22494", \
            "0.140475, 0.24201, 0.397182, 0.819616, 1.2594", \
            "0.233613, 0.339544, 0.494518, 0.917092, 1.35692", \
            "0.418173, 0.562786, 0.721744, 1.14508, 1.58436", \
            "0.546861, 0.734589, 0.901801, 1.32428, 1.76441" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0296005, 0.140199, 0.336907, 0.901187, 1.49191", \
            "0.0296925, 0.140151, 0.336886, 0.901204, 1.49192", \
            "0.0375199, 0.141385, 0.336586, 0.90119, 1.49191", \
            "0.0732616, 0.168948, 0.345764, 0.903813, 1.49302", \
            "0.106235, 0.207077, 0.359998, 0.907893, 1.4967" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "(A == 1'b1)";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.134453, 0.254077, 0.434508, 0.931723, 1.44933", \
            "0.166104, 0.286077, 0.466576, 0.963813, 1.48142", \
            "0.2513, 0.372859, 0.553478, 1.05088, 1.56854", \
            "0.450928, 0.602388, 0.785147, 1.28258, 1.80003", \
            "0.606097, 0.796187, 0.984207, 1.48128, 1.99896" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0380983, 0.170565, 0.418801, 1.1293, 1.87045", \
            "0.0381019, 0.170672, 0.418823, 1.12932, 1.87046", \
            "0.0421404, 0.171151, 0.41884, 1.12931, 1.87046", \
            "0.0711144, 0.189331, 0.423702, 1.13026, 1.87072", \
            "0.100359, 0.218756, 0.432919, 1.13262, 1.87244" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.108166, 0.210861, 0.365546, 0.788267, 1.2282", \
            "0.143266, 0.246364, 0.401125, 0.823886, 1.26383", \
            "0.23956, 0.345646, 0.500456, 0.92335, 1.36333", \
            "0.438606, 0.580795, 0.738735, 1.16147, 1.60106", \
            "0.579563, 0.762037, 0.927401, 1.34957, 1.78928" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0306712, 0.140431, 0.336625, 0.901611, 1.49232", \
            "0.0307301, 0.140423, 0.33662, 0.90161, 1.49232", \
            "0.0372567, 0.14112, 0.336579, 0.901629, 1.49234", \
            "0.0720124, 0.1661, 0.344069, 0.903289, 1.4931", \
            "0.10376, 0.201046, 0.35731, 0.906656, 1.49561" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0048835, 0.00519688, 0.00526239, 0.00528707, 0.00529273", \
            "0.00475527, 0.0050513, 0.00512431, 0.00515471, 0.0051617", \
            "0.00466541, 0.00490984, 0.00499928, 0.00504986, 0.00506334", \
            "0.00509635, 0.00519826, 0.00528807, 0.00535973, 0.00538404", \
            "0.00596609, 0.00591222, 0.0059822, 0.00605458, 0.00608336" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00793439, 0.00825049, 0.00831753, 0.00835261, 0.00836345", \
            "0.00777567, 0.00807886, 0.00815643, 0.00819522, 0.00820696", \
            "0.0076121, 0.00787125, 0.00797424, 0.00803146, 0.00804793", \
            "0.00796991, 0.00807675, 0.00818373, 0.00826663, 0.0082934", \
            "0.00878794, 0.00873367, 0.00881614, 0.00890136, 0.00893311" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00458288, 0.00488243, 0.00494004, 0.00495379, 0.00495215", \
            "0.00450572, 0.00480259, 0.00486898, 0.00489001, 0.00489095", \
            "0.00443745, 0.00469861, 0.00478222, 0.00482091, 0.00482771", \
            "0.00467764, 0.00481986, 0.00491078, 0.00497662, 0.00499539", \
            "0.00534783, 0.00535958, 0.00543485, 0.00550364, 0.00552837" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00791283, 0.00823744, 0.00831559, 0.00835524, 0.00836823", \
            "0.00783849, 0.00815302, 0.00823811, 0.00828176, 0.0082957", \
            "0.00779104, 0.00806083, 0.00816774, 0.00823042, 0.00824971", \
            "0.00823365, 0.0083461, 0.00845705, 0.00854635, 0.00857673", \
            "0.00906544, 0.00901713, 0.00910316, 0.00919391, 0.00922931" \
          );
        }
      }
    }
    pin (P) {
      direction : output;
      function : "(A^B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "(B == 1'b0)";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.117276, 0.223976, 0.403264, 0.900303, 1.41787", \
            "0.150577, 0.257539, 0.43694, 0.934017, 1.45159", \
            "0.233751, 0.342651, 0.522188, 1.01944, 1.53706", \
            "0.412608, 0.544617, 0.725215, 1.22265, 1.73998", \
            "0.546472, 0.709697, 0.894136, 1.39137, 1.90901" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0311976, 0.16292, 0.417272, 1.12862, 1.86979", \
            "0.0312068, 0.162965, 0.417299, 1.12865, 1.86982", \
            "0.0354373, 0.163568, 0.417314, 1.12865, 1.86982", \
            "0.0626358, 0.176882, 0.421214, 1.12989, 1.87023", \
            "0.0896797, 0.20107, 0.429521, 1.13275, 1.87227" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.133534, 0.234278, 0.388789, 0.812497, 1.25286", \
            "0.161519, 0.262559, 0.417149, 0.840898, 1.28126", \
            "0.244723, 0.347738, 0.502567, 0.926482, 1.3669", \
            "0.410527, 0.532158, 0.688587, 1.11424, 1.55448", \
            "0.519623, 0.664119, 0.823097, 1.24752, 1.68886" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0340521, 0.138492, 0.338857, 0.905186, 1.49586", \
            "0.0340704, 0.138635, 0.338856, 0.905227, 1.4959", \
            "0.0386887, 0.139759, 0.339087, 0.905278, 1.49593", \
            "0.0668505, 0.154225, 0.345546, 0.908893, 1.49802", \
            "0.0921432, 0.174703, 0.353306, 0.912411, 1.50216" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "(B == 1'b1)";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.203558, 0.305342, 0.484194, 0.9814, 1.49913", \
            "0.237032, 0.339234, 0.518089, 1.0153, 1.53302", \
            "0.330456, 0.431217, 0.610025, 1.10721, 1.62493", \
            "0.542794, 0.631735, 0.808828, 1.30554, 1.82327", \
            "0.699454, 0.779176, 0.954768, 1.45037, 1.96766" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.032866, 0.163976, 0.418, 1.12923, 1.87037", \
            "0.0328959, 0.163934, 0.418015, 1.12925, 1.87039", \
            "0.033237, 0.164035, 0.418024, 1.12926, 1.87039", \
            "0.0384185, 0.165144, 0.417978, 1.12951, 1.87083", \
            "0.0472404, 0.167275, 0.418846, 1.12899, 1.87051" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.212934, 0.29711, 0.44859, 0.870606, 1.31031", \
            "0.241998, 0.326604, 0.47805, 0.900071, 1.33977", \
            "0.333819, 0.41766, 0.569072, 0.991068, 1.43077", \
            "0.563616, 0.636921, 0.786457, 1.20732, 1.64687", \
            "0.741737, 0.807128, 0.955334, 1.37551, 1.81448" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0284302, 0.131865, 0.334077, 0.900988, 1.49168", \
            "0.0284602, 0.131907, 0.334049, 0.900976, 1.49171", \
            "0.0288296, 0.131923, 0.334083, 0.900988, 1.49172", \
            "0.0357711, 0.133484, 0.33372, 0.900549, 1.49156", \
            "0.0449932, 0.136879, 0.335152, 0.90039, 1.49096" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "(A == 1'b0)";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.127667, 0.235288, 0.415132, 0.912677, 1.43046", \
            "0.161422, 0.26946, 0.449351, 0.946916, 1.46471", \
            "0.247864, 0.357078, 0.537151, 1.03488, 1.55272", \
            "0.446119, 0.575597, 0.756432, 1.25426, 1.77198", \
            "0.599345, 0.756435, 0.940099, 1.43779, 1.95563" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0323178, 0.163689, 0.417935, 1.12921, 1.87035", \
            "0.0322909, 0.163715, 0.417948, 1.12923, 1.87036", \
            "0.035435, 0.164176, 0.417985, 1.12926, 1.87039", \
            "0.0603844, 0.175611, 0.421377, 1.13041, 1.87094", \
            "0.0853805, 0.1962, 0.428266, 1.1329, 1.87274" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.139966, 0.240748, 0.395257, 0.818977, 1.25934", \
            "0.16957, 0.270716, 0.425267, 0.848997, 1.28936", \
            "0.243784, 0.3466, 0.501383, 0.925236, 1.36563", \
            "0.400843, 0.522183, 0.679426, 1.10397, 1.54421", \
            "0.507064, 0.650643, 0.812209, 1.23697, 1.67763" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.03408, 0.138613, 0.338825, 0.905183, 1.49587", \
            "0.0340753, 0.138562, 0.33885, 0.905223, 1.49589", \
            "0.0372859, 0.139421, 0.339015, 0.90526, 1.49592", \
            "0.0594229, 0.153412, 0.344748, 0.907349, 1.49711", \
            "0.0822648, 0.172888, 0.353725, 0.910827, 1.49993" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "(A == 1'b1)";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.194983, 0.295599, 0.474151, 0.970948, 1.48845", \
            "0.229809, 0.330913, 0.509474, 1.00627, 1.52378", \
            "0.327197, 0.42721, 0.605738, 1.10255, 1.62007", \
            "0.552597, 0.642483, 0.81956, 1.31568, 1.83309", \
            "0.718741, 0.800535, 0.976332, 1.47173, 1.98879" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.032185, 0.163175, 0.417328, 1.12865, 1.86982", \
            "0.0322045, 0.163174, 0.417332, 1.12865, 1.86981", \
            "0.0325326, 0.16325, 0.417327, 1.12865, 1.86982", \
            "0.0387019, 0.164557, 0.417351, 1.1285, 1.8698", \
            "0.0478309, 0.166701, 0.418275, 1.12831, 1.86951" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.212578, 0.296744, 0.448193, 0.870135, 1.30978", \
            "0.244222, 0.32886, 0.480297, 0.902293, 1.34197", \
            "0.331254, 0.415453, 0.566865, 0.988858, 1.42855", \
            "0.557432, 0.634587, 0.784984, 1.20654, 1.64613", \
            "0.742434, 0.812464, 0.961542, 1.38236, 1.82179" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0284342, 0.131828, 0.334023, 0.900871, 1.49155", \
            "0.0284497, 0.131871, 0.334059, 0.900945, 1.49165", \
            "0.0286401, 0.131873, 0.334075, 0.900967, 1.49168", \
            "0.0338732, 0.133277, 0.334302, 0.900989, 1.49171", \
            "0.0414616, 0.135763, 0.334983, 0.900975, 1.49171" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00364071, 0.00401174, 0.00409204, 0.00413705, 0.00415548", \
            "0.00347729, 0.00381944, 0.00391346, 0.00396577, 0.00398525", \
            "0.00336588, 0.00365199, 0.00377608, 0.00385695, 0.00388476", \
            "0.00380612, 0.00392167, 0.00405379, 0.00417595, 0.00422132", \
            "0.00509276, 0.00504085, 0.00513778, 0.00526471, 0.00532043" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00883728, 0.00921756, 0.00933497, 0.0094187, 0.00945289", \
            "0.00868569, 0.00904489, 0.00917269, 0.00926289, 0.00929868", \
            "0.00872411, 0.00899957, 0.00915499, 0.00927265, 0.00931691", \
            "0.00969884, 0.00975172, 0.00989198, 0.0100361, 0.0100941", \
            "0.0113311, 0.0111863, 0.0112829, 0.0114213, 0.0114848" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00793439, 0.00825049, 0.00831753, 0.00835261, 0.00836345", \
            "0.00777567, 0.00807886, 0.00815643, 0.00819522, 0.00820696", \
            "0.0076121, 0.00787125, 0.00797424, 0.00803146, 0.00804793", \
            "0.00796991, 0.00807675, 0.00818373, 0.00826663, 0.0082934", \
            "0.00878794, 0.00873367, 0.00881614, 0.00890136, 0.00893311" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0048835, 0.00519688, 0.00526239, 0.00528707, 0.00529273", \
            "0.00475527, 0.0050513, 0.00512431, 0.00515471, 0.0051617", \
            "0.00466541, 0.00490984, 0.00499928, 0.00504986, 0.00506334", \
            "0.00509635, 0.00519826, 0.00528807, 0.00535973, 0.00538404", \
            "0.00596609, 0.00591222, 0.0059822, 0.00605458, 0.00608336" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0045726, 0.00489712, 0.00498197, 0.00502712, 0.00504255", \
            "0.00447358, 0.00478671, 0.00487809, 0.0049268, 0.00494267", \
            "0.00440707, 0.00466338, 0.00477944, 0.00485208, 0.00487509", \
            "0.00482725, 0.00491391, 0.00503144, 0.00514228, 0.00518265", \
            "0.00605173, 0.00597792, 0.00605757, 0.00616857, 0.00621838" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00883337, 0.00922827, 0.00936454, 0.00947371, 0.00952164", \
            "0.0087374, 0.00911315, 0.00924609, 0.00935061, 0.00939657", \
            "0.0086951, 0.00900884, 0.00916115, 0.00927897, 0.00932793", \
            "0.00919897, 0.00931312, 0.00946567, 0.0096132, 0.00967369", \
            "0.0105165, 0.0104505, 0.0105641, 0.0107115, 0.0107788" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00791283, 0.00823744, 0.00831559, 0.00835524, 0.00836823", \
            "0.00783849, 0.00815302, 0.00823811, 0.00828176, 0.0082957", \
            "0.00779104, 0.00806083, 0.00816774, 0.00823042, 0.00824971", \
            "0.00823365, 0.0083461, 0.00845705, 0.00854635, 0.00857673", \
            "0.00906544, 0.00901713, 0.00910316, 0.00919391, 0.00922931" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00458288, 0.00488243, 0.00494004, 0.00495379, 0.00495215", \
            "0.00450572, 0.00480259, 0.00486898, 0.00489001, 0.00489095", \
            "0.00443745, 0.00469861, 0.00478222, 0.00482091, 0.00482771", \
            "0.00467764, 0.00481986, 0.00491078, 0.00497662, 0.00499539", \
            "0.00534783, 0.00535958, 0.00543485, 0.00550364, 0.00552837" \
          );
        }
      }
    }
  }
}
