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
      capacitance : 0.00572591;
      rise_capacitance : 0.00575062;
      fall_capacitance : 0.0057012;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00476063;
      rise_capacitance : 0.00477413;
      fall_capacitance : 0.00474714;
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
            "0.0907327, 0.166812, 0.282178, 0.599499, 0.929802", \
            "0.120332, 0.196485, 0.311968, 0.62942, 0.959763", \
            "0.193478, 0.275215, 0.390859, 0.708378, 1.03876", \
            "0.331709, 0.443618, 0.561218, 0.878956, 1.20971", \
            "0.435772, 0.578901, 0.704018, 1.02095, 1.35132" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0264694, 0.111956, 0.272893, 0.732453, 1.21196", \
            "0.0264884, 0.112088, 0.272898, 0.732494, 1.212", \
            "0.0362306, 0.115414, 0.273343, 0.732502, 1.21201", \
            "0.0659858, 0.138653, 0.280184, 0.735319, 1.21391", \
            "0.0922395, 0.171968, 0.293291, 0.737673, 1.21622" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.075221, 0.137432, 0.230691, 0.483299, 0.746227", \
            "0.107939, 0.170555, 0.263892, 0.516588, 0.779528", \
            "0.179539, 0.249897, 0.343695, 0.59629, 0.859222", \
            "0.304645, 0.40622, 0.5053, 0.758177, 1.0215", \
            "0.390127, 0.522215, 0.631743, 0.885552, 1.14832" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0206774, 0.0875337, 0.205724, 0.545383, 0.90152", \
            "0.0209083, 0.0874445, 0.205637, 0.545444, 0.901527", \
            "0.031368, 0.0924122, 0.206534, 0.545466, 0.901572", \
            "0.0607445, 0.120468, 0.217785, 0.549395, 0.904102", \
            "0.0877357, 0.154843, 0.235769, 0.553848, 0.907138" \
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
            "0.0905607, 0.16668, 0.282113, 0.599513, 0.929842", \
            "0.119257, 0.195585, 0.311088, 0.628558, 0.958914", \
            "0.186967, 0.267594, 0.383261, 0.700814, 1.0312", \
            "0.324903, 0.430713, 0.54886, 0.866222, 1.19656", \
            "0.43143, 0.565138, 0.690132, 1.00782, 1.33796" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.026468, 0.111954, 0.272897, 0.732476, 1.21201", \
            "0.0265125, 0.112079, 0.272906, 0.732429, 1.21197", \
            "0.0331798, 0.114446, 0.273245, 0.732491, 1.21202", \
            "0.0584327, 0.133824, 0.279195, 0.733974, 1.21287", \
            "0.0815933, 0.161932, 0.291064, 0.736814, 1.2147" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0762041, 0.139413, 0.232502, 0.485314, 0.748325", \
            "0.109698, 0.173313, 0.266509, 0.519382, 0.782422", \
            "0.185396, 0.255323, 0.348755, 0.601638, 0.864675", \
            "0.321761, 0.42111, 0.519337, 0.771925, 1.0349", \
            "0.417346, 0.544526, 0.651734, 0.904978, 1.1676" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0214264, 0.0877126, 0.2055, 0.545668, 0.901776", \
            "0.0215816, 0.0877608, 0.205499, 0.545643, 0.901777", \
            "0.0310394, 0.0916096, 0.206166, 0.545726, 0.9018", \
            "0.0596269, 0.117576, 0.216266, 0.54846, 0.903463", \
            "0.0847902, 0.148675, 0.232138, 0.55272, 0.906156" \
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
            "0.00652651, 0.00699151, 0.00709594, 0.0071362, 0.00714495", \
            "0.00631673, 0.00673096, 0.00685686, 0.00691636, 0.00692998", \
            "0.00632627, 0.00662414, 0.00676902, 0.00686425, 0.00689115", \
            "0.00769509, 0.00765821, 0.00777052, 0.00788252, 0.00792569", \
            "0.0100541, 0.00964293, 0.00969542, 0.00979226, 0.00983894" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0107787, 0.0112338, 0.0113289, 0.0113794, 0.0113952", \
            "0.0104905, 0.0109171, 0.0110423, 0.0111056, 0.0111242", \
            "0.0104312, 0.0107477, 0.0109103, 0.0110062, 0.0110335", \
            "0.0117607, 0.0117276, 0.0118677, 0.0119954, 0.0120385", \
            "0.0140604, 0.0136345, 0.0137067, 0.01382, 0.0138677" \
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
            "0.00628809, 0.0067405, 0.00684202, 0.00687584, 0.00687922", \
            "0.00616599, 0.0065977, 0.00671712, 0.00676615, 0.00677525", \
            "0.00616071, 0.0064989, 0.00664275, 0.00672684, 0.00674785", \
            "0.0072042, 0.00726244, 0.00738512, 0.00749679, 0.00753716", \
            "0.0091903, 0.00893547, 0.00900733, 0.00910345, 0.00914706" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.010443, 0.0109194, 0.0110349, 0.0110902, 0.0111068", \
            "0.0103275, 0.0107805, 0.010917, 0.0109859, 0.0110056", \
            "0.0104412, 0.0107723, 0.0109424, 0.0110483, 0.0110797", \
            "0.0118883, 0.0118642, 0.0120091, 0.0121454, 0.0121944", \
            "0.014168, 0.0137681, 0.0138443, 0.0139643, 0.0140165" \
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
            "0.0769584, 0.144994, 0.259487, 0.576681, 0.906958", \
            "0.10651, 0.174708, 0.289419, 0.606715, 0.937012", \
            "0.168159, 0.240285, 0.355261, 0.672616, 1.00294", \
            "0.282909, 0.375361, 0.49149, 0.808999, 1.13953", \
            "0.373669, 0.489034, 0.611241, 0.930045, 1.26043" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0211319, 0.106701, 0.271178, 0.731442, 1.21096", \
            "0.0211349, 0.106662, 0.271248, 0.731443, 1.21098", \
            "0.0279155, 0.109053, 0.271781, 0.731452, 1.21098", \
            "0.0516559, 0.123767, 0.276626, 0.733611, 1.21233", \
            "0.0726248, 0.147961, 0.288375, 0.737622, 1.21491" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0901465, 0.151566, 0.244189, 0.497468, 0.760684", \
            "0.117316, 0.179015, 0.271733, 0.525091, 0.788323", \
            "0.181527, 0.247022, 0.340796, 0.594196, 0.857447", \
            "0.2909, 0.371671, 0.466463, 0.720701, 0.985112", \
            "0.362777, 0.460174, 0.559228, 0.814004, 1.07795" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0227092, 0.0859238, 0.206172, 0.547474, 0.903531", \
            "0.0227967, 0.0859717, 0.206232, 0.547497, 0.903584", \
            "0.0301492, 0.0898481, 0.207828, 0.547644, 0.903678", \
            "0.0528953, 0.103817, 0.213844, 0.552324, 0.907577", \
            "0.0726112, 0.123749, 0.224332, 0.555959, 0.910639" \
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
            "0.135705, 0.199106, 0.313142, 0.630367, 0.960725", \
            "0.167392, 0.231219, 0.345257, 0.662494, 0.99285", \
            "0.243399, 0.303789, 0.417547, 0.734693, 1.06503", \
            "0.392138, 0.441137, 0.553003, 0.869046, 1.19913", \
            "0.496556, 0.536936, 0.647094, 0.962434, 1.29221" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0225815, 0.107363, 0.271609, 0.731644, 1.21118", \
            "0.0226222, 0.107292, 0.271554, 0.731676, 1.21118", \
            "0.0233434, 0.107529, 0.271731, 0.731743, 1.21123", \
            "0.0299426, 0.10872, 0.271771, 0.731323, 1.21104", \
            "0.0380484, 0.110703, 0.27267, 0.731442, 1.21068" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.139689, 0.189889, 0.280496, 0.53281, 0.795682", \
            "0.16878, 0.219448, 0.310024, 0.562337, 0.82521", \
            "0.247552, 0.295423, 0.385693, 0.637885, 0.90073", \
            "0.414275, 0.452128, 0.540542, 0.791447, 1.05362", \
            "0.542208, 0.571882, 0.659123, 0.909839, 1.1721" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0193138, 0.0814695, 0.202933, 0.544516, 0.900671", \
            "0.0193058, 0.0813056, 0.202874, 0.544586, 0.900679", \
            "0.020355, 0.0814121, 0.202907, 0.544605, 0.900732", \
            "0.0275849, 0.0837402, 0.203043, 0.543614, 0.899959", \
            "0.0349486, 0.0871293, 0.204991, 0.544771, 0.900193" \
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
            "0.081686, 0.150164, 0.265032, 0.582526, 0.912935", \
            "0.112116, 0.18102, 0.295949, 0.61352, 0.943925", \
            "0.178681, 0.250513, 0.365596, 0.683255, 1.01372", \
            "0.309488, 0.399185, 0.515044, 0.832561, 1.16303", \
            "0.417068, 0.52665, 0.646657, 0.964775, 1.29517" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0218605, 0.107156, 0.271573, 0.731715, 1.21124", \
            "0.0218665, 0.107118, 0.271506, 0.731717, 1.21118", \
            "0.0276361, 0.108881, 0.27196, 0.731772, 1.21126", \
            "0.0494195, 0.121622, 0.275898, 0.733346, 1.21226", \
            "0.0681219, 0.141426, 0.284738, 0.736492, 1.21431" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0926098, 0.15406, 0.246697, 0.500011, 0.763234", \
            "0.118203, 0.180015, 0.272712, 0.526064, 0.789298", \
            "0.173454, 0.238832, 0.332211, 0.585634, 0.84889", \
            "0.27258, 0.35324, 0.449372, 0.703302, 0.966811", \
            "0.337679, 0.434342, 0.535935, 0.792029, 1.0558" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0227114, 0.0859646, 0.206226, 0.547477, 0.903529", \
            "0.0227618, 0.0860142, 0.20624, 0.547487, 0.903583", \
            "0.0279835, 0.088789, 0.207228, 0.547655, 0.903683", \
            "0.0469312, 0.102708, 0.213699, 0.550505, 0.905714", \
            "0.0640552, 0.120788, 0.224884, 0.555694, 0.909244" \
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
            "0.130511, 0.193405, 0.307282, 0.6243, 0.954539", \
            "0.163698, 0.227088, 0.340979, 0.657987, 0.98824", \
            "0.244012, 0.304579, 0.418189, 0.73515, 1.06538", \
            "0.401819, 0.452253, 0.564394, 0.880562, 1.21059", \
            "0.513956, 0.556784, 0.667392, 0.982899, 1.31272" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0222237, 0.106964, 0.271286, 0.731452, 1.21097", \
            "0.0222379, 0.106985, 0.271297, 0.731446, 1.21097", \
            "0.0232735, 0.107116, 0.271314, 0.731463, 1.21098", \
            "0.0304588, 0.108395, 0.271623, 0.731231, 1.21082", \
            "0.0384315, 0.110327, 0.272435, 0.73141, 1.2107" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.139533, 0.189781, 0.280352, 0.532614, 0.795459", \
            "0.168134, 0.2188, 0.309348, 0.561622, 0.824476", \
            "0.240379, 0.289449, 0.379846, 0.632057, 0.894898", \
            "0.401025, 0.442279, 0.53143, 0.783041, 1.04575", \
            "0.528947, 0.562969, 0.650727, 0.901561, 1.16405" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0193141, 0.081462, 0.202919, 0.544539, 0.900679", \
            "0.0192915, 0.0813463, 0.202887, 0.5445, 0.900661", \
            "0.0201133, 0.0816964, 0.202966, 0.544593, 0.900718", \
            "0.0256928, 0.0833179, 0.203311, 0.544539, 0.900722", \
            "0.0322412, 0.085836, 0.204176, 0.544666, 0.900703" \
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
            "0.00380374, 0.00435381, 0.00446708, 0.00451395, 0.00453002", \
            "0.00347672, 0.00394282, 0.00409784, 0.00417496, 0.00419739", \
            "0.00346182, 0.00379207, 0.00398519, 0.00412044, 0.0041623", \
            "0.00541049, 0.00537436, 0.00552168, 0.00569905, 0.00577314", \
            "0.00935304, 0.00895955, 0.00902433, 0.00917146, 0.00925133" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0125218, 0.0130318, 0.0131681, 0.0132533, 0.0132871", \
            "0.0122839, 0.012737, 0.0129088, 0.0130169, 0.0130565", \
            "0.0126366, 0.012919, 0.0131269, 0.0132827, 0.0133373", \
            "0.0154597, 0.0153242, 0.0154786, 0.0156631, 0.0157388", \
            "0.0197629, 0.0192143, 0.0192776, 0.0194372, 0.0195185" \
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
            "0.0107787, 0.0112338, 0.0113289, 0.0113794, 0.0113952", \
            "0.0104905, 0.0109171, 0.0110423, 0.0111056, 0.0111242", \
            "0.0104312, 0.0107477, 0.0109103, 0.0110062, 0.0110335", \
            "0.0117607, 0.0117276, 0.0118677, 0.0119954, 0.0120385", \
            "0.0140604, 0.0136345, 0.0137067, 0.01382, 0.0138677" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00652651, 0.00699151, 0.00709594, 0.0071362, 0.00714495", \
            "0.00631673, 0.00673096, 0.00685686, 0.00691636, 0.00692998", \
            "0.00632627, 0.00662414, 0.00676902, 0.00686425, 0.00689115", \
            "0.00769509, 0.00765821, 0.00777052, 0.00788252, 0.00792569", \
            "0.0100541, 0.00964293, 0.00969542, 0.00979226, 0.00983894" \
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
            "0.00536244, 0.00582853, 0.00596429, 0.00603183, 0.00605122", \
            "0.00522001, 0.00564252, 0.00579841, 0.00588361, 0.00590763", \
            "0.00527285, 0.00556102, 0.00574391, 0.00587637, 0.00591754", \
            "0.00715259, 0.0070826, 0.00720713, 0.00736945, 0.00743918", \
            "0.0109271, 0.010525, 0.0105615, 0.0106854, 0.0107566" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0119398, 0.0124646, 0.0126259, 0.0127406, 0.0127888", \
            "0.0118013, 0.0122861, 0.0124586, 0.0125765, 0.0126243", \
            "0.011871, 0.0122261, 0.0124346, 0.0125854, 0.0126419", \
            "0.0139963, 0.0139781, 0.0141548, 0.0143469, 0.0144247", \
            "0.01784, 0.0174763, 0.0175761, 0.0177523, 0.0178375" \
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
            "0.010443, 0.0109194, 0.0110349, 0.0110902, 0.0111068", \
            "0.0103275, 0.0107805, 0.010917, 0.0109859, 0.0110056", \
            "0.0104412, 0.0107723, 0.0109424, 0.0110483, 0.0110797", \
            "0.0118883, 0.0118642, 0.0120091, 0.0121454, 0.0121944", \
            "0.014168, 0.0137681, 0.0138443, 0.0139643, 0.0140165" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00628809, 0.0067405, 0.00684202, 0.00687584, 0.00687922", \
            "0.00616599, 0.0065977, 0.00671712, 0.00676615, 0.00677525", \
            "0.00616071, 0.0064989, 0.00664275, 0.00672684, 0.00674785", \
            "0.0072042, 0.00726244, 0.00738512, 0.00749679, 0.00753716", \
            "0.0091903, 0.00893547, 0.00900733, 0.00910345, 0.00914706" \
          );
        }
      }
    }
  }
}
