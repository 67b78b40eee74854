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
      capacitance : 0.00575445;
      rise_capacitance : 0.00578233;
      fall_capacitance : 0.00572658;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00457368;
      rise_capacitance : 0.00458884;
      fall_capacitance : 0.00455851;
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
            "0.141107, 0.259587, 0.439984, 0.93711, 1.45468", \
            "0.170369, 0.288963, 0.469495, 0.966705, 1.48428", \
            "0.260984, 0.381212, 0.561878, 1.05935, 1.57701", \
            "0.460357, 0.614942, 0.797328, 1.29547, 1.81282", \
            "0.608545, 0.806054, 0.993019, 1.48998, 2.00841" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0414318, 0.173752, 0.422316, 1.13278, 1.87392", \
            "0.0414451, 0.173762, 0.422281, 1.1328, 1.87393", \
            "0.0475657, 0.17428, 0.422303, 1.13279, 1.87394", \
            "0.0865286, 0.196946, 0.429038, 1.13492, 1.8745", \
            "0.121929, 0.233363, 0.439171, 1.13864, 1.87802" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.111908, 0.212191, 0.366972, 0.789361, 1.22914", \
            "0.145806, 0.246495, 0.401385, 0.823811, 1.26359", \
            "0.24001, 0.344395, 0.499188, 0.921776, 1.3616", \
            "0.429729, 0.569841, 0.728269, 1.15135, 1.59054", \
            "0.562695, 0.743448, 0.909588, 1.33168, 1.77159" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0324264, 0.142547, 0.339717, 0.904179, 1.49491", \
            "0.0325477, 0.142562, 0.339692, 0.904211, 1.49493", \
            "0.0402602, 0.143553, 0.339404, 0.90421, 1.49492", \
            "0.0781699, 0.171348, 0.3488, 0.906801, 1.49598", \
            "0.113775, 0.209686, 0.363625, 0.91129, 1.49982" \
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
            "0.14146, 0.259892, 0.440395, 0.937635, 1.45525", \
            "0.172937, 0.291703, 0.472293, 0.969571, 1.48718", \
            "0.258489, 0.378432, 0.559204, 1.05668, 1.57435", \
            "0.462251, 0.609415, 0.792086, 1.28955, 1.80699", \
            "0.621361, 0.804774, 0.992234, 1.48921, 2.00684" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0414303, 0.173752, 0.422267, 1.13274, 1.87391", \
            "0.0414529, 0.173806, 0.422313, 1.13275, 1.87392", \
            "0.045323, 0.17428, 0.422342, 1.13279, 1.87393", \
            "0.0755712, 0.192363, 0.427416, 1.13382, 1.8742", \
            "0.106945, 0.221887, 0.436967, 1.13646, 1.8761" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.114014, 0.215756, 0.370376, 0.793133, 1.23307", \
            "0.148986, 0.251151, 0.405855, 0.828652, 1.2686", \
            "0.246099, 0.350672, 0.505478, 0.928455, 1.36846", \
            "0.450004, 0.58778, 0.745407, 1.16808, 1.60761", \
            "0.594954, 0.770747, 0.935283, 1.35722, 1.79682" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0335503, 0.142868, 0.339477, 0.90456, 1.49529", \
            "0.0336161, 0.142865, 0.339458, 0.904579, 1.49531", \
            "0.0398954, 0.143618, 0.339474, 0.904628, 1.49533", \
            "0.0766382, 0.168658, 0.347272, 0.906409, 1.49613", \
            "0.110841, 0.203903, 0.361068, 0.910242, 1.4989" \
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
            "0.00520667, 0.00553747, 0.00562018, 0.00566137, 0.00567232", \
            "0.00507162, 0.00537984, 0.00547113, 0.00551978, 0.00553273", \
            "0.00492867, 0.00518903, 0.00529639, 0.0053673, 0.00538834", \
            "0.00532722, 0.00544129, 0.00554217, 0.00562942, 0.00566208", \
            "0.00618357, 0.00614, 0.00621886, 0.0063041, 0.00634041" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00835776, 0.00867392, 0.00875187, 0.0088083, 0.00882745", \
            "0.00819751, 0.00850409, 0.00859008, 0.00864908, 0.00866971", \
            "0.00799499, 0.00827022, 0.00838272, 0.00845458, 0.00847979", \
            "0.00833023, 0.00845001, 0.0085663, 0.00865873, 0.00869069", \
            "0.00913942, 0.00909416, 0.00918527, 0.00928032, 0.00931649" \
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
            "0.00498595, 0.00529831, 0.00535817, 0.00537146, 0.00536977", \
            "0.00490225, 0.00521143, 0.00528161, 0.00530229, 0.00530273", \
            "0.0048222, 0.00509461, 0.00518566, 0.00522749, 0.00523418", \
            "0.00504926, 0.00520221, 0.00530171, 0.00537532, 0.00539632", \
            "0.00571131, 0.0057338, 0.00581689, 0.00589452, 0.00592289" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00812806, 0.00846052, 0.00853845, 0.00857786, 0.00859097", \
            "0.0080468, 0.00837088, 0.0084568, 0.00850012, 0.00851391", \
            "0.00798502, 0.00826724, 0.00837961, 0.00844418, 0.00846368", \
            "0.00841339, 0.00853848, 0.00865784, 0.00875378, 0.00878587", \
            "0.00924087, 0.0092026, 0.0092968, 0.009396, 0.00943421" \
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
            "0.123059, 0.229506, 0.408499, 0.905249, 1.42271", \
            "0.155217, 0.261836, 0.441034, 0.937843, 1.4553", \
            "0.237675, 0.346405, 0.525875, 1.02296, 1.54047", \
            "0.41753, 0.548541, 0.7294, 1.22734, 1.74464", \
            "0.552914, 0.714353, 0.898791, 1.39653, 1.91456" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0322182, 0.163883, 0.418193, 1.12956, 1.87072", \
            "0.0322101, 0.163858, 0.418191, 1.12957, 1.87072", \
            "0.036532, 0.16451, 0.418217, 1.12956, 1.87072", \
            "0.0637849, 0.177957, 0.422732, 1.13131, 1.87134", \
            "0.0910675, 0.201833, 0.430842, 1.1346, 1.87404" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.141549, 0.24147, 0.395507, 0.818918, 1.25918", \
            "0.168151, 0.268367, 0.422501, 0.84593, 1.28619", \
            "0.250913, 0.353505, 0.507996, 0.931601, 1.3719", \
            "0.416577, 0.537643, 0.694359, 1.12091, 1.56104", \
            "0.525519, 0.669197, 0.82827, 1.25327, 1.69521" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.034755, 0.139072, 0.339364, 0.905781, 1.49649", \
            "0.0347832, 0.139034, 0.339362, 0.905815, 1.4965", \
            "0.0395872, 0.140273, 0.339593, 0.905865, 1.49654", \
            "0.0676705, 0.155221, 0.346989, 0.910564, 1.49921", \
            "0.0931872, 0.175628, 0.354361, 0.914425, 1.50451" \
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
            "0.206393, 0.306972, 0.485914, 0.983409, 1.50124", \
            "0.239929, 0.340899, 0.519785, 1.01729, 1.53514", \
            "0.333233, 0.432856, 0.611611, 1.10898, 1.62684", \
            "0.550052, 0.636317, 0.812733, 1.30897, 1.82672", \
            "0.7101, 0.785854, 0.960498, 1.4555, 1.9724" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0341003, 0.164961, 0.41891, 1.13015, 1.8713", \
            "0.034091, 0.164935, 0.418906, 1.13016, 1.8713", \
            "0.0345043, 0.164927, 0.418941, 1.13016, 1.8713", \
            "0.0400809, 0.165764, 0.418417, 1.13007, 1.87165", \
            "0.0496072, 0.167877, 0.41944, 1.12929, 1.87078" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.217501, 0.300704, 0.452273, 0.874499, 1.31427", \
            "0.246416, 0.329989, 0.48152, 0.903764, 1.34355", \
            "0.337621, 0.42056, 0.571948, 0.994137, 1.43393", \
            "0.571273, 0.641972, 0.790893, 1.21128, 1.65088", \
            "0.752942, 0.814158, 0.961432, 1.38104, 1.81967" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0295198, 0.132565, 0.334667, 0.901568, 1.49229", \
            "0.0295952, 0.132501, 0.334698, 0.901603, 1.49231", \
            "0.0300247, 0.132622, 0.334667, 0.901594, 1.49231", \
            "0.0371539, 0.133913, 0.333884, 0.900741, 1.49199", \
            "0.0468616, 0.137352, 0.335476, 0.900373, 1.49084" \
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
            "0.12771, 0.235074, 0.41496, 0.912538, 1.43033", \
            "0.161506, 0.269269, 0.449208, 0.946814, 1.46462", \
            "0.247965, 0.35685, 0.536947, 1.03473, 1.55258", \
            "0.446905, 0.575457, 0.756233, 1.25407, 1.7718", \
            "0.601309, 0.756828, 0.940328, 1.43798, 1.95583" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0333039, 0.16461, 0.418856, 1.13014, 1.87128", \
            "0.0332772, 0.164613, 0.41887, 1.13014, 1.8713", \
            "0.0364964, 0.165104, 0.418917, 1.13019, 1.87131", \
            "0.061616, 0.17649, 0.422316, 1.13135, 1.87185", \
            "0.0868554, 0.19692, 0.429174, 1.13385, 1.87369" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.140944, 0.241097, 0.395425, 0.819033, 1.25935", \
            "0.170564, 0.271073, 0.425445, 0.849062, 1.28938", \
            "0.244781, 0.346949, 0.501553, 0.925296, 1.36565", \
            "0.401832, 0.522348, 0.679394, 1.10382, 1.54402", \
            "0.507988, 0.650573, 0.811937, 1.23654, 1.67717" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0347309, 0.139044, 0.339329, 0.905762, 1.49648", \
            "0.0347727, 0.139028, 0.339315, 0.905794, 1.4965", \
            "0.0379736, 0.139891, 0.339498, 0.905844, 1.49653", \
            "0.0602381, 0.153904, 0.345181, 0.907917, 1.49771", \
            "0.0833042, 0.173498, 0.354161, 0.91136, 1.50057" \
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
            "0.199129, 0.298603, 0.476993, 0.973726, 1.49122", \
            "0.233878, 0.333837, 0.512227, 1.00897, 1.52646", \
            "0.331735, 0.430665, 0.609004, 1.10575, 1.62325", \
            "0.560508, 0.648074, 0.824721, 1.32067, 1.83805", \
            "0.729539, 0.807865, 0.982902, 1.47801, 1.995" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0334388, 0.164163, 0.418243, 1.12954, 1.87071", \
            "0.033461, 0.164165, 0.418238, 1.12955, 1.87073", \
            "0.0338045, 0.164188, 0.418268, 1.12957, 1.87073", \
            "0.0404406, 0.165332, 0.418269, 1.12943, 1.87072", \
            "0.0502058, 0.16749, 0.419129, 1.12925, 1.87042" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.217866, 0.300925, 0.452185, 0.874062, 1.31369", \
            "0.249348, 0.332841, 0.484135, 0.906054, 1.34572", \
            "0.336484, 0.419546, 0.570784, 0.9927, 1.43237", \
            "0.565373, 0.640379, 0.790396, 1.21181, 1.65136", \
            "0.753467, 0.820007, 0.968412, 1.38899, 1.82835" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0295352, 0.132542, 0.334556, 0.901412, 1.49213", \
            "0.0295633, 0.132546, 0.334676, 0.901506, 1.49224", \
            "0.0297478, 0.13259, 0.334675, 0.901572, 1.49228", \
            "0.0350782, 0.133879, 0.334934, 0.901582, 1.4923", \
            "0.0429922, 0.136332, 0.335552, 0.901581, 1.49229" \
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
            "0.00314745, 0.00351333, 0.003549, 0.00355145, 0.00355659", \
            "0.00288317, 0.00321099, 0.00327467, 0.0032851, 0.00328891", \
            "0.00269125, 0.00296179, 0.00307598, 0.00313119, 0.00314358", \
            "0.00311534, 0.00322355, 0.00334946, 0.00346319, 0.00350036", \
            "0.0044021, 0.00435063, 0.00444227, 0.00456288, 0.00461415" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0100142, 0.0103489, 0.0104141, 0.0104634, 0.0104875", \
            "0.00976445, 0.0100813, 0.0101617, 0.0102137, 0.0102375", \
            "0.00971145, 0.00996365, 0.0100915, 0.0101734, 0.010203", \
            "0.0106234, 0.0106742, 0.0108051, 0.010928, 0.0109714", \
            "0.0122356, 0.0120974, 0.0121895, 0.0123159, 0.0123686" \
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
            "0.00835776, 0.00867392, 0.00875187, 0.0088083, 0.00882745", \
            "0.00819751, 0.00850409, 0.00859008, 0.00864908, 0.00866971", \
            "0.00799499, 0.00827022, 0.00838272, 0.00845458, 0.00847979", \
            "0.00833023, 0.00845001, 0.0085663, 0.00865873, 0.00869069", \
            "0.00913942, 0.00909416, 0.00918527, 0.00928032, 0.00931649" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00520667, 0.00553747, 0.00562018, 0.00566137, 0.00567232", \
            "0.00507162, 0.00537984, 0.00547113, 0.00551978, 0.00553273", \
            "0.00492867, 0.00518903, 0.00529639, 0.0053673, 0.00538834", \
            "0.00532722, 0.00544129, 0.00554217, 0.00562942, 0.00566208", \
            "0.00618357, 0.00614, 0.00621886, 0.0063041, 0.00634041" \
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
            "0.00411103, 0.0044344, 0.00452663, 0.00457675, 0.00459359", \
            "0.00400971, 0.00431941, 0.00441871, 0.00447327, 0.00449097", \
            "0.00395057, 0.00420085, 0.00432183, 0.0044016, 0.00442706", \
            "0.00440154, 0.00448569, 0.0046019, 0.0047165, 0.00475973", \
            "0.00564023, 0.005569, 0.00564661, 0.00575802, 0.00580984" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00942621, 0.00981264, 0.00994579, 0.010052, 0.0100986", \
            "0.0093303, 0.00969799, 0.00982789, 0.00992935, 0.00997393", \
            "0.00928532, 0.00959398, 0.0097438, 0.00985893, 0.00990645", \
            "0.00978316, 0.00989897, 0.0100503, 0.0101955, 0.0102547", \
            "0.0110964, 0.0110374, 0.0111507, 0.0112968, 0.0113629" \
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
            "0.00812806, 0.00846052, 0.00853845, 0.00857786, 0.00859097", \
            "0.0080468, 0.00837088, 0.0084568, 0.00850012, 0.00851391", \
            "0.00798502, 0.00826724, 0.00837961, 0.00844418, 0.00846368", \
            "0.00841339, 0.00853848, 0.00865784, 0.00875378, 0.00878587", \
            "0.00924087, 0.0092026, 0.0092968, 0.009396, 0.00943421" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00498595, 0.00529831, 0.00535817, 0.00537146, 0.00536977", \
            "0.00490225, 0.00521143, 0.00528161, 0.00530229, 0.00530273", \
            "0.0048222, 0.00509461, 0.00518566, 0.00522749, 0.00523418", \
            "0.00504926, 0.00520221, 0.00530171, 0.00537532, 0.00539632", \
            "0.00571131, 0.0057338, 0.00581689, 0.00589452, 0.00592289" \
          );
        }
      }
    }
  }
}
