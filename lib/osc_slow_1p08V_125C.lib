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
    area : 19.9584;
    cell_leakage_power : 1464.22;
    leakage_power () {
      when : "!A&!B";
      value : 1179.25;
    }
    leakage_power () {
      when : "!A&B";
      value : 1694.68;
    }
    leakage_power () {
      when : "A&!B";
      value : 1538.28;
    }
    leakage_power () {
      when : "A&B";
      value : 1444.66;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00557398;
      rise_capacitance : 0.00559989;
      fall_capacitance : 0.00554808;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00456172;
      rise_capacitance : 0.00457739;
      fall_capacitance : 0.00454605;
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
            "0.146315, 0.266041, 0.446701, 0.943943, 1.46153", \
            "0.175373, 0.295209, 0.476001, 0.973317, 1.49093", \
            "0.266648, 0.387723, 0.568654, 1.06627, 1.58397", \
            "0.470462, 0.625999, 0.808662, 1.30693, 1.8243", \
            "0.622326, 0.820791, 1.00809, 1.50512, 2.02363" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0422235, 0.17432, 0.422678, 1.1331, 1.87421", \
            "0.0422534, 0.174303, 0.422677, 1.1331, 1.87425", \
            "0.0480204, 0.174865, 0.422692, 1.1331, 1.87425", \
            "0.0878651, 0.197935, 0.429789, 1.1353, 1.87477", \
            "0.124183, 0.234915, 0.440312, 1.1393, 1.87854" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.115846, 0.217304, 0.372286, 0.794738, 1.23453", \
            "0.149636, 0.251444, 0.406545, 0.82904, 1.26884", \
            "0.244996, 0.350084, 0.505138, 0.92784, 1.36769", \
            "0.439437, 0.580321, 0.739057, 1.16227, 1.60146", \
            "0.576199, 0.757646, 0.924206, 1.3464, 1.78636" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0330725, 0.143175, 0.340137, 0.904548, 1.49526", \
            "0.0331362, 0.143171, 0.340096, 0.904576, 1.49529", \
            "0.0405955, 0.144066, 0.339861, 0.904574, 1.49529", \
            "0.0793305, 0.172311, 0.349667, 0.90729, 1.49636", \
            "0.115878, 0.211234, 0.365088, 0.912148, 1.50046" \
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
            "0.14491, 0.264558, 0.445309, 0.942679, 1.46031", \
            "0.176503, 0.296489, 0.477314, 0.974709, 1.49236", \
            "0.2627, 0.383597, 0.56458, 1.0622, 1.57991", \
            "0.470326, 0.61834, 0.801203, 1.29868, 1.81615", \
            "0.633048, 0.817194, 1.00489, 1.50183, 2.01941" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0422584, 0.174319, 0.422662, 1.13305, 1.87421", \
            "0.0422416, 0.174276, 0.422664, 1.13308, 1.87423", \
            "0.0459341, 0.174765, 0.42267, 1.1331, 1.87422", \
            "0.0766473, 0.193094, 0.427848, 1.13408, 1.87447", \
            "0.108741, 0.223067, 0.437814, 1.13679, 1.87636" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.116773, 0.219652, 0.374453, 0.797297, 1.23726", \
            "0.151826, 0.255089, 0.409989, 0.832877, 1.27285", \
            "0.249853, 0.355199, 0.510239, 0.933325, 1.37335", \
            "0.458005, 0.596666, 0.754496, 1.17713, 1.61667", \
            "0.606547, 0.783253, 0.948196, 1.37007, 1.80958" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0342012, 0.143421, 0.339934, 0.905002, 1.4957", \
            "0.0342456, 0.143426, 0.339945, 0.905003, 1.49571", \
            "0.0403141, 0.144133, 0.33992, 0.905017, 1.49571", \
            "0.0779703, 0.169641, 0.347895, 0.906758, 1.49647", \
            "0.113157, 0.20566, 0.362361, 0.910757, 1.49929" \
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
            "0.00530696, 0.00567236, 0.00574965, 0.00577825, 0.00578474", \
            "0.00516895, 0.00551309, 0.00560005, 0.00563554, 0.00564339", \
            "0.0050345, 0.0053211, 0.00543014, 0.00549204, 0.00550802", \
            "0.00542197, 0.00555701, 0.00566769, 0.00575713, 0.00578737", \
            "0.00627884, 0.00624531, 0.00633511, 0.00642695, 0.0064634" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00870102, 0.00906315, 0.00913542, 0.00917472, 0.00918729", \
            "0.00853646, 0.00888513, 0.00896938, 0.00901208, 0.00902525", \
            "0.00833079, 0.00863529, 0.00875404, 0.00881867, 0.00883722", \
            "0.00864959, 0.00879008, 0.00891878, 0.009017, 0.00904787", \
            "0.00945815, 0.0094226, 0.0095263, 0.00963066, 0.00966849" \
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
            "0.00512639, 0.00547752, 0.00555042, 0.00557012, 0.0055702", \
            "0.00504828, 0.00539595, 0.00547829, 0.00550552, 0.00550759", \
            "0.00497404, 0.00528048, 0.00538325, 0.00543226, 0.00544142", \
            "0.00519935, 0.00537831, 0.00549031, 0.00557346, 0.0055979", \
            "0.0058609, 0.00590021, 0.00599593, 0.00608407, 0.00611633" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0083697, 0.00874749, 0.00883689, 0.00888084, 0.00889465", \
            "0.00829509, 0.00866136, 0.00875877, 0.00880751, 0.00882254", \
            "0.00823659, 0.00855397, 0.00867929, 0.00875148, 0.0087733", \
            "0.00866437, 0.00881234, 0.00894631, 0.00905309, 0.0090889", \
            "0.00949714, 0.0094695, 0.00957739, 0.00968868, 0.00973136" \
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
            "0.122583, 0.229255, 0.4087, 0.90576, 1.42331", \
            "0.155298, 0.262132, 0.441735, 0.938874, 1.45644", \
            "0.238285, 0.346812, 0.52656, 1.02395, 1.54158", \
            "0.41928, 0.548857, 0.729583, 1.22737, 1.7447", \
            "0.555385, 0.714565, 0.898519, 1.39586, 1.9137" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0335503, 0.165627, 0.419994, 1.13134, 1.8725", \
            "0.0335482, 0.165628, 0.419998, 1.13136, 1.87252", \
            "0.0379134, 0.166224, 0.420005, 1.13136, 1.87252", \
            "0.0665346, 0.179988, 0.424642, 1.13303, 1.87308", \
            "0.0958211, 0.20462, 0.433211, 1.13648, 1.87574" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.140769, 0.240759, 0.3952, 0.81888, 1.25923", \
            "0.16789, 0.268138, 0.422664, 0.846385, 1.28674", \
            "0.251112, 0.353205, 0.507995, 0.931913, 1.37233", \
            "0.418427, 0.537542, 0.693962, 1.12019, 1.56032", \
            "0.529042, 0.669755, 0.82809, 1.25262, 1.69428" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0362692, 0.140897, 0.341464, 0.907941, 1.49867", \
            "0.0362694, 0.140869, 0.341459, 0.90799, 1.4987", \
            "0.0410758, 0.142015, 0.341669, 0.90804, 1.49873", \
            "0.0707192, 0.157277, 0.348987, 0.912406, 1.50118", \
            "0.0980907, 0.178389, 0.3568, 0.916511, 1.50633" \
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
            "0.21325, 0.312972, 0.49169, 0.988898, 1.50664", \
            "0.246672, 0.346773, 0.525493, 1.0227, 1.54044", \
            "0.341197, 0.439917, 0.618604, 1.11579, 1.63352", \
            "0.563733, 0.647673, 0.823993, 1.32024, 1.83792", \
            "0.728909, 0.800619, 0.974944, 1.46987, 1.98678" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0355589, 0.16666, 0.420731, 1.13191, 1.87305", \
            "0.0355565, 0.166667, 0.420747, 1.13195, 1.87308", \
            "0.035957, 0.166759, 0.420744, 1.13194, 1.87307", \
            "0.0417808, 0.167577, 0.420263, 1.13192, 1.87345", \
            "0.0518116, 0.169873, 0.421286, 1.13114, 1.87266" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.225584, 0.307723, 0.459081, 0.881089, 1.32079", \
            "0.254381, 0.33693, 0.488249, 0.910263, 1.34997", \
            "0.346294, 0.428199, 0.579467, 1.00145, 1.44116", \
            "0.585637, 0.653877, 0.802634, 1.223, 1.66252", \
            "0.772544, 0.829518, 0.976369, 1.39583, 1.83445" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0310067, 0.134192, 0.336306, 0.903205, 1.4939", \
            "0.0310241, 0.134163, 0.336315, 0.903196, 1.49393", \
            "0.0314155, 0.134249, 0.336314, 0.903206, 1.49393", \
            "0.0388368, 0.135596, 0.335599, 0.902484, 1.49369", \
            "0.049042, 0.13916, 0.337152, 0.902072, 1.49262" \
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
            "0.129945, 0.23735, 0.417435, 0.915086, 1.4329", \
            "0.163874, 0.271666, 0.451798, 0.949499, 1.46732", \
            "0.250495, 0.359183, 0.539479, 1.03737, 1.55526", \
            "0.450819, 0.577942, 0.758692, 1.2565, 1.77423", \
            "0.605899, 0.759154, 0.942303, 1.43977, 1.95752" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0346471, 0.166434, 0.420673, 1.13195, 1.87307", \
            "0.0346666, 0.166424, 0.420663, 1.13196, 1.87307", \
            "0.0378382, 0.166881, 0.420746, 1.13198, 1.87311", \
            "0.064034, 0.178555, 0.424292, 1.13316, 1.87365", \
            "0.0909794, 0.199469, 0.431574, 1.13591, 1.87559" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.14328, 0.243285, 0.397784, 0.821504, 1.26186", \
            "0.17285, 0.273198, 0.427751, 0.851492, 1.29185", \
            "0.247138, 0.348969, 0.503767, 0.927656, 1.36806", \
            "0.405372, 0.524492, 0.681522, 1.10599, 1.54619", \
            "0.512915, 0.653134, 0.814148, 1.23866, 1.67924" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0362718, 0.140861, 0.341407, 0.907932, 1.49866", \
            "0.0362605, 0.140946, 0.341467, 0.907998, 1.4987", \
            "0.0395421, 0.141769, 0.341654, 0.908048, 1.49874", \
            "0.0627581, 0.155985, 0.347474, 0.910191, 1.49995", \
            "0.0872434, 0.175983, 0.356827, 0.913986, 1.50302" \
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
            "0.204229, 0.302925, 0.481352, 0.978098, 1.4956", \
            "0.239075, 0.338258, 0.516699, 1.01344, 1.53094", \
            "0.337732, 0.435871, 0.61428, 1.11105, 1.62855", \
            "0.572056, 0.657392, 0.833937, 1.3299, 1.84727", \
            "0.74604, 0.820508, 0.995258, 1.49028, 2.00726" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0349405, 0.165848, 0.420057, 1.13134, 1.8725", \
            "0.0349801, 0.165848, 0.420069, 1.13135, 1.8725", \
            "0.0352963, 0.165973, 0.42005, 1.13136, 1.8725", \
            "0.0422894, 0.167153, 0.420074, 1.13121, 1.87249", \
            "0.052658, 0.169393, 0.420947, 1.131, 1.87218" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.224128, 0.306214, 0.457491, 0.879367, 1.31899", \
            "0.255742, 0.338302, 0.489574, 0.911507, 1.35117", \
            "0.343325, 0.42545, 0.576684, 0.998614, 1.43828", \
            "0.57701, 0.650011, 0.799926, 1.22132, 1.66087", \
            "0.769982, 0.833046, 0.98115, 1.40162, 1.84097" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0309896, 0.134137, 0.336251, 0.903019, 1.49372", \
            "0.031009, 0.134124, 0.336304, 0.903148, 1.49385", \
            "0.031187, 0.134145, 0.336319, 0.903183, 1.49387", \
            "0.0367124, 0.135533, 0.336519, 0.903204, 1.49391", \
            "0.0449659, 0.137978, 0.337185, 0.903202, 1.49392" \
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
            "0.00317906, 0.00361351, 0.00370481, 0.00374764, 0.00376451", \
            "0.00294921, 0.00334165, 0.00345352, 0.00350752, 0.00352574", \
            "0.00280008, 0.00312201, 0.00326877, 0.00336283, 0.00339256", \
            "0.00324813, 0.00339204, 0.00354229, 0.00368453, 0.00373751", \
            "0.00453569, 0.00450893, 0.00462178, 0.00476762, 0.00483279" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0101014, 0.0105251, 0.0106418, 0.0107212, 0.0107536", \
            "0.0098901, 0.0102875, 0.0104179, 0.0105046, 0.0105386", \
            "0.00987533, 0.0101866, 0.0103549, 0.0104759, 0.0105197", \
            "0.0108168, 0.0109024, 0.011062, 0.0112187, 0.0112791", \
            "0.0124432, 0.0123254, 0.0124419, 0.0125978, 0.0126662" \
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
            "0.00870102, 0.00906315, 0.00913542, 0.00917472, 0.00918729", \
            "0.00853646, 0.00888513, 0.00896938, 0.00901208, 0.00902525", \
            "0.00833079, 0.00863529, 0.00875404, 0.00881867, 0.00883722", \
            "0.00864959, 0.00879008, 0.00891878, 0.009017, 0.00904787", \
            "0.00945815, 0.0094226, 0.0095263, 0.00963066, 0.00966849" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00530696, 0.00567236, 0.00574965, 0.00577825, 0.00578474", \
            "0.00516895, 0.00551309, 0.00560005, 0.00563554, 0.00564339", \
            "0.0050345, 0.0053211, 0.00543014, 0.00549204, 0.00550802", \
            "0.00542197, 0.00555701, 0.00566769, 0.00575713, 0.00578737", \
            "0.00627884, 0.00624531, 0.00633511, 0.00642695, 0.0064634" \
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
            "0.00445664, 0.00482838, 0.00493617, 0.00499339, 0.00501171", \
            "0.00435439, 0.00470975, 0.00482574, 0.00488842, 0.00490775", \
            "0.00429358, 0.00458336, 0.00472299, 0.00481504, 0.0048439", \
            "0.00473521, 0.00484964, 0.00498509, 0.00511738, 0.0051673", \
            "0.00595939, 0.00590948, 0.0060044, 0.0061345, 0.00619464" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00950989, 0.00994555, 0.0100893, 0.0102001, 0.0102479", \
            "0.00941026, 0.00982622, 0.00996761, 0.0100738, 0.0101198", \
            "0.00935512, 0.0097086, 0.00987487, 0.00999831, 0.010048", \
            "0.00984185, 0.0099918, 0.0101647, 0.0103259, 0.0103899", \
            "0.0111551, 0.0111202, 0.0112549, 0.0114207, 0.0114936" \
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
            "0.0083697, 0.00874749, 0.00883689, 0.00888084, 0.00889465", \
            "0.00829509, 0.00866136, 0.00875877, 0.00880751, 0.00882254", \
            "0.00823659, 0.00855397, 0.00867929, 0.00875148, 0.0087733", \
            "0.00866437, 0.00881234, 0.00894631, 0.00905309, 0.0090889", \
            "0.00949714, 0.0094695, 0.00957739, 0.00968868, 0.00973136" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00512639, 0.00547752, 0.00555042, 0.00557012, 0.0055702", \
            "0.00504828, 0.00539595, 0.00547829, 0.00550552, 0.00550759", \
            "0.00497404, 0.00528048, 0.00538325, 0.00543226, 0.00544142", \
            "0.00519935, 0.00537831, 0.00549031, 0.00557346, 0.0055979", \
            "0.0058609, 0.00590021, 0.00599593, 0.00608407, 0.00611633" \
          );
        }
      }
    }
  }
}
