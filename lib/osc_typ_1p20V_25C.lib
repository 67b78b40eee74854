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
    area : 23.5872;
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
      value : 282.929;
    }
    leakage_power () {
      when : "A&B";
      value : 234.37;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00506169;
      rise_capacitance : 0.00508759;
      fall_capacitance : 0.0050358;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00477698;
      rise_capacitance : 0.00479081;
      fall_capacitance : 0.00476315;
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
            "0.0838226, 0.159864, 0.275066, 0.59236, 0.92266", \
            "0.113593, 0.189776, 0.305074, 0.622467, 0.952794", \
            "0.184196, 0.267031, 0.382579, 0.69998, 1.03033", \
            "0.315829, 0.430922, 0.548753, 0.866545, 1.19736", \
            "0.414668, 0.562785, 0.688384, 1.00582, 1.33633" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0238342, 0.109705, 0.270501, 0.730157, 1.20968", \
            "0.0239129, 0.109793, 0.270491, 0.730171, 1.20969", \
            "0.0335171, 0.113152, 0.271041, 0.730165, 1.20968", \
            "0.0605206, 0.135823, 0.27726, 0.732792, 1.21151", \
            "0.084239, 0.168312, 0.28964, 0.734937, 1.21361" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0694632, 0.131506, 0.224797, 0.477355, 0.740268", \
            "0.102273, 0.164729, 0.258077, 0.5107, 0.773635", \
            "0.170899, 0.242194, 0.336056, 0.588579, 0.851491", \
            "0.289174, 0.39384, 0.493128, 0.746086, 1.00947", \
            "0.369236, 0.50634, 0.616416, 0.870597, 1.13354" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.018497, 0.0855737, 0.2037, 0.543299, 0.899454", \
            "0.0187777, 0.0855915, 0.203623, 0.54338, 0.899514", \
            "0.0289779, 0.0906724, 0.204553, 0.543399, 0.899508", \
            "0.0556047, 0.117968, 0.21489, 0.546926, 0.901867", \
            "0.0799641, 0.151574, 0.231966, 0.550927, 0.904506" \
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
            "0.0842883, 0.160362, 0.275563, 0.592869, 0.923185", \
            "0.113025, 0.189342, 0.304607, 0.621956, 0.952285", \
            "0.178959, 0.260351, 0.375844, 0.693256, 1.02361", \
            "0.310864, 0.419514, 0.537709, 0.855077, 1.18545", \
            "0.41236, 0.550582, 0.676002, 0.993974, 1.32421" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0238542, 0.109739, 0.270512, 0.730161, 1.20967", \
            "0.0239268, 0.109813, 0.270503, 0.730131, 1.20964", \
            "0.0305332, 0.11236, 0.270898, 0.730161, 1.20969", \
            "0.0538562, 0.131131, 0.276333, 0.731522, 1.21049", \
            "0.0748155, 0.158669, 0.287741, 0.734082, 1.21214" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0708836, 0.133992, 0.226966, 0.479704, 0.742693", \
            "0.104407, 0.167942, 0.261005, 0.513789, 0.776794", \
            "0.177569, 0.248432, 0.341829, 0.594576, 0.857585", \
            "0.307546, 0.409724, 0.508094, 0.760765, 1.02382", \
            "0.398162, 0.529776, 0.637298, 0.890853, 1.15366" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0192212, 0.085676, 0.203403, 0.543586, 0.899673", \
            "0.0193824, 0.0857381, 0.203386, 0.543591, 0.899707", \
            "0.0286725, 0.0898037, 0.204174, 0.543635, 0.899732", \
            "0.0546246, 0.115002, 0.213387, 0.546054, 0.901285", \
            "0.0772803, 0.144992, 0.228127, 0.549843, 0.903604" \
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
            "0.00600776, 0.00640821, 0.00649635, 0.00653078, 0.00653831", \
            "0.00582165, 0.0061816, 0.0062856, 0.00633507, 0.00634673", \
            "0.00589684, 0.00614536, 0.00626366, 0.00634078, 0.00636291", \
            "0.00730592, 0.00724283, 0.00733008, 0.00741794, 0.00745188", \
            "0.00967436, 0.00926928, 0.00929947, 0.00937078, 0.00940631" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00981294, 0.0102095, 0.0102967, 0.0103408, 0.0103543", \
            "0.00954812, 0.00991909, 0.0100308, 0.0100869, 0.0101027", \
            "0.00954397, 0.00980791, 0.00994641, 0.0100296, 0.0100533", \
            "0.0109067, 0.0108488, 0.0109615, 0.0110664, 0.0111028", \
            "0.0132015, 0.0127858, 0.0128338, 0.0129209, 0.012959" \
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
            "0.00561892, 0.00600699, 0.00608838, 0.00611373, 0.00611504", \
            "0.00549954, 0.00587109, 0.00596759, 0.00600752, 0.00601384", \
            "0.00550604, 0.00579093, 0.00590814, 0.00597524, 0.00599179", \
            "0.00657201, 0.00659447, 0.00669102, 0.00677856, 0.00680977", \
            "0.00855845, 0.00829344, 0.0083416, 0.00841249, 0.00844523" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0098559, 0.0102654, 0.0103656, 0.0104146, 0.0104298", \
            "0.00974452, 0.0101343, 0.0102518, 0.0103119, 0.0103298", \
            "0.00987657, 0.0101522, 0.0102955, 0.0103853, 0.0104126", \
            "0.0113312, 0.0112793, 0.0113958, 0.0115072, 0.0115478", \
            "0.0135928, 0.0131996, 0.0132516, 0.0133446, 0.0133862" \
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
            "0.0736026, 0.141601, 0.256002, 0.573174, 0.903461", \
            "0.103448, 0.171727, 0.286266, 0.603509, 0.933798", \
            "0.164761, 0.237343, 0.352123, 0.669401, 0.999703", \
            "0.277289, 0.371782, 0.488054, 0.805398, 1.13579", \
            "0.366368, 0.484679, 0.607513, 0.926489, 1.25684" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.019576, 0.105051, 0.269521, 0.729734, 1.20926", \
            "0.0195893, 0.105014, 0.269503, 0.729753, 1.20926", \
            "0.0261994, 0.107182, 0.269914, 0.729763, 1.20928", \
            "0.0483549, 0.121708, 0.274443, 0.731421, 1.21028", \
            "0.0675479, 0.145369, 0.286099, 0.735313, 1.21261" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0855292, 0.147351, 0.240008, 0.493302, 0.756527", \
            "0.113234, 0.175379, 0.268127, 0.521477, 0.784715", \
            "0.177053, 0.243138, 0.336805, 0.59023, 0.85348", \
            "0.285069, 0.36762, 0.462599, 0.716662, 0.980794", \
            "0.355584, 0.4555, 0.555149, 0.810126, 1.07401" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0212806, 0.0845883, 0.204656, 0.545752, 0.901818", \
            "0.021351, 0.0845836, 0.204644, 0.545804, 0.901871", \
            "0.0284121, 0.0879653, 0.206022, 0.545977, 0.901942", \
            "0.0495936, 0.10159, 0.211706, 0.549757, 0.90513", \
            "0.0676031, 0.120804, 0.221817, 0.553458, 0.907967" \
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
            "0.129337, 0.194066, 0.308132, 0.625357, 0.955707", \
            "0.161077, 0.226196, 0.340306, 0.657544, 0.987896", \
            "0.234772, 0.296914, 0.41086, 0.728022, 1.05834", \
            "0.376039, 0.429274, 0.541763, 0.858201, 1.18845", \
            "0.474676, 0.521434, 0.632719, 0.948548, 1.27852" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0208187, 0.105676, 0.269895, 0.729958, 1.2095", \
            "0.0208584, 0.105681, 0.26991, 0.730024, 1.20954", \
            "0.0215274, 0.105852, 0.270015, 0.730054, 1.20954", \
            "0.0273598, 0.107221, 0.270254, 0.729926, 1.20961", \
            "0.0344953, 0.108807, 0.271124, 0.729971, 1.20935" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.131968, 0.183335, 0.273973, 0.52629, 0.789153", \
            "0.161317, 0.213088, 0.303746, 0.556071, 0.818938", \
            "0.238457, 0.287841, 0.378248, 0.630477, 0.89332", \
            "0.397762, 0.439764, 0.528831, 0.780122, 1.04253", \
            "0.519599, 0.555893, 0.644323, 0.895614, 1.15807" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0176349, 0.0799756, 0.20153, 0.543245, 0.899365", \
            "0.0177249, 0.0800178, 0.201541, 0.543251, 0.899373", \
            "0.0187392, 0.0801757, 0.201565, 0.543254, 0.899379", \
            "0.0253353, 0.0822952, 0.201923, 0.542622, 0.898907", \
            "0.0319811, 0.0855878, 0.203902, 0.543678, 0.899182" \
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
            "0.0800226, 0.148567, 0.263317, 0.580727, 0.911112", \
            "0.110294, 0.179339, 0.294099, 0.611577, 0.941966", \
            "0.176332, 0.248751, 0.363747, 0.681307, 1.01173", \
            "0.30516, 0.396782, 0.512819, 0.830407, 1.16091", \
            "0.411349, 0.523667, 0.644224, 0.962607, 1.29308" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0203552, 0.105358, 0.269838, 0.73, 1.20953", \
            "0.0203676, 0.105518, 0.26985, 0.730015, 1.2095", \
            "0.0259344, 0.107136, 0.270218, 0.730067, 1.20956", \
            "0.0463426, 0.11979, 0.27401, 0.731541, 1.21053", \
            "0.0635304, 0.138906, 0.28251, 0.734473, 1.21241" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0903079, 0.152184, 0.244828, 0.498125, 0.761344", \
            "0.11593, 0.178175, 0.270868, 0.524203, 0.787427", \
            "0.170887, 0.236974, 0.330361, 0.583776, 0.847025", \
            "0.26876, 0.351039, 0.447381, 0.701392, 0.964931", \
            "0.332636, 0.431589, 0.533652, 0.789979, 1.05384" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0212863, 0.0845109, 0.20459, 0.545793, 0.901811", \
            "0.0213241, 0.0845086, 0.204587, 0.545809, 0.901859", \
            "0.0263609, 0.0871812, 0.205631, 0.545931, 0.901945", \
            "0.0441901, 0.10093, 0.211878, 0.548603, 0.903862", \
            "0.0599488, 0.118309, 0.22265, 0.553568, 0.907157" \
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
            "0.124419, 0.188471, 0.302478, 0.619501, 0.94974", \
            "0.157536, 0.222095, 0.336088, 0.653124, 0.98337", \
            "0.235732, 0.297824, 0.411602, 0.728587, 1.05882", \
            "0.386839, 0.441156, 0.553789, 0.870135, 1.2002", \
            "0.493664, 0.542303, 0.653919, 0.969766, 1.29967" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0203894, 0.105117, 0.269554, 0.729724, 1.20925", \
            "0.0204053, 0.105169, 0.269533, 0.729762, 1.20927", \
            "0.0214094, 0.105325, 0.269568, 0.729764, 1.20928", \
            "0.0277513, 0.106815, 0.269963, 0.729537, 1.20913", \
            "0.0347124, 0.108408, 0.270764, 0.729745, 1.20904" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.132444, 0.183875, 0.274506, 0.526803, 0.789654", \
            "0.161052, 0.212848, 0.3035, 0.555806, 0.81867", \
            "0.231854, 0.282355, 0.372883, 0.625124, 0.88798", \
            "0.38638, 0.431038, 0.520638, 0.772406, 1.03515", \
            "0.508588, 0.548205, 0.636848, 0.887998, 1.15057" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0176693, 0.0799333, 0.201511, 0.543223, 0.899308", \
            "0.0177064, 0.0800015, 0.201534, 0.543178, 0.899306", \
            "0.018504, 0.0802362, 0.201603, 0.543229, 0.899383", \
            "0.0236848, 0.0818584, 0.201962, 0.54317, 0.899383", \
            "0.029616, 0.084326, 0.202874, 0.543296, 0.899354" \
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
            "0.00434846, 0.00481879, 0.00491594, 0.00496384, 0.00498141", \
            "0.00410524, 0.00451624, 0.00464388, 0.00471266, 0.00473495", \
            "0.00410895, 0.00439825, 0.00456341, 0.00467675, 0.00471364", \
            "0.00605216, 0.00598262, 0.00610899, 0.00626094, 0.00632323", \
            "0.0099955, 0.00958061, 0.00962637, 0.00975117, 0.00981895" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0109897, 0.0114422, 0.0115772, 0.0116663, 0.0117018", \
            "0.0108342, 0.01124, 0.0114021, 0.0115105, 0.0115512", \
            "0.0112431, 0.0114781, 0.0116649, 0.0118115, 0.0118651", \
            "0.0140926, 0.0139191, 0.0140477, 0.0142113, 0.0142816", \
            "0.0183863, 0.017821, 0.0178602, 0.0179941, 0.0180663" \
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
            "0.00981294, 0.0102095, 0.0102967, 0.0103408, 0.0103543", \
            "0.00954812, 0.00991909, 0.0100308, 0.0100869, 0.0101027", \
            "0.00954397, 0.00980791, 0.00994641, 0.0100296, 0.0100533", \
            "0.0109067, 0.0108488, 0.0109615, 0.0110664, 0.0111028", \
            "0.0132015, 0.0127858, 0.0128338, 0.0129209, 0.012959" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00600776, 0.00640821, 0.00649635, 0.00653078, 0.00653831", \
            "0.00582165, 0.0061816, 0.0062856, 0.00633507, 0.00634673", \
            "0.00589684, 0.00614536, 0.00626366, 0.00634078, 0.00636291", \
            "0.00730592, 0.00724283, 0.00733008, 0.00741794, 0.00745188", \
            "0.00967436, 0.00926928, 0.00929947, 0.00937078, 0.00940631" \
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
            "0.00546008, 0.00586569, 0.00597108, 0.00602259, 0.00603792", \
            "0.00531835, 0.00569099, 0.00581457, 0.00587926, 0.00589794", \
            "0.00535105, 0.00559956, 0.00575419, 0.00585942, 0.0058916", \
            "0.00722037, 0.00711848, 0.00722263, 0.007359, 0.00741542", \
            "0.0109938, 0.0105713, 0.010591, 0.0106936, 0.0107525" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0111111, 0.0115805, 0.0117307, 0.0118422, 0.0118901", \
            "0.0109796, 0.0114107, 0.0115688, 0.0116816, 0.0117292", \
            "0.0110681, 0.0113708, 0.011557, 0.0116966, 0.0117509", \
            "0.0132108, 0.0131488, 0.0132983, 0.0134681, 0.0135395", \
            "0.0170494, 0.0166574, 0.0167313, 0.0168811, 0.0169563" \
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
            "0.0098559, 0.0102654, 0.0103656, 0.0104146, 0.0104298", \
            "0.00974452, 0.0101343, 0.0102518, 0.0103119, 0.0103298", \
            "0.00987657, 0.0101522, 0.0102955, 0.0103853, 0.0104126", \
            "0.0113312, 0.0112793, 0.0113958, 0.0115072, 0.0115478", \
            "0.0135928, 0.0131996, 0.0132516, 0.0133446, 0.0133862" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00561892, 0.00600699, 0.00608838, 0.00611373, 0.00611504", \
            "0.00549954, 0.00587109, 0.00596759, 0.00600752, 0.00601384", \
            "0.00550604, 0.00579093, 0.00590814, 0.00597524, 0.00599179", \
            "0.00657201, 0.00659447, 0.00669102, 0.00677856, 0.00680977", \
            "0.00855845, 0.00829344, 0.0083416, 0.00841249, 0.00844523" \
          );
        }
      }
    }
  }
}
