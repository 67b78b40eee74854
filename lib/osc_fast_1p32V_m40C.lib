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
      value : 498.301;
    }
    leakage_power () {
      when : "A&B";
      value : 315.776;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00588579;
      rise_capacitance : 0.00590853;
      fall_capacitance : 0.00586306;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00497835;
      rise_capacitance : 0.00499051;
      fall_capacitance : 0.00496618;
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
            "0.0621506, 0.112477, 0.186072, 0.387457, 0.597031", \
            "0.0902042, 0.1406, 0.214257, 0.415785, 0.625372", \
            "0.142328, 0.200041, 0.274603, 0.476116, 0.6857", \
            "0.242979, 0.324375, 0.402938, 0.604629, 0.81449", \
            "0.32424, 0.426835, 0.516095, 0.721855, 0.932809" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0181554, 0.0733385, 0.175439, 0.469674, 0.776963", \
            "0.0190649, 0.0734895, 0.175487, 0.469694, 0.776937", \
            "0.0286399, 0.0789146, 0.177358, 0.46987, 0.777029", \
            "0.0510509, 0.103019, 0.186132, 0.472717, 0.77937", \
            "0.0725048, 0.133001, 0.204825, 0.480898, 0.784524" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0499509, 0.0910574, 0.153435, 0.321959, 0.497373", \
            "0.07931, 0.12136, 0.183715, 0.352334, 0.527772", \
            "0.12534, 0.175981, 0.239537, 0.408226, 0.583573", \
            "0.199685, 0.274391, 0.344593, 0.514031, 0.689479", \
            "0.244915, 0.340665, 0.422477, 0.597507, 0.77488" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01371, 0.0594161, 0.140674, 0.373225, 0.61728", \
            "0.0155264, 0.0595001, 0.140559, 0.373223, 0.617306", \
            "0.0248301, 0.0665373, 0.14298, 0.373781, 0.617404", \
            "0.0474143, 0.0924521, 0.15517, 0.377446, 0.620166", \
            "0.0694297, 0.122176, 0.176037, 0.388293, 0.627402" \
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
            "0.0621769, 0.112649, 0.186278, 0.387689, 0.597295", \
            "0.0863979, 0.137, 0.21071, 0.412179, 0.621805", \
            "0.132421, 0.188896, 0.263246, 0.464772, 0.674368", \
            "0.2241, 0.301354, 0.380501, 0.582667, 0.792264", \
            "0.294779, 0.391428, 0.480205, 0.687984, 0.89949" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0181611, 0.0733373, 0.175431, 0.46958, 0.776952", \
            "0.0189042, 0.0734872, 0.175468, 0.469577, 0.776953", \
            "0.0258544, 0.0778991, 0.176787, 0.469804, 0.777025", \
            "0.0454434, 0.0984823, 0.185557, 0.472222, 0.778422", \
            "0.0638752, 0.124365, 0.202823, 0.48196, 0.784989" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0508007, 0.0926459, 0.154869, 0.323499, 0.498965", \
            "0.0810854, 0.123522, 0.18583, 0.354568, 0.530032", \
            "0.13145, 0.181738, 0.244853, 0.413548, 0.588963", \
            "0.217235, 0.289549, 0.358439, 0.527521, 0.702864", \
            "0.277179, 0.368432, 0.446898, 0.619948, 0.7966" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0142217, 0.0596576, 0.140537, 0.373322, 0.617438", \
            "0.0155635, 0.0595589, 0.140416, 0.373426, 0.617445", \
            "0.0247698, 0.0656306, 0.142414, 0.37377, 0.617534", \
            "0.0460174, 0.0893171, 0.153098, 0.376797, 0.619518", \
            "0.0659064, 0.115249, 0.170386, 0.385079, 0.625202" \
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
            "0.0079576, 0.00847933, 0.00861589, 0.00867509, 0.00868853", \
            "0.00778828, 0.00819319, 0.00836023, 0.00845092, 0.00847379", \
            "0.00860341, 0.00869726, 0.00884639, 0.00896537, 0.00900277", \
            "0.0137113, 0.0128987, 0.0128905, 0.0129672, 0.0130102", \
            "0.0212605, 0.0195631, 0.0192965, 0.0192123, 0.0192114" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0132087, 0.0137232, 0.0138484, 0.0139141, 0.0139339", \
            "0.012897, 0.0133288, 0.0135062, 0.0135999, 0.0136266", \
            "0.0136218, 0.0137654, 0.013948, 0.0140758, 0.0141135", \
            "0.0186604, 0.017864, 0.0178994, 0.0180023, 0.0180487", \
            "0.0259433, 0.0242292, 0.0240173, 0.0240013, 0.024022" \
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
            "0.00764916, 0.00816246, 0.00829686, 0.00834741, 0.0083554", \
            "0.00754085, 0.00798241, 0.00814533, 0.00822326, 0.00824016", \
            "0.00813851, 0.00833513, 0.00849733, 0.0086116, 0.00864379", \
            "0.0126907, 0.0121209, 0.0121476, 0.01223, 0.0122716", \
            "0.0194501, 0.0181089, 0.0179405, 0.0179167, 0.0179334" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0128866, 0.0134317, 0.0135774, 0.0136473, 0.0136678", \
            "0.0128594, 0.0133202, 0.013507, 0.0136077, 0.0136364", \
            "0.0138037, 0.0139565, 0.014145, 0.0142831, 0.0143262", \
            "0.018974, 0.0182181, 0.0182585, 0.0183688, 0.0184203", \
            "0.0261533, 0.0245404, 0.0243525, 0.0243502, 0.0243775" \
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
            "0.0530263, 0.0973137, 0.170059, 0.371314, 0.58087", \
            "0.0770441, 0.121895, 0.194722, 0.396107, 0.605673", \
            "0.116253, 0.165898, 0.239303, 0.440792, 0.650344", \
            "0.191561, 0.25905, 0.33667, 0.539786, 0.749521", \
            "0.251776, 0.334802, 0.421504, 0.632126, 0.845128" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014407, 0.0690641, 0.174093, 0.468881, 0.77626", \
            "0.0155033, 0.0692523, 0.174081, 0.468982, 0.776311", \
            "0.0221422, 0.0725985, 0.175315, 0.469269, 0.776326", \
            "0.040794, 0.0906425, 0.184279, 0.472823, 0.77851", \
            "0.057393, 0.113298, 0.201624, 0.485883, 0.788083" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0586212, 0.0995407, 0.161307, 0.330214, 0.505766", \
            "0.0840933, 0.125432, 0.187312, 0.356294, 0.531871", \
            "0.126549, 0.171953, 0.234696, 0.404295, 0.579852", \
            "0.197738, 0.255651, 0.320654, 0.491051, 0.667237", \
            "0.2452, 0.315267, 0.386174, 0.561045, 0.739431" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0151154, 0.058506, 0.140689, 0.374473, 0.618465", \
            "0.0161569, 0.0588256, 0.140768, 0.374526, 0.618488", \
            "0.0234239, 0.0626408, 0.143223, 0.375436, 0.618683", \
            "0.0407354, 0.0769114, 0.149942, 0.379147, 0.622506", \
            "0.0569125, 0.0954847, 0.16309, 0.388957, 0.629861" \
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
            "0.0903604, 0.131968, 0.204398, 0.405645, 0.61526", \
            "0.118552, 0.160331, 0.232754, 0.43405, 0.643654", \
            "0.171269, 0.209077, 0.280776, 0.482, 0.691563", \
            "0.262135, 0.291553, 0.362052, 0.562295, 0.771516", \
            "0.320048, 0.343095, 0.411731, 0.611266, 0.82035" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0154896, 0.0695743, 0.174336, 0.469017, 0.776393", \
            "0.01561, 0.0696767, 0.174271, 0.469041, 0.776389", \
            "0.0167045, 0.0697657, 0.174246, 0.469263, 0.776487", \
            "0.022226, 0.0714067, 0.174832, 0.468808, 0.776066", \
            "0.0280739, 0.0732112, 0.17549, 0.4693, 0.776257" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0944428, 0.128024, 0.188441, 0.356769, 0.532139", \
            "0.122019, 0.155867, 0.216275, 0.384592, 0.559943", \
            "0.181879, 0.21248, 0.272158, 0.440233, 0.61555", \
            "0.302653, 0.325781, 0.384565, 0.552036, 0.726994", \
            "0.400844, 0.4175, 0.475385, 0.643172, 0.817884" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0131756, 0.0555003, 0.138713, 0.37279, 0.616784", \
            "0.0132966, 0.055716, 0.138663, 0.372824, 0.616773", \
            "0.0149067, 0.0558206, 0.138442, 0.372808, 0.616865", \
            "0.0207712, 0.0584958, 0.139807, 0.372643, 0.61626", \
            "0.0261097, 0.0618094, 0.142249, 0.37426, 0.61693" \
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
            "0.0565707, 0.101283, 0.174259, 0.375698, 0.585314", \
            "0.081684, 0.126788, 0.199836, 0.401343, 0.610994", \
            "0.125764, 0.175066, 0.248436, 0.450036, 0.659679", \
            "0.217252, 0.281956, 0.358269, 0.560702, 0.770418", \
            "0.298563, 0.37711, 0.460148, 0.667729, 0.879399" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.015011, 0.0693155, 0.174315, 0.469045, 0.776395", \
            "0.0156677, 0.0694691, 0.174331, 0.469146, 0.776475", \
            "0.0219392, 0.0723552, 0.175167, 0.469396, 0.776538", \
            "0.0386126, 0.0871616, 0.182024, 0.471987, 0.778117", \
            "0.0532643, 0.106191, 0.195269, 0.481082, 0.784657" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0603806, 0.101444, 0.163193, 0.332108, 0.507667", \
            "0.0811006, 0.122616, 0.184446, 0.35344, 0.529017", \
            "0.115697, 0.161384, 0.223975, 0.393224, 0.568793", \
            "0.172891, 0.231023, 0.297708, 0.468877, 0.644839", \
            "0.203514, 0.273215, 0.346517, 0.524071, 0.703245" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0151708, 0.0586362, 0.140732, 0.37451, 0.618412", \
            "0.0159266, 0.0585521, 0.140743, 0.374517, 0.618517", \
            "0.0214262, 0.0623196, 0.142408, 0.375038, 0.61868", \
            "0.0362714, 0.076142, 0.150726, 0.379188, 0.621496", \
            "0.0498689, 0.0924287, 0.164319, 0.390926, 0.631123" \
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
            "0.0868014, 0.127954, 0.200335, 0.401457, 0.610993", \
            "0.116818, 0.158258, 0.230609, 0.431755, 0.641293", \
            "0.173466, 0.211613, 0.283475, 0.484487, 0.693989", \
            "0.273871, 0.304595, 0.375364, 0.575746, 0.785022", \
            "0.344768, 0.369957, 0.439105, 0.63881, 0.847941" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0151713, 0.0691695, 0.174137, 0.468844, 0.776247", \
            "0.0152228, 0.0692836, 0.174109, 0.468961, 0.776273", \
            "0.0167864, 0.0696358, 0.174142, 0.468962, 0.776316", \
            "0.0225309, 0.0710347, 0.174716, 0.46885, 0.776104", \
            "0.028059, 0.0727813, 0.175344, 0.469159, 0.776254" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0945015, 0.128212, 0.188612, 0.35689, 0.532258", \
            "0.118811, 0.152648, 0.213025, 0.381303, 0.556678", \
            "0.170402, 0.202344, 0.262438, 0.430619, 0.605947", \
            "0.279208, 0.304897, 0.363898, 0.531472, 0.706644", \
            "0.364896, 0.38485, 0.44244, 0.609259, 0.784221" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0131772, 0.0554813, 0.138702, 0.372629, 0.616762", \
            "0.0132621, 0.0555667, 0.138734, 0.372648, 0.61678", \
            "0.0145372, 0.0559531, 0.138748, 0.372836, 0.616863", \
            "0.019445, 0.0577224, 0.139355, 0.372778, 0.616791", \
            "0.0241945, 0.0601286, 0.140151, 0.373145, 0.616965" \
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
            "0.00451809, 0.00515935, 0.00530246, 0.00536152, 0.00538058", \
            "0.00420488, 0.00469025, 0.00489079, 0.00499974, 0.00503056", \
            "0.00517134, 0.0053131, 0.00552527, 0.00569941, 0.005756", \
            "0.0137946, 0.0129815, 0.0129802, 0.0131139, 0.0131935", \
            "0.0267241, 0.0249793, 0.0247203, 0.0247032, 0.0247504" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0153684, 0.0159391, 0.0161022, 0.0161974, 0.0162331", \
            "0.0153822, 0.0158066, 0.0160266, 0.016168, 0.0162159", \
            "0.0172345, 0.0172531, 0.0174635, 0.0176523, 0.0177196", \
            "0.0267425, 0.0257279, 0.0257336, 0.0258788, 0.0259599", \
            "0.0400049, 0.0379686, 0.037707, 0.0377132, 0.037769" \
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
            "0.0132087, 0.0137232, 0.0138484, 0.0139141, 0.0139339", \
            "0.012897, 0.0133288, 0.0135062, 0.0135999, 0.0136266", \
            "0.0136218, 0.0137654, 0.013948, 0.0140758, 0.0141135", \
            "0.0186604, 0.017864, 0.0178994, 0.0180023, 0.0180487", \
            "0.0259433, 0.0242292, 0.0240173, 0.0240013, 0.024022" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0079576, 0.00847933, 0.00861589, 0.00867509, 0.00868853", \
            "0.00778828, 0.00819319, 0.00836023, 0.00845092, 0.00847379", \
            "0.00860341, 0.00869726, 0.00884639, 0.00896537, 0.00900277", \
            "0.0137113, 0.0128987, 0.0128905, 0.0129672, 0.0130102", \
            "0.0212605, 0.0195631, 0.0192965, 0.0192123, 0.0192114" \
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
            "0.00642164, 0.0069567, 0.0071247, 0.00720704, 0.00723026", \
            "0.00631784, 0.00673921, 0.00693931, 0.00705661, 0.00708943", \
            "0.00729559, 0.00737783, 0.00757155, 0.00774125, 0.00779755", \
            "0.015759, 0.0149454, 0.0149074, 0.0150133, 0.0150844", \
            "0.0283222, 0.0266687, 0.0263731, 0.0263197, 0.0263532" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0148091, 0.0154013, 0.0155893, 0.0157137, 0.0157631", \
            "0.014707, 0.0151969, 0.015414, 0.0155569, 0.0156103", \
            "0.0159284, 0.0160811, 0.0163112, 0.0165004, 0.0165691", \
            "0.0246538, 0.0239237, 0.0239865, 0.0241591, 0.0242453", \
            "0.0371411, 0.035556, 0.0353994, 0.035464, 0.0355347" \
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
            "0.0128866, 0.0134317, 0.0135774, 0.0136473, 0.0136678", \
            "0.0128594, 0.0133202, 0.013507, 0.0136077, 0.0136364", \
            "0.0138037, 0.0139565, 0.014145, 0.0142831, 0.0143262", \
            "0.018974, 0.0182181, 0.0182585, 0.0183688, 0.0184203", \
            "0.0261533, 0.0245404, 0.0243525, 0.0243502, 0.0243775" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00764916, 0.00816246, 0.00829686, 0.00834741, 0.0083554", \
            "0.00754085, 0.00798241, 0.00814533, 0.00822326, 0.00824016", \
            "0.00813851, 0.00833513, 0.00849733, 0.0086116, 0.00864379", \
            "0.0126907, 0.0121209, 0.0121476, 0.01223, 0.0122716", \
            "0.0194501, 0.0181089, 0.0179405, 0.0179167, 0.0179334" \
          );
        }
      }
    }
  }
}
