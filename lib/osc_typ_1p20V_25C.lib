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
      capacitance : 0.0055204;
      rise_capacitance : 0.00554421;
      fall_capacitance : 0.0054966;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00609935;
      rise_capacitance : 0.00611117;
      fall_capacitance : 0.00608752;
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
            "0.0865339, 0.162493, 0.277523, 0.593974, 0.925049", \
            "0.116461, 0.192564, 0.307768, 0.625005, 0.954889", \
            "0.188862, 0.271273, 0.386688, 0.704139, 1.03464", \
            "0.324607, 0.438562, 0.556576, 0.874364, 1.20523", \
            "0.4262, 0.572095, 0.698193, 1.01588, 1.34633" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0246685, 0.109905, 0.270514, 0.730143, 1.20966", \
            "0.0246951, 0.109779, 0.270517, 0.730217, 1.20971", \
            "0.0339074, 0.113173, 0.27106, 0.730197, 1.20964", \
            "0.0604608, 0.135055, 0.277074, 0.732532, 1.21137", \
            "0.0835184, 0.166474, 0.289466, 0.734606, 1.2132" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0716933, 0.133723, 0.226873, 0.478409, 0.742285", \
            "0.104593, 0.167078, 0.260297, 0.512714, 0.775077", \
            "0.17513, 0.246097, 0.339815, 0.592425, 0.855567", \
            "0.297296, 0.400836, 0.500521, 0.753564, 1.01698", \
            "0.379904, 0.514815, 0.625646, 0.88029, 1.14317" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0191622, 0.0855064, 0.203624, 0.543326, 0.899419", \
            "0.019404, 0.0855488, 0.203591, 0.543402, 0.899421", \
            "0.0292499, 0.0905046, 0.20446, 0.543372, 0.899584", \
            "0.0554752, 0.117014, 0.214822, 0.546537, 0.901697", \
            "0.0791001, 0.149607, 0.232077, 0.550644, 0.903996" \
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
            "0.0905302, 0.166489, 0.281432, 0.597262, 0.928738", \
            "0.118672, 0.194846, 0.309937, 0.627131, 0.957501", \
            "0.185537, 0.266757, 0.382223, 0.699612, 1.03014", \
            "0.321562, 0.429114, 0.547519, 0.865212, 1.19587", \
            "0.426019, 0.562226, 0.687931, 1.0063, 1.33668" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0246745, 0.109824, 0.270512, 0.730158, 1.20964", \
            "0.0247138, 0.10983, 0.270549, 0.730184, 1.20971", \
            "0.0310415, 0.112452, 0.270928, 0.730263, 1.20984", \
            "0.0538091, 0.130631, 0.276487, 0.731828, 1.21074", \
            "0.074292, 0.157272, 0.287675, 0.734274, 1.21239" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0756485, 0.138578, 0.231417, 0.48302, 0.746983", \
            "0.108812, 0.172259, 0.265181, 0.517696, 0.780179", \
            "0.183805, 0.254537, 0.347973, 0.60075, 0.864007", \
            "0.317507, 0.418916, 0.517841, 0.770987, 1.03442", \
            "0.410488, 0.540474, 0.64896, 0.903201, 1.1662" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0198974, 0.0859839, 0.203513, 0.543552, 0.899677", \
            "0.020062, 0.0859567, 0.203506, 0.543495, 0.899607", \
            "0.0290199, 0.0898749, 0.204224, 0.543692, 0.899938", \
            "0.0546281, 0.114612, 0.2138, 0.546477, 0.901599", \
            "0.0767677, 0.143694, 0.228715, 0.55014, 0.903866" \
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
            "0.00663432, 0.00700522, 0.00707574, 0.00707316, 0.00710436", \
            "0.00646218, 0.00679705, 0.00688418, 0.00691852, 0.0069069", \
            "0.00651383, 0.00675118, 0.00685664, 0.00691988, 0.00692669", \
            "0.0078725, 0.0078244, 0.00790411, 0.00798452, 0.00801635", \
            "0.0101886, 0.0098217, 0.00984775, 0.00991381, 0.00994" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00993885, 0.0103053, 0.0103732, 0.0103694, 0.010422", \
            "0.00969514, 0.0100431, 0.0101348, 0.0101733, 0.010178", \
            "0.0096762, 0.00992935, 0.0100591, 0.0101201, 0.010137", \
            "0.0109957, 0.0109497, 0.0110557, 0.0111523, 0.0111839", \
            "0.0132466, 0.0128682, 0.0129131, 0.0129953, 0.0130297" \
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
            "0.00608744, 0.00644711, 0.0064939, 0.00647414, 0.00647499", \
            "0.00591445, 0.00625217, 0.00632395, 0.00633345, 0.00630387", \
            "0.00585861, 0.00612798, 0.0062275, 0.00627653, 0.00626945", \
            "0.0068583, 0.00688914, 0.00697663, 0.00705543, 0.00708398", \
            "0.00879532, 0.00856133, 0.00860435, 0.00866882, 0.00868951" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.010434, 0.0107891, 0.0108516, 0.0108529, 0.0109045", \
            "0.0102682, 0.0106179, 0.0106997, 0.0107345, 0.0107403", \
            "0.0103427, 0.0106004, 0.0107324, 0.010783, 0.0107915", \
            "0.0117405, 0.0116959, 0.011802, 0.0118995, 0.0119323", \
            "0.0139621, 0.0135998, 0.0136457, 0.0137296, 0.0137715" \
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
            "0.0763276, 0.143946, 0.258366, 0.574695, 0.905834", \
            "0.105971, 0.173812, 0.288429, 0.605644, 0.936121", \
            "0.167546, 0.239299, 0.354148, 0.671589, 1.00216", \
            "0.281621, 0.373829, 0.489992, 0.807447, 1.13802", \
            "0.371748, 0.486993, 0.609418, 0.928407, 1.25866" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0212683, 0.106879, 0.271362, 0.73144, 1.21111", \
            "0.0212861, 0.10676, 0.27139, 0.731542, 1.21106", \
            "0.0279049, 0.109014, 0.271856, 0.731627, 1.21121", \
            "0.0511792, 0.123625, 0.276496, 0.733429, 1.21237", \
            "0.0714772, 0.147483, 0.288193, 0.737378, 1.21473" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0887127, 0.149707, 0.242315, 0.494841, 0.758814", \
            "0.116198, 0.17751, 0.270194, 0.523504, 0.78646", \
            "0.180409, 0.245354, 0.338969, 0.592541, 0.856116", \
            "0.289732, 0.369953, 0.464661, 0.718835, 0.983235", \
            "0.361284, 0.458153, 0.557223, 0.812088, 1.07592" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0228223, 0.0859194, 0.206153, 0.547387, 0.903443", \
            "0.0228776, 0.0859123, 0.206126, 0.547494, 0.903621", \
            "0.0299876, 0.0895613, 0.207633, 0.547598, 0.903774", \
            "0.052135, 0.103217, 0.213378, 0.551697, 0.907139", \
            "0.071054, 0.122541, 0.223575, 0.555401, 0.90994" \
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
            "0.132887, 0.197134, 0.311188, 0.627719, 0.958698", \
            "0.164864, 0.229563, 0.34361, 0.660894, 0.991829", \
            "0.240016, 0.302035, 0.415966, 0.733499, 1.06498", \
            "0.384632, 0.43826, 0.550827, 0.867392, 1.19814", \
            "0.485453, 0.532846, 0.644294, 0.960311, 1.29005" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0225525, 0.107349, 0.271719, 0.731831, 1.21134", \
            "0.022565, 0.107473, 0.271732, 0.731942, 1.21143", \
            "0.0232192, 0.107653, 0.271897, 0.731942, 1.21145", \
            "0.0288423, 0.108885, 0.272005, 0.731722, 1.2114", \
            "0.0358773, 0.110454, 0.272766, 0.731863, 1.21106" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.136395, 0.187369, 0.277979, 0.529918, 0.793158", \
            "0.165907, 0.217345, 0.307955, 0.560563, 0.824023", \
            "0.24425, 0.293551, 0.383951, 0.636516, 0.900108", \
            "0.407196, 0.449484, 0.538577, 0.789996, 1.05275", \
            "0.531428, 0.568231, 0.65669, 0.908105, 1.17033" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0190608, 0.0814591, 0.203001, 0.544646, 0.90079", \
            "0.0190661, 0.0814559, 0.203025, 0.54472, 0.900838", \
            "0.0200436, 0.0814859, 0.203053, 0.5447, 0.900865", \
            "0.0264147, 0.0835353, 0.203249, 0.544007, 0.900372", \
            "0.0330059, 0.086694, 0.205073, 0.545165, 0.900505" \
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
            "0.0822635, 0.150323, 0.265032, 0.581497, 0.912812", \
            "0.112624, 0.181145, 0.29594, 0.613532, 0.944077", \
            "0.179218, 0.250787, 0.36583, 0.683569, 1.0142", \
            "0.30948, 0.398911, 0.514866, 0.832561, 1.16325", \
            "0.416511, 0.525891, 0.646106, 0.9645, 1.29491" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0219324, 0.107301, 0.271727, 0.731748, 1.2114", \
            "0.0219181, 0.107241, 0.271658, 0.731875, 1.21095", \
            "0.0276352, 0.10906, 0.272143, 0.732011, 1.21154", \
            "0.048953, 0.121524, 0.275975, 0.733539, 1.21252", \
            "0.0671358, 0.14092, 0.284634, 0.736607, 1.21451" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0934851, 0.154502, 0.247056, 0.499526, 0.763548", \
            "0.118954, 0.180345, 0.272962, 0.526391, 0.789824", \
            "0.174108, 0.23913, 0.332517, 0.586065, 0.849617", \
            "0.273067, 0.353226, 0.449338, 0.703461, 0.967241", \
            "0.337878, 0.434021, 0.535581, 0.791895, 1.05569" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0228229, 0.0859557, 0.20617, 0.547437, 0.903418", \
            "0.0228676, 0.0859942, 0.206181, 0.547494, 0.903615", \
            "0.027978, 0.0888212, 0.207238, 0.547673, 0.903701", \
            "0.0464701, 0.102345, 0.213522, 0.550535, 0.905729", \
            "0.0630485, 0.119969, 0.22434, 0.55558, 0.909125" \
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
            "0.130768, 0.194525, 0.308455, 0.624836, 0.955717", \
            "0.163609, 0.227852, 0.341784, 0.659023, 0.990264", \
            "0.243311, 0.305335, 0.419102, 0.73646, 1.06774", \
            "0.397736, 0.452341, 0.565064, 0.881522, 1.2119", \
            "0.506752, 0.555916, 0.667604, 0.98364, 1.31333" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0221132, 0.107031, 0.271409, 0.731594, 1.21113", \
            "0.0221406, 0.107091, 0.271444, 0.731651, 1.21123", \
            "0.0230558, 0.107189, 0.271453, 0.731704, 1.21121", \
            "0.0292066, 0.108419, 0.271711, 0.731322, 1.21105", \
            "0.0360882, 0.110207, 0.272534, 0.731647, 1.2108" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.140405, 0.191484, 0.282118, 0.53361, 0.797235", \
            "0.168437, 0.219908, 0.31053, 0.563261, 0.826996", \
            "0.239963, 0.290233, 0.380747, 0.633437, 0.897277", \
            "0.39791, 0.442671, 0.532295, 0.784234, 1.04735", \
            "0.522741, 0.562678, 0.651364, 0.902699, 1.16507" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0190282, 0.0814522, 0.203005, 0.544581, 0.900736", \
            "0.0190423, 0.0813446, 0.202962, 0.544721, 0.900845", \
            "0.0198475, 0.0816829, 0.203081, 0.544755, 0.901097", \
            "0.0248135, 0.0831923, 0.203378, 0.54454, 0.900954", \
            "0.0306475, 0.085541, 0.204188, 0.54482, 0.900751" \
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
            "0.00420392, 0.00468466, 0.00477995, 0.00478233, 0.00486633", \
            "0.00392344, 0.00433903, 0.00446889, 0.00451149, 0.00447893", \
            "0.00391361, 0.00421175, 0.00440244, 0.00448948, 0.00450264", \
            "0.00583818, 0.0057906, 0.0059227, 0.00608257, 0.00614042", \
            "0.00976284, 0.00938149, 0.00943268, 0.00956683, 0.00966185" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0119799, 0.0124225, 0.0125494, 0.012593, 0.0127086", \
            "0.0117854, 0.0121829, 0.0123399, 0.0124515, 0.0125063", \
            "0.0121611, 0.0123967, 0.0126174, 0.0127315, 0.0127928", \
            "0.0149787, 0.0148248, 0.0149527, 0.0151192, 0.015194", \
            "0.0192584, 0.0187233, 0.0187618, 0.0188998, 0.0190096" \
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
            "0.00993885, 0.0103053, 0.0103732, 0.0103694, 0.010422", \
            "0.00969514, 0.0100431, 0.0101348, 0.0101733, 0.010178", \
            "0.0096762, 0.00992935, 0.0100591, 0.0101201, 0.010137", \
            "0.0109957, 0.0109497, 0.0110557, 0.0111523, 0.0111839", \
            "0.0132466, 0.0128682, 0.0129131, 0.0129953, 0.0130297" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00663432, 0.00700522, 0.00707574, 0.00707316, 0.00710436", \
            "0.00646218, 0.00679705, 0.00688418, 0.00691852, 0.0069069", \
            "0.00651383, 0.00675118, 0.00685664, 0.00691988, 0.00692669", \
            "0.0078725, 0.0078244, 0.00790411, 0.00798452, 0.00801635", \
            "0.0101886, 0.0098217, 0.00984775, 0.00991381, 0.00994" \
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
            "0.00447235, 0.00489197, 0.00498888, 0.00498336, 0.0050562", \
            "0.00429497, 0.00467545, 0.00479764, 0.00483462, 0.00480022", \
            "0.00430644, 0.00456993, 0.00473916, 0.00482636, 0.00483149", \
            "0.00614497, 0.00607056, 0.00618281, 0.00632695, 0.00637733", \
            "0.00989689, 0.009512, 0.00953921, 0.00965157, 0.00972355" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0129937, 0.0134379, 0.0135645, 0.0136374, 0.0137625", \
            "0.0128261, 0.0132401, 0.0133816, 0.0134783, 0.0135182", \
            "0.0128849, 0.0131839, 0.0134009, 0.0134944, 0.0135501", \
            "0.0149911, 0.0149446, 0.0150917, 0.015259, 0.0153296", \
            "0.0188129, 0.0184485, 0.018521, 0.0186703, 0.0187856" \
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
            "0.010434, 0.0107891, 0.0108516, 0.0108529, 0.0109045", \
            "0.0102682, 0.0106179, 0.0106997, 0.0107345, 0.0107403", \
            "0.0103427, 0.0106004, 0.0107324, 0.010783, 0.0107915", \
            "0.0117405, 0.0116959, 0.011802, 0.0118995, 0.0119323", \
            "0.0139621, 0.0135998, 0.0136457, 0.0137296, 0.0137715" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00608744, 0.00644711, 0.0064939, 0.00647414, 0.00647499", \
            "0.00591445, 0.00625217, 0.00632395, 0.00633345, 0.00630387", \
            "0.00585861, 0.00612798, 0.0062275, 0.00627653, 0.00626945", \
            "0.0068583, 0.00688914, 0.00697663, 0.00705543, 0.00708398", \
            "0.00879532, 0.00856133, 0.00860435, 0.00866882, 0.00868951" \
          );
        }
      }
    }
  }
}
