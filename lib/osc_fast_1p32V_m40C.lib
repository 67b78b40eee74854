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
            "0.059322, 0.10953, 0.182985, 0.384256, 0.59381", \
            "0.0874474, 0.137937, 0.211399, 0.412758, 0.622337", \
            "0.138835, 0.197179, 0.271585, 0.473008, 0.682555", \
            "0.237362, 0.320195, 0.39926, 0.601141, 0.811014", \
            "0.316353, 0.421042, 0.511049, 0.717664, 0.928847" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0169324, 0.0717407, 0.173939, 0.468051, 0.775402", \
            "0.0178708, 0.0719618, 0.173902, 0.468086, 0.775411", \
            "0.0264985, 0.0772763, 0.175608, 0.468273, 0.775436", \
            "0.0464023, 0.0998881, 0.183892, 0.470743, 0.777463", \
            "0.0651996, 0.128277, 0.201727, 0.478739, 0.782525" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0476547, 0.0886183, 0.150925, 0.319385, 0.49478", \
            "0.0768685, 0.118998, 0.181268, 0.349776, 0.52519", \
            "0.121998, 0.17319, 0.236725, 0.405367, 0.580708", \
            "0.193921, 0.270048, 0.340875, 0.51059, 0.686089", \
            "0.236636, 0.334643, 0.417368, 0.593284, 0.770937" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.012664, 0.057992, 0.139337, 0.371899, 0.615995", \
            "0.0145352, 0.0585229, 0.139347, 0.371912, 0.616024", \
            "0.0230143, 0.0650034, 0.141613, 0.372368, 0.616043", \
            "0.0429797, 0.0899284, 0.153166, 0.375595, 0.618376", \
            "0.0622526, 0.11759, 0.17309, 0.386191, 0.625393" \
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
            "0.0619618, 0.112334, 0.185643, 0.38683, 0.596375", \
            "0.0857216, 0.136346, 0.209789, 0.411028, 0.620585", \
            "0.130932, 0.187959, 0.262302, 0.463751, 0.673284", \
            "0.220768, 0.299321, 0.37877, 0.581198, 0.790951", \
            "0.289543, 0.388047, 0.477422, 0.685843, 0.897608" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0169227, 0.0718477, 0.173914, 0.468023, 0.77541", \
            "0.0176819, 0.0719586, 0.173937, 0.46801, 0.775407", \
            "0.0240284, 0.0764259, 0.175347, 0.468298, 0.775447", \
            "0.0415197, 0.0958538, 0.183608, 0.470612, 0.777008", \
            "0.0577563, 0.120429, 0.200058, 0.479999, 0.78326" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0502831, 0.0919189, 0.153973, 0.322463, 0.497893", \
            "0.0803017, 0.122799, 0.184914, 0.353488, 0.528907", \
            "0.129785, 0.180773, 0.244007, 0.412727, 0.588102", \
            "0.2133, 0.287116, 0.356547, 0.526047, 0.701589", \
            "0.271014, 0.364406, 0.443748, 0.617674, 0.794653" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0132117, 0.0585423, 0.139275, 0.372037, 0.61608", \
            "0.0146259, 0.0584598, 0.139225, 0.372131, 0.616183", \
            "0.0229811, 0.0645176, 0.141249, 0.372536, 0.616222", \
            "0.0419035, 0.086617, 0.151257, 0.375259, 0.618277", \
            "0.0593754, 0.111193, 0.16776, 0.383175, 0.623537" \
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
            "0.00808141, 0.00849356, 0.00858728, 0.00862366, 0.00863168", \
            "0.00796829, 0.00828769, 0.00840511, 0.00846329, 0.0084771", \
            "0.00880144, 0.00885269, 0.00895546, 0.00903299, 0.00905629", \
            "0.0138162, 0.0130907, 0.0130515, 0.0130851, 0.0131086", \
            "0.0212087, 0.0197379, 0.0194673, 0.0193487, 0.0193285" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0122045, 0.0126196, 0.0127101, 0.0127533, 0.0127665", \
            "0.0119601, 0.0123087, 0.0124413, 0.012505, 0.0125224", \
            "0.0127049, 0.0128034, 0.0129406, 0.0130298, 0.0130544", \
            "0.0176422, 0.0169358, 0.0169406, 0.0170025, 0.0170308", \
            "0.0247789, 0.0232867, 0.0230726, 0.023023, 0.0230248" \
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
            "0.00736635, 0.007767, 0.00782877, 0.0078327, 0.00782822", \
            "0.00718117, 0.00752079, 0.00762208, 0.00765064, 0.0076507", \
            "0.0077224, 0.00785878, 0.00796848, 0.0080329, 0.00804416", \
            "0.0121637, 0.011643, 0.0116337, 0.0116698, 0.0116895", \
            "0.0187932, 0.0176192, 0.0174345, 0.0173708, 0.0173654" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0128643, 0.0132792, 0.0133616, 0.0133994, 0.0134117", \
            "0.0127653, 0.0131247, 0.0132492, 0.0133054, 0.0133213", \
            "0.0136565, 0.0137574, 0.0138928, 0.0139783, 0.0140013", \
            "0.0186944, 0.0180183, 0.0180262, 0.0180898, 0.0181185", \
            "0.0257244, 0.0243182, 0.0241244, 0.024086, 0.0240918" \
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
            "0.052662, 0.0966792, 0.169358, 0.370611, 0.580168", \
            "0.0766688, 0.121284, 0.194033, 0.395391, 0.604956", \
            "0.115766, 0.165171, 0.238486, 0.439904, 0.649451", \
            "0.190545, 0.257975, 0.335667, 0.538803, 0.748494", \
            "0.25017, 0.333322, 0.420234, 0.631029, 0.844055" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0145159, 0.0691765, 0.174164, 0.468988, 0.776378", \
            "0.0154771, 0.0693477, 0.174149, 0.469071, 0.776404", \
            "0.0221381, 0.0725212, 0.175238, 0.469318, 0.776422", \
            "0.0402387, 0.0904786, 0.184194, 0.472708, 0.778387", \
            "0.0562146, 0.112697, 0.201361, 0.485775, 0.787968" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0578022, 0.0984863, 0.160211, 0.329119, 0.504673", \
            "0.0833685, 0.124483, 0.18633, 0.355305, 0.530884", \
            "0.125918, 0.171024, 0.233622, 0.403141, 0.578702", \
            "0.196914, 0.254586, 0.319606, 0.489982, 0.666112", \
            "0.243943, 0.31388, 0.384855, 0.559848, 0.738269" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0152439, 0.0583737, 0.140633, 0.374445, 0.618444", \
            "0.0162309, 0.058722, 0.140724, 0.374481, 0.618454", \
            "0.0232663, 0.0625534, 0.142966, 0.375327, 0.618632", \
            "0.039987, 0.0764568, 0.149607, 0.378837, 0.622111", \
            "0.055414, 0.0944133, 0.162458, 0.388456, 0.629511" \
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
            "0.0885809, 0.130635, 0.203094, 0.404307, 0.613898", \
            "0.116906, 0.159199, 0.231642, 0.432879, 0.642473", \
            "0.168375, 0.207623, 0.279562, 0.480794, 0.690355", \
            "0.255955, 0.28901, 0.360139, 0.560645, 0.769947", \
            "0.310903, 0.339382, 0.409146, 0.609148, 0.818343" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0154482, 0.0695119, 0.174441, 0.469101, 0.776488", \
            "0.0155848, 0.0697113, 0.174365, 0.469149, 0.776508", \
            "0.0164662, 0.0697919, 0.174383, 0.469313, 0.776565", \
            "0.0213914, 0.0712632, 0.174974, 0.468994, 0.7763", \
            "0.0264608, 0.0729325, 0.1756, 0.469413, 0.776431" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0921953, 0.126345, 0.186762, 0.355055, 0.530424", \
            "0.120043, 0.154393, 0.214848, 0.383144, 0.558504", \
            "0.178999, 0.210981, 0.270866, 0.438969, 0.614285", \
            "0.296612, 0.323403, 0.382818, 0.550557, 0.725598", \
            "0.391579, 0.41396, 0.473022, 0.641295, 0.816146" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0130023, 0.0556305, 0.138835, 0.372838, 0.616888", \
            "0.0130846, 0.0555925, 0.138774, 0.372837, 0.616887", \
            "0.0145194, 0.0559231, 0.138598, 0.372841, 0.616932", \
            "0.0198537, 0.0581139, 0.139922, 0.372841, 0.616492", \
            "0.0246381, 0.0611903, 0.142247, 0.374295, 0.61708" \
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
            "0.0569602, 0.101381, 0.174251, 0.375613, 0.585226", \
            "0.0820532, 0.126908, 0.199869, 0.401312, 0.610942", \
            "0.125975, 0.175103, 0.248485, 0.45007, 0.659696", \
            "0.216996, 0.281591, 0.357997, 0.560529, 0.770293", \
            "0.297808, 0.376388, 0.459592, 0.667364, 0.879109" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0151009, 0.0693995, 0.174399, 0.469114, 0.776488", \
            "0.015772, 0.0695478, 0.174414, 0.469238, 0.776568", \
            "0.021866, 0.0724258, 0.175306, 0.469507, 0.776633", \
            "0.038157, 0.0869584, 0.182011, 0.472031, 0.778273", \
            "0.0522849, 0.105679, 0.195101, 0.48109, 0.78471" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0609176, 0.101711, 0.163402, 0.332289, 0.50784", \
            "0.0815717, 0.122832, 0.184617, 0.353578, 0.529147", \
            "0.116059, 0.161495, 0.224095, 0.393385, 0.568953", \
            "0.173007, 0.230876, 0.297546, 0.468789, 0.64482", \
            "0.20328, 0.272792, 0.346089, 0.523754, 0.703005" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0152098, 0.0586503, 0.140725, 0.374476, 0.618372", \
            "0.0159697, 0.0585439, 0.140727, 0.374481, 0.618473", \
            "0.0213632, 0.0622878, 0.142472, 0.375054, 0.618642", \
            "0.0357817, 0.0757514, 0.150504, 0.379125, 0.621524", \
            "0.0488431, 0.0916716, 0.163842, 0.390708, 0.631007" \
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
            "0.0868606, 0.128486, 0.200901, 0.402024, 0.611559", \
            "0.116701, 0.158625, 0.230992, 0.432154, 0.641686", \
            "0.172292, 0.211715, 0.283687, 0.484727, 0.694223", \
            "0.269826, 0.303811, 0.375083, 0.575621, 0.784909", \
            "0.338122, 0.368132, 0.438268, 0.638346, 0.847543" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0151042, 0.0691661, 0.174228, 0.468938, 0.77633", \
            "0.015137, 0.0693566, 0.174179, 0.469077, 0.776393", \
            "0.0164832, 0.0696468, 0.174193, 0.469057, 0.776401", \
            "0.0214765, 0.0710452, 0.174763, 0.468867, 0.776136", \
            "0.0263544, 0.0724667, 0.17539, 0.469221, 0.776291" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0948593, 0.129129, 0.189609, 0.357897, 0.533256", \
            "0.118786, 0.15318, 0.213611, 0.381911, 0.55729", \
            "0.169475, 0.202493, 0.262691, 0.430904, 0.60624", \
            "0.275683, 0.304341, 0.363796, 0.53153, 0.706719", \
            "0.35867, 0.383414, 0.441895, 0.609072, 0.784107" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0130024, 0.0555986, 0.138752, 0.372741, 0.616854", \
            "0.0130964, 0.0555597, 0.138808, 0.372738, 0.616883", \
            "0.0141823, 0.055937, 0.138816, 0.372936, 0.616921", \
            "0.0186448, 0.0575224, 0.139389, 0.372836, 0.616839", \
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
            "0.00502462, 0.00560329, 0.00573306, 0.00579117, 0.00581077", \
            "0.00475371, 0.00520549, 0.00538272, 0.00548155, 0.00551119", \
            "0.00570058, 0.00583306, 0.00602687, 0.00618172, 0.00623288", \
            "0.0142765, 0.0135084, 0.0134983, 0.0136172, 0.0136875", \
            "0.0271541, 0.0255102, 0.0252468, 0.0252183, 0.0252576" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0147268, 0.0152535, 0.0154154, 0.0155129, 0.0155492", \
            "0.0147938, 0.0151859, 0.0153954, 0.0155344, 0.015582", \
            "0.0166537, 0.0166608, 0.0168539, 0.0170338, 0.017099", \
            "0.026108, 0.0251519, 0.0251418, 0.025269, 0.0253442", \
            "0.0393031, 0.0373906, 0.0371212, 0.0371092, 0.0371574" \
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
            "0.0122045, 0.0126196, 0.0127101, 0.0127533, 0.0127665", \
            "0.0119601, 0.0123087, 0.0124413, 0.012505, 0.0125224", \
            "0.0127049, 0.0128034, 0.0129406, 0.0130298, 0.0130544", \
            "0.0176422, 0.0169358, 0.0169406, 0.0170025, 0.0170308", \
            "0.0247789, 0.0232867, 0.0230726, 0.023023, 0.0230248" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00808141, 0.00849356, 0.00858728, 0.00862366, 0.00863168", \
            "0.00796829, 0.00828769, 0.00840511, 0.00846329, 0.0084771", \
            "0.00880144, 0.00885269, 0.00895546, 0.00903299, 0.00905629", \
            "0.0138162, 0.0130907, 0.0130515, 0.0130851, 0.0131086", \
            "0.0212087, 0.0197379, 0.0194673, 0.0193487, 0.0193285" \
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
            "0.00532873, 0.00581946, 0.00594502, 0.00599885, 0.00601417", \
            "0.0051697, 0.00555721, 0.00572281, 0.00580997, 0.00583291", \
            "0.00609409, 0.00616684, 0.0063396, 0.00647963, 0.00652288", \
            "0.0144988, 0.0137259, 0.0136799, 0.0137694, 0.013829", \
            "0.0270096, 0.0254466, 0.0251486, 0.0250849, 0.0251106" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0160683, 0.016608, 0.0167713, 0.0168812, 0.0169265", \
            "0.0159374, 0.0163809, 0.0165753, 0.0167023, 0.0167508", \
            "0.01714, 0.0172692, 0.0174765, 0.017647, 0.0177083", \
            "0.0258121, 0.0251168, 0.0251611, 0.0253117, 0.0253888", \
            "0.0382416, 0.0367473, 0.0365794, 0.0366241, 0.0366844" \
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
            "0.0128643, 0.0132792, 0.0133616, 0.0133994, 0.0134117", \
            "0.0127653, 0.0131247, 0.0132492, 0.0133054, 0.0133213", \
            "0.0136565, 0.0137574, 0.0138928, 0.0139783, 0.0140013", \
            "0.0186944, 0.0180183, 0.0180262, 0.0180898, 0.0181185", \
            "0.0257244, 0.0243182, 0.0241244, 0.024086, 0.0240918" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00736635, 0.007767, 0.00782877, 0.0078327, 0.00782822", \
            "0.00718117, 0.00752079, 0.00762208, 0.00765064, 0.0076507", \
            "0.0077224, 0.00785878, 0.00796848, 0.0080329, 0.00804416", \
            "0.0121637, 0.011643, 0.0116337, 0.0116698, 0.0116895", \
            "0.0187932, 0.0176192, 0.0174345, 0.0173708, 0.0173654" \
          );
        }
      }
    }
  }
}
