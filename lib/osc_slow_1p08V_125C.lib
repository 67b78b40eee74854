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
      value : 1444.67;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0053685;
      rise_capacitance : 0.00539326;
      fall_capacitance : 0.00534373;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00590056;
      rise_capacitance : 0.00591483;
      fall_capacitance : 0.0058863;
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
            "0.139692, 0.259289, 0.439522, 0.93658, 1.45414", \
            "0.169304, 0.289115, 0.469452, 0.966561, 1.48413", \
            "0.260334, 0.382036, 0.562484, 1.0598, 1.57744", \
            "0.461237, 0.619678, 0.802417, 1.30056, 1.81797", \
            "0.610211, 0.812691, 1.00107, 1.49851, 2.01706" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0395001, 0.170774, 0.418797, 1.12922, 1.87041", \
            "0.0394944, 0.170699, 0.418816, 1.12922, 1.8704", \
            "0.0451495, 0.171339, 0.418836, 1.12923, 1.87041", \
            "0.0814327, 0.193245, 0.425142, 1.13113, 1.87089", \
            "0.113612, 0.228229, 0.434871, 1.13435, 1.87401" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.110331, 0.211501, 0.366325, 0.788627, 1.22838", \
            "0.144461, 0.246037, 0.400948, 0.823277, 1.26303", \
            "0.239187, 0.344748, 0.499563, 0.92202, 1.36182", \
            "0.430103, 0.573725, 0.732806, 1.15593, 1.59524", \
            "0.56345, 0.749009, 0.916949, 1.3396, 1.77966" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0307645, 0.140171, 0.336781, 0.901094, 1.49184", \
            "0.0308432, 0.140173, 0.3368, 0.901124, 1.49185", \
            "0.0381558, 0.141086, 0.336566, 0.901131, 1.49185", \
            "0.0734406, 0.168195, 0.345426, 0.903374, 1.49275", \
            "0.105785, 0.20512, 0.359918, 0.907211, 1.49602" \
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
            "0.145598, 0.265077, 0.445072, 0.941946, 1.45945", \
            "0.17634, 0.296192, 0.476329, 0.973201, 1.49069", \
            "0.261692, 0.383014, 0.563415, 1.06052, 1.57805", \
            "0.467438, 0.617691, 0.800694, 1.29847, 1.81589", \
            "0.628101, 0.815663, 1.00409, 1.50174, 2.0198" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0394655, 0.170738, 0.418804, 1.12924, 1.87041", \
            "0.0394808, 0.170805, 0.418839, 1.12925, 1.87042", \
            "0.0432553, 0.171254, 0.41885, 1.12923, 1.87041", \
            "0.0712842, 0.188946, 0.423967, 1.13047, 1.87072", \
            "0.10001, 0.217163, 0.432944, 1.13303, 1.87287" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.116212, 0.218642, 0.37302, 0.795542, 1.23542", \
            "0.150738, 0.25368, 0.408135, 0.830639, 1.2705", \
            "0.248377, 0.354261, 0.508881, 0.931525, 1.37142", \
            "0.453984, 0.595432, 0.7539, 1.17708, 1.61665", \
            "0.599521, 0.780377, 0.946802, 1.36971, 1.80983" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0318402, 0.14056, 0.336623, 0.901547, 1.49226", \
            "0.0318775, 0.140531, 0.336638, 0.90156, 1.49228", \
            "0.0378749, 0.141225, 0.336634, 0.901584, 1.49229", \
            "0.0722522, 0.165893, 0.344458, 0.903612, 1.49321", \
            "0.103603, 0.199908, 0.357868, 0.907151, 1.49616" \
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
            "0.00540461, 0.00569461, 0.00574615, 0.00576194, 0.00576524", \
            "0.00529047, 0.00556636, 0.00562519, 0.00564568, 0.00564969", \
            "0.00519393, 0.0054244, 0.00550212, 0.00554177, 0.00555113", \
            "0.00559634, 0.00569919, 0.00578171, 0.00584351, 0.00586321", \
            "0.0064407, 0.00639975, 0.00646488, 0.00652869, 0.00655288" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00801052, 0.00830422, 0.00835711, 0.00838245, 0.00839076", \
            "0.00787207, 0.00815731, 0.00821938, 0.00824679, 0.00825528", \
            "0.00770768, 0.00795604, 0.00804682, 0.00809084, 0.0081026", \
            "0.00804306, 0.00815066, 0.00825154, 0.00832384, 0.00834491", \
            "0.0088395, 0.00879652, 0.00887531, 0.00895262, 0.00897914" \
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
            "0.00498889, 0.00526163, 0.00528871, 0.00527908, 0.00527075", \
            "0.00487714, 0.00514953, 0.00519007, 0.00518532, 0.00517743", \
            "0.00476112, 0.00500326, 0.00507061, 0.00508814, 0.00508494", \
            "0.0049563, 0.00509526, 0.0051764, 0.00522815, 0.00523904", \
            "0.00559658, 0.00561625, 0.00568483, 0.00574305, 0.0057614" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0083692, 0.00865481, 0.00870559, 0.00873002, 0.00873917", \
            "0.00826255, 0.0085479, 0.00860411, 0.00862826, 0.00863694", \
            "0.00817025, 0.008425, 0.00851237, 0.00855255, 0.008564", \
            "0.00857011, 0.00868196, 0.00878472, 0.00885804, 0.00887885", \
            "0.00937785, 0.00933973, 0.0094209, 0.00950088, 0.00952828" \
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
            "0.121254, 0.227241, 0.406587, 0.903637, 1.4212", \
            "0.154281, 0.260519, 0.439979, 0.93708, 1.45465", \
            "0.237254, 0.345228, 0.52483, 1.02213, 1.53976", \
            "0.417578, 0.546682, 0.727284, 1.22484, 1.74217", \
            "0.552764, 0.711559, 0.895646, 1.39291, 1.91061" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0337255, 0.165808, 0.420176, 1.13154, 1.87271", \
            "0.0337264, 0.165773, 0.420182, 1.13155, 1.87272", \
            "0.0379728, 0.166362, 0.420206, 1.13156, 1.87272", \
            "0.0660511, 0.179724, 0.424408, 1.13298, 1.87321", \
            "0.0946353, 0.204142, 0.432799, 1.13609, 1.87551" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.138259, 0.237598, 0.392028, 0.815712, 1.25606", \
            "0.165914, 0.265556, 0.420044, 0.843775, 1.28414", \
            "0.249194, 0.350608, 0.505329, 0.92924, 1.36965", \
            "0.416446, 0.534692, 0.690869, 1.11668, 1.55686", \
            "0.526803, 0.666577, 0.824856, 1.24921, 1.69064" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0364032, 0.14089, 0.341382, 0.907827, 1.49851", \
            "0.0364171, 0.1409, 0.341395, 0.907859, 1.49854", \
            "0.0410313, 0.142009, 0.341602, 0.907908, 1.49857", \
            "0.0699611, 0.156575, 0.348301, 0.911774, 1.50078", \
            "0.0965347, 0.177076, 0.356015, 0.915553, 1.50532" \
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
            "0.208973, 0.309966, 0.488718, 0.985873, 1.50358", \
            "0.242798, 0.344193, 0.522973, 1.02011, 1.53782", \
            "0.337385, 0.437626, 0.616421, 1.11355, 1.63124", \
            "0.555181, 0.644519, 0.821668, 1.31826, 1.83596", \
            "0.715733, 0.79631, 0.972091, 1.46764, 1.9848" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0354757, 0.166827, 0.420907, 1.13213, 1.87329", \
            "0.0354987, 0.166853, 0.420923, 1.13215, 1.87329", \
            "0.0358419, 0.166896, 0.420908, 1.13215, 1.87329", \
            "0.040832, 0.167773, 0.420673, 1.1323, 1.8737", \
            "0.0493939, 0.169759, 0.421584, 1.13168, 1.8732" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.220294, 0.303908, 0.455303, 0.87729, 1.31698", \
            "0.249694, 0.333707, 0.485117, 0.907089, 1.34678", \
            "0.342051, 0.425543, 0.576915, 0.998871, 1.43856", \
            "0.577358, 0.651007, 0.800602, 1.22136, 1.66089", \
            "0.759742, 0.825809, 0.974129, 1.39424, 1.8331" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0306114, 0.134176, 0.3365, 0.903369, 1.49412", \
            "0.0306185, 0.13427, 0.336492, 0.903372, 1.49412", \
            "0.0309702, 0.134256, 0.336513, 0.903385, 1.49413", \
            "0.0375628, 0.135625, 0.335997, 0.902823, 1.49393", \
            "0.0465459, 0.138725, 0.337346, 0.90259, 1.49314" \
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
            "0.130932, 0.23769, 0.417533, 0.915037, 1.43281", \
            "0.164719, 0.2719, 0.451808, 0.949349, 1.46712", \
            "0.25143, 0.359643, 0.539765, 1.0375, 1.55533", \
            "0.451328, 0.578045, 0.758864, 1.25681, 1.77452", \
            "0.605706, 0.758504, 0.941871, 1.43959, 1.9575" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0347799, 0.16661, 0.420871, 1.13214, 1.87328", \
            "0.0347683, 0.166602, 0.420861, 1.13216, 1.87329", \
            "0.0378799, 0.16704, 0.420943, 1.13218, 1.87332", \
            "0.0635503, 0.178519, 0.424372, 1.13348, 1.87391", \
            "0.0898741, 0.199, 0.431515, 1.1362, 1.87596" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.144741, 0.244102, 0.398479, 0.82214, 1.26249", \
            "0.174067, 0.273778, 0.428207, 0.851884, 1.29223", \
            "0.248268, 0.349551, 0.504245, 0.928067, 1.36845", \
            "0.406401, 0.524773, 0.681813, 1.10653, 1.54675", \
            "0.513738, 0.653046, 0.814043, 1.23879, 1.67956" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0363851, 0.14084, 0.341306, 0.907793, 1.4985", \
            "0.0364141, 0.140911, 0.341393, 0.907859, 1.49855", \
            "0.0396555, 0.141754, 0.341587, 0.907909, 1.49857", \
            "0.0623526, 0.155716, 0.347454, 0.910282, 1.49994", \
            "0.0862369, 0.175186, 0.356445, 0.91395, 1.50313" \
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
            "0.205053, 0.305071, 0.483584, 0.980354, 1.49786", \
            "0.239367, 0.339846, 0.51838, 1.01514, 1.53265", \
            "0.337915, 0.437573, 0.616111, 1.11289, 1.63039", \
            "0.568962, 0.659177, 0.836313, 1.33239, 1.84978", \
            "0.739181, 0.821678, 0.997641, 1.49301, 2.00998" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0348269, 0.166058, 0.420219, 1.13154, 1.8727", \
            "0.0348149, 0.166043, 0.420247, 1.13156, 1.87273", \
            "0.0351412, 0.166129, 0.420254, 1.13157, 1.87272", \
            "0.041074, 0.167252, 0.420136, 1.13136, 1.87271", \
            "0.0499178, 0.169289, 0.42105, 1.13107, 1.87228" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.226127, 0.309749, 0.461161, 0.883076, 1.3227", \
            "0.256915, 0.340976, 0.492414, 0.914392, 1.35406", \
            "0.343926, 0.427646, 0.579061, 1.00103, 1.44072", \
            "0.575018, 0.652262, 0.802682, 1.22416, 1.66374", \
            "0.764709, 0.835152, 0.984328, 1.40512, 1.84448" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.030608, 0.134202, 0.33639, 0.903225, 1.49392", \
            "0.0306086, 0.134218, 0.336487, 0.903321, 1.49403", \
            "0.0307999, 0.134285, 0.336485, 0.903348, 1.49407", \
            "0.0357254, 0.135507, 0.336567, 0.903308, 1.49408", \
            "0.0430305, 0.13763, 0.337216, 0.903282, 1.49399" \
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
            "0.00348987, 0.00388095, 0.0039638, 0.00400734, 0.00402505", \
            "0.00329926, 0.00365635, 0.00375566, 0.00380841, 0.00382741", \
            "0.00316903, 0.0034703, 0.00360164, 0.00368669, 0.00371526", \
            "0.003605, 0.00374108, 0.00388225, 0.00401171, 0.00405949", \
            "0.00488272, 0.00485681, 0.00496314, 0.00509898, 0.00515809" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00965057, 0.0100429, 0.0101597, 0.0102406, 0.0102731", \
            "0.00947531, 0.00984543, 0.00997399, 0.0100618, 0.010096", \
            "0.00948559, 0.00977485, 0.00993482, 0.0100531, 0.0100968", \
            "0.0104361, 0.0105097, 0.0106574, 0.0108061, 0.0108649", \
            "0.0120556, 0.0119386, 0.0120431, 0.0121879, 0.0122532" \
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
            "0.00801052, 0.00830422, 0.00835711, 0.00838245, 0.00839076", \
            "0.00787207, 0.00815731, 0.00821938, 0.00824679, 0.00825528", \
            "0.00770768, 0.00795604, 0.00804682, 0.00809084, 0.0081026", \
            "0.00804306, 0.00815066, 0.00825154, 0.00832384, 0.00834491", \
            "0.0088395, 0.00879652, 0.00887531, 0.00895262, 0.00897914" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00540461, 0.00569461, 0.00574615, 0.00576194, 0.00576524", \
            "0.00529047, 0.00556636, 0.00562519, 0.00564568, 0.00564969", \
            "0.00519393, 0.0054244, 0.00550212, 0.00554177, 0.00555113", \
            "0.00559634, 0.00569919, 0.00578171, 0.00584351, 0.00586321", \
            "0.0064407, 0.00639975, 0.00646488, 0.00652869, 0.00655288" \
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
            "0.00374049, 0.00407993, 0.00415941, 0.0041977, 0.00421071", \
            "0.00361531, 0.00394006, 0.00402989, 0.0040724, 0.00408552", \
            "0.00352615, 0.00379547, 0.00391548, 0.00398674, 0.00400772", \
            "0.00393309, 0.00403961, 0.00416456, 0.00428107, 0.0043219", \
            "0.00514218, 0.00509309, 0.00518114, 0.00529977, 0.00535175" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0103743, 0.0107746, 0.0109022, 0.0110032, 0.011048", \
            "0.0102519, 0.0106335, 0.0107597, 0.0108557, 0.0108981", \
            "0.0101851, 0.0105098, 0.0106619, 0.010774, 0.0108195", \
            "0.01066, 0.0107939, 0.0109529, 0.0111014, 0.0111601", \
            "0.0119621, 0.0119215, 0.0120429, 0.0121951, 0.0122624" \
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
            "0.0083692, 0.00865481, 0.00870559, 0.00873002, 0.00873917", \
            "0.00826255, 0.0085479, 0.00860411, 0.00862826, 0.00863694", \
            "0.00817025, 0.008425, 0.00851237, 0.00855255, 0.008564", \
            "0.00857011, 0.00868196, 0.00878472, 0.00885804, 0.00887885", \
            "0.00937785, 0.00933973, 0.0094209, 0.00950088, 0.00952828" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00498889, 0.00526163, 0.00528871, 0.00527908, 0.00527075", \
            "0.00487714, 0.00514953, 0.00519007, 0.00518532, 0.00517743", \
            "0.00476112, 0.00500326, 0.00507061, 0.00508814, 0.00508494", \
            "0.0049563, 0.00509526, 0.0051764, 0.00522815, 0.00523904", \
            "0.00559658, 0.00561625, 0.00568483, 0.00574305, 0.0057614" \
          );
        }
      }
    }
  }
}
