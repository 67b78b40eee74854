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
            "0.0865339, 0.162493, 0.277523, 0.594758, 0.925049", \
            "0.116461, 0.192564, 0.307768, 0.625048, 0.955353", \
            "0.188862, 0.271273, 0.386688, 0.704022, 1.03437", \
            "0.324607, 0.438562, 0.556576, 0.874335, 1.20508", \
            "0.4262, 0.572095, 0.698193, 1.0158, 1.34633" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0246685, 0.109905, 0.270514, 0.730107, 1.20966", \
            "0.0246951, 0.109779, 0.270517, 0.730102, 1.20965", \
            "0.0339074, 0.113173, 0.27106, 0.730127, 1.20968", \
            "0.0604608, 0.135055, 0.277074, 0.732496, 1.21128", \
            "0.0835184, 0.166474, 0.289466, 0.734506, 1.2132" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0716933, 0.133723, 0.226873, 0.479385, 0.742285", \
            "0.104593, 0.167078, 0.260297, 0.512852, 0.775762", \
            "0.17513, 0.246097, 0.339815, 0.592301, 0.855201", \
            "0.297296, 0.400836, 0.500521, 0.753498, 1.01681", \
            "0.379904, 0.514815, 0.625646, 0.880215, 1.14317" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0191622, 0.0855064, 0.203624, 0.543311, 0.899419", \
            "0.019404, 0.0855488, 0.203591, 0.543331, 0.899464", \
            "0.0292499, 0.0905046, 0.20446, 0.543347, 0.899451", \
            "0.0554752, 0.117014, 0.214822, 0.546536, 0.901512", \
            "0.0791001, 0.149607, 0.232077, 0.550547, 0.903996" \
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
            "0.0905302, 0.166489, 0.281432, 0.598502, 0.928738", \
            "0.118672, 0.194846, 0.309937, 0.627068, 0.957319", \
            "0.185537, 0.266757, 0.382223, 0.699498, 1.02976", \
            "0.321562, 0.429114, 0.547519, 0.865177, 1.1957", \
            "0.426019, 0.562226, 0.687931, 1.00622, 1.33668" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0246745, 0.109824, 0.270512, 0.730101, 1.20964", \
            "0.0247138, 0.10983, 0.270549, 0.730109, 1.20965", \
            "0.0310415, 0.112452, 0.270928, 0.730134, 1.20966", \
            "0.0538091, 0.130631, 0.276487, 0.731809, 1.21072", \
            "0.074292, 0.157272, 0.287675, 0.734137, 1.21239" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0756485, 0.138578, 0.231417, 0.484013, 0.746983", \
            "0.108812, 0.172259, 0.265181, 0.517816, 0.780781", \
            "0.183805, 0.254537, 0.347973, 0.600626, 0.863577", \
            "0.317507, 0.418916, 0.517841, 0.770916, 1.03421", \
            "0.410488, 0.540474, 0.64896, 0.903145, 1.1662" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0198974, 0.0859839, 0.203513, 0.543536, 0.899677", \
            "0.020062, 0.0859567, 0.203506, 0.543552, 0.899668", \
            "0.0290199, 0.0898749, 0.204224, 0.543626, 0.899701", \
            "0.0546281, 0.114612, 0.2138, 0.546459, 0.901608", \
            "0.0767677, 0.143694, 0.228715, 0.54993, 0.903866" \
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
            "0.00663432, 0.00700523, 0.00707629, 0.00709946, 0.00710436", \
            "0.00646218, 0.00679705, 0.00688459, 0.00692153, 0.00692926", \
            "0.00651383, 0.00675119, 0.00685664, 0.0069205, 0.00693738", \
            "0.0078725, 0.00782441, 0.00790413, 0.00798072, 0.00800914", \
            "0.0101886, 0.00982171, 0.00984776, 0.00990973, 0.00994" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00993885, 0.0103093, 0.0103791, 0.0104119, 0.010422", \
            "0.00969557, 0.010047, 0.0101404, 0.010182, 0.0101938", \
            "0.00967654, 0.00993286, 0.0100591, 0.0101269, 0.0101443", \
            "0.010996, 0.0109528, 0.0110602, 0.0111542, 0.011184", \
            "0.0132466, 0.0128711, 0.0129174, 0.0129972, 0.0130297" \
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
            "0.00608744, 0.0064421, 0.00648599, 0.00648167, 0.00647499", \
            "0.00591437, 0.00625059, 0.00632073, 0.00633085, 0.00632609", \
            "0.00585858, 0.00612728, 0.0062275, 0.00627203, 0.00627695", \
            "0.00685828, 0.00688884, 0.00697586, 0.00704938, 0.00707232", \
            "0.00879532, 0.00856113, 0.00860381, 0.00866334, 0.00868951" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.010434, 0.0107975, 0.0108634, 0.0108942, 0.0109045", \
            "0.010269, 0.010626, 0.0107112, 0.0107465, 0.0107574", \
            "0.0103434, 0.010608, 0.0107324, 0.0107962, 0.0108129", \
            "0.011741, 0.0117026, 0.0118118, 0.0119076, 0.0119374", \
            "0.0139621, 0.0136058, 0.0136549, 0.0137376, 0.0137715" \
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
            "0.0763276, 0.143946, 0.258366, 0.575554, 0.905834", \
            "0.105971, 0.173812, 0.288429, 0.605688, 0.935977", \
            "0.167546, 0.239299, 0.354148, 0.671449, 1.00176", \
            "0.281621, 0.373829, 0.489992, 0.807395, 1.13784", \
            "0.371748, 0.486993, 0.609418, 0.928302, 1.25866" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0212683, 0.106879, 0.271362, 0.731573, 1.21111", \
            "0.0212861, 0.10676, 0.27139, 0.731591, 1.21112", \
            "0.0279049, 0.109014, 0.271856, 0.731603, 1.21114", \
            "0.0511792, 0.123625, 0.276496, 0.733472, 1.21228", \
            "0.0714772, 0.147483, 0.288193, 0.737437, 1.21473" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0887127, 0.149707, 0.242315, 0.495589, 0.758814", \
            "0.116198, 0.17751, 0.270194, 0.523545, 0.786776", \
            "0.180409, 0.245354, 0.338969, 0.592381, 0.855632", \
            "0.289732, 0.369953, 0.464661, 0.718737, 0.982963", \
            "0.361284, 0.458153, 0.557223, 0.812028, 1.07592" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0228223, 0.0859194, 0.206153, 0.54738, 0.903443", \
            "0.0228776, 0.0859123, 0.206126, 0.547408, 0.903475", \
            "0.0299876, 0.0895613, 0.207633, 0.547543, 0.90356", \
            "0.052135, 0.103217, 0.213378, 0.551678, 0.907006", \
            "0.071054, 0.122541, 0.223575, 0.555351, 0.90994" \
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
            "0.132887, 0.197134, 0.311188, 0.628367, 0.958698", \
            "0.164864, 0.229563, 0.34361, 0.660797, 0.991131", \
            "0.240016, 0.302035, 0.415966, 0.733076, 1.06339", \
            "0.384632, 0.43826, 0.550827, 0.867189, 1.19737", \
            "0.485453, 0.532846, 0.644294, 0.960128, 1.29005" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0225525, 0.107349, 0.271719, 0.731814, 1.21134", \
            "0.022565, 0.107473, 0.271732, 0.731858, 1.21137", \
            "0.0232192, 0.107653, 0.271897, 0.731887, 1.21139", \
            "0.0288423, 0.108885, 0.272005, 0.731643, 1.21135", \
            "0.0358773, 0.110454, 0.272766, 0.731728, 1.21106" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.136395, 0.187369, 0.277979, 0.530294, 0.793158", \
            "0.165907, 0.217345, 0.307955, 0.560233, 0.8231", \
            "0.24425, 0.293551, 0.383951, 0.636135, 0.898976", \
            "0.407196, 0.449484, 0.538577, 0.789802, 1.05212", \
            "0.531428, 0.568231, 0.65669, 0.907918, 1.17033" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0190608, 0.0814591, 0.203001, 0.54463, 0.90079", \
            "0.0190661, 0.0814559, 0.203025, 0.544628, 0.900806", \
            "0.0200436, 0.0814859, 0.203053, 0.544643, 0.900812", \
            "0.0264147, 0.0835353, 0.203249, 0.543944, 0.900218", \
            "0.0330059, 0.086694, 0.205073, 0.544981, 0.900505" \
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
            "0.0822635, 0.150323, 0.265032, 0.582427, 0.912812", \
            "0.112624, 0.181145, 0.29594, 0.613408, 0.943782", \
            "0.179218, 0.250787, 0.36583, 0.683403, 1.01383", \
            "0.30948, 0.398911, 0.514866, 0.832499, 1.16303", \
            "0.416511, 0.525891, 0.646106, 0.964429, 1.29491" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0219324, 0.107301, 0.271727, 0.731875, 1.2114", \
            "0.0219181, 0.107241, 0.271658, 0.731877, 1.21136", \
            "0.0276352, 0.10906, 0.272143, 0.731937, 1.21143", \
            "0.048953, 0.121524, 0.275975, 0.733582, 1.21251", \
            "0.0671358, 0.14092, 0.284634, 0.736535, 1.21451" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0934851, 0.154502, 0.247056, 0.500332, 0.763548", \
            "0.118954, 0.180345, 0.272962, 0.52628, 0.7895", \
            "0.174108, 0.23913, 0.332517, 0.58591, 0.849158", \
            "0.273067, 0.353226, 0.449338, 0.703396, 0.967022", \
            "0.337878, 0.434021, 0.535581, 0.791807, 1.05569" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0228229, 0.0859557, 0.20617, 0.547378, 0.903418", \
            "0.0228676, 0.0859942, 0.206181, 0.547389, 0.903474", \
            "0.027978, 0.0888212, 0.207238, 0.547559, 0.903567", \
            "0.0464701, 0.102345, 0.213522, 0.550468, 0.90576", \
            "0.0630485, 0.119969, 0.22434, 0.555476, 0.909125" \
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
            "0.130768, 0.194525, 0.308455, 0.62547, 0.955717", \
            "0.163609, 0.227852, 0.341784, 0.658803, 0.989054", \
            "0.243311, 0.305335, 0.419102, 0.736069, 1.0663", \
            "0.397736, 0.452341, 0.565064, 0.881353, 1.21137", \
            "0.506752, 0.555916, 0.667604, 0.983454, 1.31333" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0221132, 0.107031, 0.271409, 0.731611, 1.21113", \
            "0.0221406, 0.107091, 0.271444, 0.731608, 1.21112", \
            "0.0230558, 0.107189, 0.271453, 0.731622, 1.21114", \
            "0.0292066, 0.108419, 0.271711, 0.731327, 1.21093", \
            "0.0360882, 0.110207, 0.272534, 0.731463, 1.2108" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.140405, 0.191484, 0.282118, 0.534391, 0.797235", \
            "0.168437, 0.219908, 0.31053, 0.562833, 0.825695", \
            "0.239963, 0.290233, 0.380747, 0.632988, 0.895838", \
            "0.39791, 0.442671, 0.532295, 0.784033, 1.04672", \
            "0.522741, 0.562678, 0.651364, 0.902531, 1.16507" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0190282, 0.0814522, 0.203005, 0.544577, 0.900736", \
            "0.0190423, 0.0813446, 0.202962, 0.544655, 0.900783", \
            "0.0198475, 0.0816829, 0.203081, 0.544635, 0.9008", \
            "0.0248135, 0.0831923, 0.203378, 0.54458, 0.900734", \
            "0.0306475, 0.085541, 0.204188, 0.544726, 0.900751" \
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
            "0.00420392, 0.00470061, 0.00480248, 0.00484925, 0.00486633", \
            "0.003925, 0.00435477, 0.00449103, 0.00456271, 0.00458514", \
            "0.00391507, 0.004227, 0.00440244, 0.00452297, 0.00456168", \
            "0.00583941, 0.00580465, 0.00594292, 0.00610605, 0.00617239", \
            "0.00976284, 0.00939432, 0.00945192, 0.00958881, 0.00966185" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0119799, 0.0124512, 0.0125873, 0.0126749, 0.0127086", \
            "0.0117883, 0.0122107, 0.0123771, 0.0124851, 0.0125248", \
            "0.0121635, 0.0124224, 0.0126174, 0.012768, 0.0128218", \
            "0.0149803, 0.0148457, 0.0149846, 0.0151565, 0.015229", \
            "0.0192584, 0.0187405, 0.0187902, 0.0189341, 0.0190096" \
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
            "0.00993885, 0.0103093, 0.0103791, 0.0104119, 0.010422", \
            "0.00969557, 0.010047, 0.0101404, 0.010182, 0.0101938", \
            "0.00967654, 0.00993286, 0.0100591, 0.0101269, 0.0101443", \
            "0.010996, 0.0109528, 0.0110602, 0.0111542, 0.011184", \
            "0.0132466, 0.0128711, 0.0129174, 0.0129972, 0.0130297" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00663432, 0.00700523, 0.00707629, 0.00709946, 0.00710436", \
            "0.00646218, 0.00679705, 0.00688459, 0.00692153, 0.00692926", \
            "0.00651383, 0.00675119, 0.00685664, 0.0069205, 0.00693738", \
            "0.0078725, 0.00782441, 0.00790413, 0.00798072, 0.00800914", \
            "0.0101886, 0.00982171, 0.00984776, 0.00990973, 0.00994" \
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
            "0.00447235, 0.0048996, 0.0049999, 0.0050436, 0.0050562", \
            "0.00429574, 0.00468282, 0.00480824, 0.00486814, 0.00488406", \
            "0.00430709, 0.00457681, 0.00473916, 0.00484624, 0.00487701", \
            "0.00614548, 0.00607659, 0.00619166, 0.00633722, 0.00639597", \
            "0.00989689, 0.0095173, 0.00954744, 0.00966023, 0.00972355" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0129937, 0.0134736, 0.0136151, 0.013718, 0.0137625", \
            "0.0128291, 0.0132703, 0.0134245, 0.0135297, 0.0135736", \
            "0.0128874, 0.0132106, 0.0134009, 0.0135374, 0.0135885", \
            "0.0149927, 0.0149658, 0.0151249, 0.0152998, 0.015371", \
            "0.0188129, 0.0184658, 0.0185503, 0.0187084, 0.0187856" \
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
            "0.010434, 0.0107975, 0.0108634, 0.0108942, 0.0109045", \
            "0.010269, 0.010626, 0.0107112, 0.0107465, 0.0107574", \
            "0.0103434, 0.010608, 0.0107324, 0.0107962, 0.0108129", \
            "0.011741, 0.0117026, 0.0118118, 0.0119076, 0.0119374", \
            "0.0139621, 0.0136058, 0.0136549, 0.0137376, 0.0137715" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00608744, 0.0064421, 0.00648599, 0.00648167, 0.00647499", \
            "0.00591437, 0.00625059, 0.00632073, 0.00633085, 0.00632609", \
            "0.00585858, 0.00612728, 0.0062275, 0.00627203, 0.00627695", \
            "0.00685828, 0.00688884, 0.00697586, 0.00704938, 0.00707232", \
            "0.00879532, 0.00856113, 0.00860381, 0.00866334, 0.00868951" \
          );
        }
      }
    }
  }
}
