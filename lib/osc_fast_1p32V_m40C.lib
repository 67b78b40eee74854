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
      capacitance : 0.00568035;
      rise_capacitance : 0.00570222;
      fall_capacitance : 0.00565847;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00631757;
      rise_capacitance : 0.00632837;
      fall_capacitance : 0.00630676;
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
            "0.059322, 0.10953, 0.182985, 0.384253, 0.59381", \
            "0.0874474, 0.137937, 0.211399, 0.412767, 0.622068", \
            "0.138835, 0.197179, 0.271585, 0.473031, 0.682734", \
            "0.237362, 0.320195, 0.39926, 0.601168, 0.811064", \
            "0.316353, 0.421042, 0.511049, 0.717683, 0.928847" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0169324, 0.0717407, 0.173939, 0.468122, 0.775402", \
            "0.0178708, 0.0719618, 0.173902, 0.468177, 0.775442", \
            "0.0264985, 0.0772763, 0.175608, 0.468293, 0.775512", \
            "0.0464023, 0.0998881, 0.183892, 0.470803, 0.777463", \
            "0.0651996, 0.128277, 0.201727, 0.47881, 0.782525" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0476547, 0.0886183, 0.150925, 0.319322, 0.49478", \
            "0.0768685, 0.118998, 0.181268, 0.349816, 0.525224", \
            "0.121998, 0.17319, 0.236725, 0.405417, 0.580897", \
            "0.193921, 0.270048, 0.340875, 0.510614, 0.686202", \
            "0.236636, 0.334643, 0.417368, 0.593312, 0.770937" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.012664, 0.057992, 0.139337, 0.371998, 0.615995", \
            "0.0145352, 0.0585229, 0.139347, 0.371986, 0.616091", \
            "0.0230143, 0.0650034, 0.141613, 0.372388, 0.616028", \
            "0.0429797, 0.0899284, 0.153166, 0.375693, 0.618431", \
            "0.0622526, 0.11759, 0.17309, 0.386205, 0.625393" \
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
            "0.0619618, 0.112334, 0.185643, 0.386825, 0.596375", \
            "0.0857216, 0.136346, 0.209789, 0.411035, 0.620557", \
            "0.130932, 0.187959, 0.262302, 0.463794, 0.673479", \
            "0.220768, 0.299321, 0.37877, 0.581237, 0.791014", \
            "0.289543, 0.388047, 0.477422, 0.685866, 0.897608" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0169227, 0.0718477, 0.173914, 0.468098, 0.77541", \
            "0.0176819, 0.0719586, 0.173937, 0.468129, 0.775539", \
            "0.0240284, 0.0764259, 0.175347, 0.468347, 0.775539", \
            "0.0415197, 0.0958538, 0.183608, 0.470734, 0.777028", \
            "0.0577563, 0.120429, 0.200058, 0.480015, 0.78326" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0502831, 0.0919189, 0.153973, 0.322412, 0.497893", \
            "0.0803017, 0.122799, 0.184914, 0.353492, 0.528894", \
            "0.129785, 0.180773, 0.244007, 0.412773, 0.588337", \
            "0.2133, 0.287116, 0.356547, 0.526061, 0.701697", \
            "0.271014, 0.364406, 0.443748, 0.617698, 0.794653" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0132117, 0.0585423, 0.139275, 0.372161, 0.61608", \
            "0.0146259, 0.0584598, 0.139225, 0.37209, 0.61623", \
            "0.0229811, 0.0645176, 0.141249, 0.37258, 0.616364", \
            "0.0419035, 0.086617, 0.151257, 0.375367, 0.618264", \
            "0.0593754, 0.111193, 0.16776, 0.383244, 0.623537" \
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
            "0.00808141, 0.00849357, 0.00858724, 0.0086261, 0.00863168", \
            "0.00796829, 0.00828771, 0.0084051, 0.00846173, 0.00845403", \
            "0.00880144, 0.00885271, 0.00895546, 0.00903603, 0.00906972", \
            "0.0138162, 0.0130907, 0.0130515, 0.0130895, 0.0131229", \
            "0.0212087, 0.0197382, 0.0194678, 0.0193529, 0.0193285" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0122045, 0.0126152, 0.0127039, 0.0127528, 0.0127665", \
            "0.0119597, 0.0123044, 0.0124353, 0.0124962, 0.0125473", \
            "0.0127045, 0.0127995, 0.0129406, 0.0130249, 0.0130593", \
            "0.0176419, 0.0169322, 0.0169351, 0.0169993, 0.0170361", \
            "0.0247789, 0.0232833, 0.0230674, 0.0230186, 0.0230248" \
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
            "0.00736635, 0.00777431, 0.00784106, 0.00784665, 0.00782822", \
            "0.00718127, 0.00752294, 0.007627, 0.00766231, 0.00764268", \
            "0.00772244, 0.00785961, 0.00796848, 0.00804071, 0.00805391", \
            "0.0121638, 0.0116433, 0.0116346, 0.0116764, 0.0117076", \
            "0.0187932, 0.0176195, 0.0174351, 0.017375, 0.0173654" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0128643, 0.0132689, 0.0133471, 0.0133889, 0.0134117", \
            "0.0127644, 0.0131147, 0.0132349, 0.0132953, 0.0133208", \
            "0.0136557, 0.0137479, 0.0138928, 0.0139636, 0.0139883", \
            "0.0186937, 0.0180098, 0.0180132, 0.0180775, 0.0181156", \
            "0.0257244, 0.0243105, 0.0241122, 0.0240725, 0.0240918" \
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
            "0.052662, 0.0966792, 0.169358, 0.370434, 0.580168", \
            "0.0766688, 0.121284, 0.194033, 0.395428, 0.605126", \
            "0.115766, 0.165171, 0.238486, 0.439953, 0.649644", \
            "0.190545, 0.257975, 0.335667, 0.538815, 0.748586", \
            "0.25017, 0.333322, 0.420234, 0.631063, 0.844055" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0145159, 0.0691765, 0.174164, 0.46905, 0.776378", \
            "0.0154771, 0.0693477, 0.174149, 0.469075, 0.776273", \
            "0.0221381, 0.0725212, 0.175238, 0.469348, 0.776441", \
            "0.0402387, 0.0904786, 0.184194, 0.472705, 0.778326", \
            "0.0562146, 0.112697, 0.201361, 0.485789, 0.787968" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0578022, 0.0984863, 0.160211, 0.32916, 0.504673", \
            "0.0833685, 0.124483, 0.18633, 0.355331, 0.530963", \
            "0.125918, 0.171024, 0.233622, 0.403199, 0.578971", \
            "0.196914, 0.254586, 0.319606, 0.490015, 0.666239", \
            "0.243943, 0.31388, 0.384855, 0.559858, 0.738269" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0152439, 0.0583737, 0.140633, 0.374465, 0.618444", \
            "0.0162309, 0.058722, 0.140724, 0.374512, 0.618493", \
            "0.0232663, 0.0625534, 0.142966, 0.375328, 0.618687", \
            "0.039987, 0.0764568, 0.149607, 0.378958, 0.622164", \
            "0.055414, 0.0944133, 0.162458, 0.388604, 0.629511" \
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
            "0.0885809, 0.130635, 0.203094, 0.404349, 0.613898", \
            "0.116906, 0.159199, 0.231642, 0.433042, 0.643255", \
            "0.168375, 0.207623, 0.279562, 0.480914, 0.690993", \
            "0.255955, 0.28901, 0.360139, 0.560723, 0.770215", \
            "0.310903, 0.339382, 0.409146, 0.60921, 0.818343" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0154482, 0.0695119, 0.174441, 0.469153, 0.776488", \
            "0.0155848, 0.0697113, 0.174365, 0.469195, 0.776512", \
            "0.0164662, 0.0697919, 0.174383, 0.469377, 0.776561", \
            "0.0213914, 0.0712632, 0.174974, 0.469108, 0.776356", \
            "0.0264608, 0.0729325, 0.1756, 0.469459, 0.776431" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0921953, 0.126345, 0.186762, 0.35516, 0.530424", \
            "0.120043, 0.154393, 0.214848, 0.383297, 0.55873", \
            "0.178999, 0.210981, 0.270866, 0.439104, 0.61487", \
            "0.296612, 0.323403, 0.382818, 0.550618, 0.725892", \
            "0.391579, 0.41396, 0.473022, 0.64136, 0.816146" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0130023, 0.0556305, 0.138835, 0.372895, 0.616888", \
            "0.0130846, 0.0555925, 0.138774, 0.372963, 0.616917", \
            "0.0145194, 0.0559231, 0.138598, 0.372927, 0.617", \
            "0.0198537, 0.0581139, 0.139922, 0.37293, 0.616454", \
            "0.0246381, 0.0611903, 0.142247, 0.374417, 0.61708" \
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
            "0.0569602, 0.101381, 0.174251, 0.375432, 0.585226", \
            "0.0820532, 0.126908, 0.199869, 0.401372, 0.610965", \
            "0.125975, 0.175103, 0.248485, 0.450117, 0.659938", \
            "0.216996, 0.281591, 0.357997, 0.560564, 0.770392", \
            "0.297808, 0.376388, 0.459592, 0.667386, 0.879109" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0151009, 0.0693995, 0.174399, 0.469041, 0.776488", \
            "0.015772, 0.0695478, 0.174414, 0.469265, 0.776636", \
            "0.021866, 0.0724258, 0.175306, 0.469532, 0.776729", \
            "0.038157, 0.0869584, 0.182011, 0.472006, 0.778209", \
            "0.0522849, 0.105679, 0.195101, 0.481128, 0.78471" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0609176, 0.101711, 0.163402, 0.332406, 0.50784", \
            "0.0815717, 0.122832, 0.184617, 0.353613, 0.529332", \
            "0.116059, 0.161495, 0.224095, 0.393432, 0.56919", \
            "0.173007, 0.230876, 0.297546, 0.468824, 0.644943", \
            "0.20328, 0.272792, 0.346089, 0.523773, 0.703005" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0152098, 0.0586503, 0.140725, 0.37445, 0.618372", \
            "0.0159697, 0.0585439, 0.140727, 0.374501, 0.618576", \
            "0.0213632, 0.0622878, 0.142472, 0.375045, 0.61879", \
            "0.0357817, 0.0757514, 0.150504, 0.379135, 0.62159", \
            "0.0488431, 0.0916716, 0.163842, 0.390745, 0.631007" \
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
            "0.0868606, 0.128486, 0.200901, 0.402102, 0.611559", \
            "0.116701, 0.158625, 0.230992, 0.432355, 0.642321", \
            "0.172292, 0.211715, 0.283687, 0.484844, 0.694774", \
            "0.269826, 0.303811, 0.375083, 0.575686, 0.78522", \
            "0.338122, 0.368132, 0.438268, 0.638391, 0.847543" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0151042, 0.0691661, 0.174228, 0.469062, 0.77633", \
            "0.015137, 0.0693566, 0.174179, 0.469052, 0.776404", \
            "0.0164832, 0.0696468, 0.174193, 0.469082, 0.776483", \
            "0.0214765, 0.0710452, 0.174763, 0.468917, 0.776134", \
            "0.0263544, 0.0724667, 0.17539, 0.469238, 0.776291" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0948593, 0.129129, 0.189609, 0.358073, 0.533256", \
            "0.118786, 0.15318, 0.213611, 0.382083, 0.557771", \
            "0.169475, 0.202493, 0.262691, 0.431041, 0.606887", \
            "0.275683, 0.304341, 0.363796, 0.531617, 0.707054", \
            "0.35867, 0.383414, 0.441895, 0.609136, 0.784107" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0130024, 0.0555986, 0.138752, 0.372847, 0.616854", \
            "0.0130964, 0.0555597, 0.138808, 0.372901, 0.616993", \
            "0.0141823, 0.055937, 0.138816, 0.372912, 0.617065", \
            "0.0186448, 0.0575224, 0.139389, 0.37296, 0.616803", \
            "0.0229628, 0.0596046, 0.140138, 0.373208, 0.616998" \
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
            "0.00502462, 0.00558327, 0.0057047, 0.00572416, 0.00581077", \
            "0.00475194, 0.00518577, 0.00535466, 0.00543892, 0.00542538", \
            "0.00569891, 0.00581394, 0.00602687, 0.00614725, 0.00618835", \
            "0.014275, 0.0134907, 0.0134719, 0.0135865, 0.0136569", \
            "0.0271541, 0.025494, 0.0252216, 0.0251881, 0.0252576" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0147268, 0.0152179, 0.0153665, 0.0154772, 0.0155492", \
            "0.0147907, 0.0151517, 0.0153475, 0.0154855, 0.0155589", \
            "0.0166509, 0.0166292, 0.0168539, 0.0169812, 0.0170548", \
            "0.026106, 0.0251255, 0.0251006, 0.0252187, 0.0252951", \
            "0.0393031, 0.0373686, 0.0370842, 0.037064, 0.0371574" \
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
            "0.0122045, 0.0126152, 0.0127039, 0.0127528, 0.0127665", \
            "0.0119597, 0.0123044, 0.0124353, 0.0124962, 0.0125473", \
            "0.0127045, 0.0127995, 0.0129406, 0.0130249, 0.0130593", \
            "0.0176419, 0.0169322, 0.0169351, 0.0169993, 0.0170361", \
            "0.0247789, 0.0232833, 0.0230674, 0.0230186, 0.0230248" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00808141, 0.00849357, 0.00858724, 0.0086261, 0.00863168", \
            "0.00796829, 0.00828771, 0.0084051, 0.00846173, 0.00845403", \
            "0.00880144, 0.00885271, 0.00895546, 0.00903603, 0.00906972", \
            "0.0138162, 0.0130907, 0.0130515, 0.0130895, 0.0131229", \
            "0.0212087, 0.0197382, 0.0194678, 0.0193529, 0.0193285" \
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
            "0.00532873, 0.00581094, 0.00593307, 0.00596797, 0.00601417", \
            "0.00516895, 0.00554901, 0.00571116, 0.00578628, 0.0057597", \
            "0.00609342, 0.0061591, 0.0063396, 0.00646499, 0.0064962", \
            "0.0144983, 0.0137189, 0.0136694, 0.0137581, 0.013819", \
            "0.0270096, 0.0254404, 0.0251388, 0.0250739, 0.0251106" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0160683, 0.0165627, 0.0167048, 0.0168008, 0.0169265", \
            "0.0159342, 0.0163441, 0.0165213, 0.0166402, 0.0167201", \
            "0.0171373, 0.0172367, 0.0174765, 0.017588, 0.0176559", \
            "0.0258102, 0.0250903, 0.0251188, 0.0252585, 0.0253354", \
            "0.0382416, 0.0367253, 0.0365419, 0.0365738, 0.0366844" \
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
            "0.0128643, 0.0132689, 0.0133471, 0.0133889, 0.0134117", \
            "0.0127644, 0.0131147, 0.0132349, 0.0132953, 0.0133208", \
            "0.0136557, 0.0137479, 0.0138928, 0.0139636, 0.0139883", \
            "0.0186937, 0.0180098, 0.0180132, 0.0180775, 0.0181156", \
            "0.0257244, 0.0243105, 0.0241122, 0.0240725, 0.0240918" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00736635, 0.00777431, 0.00784106, 0.00784665, 0.00782822", \
            "0.00718127, 0.00752294, 0.007627, 0.00766231, 0.00764268", \
            "0.00772244, 0.00785961, 0.00796848, 0.00804071, 0.00805391", \
            "0.0121638, 0.0116433, 0.0116346, 0.0116764, 0.0117076", \
            "0.0187932, 0.0176195, 0.0174351, 0.017375, 0.0173654" \
          );
        }
      }
    }
  }
}
