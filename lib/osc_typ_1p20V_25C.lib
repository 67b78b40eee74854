/* Written by `oscell lib typ_1p20V_25C osc_pg_1` from the runs of `oscell char CELL --corner typ_1p20V_25C`
   on build/extracted/CELL.spice, the netlist of `signoff extract`. Do not edit. */
library (osc_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
    cell_leakage_power : 256.708;
    leakage_power () {
      when : "!A&!B";
      value : 251.853;
    }
    leakage_power () {
      when : "!A&B";
      value : 257.682;
    }
    leakage_power () {
      when : "A&!B";
      value : 282.928;
    }
    leakage_power () {
      when : "A&B";
      value : 234.37;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00590671;
      rise_capacitance : 0.00593376;
      fall_capacitance : 0.00587966;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0047724;
      rise_capacitance : 0.00478544;
      fall_capacitance : 0.00475935;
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
            "0.0876942, 0.163001, 0.278159, 0.595439, 0.925727", \
            "0.117466, 0.192828, 0.30818, 0.625554, 0.955862", \
            "0.189375, 0.270521, 0.386038, 0.703463, 1.03382", \
            "0.324497, 0.435742, 0.553161, 0.870804, 1.20153", \
            "0.426061, 0.568749, 0.693583, 1.01062, 1.34098" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0259582, 0.11177, 0.272681, 0.732345, 1.21186", \
            "0.0260609, 0.111665, 0.272702, 0.732339, 1.21186", \
            "0.0358069, 0.115151, 0.273252, 0.732353, 1.21187", \
            "0.0648105, 0.137649, 0.279607, 0.735008, 1.21367", \
            "0.0903865, 0.170575, 0.292383, 0.737322, 1.21584" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0728022, 0.134247, 0.227348, 0.479921, 0.742834", \
            "0.105577, 0.167481, 0.260665, 0.513296, 0.776219", \
            "0.175702, 0.245545, 0.339185, 0.59172, 0.854624", \
            "0.297589, 0.398623, 0.497451, 0.750219, 1.0135", \
            "0.380509, 0.512366, 0.621516, 0.875317, 1.1381" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0202905, 0.0870402, 0.205406, 0.545134, 0.901269", \
            "0.0205762, 0.0869249, 0.205271, 0.545216, 0.901307", \
            "0.0309988, 0.0921323, 0.206219, 0.545216, 0.901319", \
            "0.0596386, 0.119478, 0.216906, 0.548885, 0.903729", \
            "0.0859241, 0.153516, 0.234536, 0.553215, 0.906615" \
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
            "0.0885466, 0.163915, 0.279159, 0.596487, 0.926797", \
            "0.117156, 0.192724, 0.30809, 0.625477, 0.955804", \
            "0.183914, 0.263933, 0.379507, 0.696976, 1.02734", \
            "0.318951, 0.424237, 0.542205, 0.85959, 1.18995", \
            "0.423012, 0.556386, 0.681196, 0.998984, 1.32917" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0259893, 0.111756, 0.272674, 0.7323, 1.21181", \
            "0.0260401, 0.111687, 0.272706, 0.732287, 1.21184", \
            "0.0327551, 0.114356, 0.273067, 0.73234, 1.21185", \
            "0.0575312, 0.133176, 0.278785, 0.733849, 1.21275", \
            "0.0801033, 0.160948, 0.290376, 0.736634, 1.21454" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0745048, 0.136967, 0.229915, 0.482672, 0.745675", \
            "0.107931, 0.170841, 0.263876, 0.516705, 0.77972", \
            "0.182401, 0.251805, 0.345155, 0.59794, 0.860954", \
            "0.31576, 0.414507, 0.512448, 0.765057, 1.02807", \
            "0.408956, 0.535611, 0.642423, 0.895699, 1.1584" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0210061, 0.0873572, 0.205236, 0.545382, 0.901508", \
            "0.0211947, 0.0873181, 0.205209, 0.545405, 0.901526", \
            "0.0306239, 0.0911929, 0.205913, 0.54547, 0.901551", \
            "0.0584309, 0.116775, 0.21564, 0.548173, 0.903221", \
            "0.0828228, 0.147187, 0.230898, 0.552212, 0.905854" \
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
            "0.00640417, 0.00682851, 0.00693975, 0.00699398, 0.00700775", \
            "0.00619217, 0.00656656, 0.00669689, 0.0067703, 0.00678958", \
            "0.00620216, 0.00646994, 0.00660825, 0.0067096, 0.00674131", \
            "0.00757379, 0.00752521, 0.00762466, 0.00773061, 0.00777479", \
            "0.00992903, 0.00952954, 0.00956961, 0.00965616, 0.00970074" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0103594, 0.0107567, 0.0108572, 0.0109282, 0.0109522", \
            "0.0100739, 0.0104521, 0.0105758, 0.0106564, 0.0106839", \
            "0.0100283, 0.0103115, 0.0104616, 0.0105597, 0.0105931", \
            "0.0113659, 0.0113208, 0.0114447, 0.0115616, 0.0116035", \
            "0.0136556, 0.0132413, 0.0132989, 0.0133988, 0.0134426" \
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
            "0.00611386, 0.00651883, 0.00660375, 0.00662868, 0.00663001", \
            "0.00598281, 0.0063686, 0.00647246, 0.00651307, 0.00651947", \
            "0.00597298, 0.0062724, 0.00640067, 0.00647441, 0.00649182", \
            "0.00701887, 0.00705577, 0.00716282, 0.00726156, 0.00729704", \
            "0.00899718, 0.00874198, 0.00879933, 0.00888271, 0.00892058" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0101453, 0.0105654, 0.0106658, 0.0107149, 0.0107302", \
            "0.0100202, 0.0104232, 0.0105438, 0.0106047, 0.0106226", \
            "0.0101331, 0.0104252, 0.0105772, 0.0106716, 0.0106998", \
            "0.0115722, 0.0115345, 0.0116615, 0.0117827, 0.0118264", \
            "0.0138342, 0.0134452, 0.0135061, 0.0136108, 0.0136569" \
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
            "0.0771337, 0.145019, 0.259228, 0.576223, 0.906448", \
            "0.106303, 0.174374, 0.288861, 0.605957, 0.93618", \
            "0.167473, 0.23993, 0.354845, 0.672046, 1.00229", \
            "0.281498, 0.375128, 0.491457, 0.809109, 1.13972", \
            "0.371637, 0.48869, 0.611356, 0.930509, 1.26103" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0203101, 0.105639, 0.270089, 0.730347, 1.20988", \
            "0.0202779, 0.105543, 0.270128, 0.73035, 1.20989", \
            "0.0268927, 0.107986, 0.270712, 0.730344, 1.20987", \
            "0.0491587, 0.122305, 0.275324, 0.732519, 1.21126", \
            "0.0684914, 0.145649, 0.28665, 0.736296, 1.21373" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0905371, 0.151954, 0.244338, 0.497454, 0.760619", \
            "0.11736, 0.179097, 0.27159, 0.524764, 0.787935", \
            "0.181099, 0.24722, 0.341009, 0.594258, 0.857444", \
            "0.289028, 0.37135, 0.466497, 0.720964, 0.985537", \
            "0.359543, 0.4592, 0.559001, 0.81418, 1.0783" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0217598, 0.0848607, 0.204902, 0.546134, 0.90219", \
            "0.0218639, 0.0848312, 0.204925, 0.546161, 0.902236", \
            "0.0289879, 0.0888405, 0.20668, 0.546309, 0.902336", \
            "0.0502681, 0.102397, 0.212479, 0.55115, 0.906481", \
            "0.0684591, 0.121538, 0.222558, 0.554402, 0.909282" \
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
            "0.131389, 0.195393, 0.309525, 0.626925, 0.957348", \
            "0.163044, 0.227449, 0.34155, 0.658963, 0.989401", \
            "0.237534, 0.298598, 0.412467, 0.729684, 1.06008", \
            "0.382068, 0.433153, 0.545191, 0.861259, 1.19133", \
            "0.483008, 0.526787, 0.637286, 0.952729, 1.28252" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0216217, 0.106237, 0.270465, 0.730552, 1.21009", \
            "0.0217194, 0.106327, 0.270507, 0.730604, 1.21011", \
            "0.0223795, 0.106222, 0.270593, 0.73063, 1.21012", \
            "0.0286787, 0.107526, 0.270617, 0.730191, 1.2099", \
            "0.036272, 0.109542, 0.271522, 0.730347, 1.20959" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.1349, 0.18576, 0.276472, 0.528927, 0.79183", \
            "0.164019, 0.215302, 0.30601, 0.558454, 0.821375", \
            "0.241443, 0.29003, 0.380379, 0.632673, 0.895572", \
            "0.40386, 0.443867, 0.532466, 0.783431, 1.04559", \
            "0.528245, 0.561369, 0.649054, 0.899963, 1.16225" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0183779, 0.0803385, 0.201869, 0.543606, 0.899739", \
            "0.0184334, 0.0805058, 0.201937, 0.543603, 0.899739", \
            "0.0194088, 0.0804759, 0.201956, 0.543612, 0.899745", \
            "0.0263121, 0.082676, 0.202043, 0.542536, 0.89887", \
            "0.0332921, 0.0860235, 0.204014, 0.543786, 0.899167" \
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
            "0.0802846, 0.148687, 0.263469, 0.580905, 0.911295", \
            "0.110603, 0.179496, 0.294288, 0.611796, 0.942199", \
            "0.176849, 0.249013, 0.36401, 0.681599, 1.01203", \
            "0.306936, 0.397803, 0.513783, 0.83136, 1.16186", \
            "0.414046, 0.525281, 0.645675, 0.964014, 1.29448" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0209919, 0.105981, 0.270446, 0.730587, 1.21011", \
            "0.0210055, 0.106113, 0.270444, 0.73062, 1.21012", \
            "0.0266808, 0.107713, 0.270831, 0.730666, 1.21015", \
            "0.0472367, 0.120306, 0.274585, 0.732153, 1.21113", \
            "0.064546, 0.13929, 0.283069, 0.735064, 1.21303" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.091152, 0.152728, 0.245273, 0.498509, 0.7617", \
            "0.116782, 0.178731, 0.271325, 0.524592, 0.787799", \
            "0.171818, 0.237593, 0.33089, 0.584229, 0.847458", \
            "0.269901, 0.351764, 0.448045, 0.701977, 0.965503", \
            "0.333959, 0.432435, 0.534481, 0.790718, 1.05454" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0217937, 0.0848037, 0.204881, 0.546145, 0.9022", \
            "0.021841, 0.0847973, 0.204903, 0.546152, 0.902224", \
            "0.0268815, 0.0875851, 0.205935, 0.546275, 0.90232", \
            "0.0447859, 0.101377, 0.212191, 0.548913, 0.90426", \
            "0.0607532, 0.118946, 0.223084, 0.553923, 0.907532" \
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
            "0.127285, 0.190682, 0.30455, 0.621531, 0.951772", \
            "0.160381, 0.224237, 0.338144, 0.655135, 0.985376", \
            "0.239369, 0.300626, 0.414256, 0.731175, 1.0614", \
            "0.393053, 0.445501, 0.557755, 0.873947, 1.20397", \
            "0.501872, 0.547902, 0.658801, 0.974401, 1.30425" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0212124, 0.105859, 0.270187, 0.730313, 1.20985", \
            "0.0212561, 0.105782, 0.270164, 0.730346, 1.20987", \
            "0.022233, 0.105952, 0.270207, 0.730325, 1.20986", \
            "0.0290773, 0.107441, 0.270502, 0.730124, 1.20971", \
            "0.0364945, 0.109139, 0.271292, 0.730325, 1.20964" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.135804, 0.186635, 0.277179, 0.529449, 0.792289", \
            "0.164301, 0.215537, 0.30609, 0.558353, 0.82121", \
            "0.235571, 0.285372, 0.375753, 0.627948, 0.890788", \
            "0.392415, 0.435435, 0.524706, 0.776356, 1.03906", \
            "0.516898, 0.553867, 0.641922, 0.892871, 1.15539" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0183814, 0.0803916, 0.201883, 0.543542, 0.899645", \
            "0.0183714, 0.0805038, 0.201935, 0.543519, 0.899703", \
            "0.0191881, 0.0805553, 0.201928, 0.543596, 0.899718", \
            "0.0245214, 0.0823426, 0.20235, 0.543555, 0.899709", \
            "0.0307333, 0.0847224, 0.203159, 0.54371, 0.899719" \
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
            "0.00375462, 0.00421698, 0.00426118, 0.00425807, 0.00425962", \
            "0.00337563, 0.00376004, 0.0038616, 0.00388642, 0.00389039", \
            "0.00330946, 0.00358153, 0.00373769, 0.00382877, 0.00384914", \
            "0.00524615, 0.00517675, 0.00529571, 0.00543927, 0.00549469", \
            "0.00917257, 0.00877169, 0.00881211, 0.00892964, 0.00899314" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0124, 0.0127976, 0.0128698, 0.0129177, 0.0129414", \
            "0.0121099, 0.0124645, 0.0125763, 0.0126401, 0.0126663", \
            "0.0124164, 0.0126346, 0.0127962, 0.0129038, 0.0129395", \
            "0.0152059, 0.01504, 0.0151611, 0.0153061, 0.0153612", \
            "0.0194778, 0.0189329, 0.0189684, 0.0190927, 0.0191554" \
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
            "0.0103594, 0.0107567, 0.0108572, 0.0109282, 0.0109522", \
            "0.0100739, 0.0104521, 0.0105758, 0.0106564, 0.0106839", \
            "0.0100283, 0.0103115, 0.0104616, 0.0105597, 0.0105931", \
            "0.0113659, 0.0113208, 0.0114447, 0.0115616, 0.0116035", \
            "0.0136556, 0.0132413, 0.0132989, 0.0133988, 0.0134426" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00640417, 0.00682851, 0.00693975, 0.00699398, 0.00700775", \
            "0.00619217, 0.00656656, 0.00669689, 0.0067703, 0.00678958", \
            "0.00620216, 0.00646994, 0.00660825, 0.0067096, 0.00674131", \
            "0.00757379, 0.00752521, 0.00762466, 0.00773061, 0.00777479", \
            "0.00992903, 0.00952954, 0.00956961, 0.00965616, 0.00970074" \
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
            "0.00493911, 0.0053427, 0.00545788, 0.00551578, 0.00553307", \
            "0.00479747, 0.00516418, 0.00529716, 0.00537014, 0.00539131", \
            "0.00485256, 0.00509363, 0.00525135, 0.00536507, 0.00540071", \
            "0.00675928, 0.00666063, 0.0067619, 0.00689998, 0.00695951", \
            "0.0105316, 0.0101226, 0.0101397, 0.0102406, 0.0103006" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011839, 0.0123006, 0.012448, 0.0125563, 0.0126035", \
            "0.0117076, 0.0121322, 0.0122879, 0.0123981, 0.0124441", \
            "0.0117913, 0.0120928, 0.0122772, 0.0124147, 0.0124677", \
            "0.0139228, 0.0138708, 0.01402, 0.0141884, 0.0142588", \
            "0.0177543, 0.0173795, 0.0174536, 0.0176032, 0.0176779" \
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
            "0.0101453, 0.0105654, 0.0106658, 0.0107149, 0.0107302", \
            "0.0100202, 0.0104232, 0.0105438, 0.0106047, 0.0106226", \
            "0.0101331, 0.0104252, 0.0105772, 0.0106716, 0.0106998", \
            "0.0115722, 0.0115345, 0.0116615, 0.0117827, 0.0118264", \
            "0.0138342, 0.0134452, 0.0135061, 0.0136108, 0.0136569" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00611386, 0.00651883, 0.00660375, 0.00662868, 0.00663001", \
            "0.00598281, 0.0063686, 0.00647246, 0.00651307, 0.00651947", \
            "0.00597298, 0.0062724, 0.00640067, 0.00647441, 0.00649182", \
            "0.00701887, 0.00705577, 0.00716282, 0.00726156, 0.00729704", \
            "0.00899718, 0.00874198, 0.00879933, 0.00888271, 0.00892058" \
          );
        }
      }
    }
  }
}
