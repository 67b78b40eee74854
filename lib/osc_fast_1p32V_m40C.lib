/* Written by `oscell lib fast_1p32V_m40C osc_pg_1` from the runs of `oscell char CELL --corner fast_1p32V_m40C`
   on build/extracted/CELL.spice, the netlist of `signoff extract`. Do not edit. */
library (osc_fast_1p32V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_m40C;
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
    area : 19.9584;
    cell_leakage_power : 441.418;
    leakage_power () {
      when : "!A&!B";
      value : 516.765;
    }
    leakage_power () {
      when : "!A&B";
      value : 434.83;
    }
    leakage_power () {
      when : "A&!B";
      value : 498.302;
    }
    leakage_power () {
      when : "A&B";
      value : 315.776;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00606703;
      rise_capacitance : 0.00609207;
      fall_capacitance : 0.00604198;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00498967;
      rise_capacitance : 0.00500125;
      fall_capacitance : 0.0049781;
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
            "0.0601936, 0.109911, 0.183416, 0.384736, 0.594296", \
            "0.0882318, 0.13814, 0.211675, 0.413111, 0.622694", \
            "0.139279, 0.196527, 0.270943, 0.472403, 0.681963", \
            "0.23782, 0.318895, 0.397333, 0.599041, 0.808863", \
            "0.317312, 0.419948, 0.508987, 0.714977, 0.926008" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0178197, 0.0729898, 0.175337, 0.469509, 0.776837", \
            "0.0189274, 0.0731728, 0.175265, 0.469539, 0.77684", \
            "0.0282172, 0.0785605, 0.177088, 0.469759, 0.776891", \
            "0.0500521, 0.102127, 0.185653, 0.472475, 0.779132", \
            "0.070912, 0.131982, 0.204135, 0.480739, 0.784415" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0484833, 0.0890759, 0.151369, 0.319865, 0.495269", \
            "0.0775804, 0.119315, 0.181561, 0.350122, 0.525544", \
            "0.122521, 0.172772, 0.236187, 0.404848, 0.58018", \
            "0.194708, 0.269182, 0.339233, 0.508669, 0.684102", \
            "0.238163, 0.334113, 0.415598, 0.590707, 0.768192" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0134675, 0.0590351, 0.140449, 0.373092, 0.617169", \
            "0.0154729, 0.0594156, 0.140419, 0.373129, 0.617178", \
            "0.0245073, 0.0660865, 0.142823, 0.373661, 0.617225", \
            "0.0464776, 0.0918497, 0.154645, 0.377178, 0.619888", \
            "0.0678892, 0.121113, 0.174948, 0.388013, 0.627237" \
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
            "0.0608759, 0.110769, 0.184295, 0.385639, 0.595232", \
            "0.0849314, 0.135011, 0.208635, 0.410057, 0.619646", \
            "0.130088, 0.186133, 0.260407, 0.461875, 0.671445", \
            "0.219798, 0.296837, 0.375817, 0.578053, 0.787654", \
            "0.288774, 0.385484, 0.47405, 0.682008, 0.893627" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.017872, 0.0730404, 0.175312, 0.469456, 0.776837", \
            "0.0186301, 0.0731149, 0.175349, 0.46946, 0.776835", \
            "0.0254905, 0.0775558, 0.176574, 0.469699, 0.776882", \
            "0.0446359, 0.0978334, 0.185302, 0.472098, 0.7783", \
            "0.0625727, 0.123539, 0.20224, 0.481876, 0.784963" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0497692, 0.0911174, 0.15326, 0.321854, 0.497308", \
            "0.0798271, 0.121904, 0.184081, 0.352774, 0.528247", \
            "0.129176, 0.179079, 0.242107, 0.410773, 0.586166", \
            "0.212968, 0.284991, 0.353625, 0.522739, 0.698129", \
            "0.271291, 0.362485, 0.440615, 0.613749, 0.790505" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0139824, 0.0593871, 0.140345, 0.373198, 0.617289", \
            "0.0153864, 0.0594475, 0.140329, 0.373241, 0.617323", \
            "0.0243887, 0.0653975, 0.142137, 0.373622, 0.617387", \
            "0.0450034, 0.0882949, 0.152543, 0.376599, 0.619409", \
            "0.0643171, 0.114076, 0.169261, 0.384822, 0.625052" \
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
            "0.00780792, 0.00828175, 0.00842591, 0.00850173, 0.00852143", \
            "0.00763195, 0.00799453, 0.00816319, 0.00826796, 0.00829778", \
            "0.00844948, 0.0085217, 0.00865874, 0.00877928, 0.00882104", \
            "0.0135455, 0.012762, 0.0127404, 0.012806, 0.0128477", \
            "0.0210657, 0.0194354, 0.0191618, 0.0190668, 0.0190629" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.012706, 0.013154, 0.013286, 0.0133744, 0.0134029", \
            "0.012396, 0.0127822, 0.0129542, 0.0130631, 0.0130988", \
            "0.0131385, 0.013256, 0.0134211, 0.013546, 0.0135882", \
            "0.0181563, 0.0173853, 0.0174042, 0.0174931, 0.0175364", \
            "0.0254104, 0.0237601, 0.0235387, 0.0235079, 0.023523" \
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
            "0.00743325, 0.00789224, 0.00800565, 0.0080449, 0.00805024", \
            "0.00731366, 0.00770444, 0.0078477, 0.00791325, 0.00792722", \
            "0.00790842, 0.00807138, 0.00821345, 0.00831271, 0.00833999", \
            "0.0124467, 0.0118875, 0.0118974, 0.0119644, 0.011999", \
            "0.0191795, 0.0178877, 0.017708, 0.0176697, 0.0176798" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.012525, 0.0130027, 0.0131291, 0.0131907, 0.0132093", \
            "0.012488, 0.0128957, 0.0130608, 0.0131495, 0.0131753", \
            "0.0134261, 0.0135476, 0.0137137, 0.0138352, 0.0138734", \
            "0.0185559, 0.0178258, 0.0178488, 0.0179416, 0.0179857", \
            "0.0256955, 0.0241481, 0.0239508, 0.0239324, 0.0239527" \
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
            "0.0530823, 0.0973176, 0.16987, 0.371005, 0.580527", \
            "0.076742, 0.121653, 0.194327, 0.395591, 0.605117", \
            "0.115607, 0.165628, 0.239038, 0.440503, 0.650015", \
            "0.190359, 0.258773, 0.33661, 0.539872, 0.749674", \
            "0.249708, 0.334144, 0.421239, 0.632191, 0.845313" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0138282, 0.0683941, 0.173347, 0.46818, 0.775553", \
            "0.0149005, 0.0686009, 0.173325, 0.468262, 0.775597", \
            "0.0212859, 0.0718293, 0.174599, 0.468575, 0.775602", \
            "0.0385613, 0.0894469, 0.183281, 0.472012, 0.777796", \
            "0.0538293, 0.111253, 0.200238, 0.484879, 0.78721" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0587623, 0.0996848, 0.161293, 0.330093, 0.505611", \
            "0.0840017, 0.125471, 0.187214, 0.356077, 0.531611", \
            "0.125931, 0.171906, 0.234714, 0.404334, 0.579858", \
            "0.195952, 0.25509, 0.320456, 0.491027, 0.667293", \
            "0.242285, 0.314107, 0.385687, 0.560943, 0.739457" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0144787, 0.057825, 0.139873, 0.373651, 0.617642", \
            "0.0156134, 0.0581417, 0.139951, 0.373696, 0.617664", \
            "0.0224579, 0.0620058, 0.142549, 0.374686, 0.617862", \
            "0.0385294, 0.0758438, 0.148984, 0.378279, 0.62174", \
            "0.053419, 0.0936818, 0.161824, 0.387847, 0.628894" \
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
            "0.0876301, 0.129593, 0.202152, 0.403507, 0.613143", \
            "0.115529, 0.157731, 0.230222, 0.431575, 0.641226", \
            "0.166961, 0.205435, 0.277178, 0.47842, 0.688018", \
            "0.254949, 0.286054, 0.35676, 0.557063, 0.766275", \
            "0.310486, 0.336179, 0.405159, 0.604832, 0.813936" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0149032, 0.0686454, 0.173626, 0.468264, 0.775661", \
            "0.0150464, 0.0688771, 0.173598, 0.468313, 0.775672", \
            "0.0159563, 0.06873, 0.173432, 0.468521, 0.775759", \
            "0.0212536, 0.0703805, 0.174108, 0.468072, 0.775309", \
            "0.0267185, 0.0723302, 0.174761, 0.468573, 0.775533" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0912902, 0.125364, 0.185848, 0.35424, 0.529634", \
            "0.118763, 0.153045, 0.213503, 0.381911, 0.557313", \
            "0.177299, 0.208683, 0.268375, 0.436457, 0.611822", \
            "0.295131, 0.320122, 0.379128, 0.546681, 0.721642", \
            "0.39085, 0.410267, 0.468615, 0.636589, 0.811335" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0126232, 0.0550367, 0.138125, 0.372143, 0.616161", \
            "0.0127411, 0.0549688, 0.138104, 0.372116, 0.616168", \
            "0.0142585, 0.0553685, 0.137843, 0.372143, 0.616256", \
            "0.0197992, 0.0579578, 0.139218, 0.372055, 0.615604", \
            "0.0248851, 0.0610113, 0.141707, 0.373635, 0.616275" \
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
            "0.0556227, 0.100345, 0.173266, 0.374661, 0.58427", \
            "0.0806241, 0.125772, 0.198763, 0.400225, 0.609844", \
            "0.124445, 0.174126, 0.247446, 0.449017, 0.65865", \
            "0.215518, 0.281113, 0.357599, 0.560119, 0.769859", \
            "0.29608, 0.37595, 0.459336, 0.667163, 0.878911" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0144559, 0.0684873, 0.173597, 0.468332, 0.775668", \
            "0.0151801, 0.0686338, 0.173615, 0.468405, 0.775731", \
            "0.0210891, 0.0717015, 0.17446, 0.468666, 0.775814", \
            "0.036675, 0.0861025, 0.181063, 0.471095, 0.777316", \
            "0.0502215, 0.104421, 0.193983, 0.480072, 0.783737" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0594389, 0.100572, 0.16227, 0.33114, 0.506681", \
            "0.0801549, 0.12181, 0.183565, 0.352492, 0.528053", \
            "0.1145, 0.160566, 0.223137, 0.392334, 0.567883", \
            "0.170819, 0.22993, 0.296805, 0.468023, 0.643999", \
            "0.200571, 0.271708, 0.345438, 0.523193, 0.702429" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0145007, 0.0578863, 0.139896, 0.373659, 0.617587", \
            "0.0152982, 0.0579714, 0.139979, 0.373657, 0.617679", \
            "0.0205538, 0.0616791, 0.141541, 0.374182, 0.617817", \
            "0.0344601, 0.074984, 0.149668, 0.378173, 0.620512", \
            "0.0470976, 0.091047, 0.163071, 0.389739, 0.629993" \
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
            "0.0847607, 0.126294, 0.198587, 0.399713, 0.609247", \
            "0.114596, 0.156369, 0.22872, 0.429846, 0.639377", \
            "0.169912, 0.208756, 0.280583, 0.481593, 0.69109", \
            "0.267532, 0.299973, 0.37084, 0.571227, 0.78052", \
            "0.336225, 0.363858, 0.433333, 0.633159, 0.84232" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0145199, 0.0685866, 0.173349, 0.468137, 0.77554", \
            "0.0145777, 0.0684062, 0.173415, 0.468182, 0.775557", \
            "0.0160354, 0.0689229, 0.173368, 0.468207, 0.775548", \
            "0.021401, 0.0704185, 0.173982, 0.468149, 0.775375", \
            "0.0265624, 0.0719157, 0.1745, 0.468458, 0.775563" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.092027, 0.126184, 0.186556, 0.354823, 0.530188", \
            "0.116221, 0.150494, 0.210856, 0.379131, 0.554487", \
            "0.166771, 0.199365, 0.259464, 0.427619, 0.60295", \
            "0.272883, 0.30015, 0.359272, 0.526886, 0.702059", \
            "0.356215, 0.378574, 0.436452, 0.60339, 0.778384" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0125364, 0.0550149, 0.138118, 0.372041, 0.616148", \
            "0.0126604, 0.0550519, 0.138125, 0.372076, 0.616153", \
            "0.0138258, 0.0554815, 0.138171, 0.372171, 0.616233", \
            "0.0185179, 0.0573427, 0.13869, 0.372187, 0.616171", \
            "0.0230567, 0.0596217, 0.139387, 0.372495, 0.616355" \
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
            "0.00444372, 0.0049736, 0.00503056, 0.00502997, 0.00503174", \
            "0.00404931, 0.00444, 0.00457843, 0.00462646, 0.00463531", \
            "0.00497793, 0.00505634, 0.00522356, 0.00534517, 0.00537587", \
            "0.0135628, 0.012752, 0.0127189, 0.0128117, 0.0128684", \
            "0.0264217, 0.0247497, 0.0244664, 0.0244133, 0.0244406" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0152066, 0.0156407, 0.0157243, 0.0157726, 0.0157954", \
            "0.0151462, 0.0154651, 0.0156155, 0.0157001, 0.0157299", \
            "0.0169481, 0.0169051, 0.0170639, 0.017195, 0.0172374", \
            "0.0263823, 0.0253852, 0.0253555, 0.0254549, 0.0255115", \
            "0.0395659, 0.0376265, 0.0373406, 0.0373073, 0.037341" \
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
            "0.012706, 0.013154, 0.013286, 0.0133744, 0.0134029", \
            "0.012396, 0.0127822, 0.0129542, 0.0130631, 0.0130988", \
            "0.0131385, 0.013256, 0.0134211, 0.013546, 0.0135882", \
            "0.0181563, 0.0173853, 0.0174042, 0.0174931, 0.0175364", \
            "0.0254104, 0.0237601, 0.0235387, 0.0235079, 0.023523" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00780792, 0.00828175, 0.00842591, 0.00850173, 0.00852143", \
            "0.00763195, 0.00799453, 0.00816319, 0.00826796, 0.00829778", \
            "0.00844948, 0.0085217, 0.00865874, 0.00877928, 0.00882104", \
            "0.0135455, 0.012762, 0.0127404, 0.012806, 0.0128477", \
            "0.0210657, 0.0194354, 0.0191618, 0.0190668, 0.0190629" \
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
            "0.0059163, 0.00637349, 0.00651442, 0.00658413, 0.00660408", \
            "0.00581124, 0.00616452, 0.00633377, 0.0064331, 0.00646134", \
            "0.00680727, 0.0068367, 0.00699725, 0.00713998, 0.00718786", \
            "0.015273, 0.0144605, 0.0143976, 0.0144733, 0.0145304", \
            "0.0277777, 0.0261855, 0.0258719, 0.0257914, 0.0258108" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0146935, 0.0152068, 0.0153759, 0.0154919, 0.0155394", \
            "0.0146047, 0.0150219, 0.0152136, 0.0153442, 0.0153948", \
            "0.0158368, 0.0159336, 0.0161304, 0.0162977, 0.0163604", \
            "0.0245361, 0.0238032, 0.0238344, 0.0239747, 0.0240491", \
            "0.0369711, 0.0354436, 0.0352619, 0.0352935, 0.0353494" \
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
            "0.012525, 0.0130027, 0.0131291, 0.0131907, 0.0132093", \
            "0.012488, 0.0128957, 0.0130608, 0.0131495, 0.0131753", \
            "0.0134261, 0.0135476, 0.0137137, 0.0138352, 0.0138734", \
            "0.0185559, 0.0178258, 0.0178488, 0.0179416, 0.0179857", \
            "0.0256955, 0.0241481, 0.0239508, 0.0239324, 0.0239527" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00743325, 0.00789224, 0.00800565, 0.0080449, 0.00805024", \
            "0.00731366, 0.00770444, 0.0078477, 0.00791325, 0.00792722", \
            "0.00790842, 0.00807138, 0.00821345, 0.00831271, 0.00833999", \
            "0.0124467, 0.0118875, 0.0118974, 0.0119644, 0.011999", \
            "0.0191795, 0.0178877, 0.017708, 0.0176697, 0.0176798" \
          );
        }
      }
    }
  }
}
