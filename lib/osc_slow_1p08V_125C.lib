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
            "0.139692, 0.259289, 0.439442, 0.936401, 1.45414", \
            "0.169304, 0.289115, 0.469451, 0.966165, 1.48298", \
            "0.260334, 0.382036, 0.562484, 1.05976, 1.57693", \
            "0.461237, 0.619678, 0.802421, 1.30069, 1.81831", \
            "0.610211, 0.812691, 1.00108, 1.49857, 2.01706" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0395001, 0.170774, 0.418778, 1.1291, 1.87041", \
            "0.0394944, 0.170699, 0.41884, 1.12926, 1.87035", \
            "0.0451495, 0.171339, 0.418836, 1.12917, 1.87051", \
            "0.0814327, 0.193245, 0.425136, 1.13123, 1.87094", \
            "0.113612, 0.228229, 0.434884, 1.13434, 1.87401" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.110331, 0.211501, 0.3662, 0.788269, 1.22838", \
            "0.144461, 0.246037, 0.400941, 0.822767, 1.26146", \
            "0.239187, 0.344748, 0.499563, 0.922134, 1.36195", \
            "0.430103, 0.573725, 0.732809, 1.15604, 1.59569", \
            "0.56345, 0.749009, 0.916955, 1.33969, 1.77966" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0307645, 0.140171, 0.33678, 0.90098, 1.49184", \
            "0.0308432, 0.140173, 0.336783, 0.901087, 1.49186", \
            "0.0381558, 0.141086, 0.336566, 0.901209, 1.49184", \
            "0.0734406, 0.168195, 0.345427, 0.90347, 1.49291", \
            "0.105785, 0.20512, 0.359953, 0.907214, 1.49602" \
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
            "0.145598, 0.265077, 0.445072, 0.941787, 1.45945", \
            "0.17634, 0.296192, 0.476328, 0.973012, 1.49041", \
            "0.261692, 0.383014, 0.563415, 1.06054, 1.57775", \
            "0.467438, 0.617691, 0.800708, 1.29861, 1.81629", \
            "0.628101, 0.815663, 1.00409, 1.50179, 2.0198" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0394655, 0.170738, 0.418848, 1.12918, 1.87041", \
            "0.0394808, 0.170805, 0.418841, 1.1292, 1.87022", \
            "0.0432553, 0.171254, 0.41885, 1.12923, 1.87052", \
            "0.0712842, 0.188946, 0.423993, 1.13057, 1.87089", \
            "0.10001, 0.217163, 0.432989, 1.13304, 1.87287" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.116212, 0.218642, 0.372883, 0.795113, 1.23542", \
            "0.150738, 0.25368, 0.408112, 0.830035, 1.26886", \
            "0.248377, 0.354261, 0.508881, 0.931653, 1.37133", \
            "0.453984, 0.595432, 0.7539, 1.17723, 1.61709", \
            "0.599521, 0.780377, 0.94681, 1.36979, 1.80983" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0318402, 0.14056, 0.33668, 0.901511, 1.49226", \
            "0.0318775, 0.140531, 0.336679, 0.901427, 1.49228", \
            "0.0378749, 0.141225, 0.336634, 0.901592, 1.49225", \
            "0.0722522, 0.165893, 0.344494, 0.903618, 1.49326", \
            "0.103603, 0.199908, 0.35792, 0.907145, 1.49616" \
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
            "0.00540461, 0.00569453, 0.00573509, 0.00576817, 0.00576524", \
            "0.00529046, 0.0055663, 0.00562192, 0.0056348, 0.00561256", \
            "0.00519393, 0.00542435, 0.00550212, 0.00553494, 0.0055399", \
            "0.00559634, 0.00569915, 0.00578158, 0.00584393, 0.00586039", \
            "0.0064407, 0.00639971, 0.00646481, 0.00653117, 0.00655288" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00801052, 0.00830108, 0.00836323, 0.00836812, 0.00839076", \
            "0.00787166, 0.0081543, 0.00821572, 0.00822746, 0.00820089", \
            "0.00770737, 0.00795333, 0.00804682, 0.00807965, 0.00807854", \
            "0.00804285, 0.00814837, 0.00824865, 0.00832093, 0.00833701", \
            "0.0088395, 0.00879447, 0.00887252, 0.00895177, 0.00897914" \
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
            "0.00498889, 0.00526498, 0.00527812, 0.00529342, 0.00527075", \
            "0.00487722, 0.00515107, 0.00518925, 0.0051768, 0.00514133", \
            "0.00476116, 0.00500411, 0.00507061, 0.0050848, 0.00507394", \
            "0.00495632, 0.00509572, 0.00517743, 0.00523165, 0.00523987", \
            "0.00559658, 0.00561657, 0.00568572, 0.00574781, 0.0057614" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0083692, 0.00864941, 0.00871053, 0.00870788, 0.00873917", \
            "0.00826195, 0.00854266, 0.00859786, 0.00860696, 0.00859515", \
            "0.00816974, 0.00842014, 0.00851237, 0.00853798, 0.00854713", \
            "0.00856975, 0.00867781, 0.00877914, 0.00885176, 0.00886952", \
            "0.00937785, 0.00933612, 0.00941569, 0.00949708, 0.00952828" \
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
            "0.121254, 0.227241, 0.406449, 0.903558, 1.4212", \
            "0.154281, 0.260519, 0.439985, 0.937495, 1.45511", \
            "0.237254, 0.345228, 0.52483, 1.0224, 1.54002", \
            "0.417578, 0.546682, 0.727291, 1.225, 1.74266", \
            "0.552764, 0.711559, 0.895654, 1.39296, 1.91061" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0337255, 0.165808, 0.420167, 1.13128, 1.87271", \
            "0.0337264, 0.165773, 0.420183, 1.13156, 1.87228", \
            "0.0379728, 0.166362, 0.420206, 1.13161, 1.87292", \
            "0.0660511, 0.179724, 0.424396, 1.13308, 1.87345", \
            "0.0946353, 0.204142, 0.432778, 1.13584, 1.87551" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.138259, 0.237598, 0.391971, 0.815539, 1.25606", \
            "0.165914, 0.265556, 0.420032, 0.843383, 1.28306", \
            "0.249194, 0.350608, 0.505329, 0.92943, 1.36998", \
            "0.416446, 0.534692, 0.690887, 1.11688, 1.55745", \
            "0.526803, 0.666577, 0.824857, 1.24936, 1.69064" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0364032, 0.14089, 0.341399, 0.907774, 1.49851", \
            "0.0364171, 0.1409, 0.341386, 0.908014, 1.49852", \
            "0.0410313, 0.142009, 0.341602, 0.90799, 1.49879", \
            "0.0699611, 0.156575, 0.348338, 0.911855, 1.5009", \
            "0.0965347, 0.177076, 0.356047, 0.915538, 1.50532" \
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
            "0.208973, 0.309966, 0.488595, 0.986263, 1.50358", \
            "0.242798, 0.344193, 0.522976, 1.02011, 1.53684", \
            "0.337385, 0.437626, 0.616421, 1.11424, 1.63246", \
            "0.555181, 0.644519, 0.821681, 1.31873, 1.83695", \
            "0.715733, 0.79631, 0.972092, 1.46794, 1.9848" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0354757, 0.166827, 0.420916, 1.13218, 1.87329", \
            "0.0354987, 0.166853, 0.420919, 1.13219, 1.87317", \
            "0.0358419, 0.166896, 0.420908, 1.13214, 1.87318", \
            "0.040832, 0.167773, 0.42068, 1.13235, 1.87389", \
            "0.0493939, 0.169759, 0.421561, 1.13162, 1.8732" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.220294, 0.303908, 0.45526, 0.877847, 1.31698", \
            "0.249694, 0.333707, 0.485117, 0.907315, 1.34781", \
            "0.342051, 0.425543, 0.576915, 0.999593, 1.4396", \
            "0.577358, 0.651007, 0.800619, 1.22178, 1.66229", \
            "0.759742, 0.825809, 0.974128, 1.39449, 1.8331" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0306114, 0.134176, 0.33651, 0.903274, 1.49412", \
            "0.0306185, 0.13427, 0.336488, 0.903435, 1.49421", \
            "0.0309702, 0.134256, 0.336513, 0.903336, 1.49436", \
            "0.0375628, 0.135625, 0.336008, 0.90301, 1.49387", \
            "0.0465459, 0.138725, 0.337357, 0.902606, 1.49314" \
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
            "0.130932, 0.23769, 0.417427, 0.915064, 1.43281", \
            "0.164719, 0.2719, 0.451807, 0.949735, 1.46731", \
            "0.25143, 0.359643, 0.539765, 1.03767, 1.55552", \
            "0.451328, 0.578045, 0.758858, 1.25696, 1.77496", \
            "0.605706, 0.758504, 0.941867, 1.43967, 1.9575" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0347799, 0.16661, 0.420848, 1.13209, 1.87328", \
            "0.0347683, 0.166602, 0.420863, 1.13219, 1.87281", \
            "0.0378799, 0.16704, 0.420943, 1.13232, 1.87353", \
            "0.0635503, 0.178519, 0.424417, 1.13356, 1.87416", \
            "0.0898741, 0.199, 0.431544, 1.13585, 1.87596" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.144741, 0.244102, 0.398433, 0.822067, 1.26249", \
            "0.174067, 0.273778, 0.428207, 0.851858, 1.29184", \
            "0.248268, 0.349551, 0.504245, 0.92822, 1.36872", \
            "0.406401, 0.524773, 0.681829, 1.1067, 1.54724", \
            "0.513738, 0.653046, 0.814044, 1.23892, 1.67956" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0363851, 0.14084, 0.341343, 0.907886, 1.4985", \
            "0.0364141, 0.140911, 0.341365, 0.907956, 1.49855", \
            "0.0396555, 0.141754, 0.341587, 0.908008, 1.4988", \
            "0.0623526, 0.155716, 0.347495, 0.910389, 1.5002", \
            "0.0862369, 0.175186, 0.356462, 0.91401, 1.50313" \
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
            "0.205053, 0.305071, 0.483456, 0.980539, 1.49786", \
            "0.239367, 0.339846, 0.518377, 1.0152, 1.53201", \
            "0.337915, 0.437573, 0.616111, 1.11369, 1.63174", \
            "0.568962, 0.659177, 0.836319, 1.33287, 1.85126", \
            "0.739181, 0.821678, 0.997662, 1.4933, 2.00998" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0348269, 0.166058, 0.420231, 1.1316, 1.8727", \
            "0.0348149, 0.166043, 0.420269, 1.13156, 1.87263", \
            "0.0351412, 0.166129, 0.420254, 1.13156, 1.87264", \
            "0.041074, 0.167252, 0.420152, 1.13148, 1.87284", \
            "0.0499178, 0.169289, 0.421091, 1.13101, 1.87228" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.226127, 0.309749, 0.46116, 0.883578, 1.3227", \
            "0.256915, 0.340976, 0.49243, 0.914844, 1.35614", \
            "0.343926, 0.427646, 0.579061, 1.00183, 1.44202", \
            "0.575018, 0.652262, 0.802695, 1.22469, 1.6654", \
            "0.764709, 0.835152, 0.984325, 1.40544, 1.84448" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.030608, 0.134202, 0.336415, 0.903205, 1.49392", \
            "0.0306086, 0.134218, 0.336492, 0.903261, 1.49399", \
            "0.0307999, 0.134285, 0.336485, 0.903378, 1.49436", \
            "0.0357254, 0.135507, 0.336592, 0.903509, 1.49426", \
            "0.0430305, 0.13763, 0.337236, 0.903242, 1.49399" \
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
            "0.00348987, 0.0038709, 0.00392246, 0.00400135, 0.00402505", \
            "0.00329821, 0.00364644, 0.00373574, 0.00376795, 0.0037522", \
            "0.00316806, 0.00346073, 0.00360164, 0.00365417, 0.00365176", \
            "0.0036042, 0.00373234, 0.00386971, 0.00399415, 0.00402684", \
            "0.00488272, 0.00484891, 0.00495134, 0.00508527, 0.00515809" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00965057, 0.0100244, 0.010161, 0.0102048, 0.0102731", \
            "0.00947329, 0.00982758, 0.00995536, 0.0100414, 0.0100688", \
            "0.00948393, 0.00975839, 0.00993482, 0.0100344, 0.0100878", \
            "0.0104351, 0.0104967, 0.0106385, 0.0107854, 0.0108473", \
            "0.0120556, 0.011928, 0.0120262, 0.0121684, 0.0122532" \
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
            "0.00801052, 0.00830108, 0.00836323, 0.00836812, 0.00839076", \
            "0.00787166, 0.0081543, 0.00821572, 0.00822746, 0.00820089", \
            "0.00770737, 0.00795333, 0.00804682, 0.00807965, 0.00807854", \
            "0.00804285, 0.00814837, 0.00824865, 0.00832093, 0.00833701", \
            "0.0088395, 0.00879447, 0.00887252, 0.00895177, 0.00897914" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00540461, 0.00569453, 0.00573509, 0.00576817, 0.00576524", \
            "0.00529046, 0.0055663, 0.00562192, 0.0056348, 0.00561256", \
            "0.00519393, 0.00542435, 0.00550212, 0.00553494, 0.0055399", \
            "0.00559634, 0.00569915, 0.00578158, 0.00584393, 0.00586039", \
            "0.0064407, 0.00639971, 0.00646481, 0.00653117, 0.00655288" \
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
            "0.00374049, 0.00407413, 0.00412112, 0.00420639, 0.00421071", \
            "0.00361464, 0.00393444, 0.00401484, 0.0040392, 0.0040149", \
            "0.00352561, 0.00379031, 0.00391548, 0.00395972, 0.00394956", \
            "0.00393271, 0.00403526, 0.00415794, 0.00426944, 0.00429505", \
            "0.00514218, 0.00508933, 0.00517523, 0.00529247, 0.00535175" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0103743, 0.0107507, 0.0108987, 0.0109674, 0.011048", \
            "0.0102498, 0.010613, 0.0107362, 0.0108212, 0.0108488", \
            "0.0101833, 0.010492, 0.0106619, 0.0107464, 0.0107967", \
            "0.0106589, 0.0107803, 0.0109321, 0.0110767, 0.0111367", \
            "0.0119621, 0.0119106, 0.0120248, 0.012172, 0.0122624" \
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
            "0.0083692, 0.00864941, 0.00871053, 0.00870788, 0.00873917", \
            "0.00826195, 0.00854266, 0.00859786, 0.00860696, 0.00859515", \
            "0.00816974, 0.00842014, 0.00851237, 0.00853798, 0.00854713", \
            "0.00856975, 0.00867781, 0.00877914, 0.00885176, 0.00886952", \
            "0.00937785, 0.00933612, 0.00941569, 0.00949708, 0.00952828" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00498889, 0.00526498, 0.00527812, 0.00529342, 0.00527075", \
            "0.00487722, 0.00515107, 0.00518925, 0.0051768, 0.00514133", \
            "0.00476116, 0.00500411, 0.00507061, 0.0050848, 0.00507394", \
            "0.00495632, 0.00509572, 0.00517743, 0.00523165, 0.00523987", \
            "0.00559658, 0.00561657, 0.00568572, 0.00574781, 0.0057614" \
          );
        }
      }
    }
  }
}
