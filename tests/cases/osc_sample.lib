/* Written by `oscell lib typ_1p20V_25C osc_pg_1` from build/char/typ_1p20V_25C; do not edit.
   Test sample: the layout of the file that oscell writes, with made-up figures. */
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
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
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
    cell_leakage_power : 180.5;
    leakage_power () {
      when : "!A&!B";
      value : 170.1;
    }
    leakage_power () {
      when : "!A&B";
      value : 185.2;
    }
    leakage_power () {
      when : "A&!B";
      value : 181.7;
    }
    leakage_power () {
      when : "A&B";
      value : 185;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00321;
      rise_capacitance : 0.00318;
      fall_capacitance : 0.00324;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00305;
      rise_capacitance : 0.00301;
      fall_capacitance : 0.00309;
      max_transition : 2.5074;
    }
    pin (G) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(A&B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "(B == 1'b1)";
        cell_rise (delay_5x5) {
          values ( \
            "0.041, 0.152, 0.311, 0.752, 1.21", \
            "0.055, 0.166, 0.325, 0.766, 1.224", \
            "0.089, 0.201, 0.36, 0.801, 1.259", \
            "0.17, 0.29, 0.451, 0.892, 1.35", \
            "0.24, 0.37, 0.535, 0.978, 1.436" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.021, 0.19, 0.44, 1.16, 1.91", \
            "0.022, 0.19, 0.44, 1.16, 1.91", \
            "0.025, 0.191, 0.441, 1.161, 1.912", \
            "0.031, 0.195, 0.444, 1.163, 1.913", \
            "0.036, 0.199, 0.447, 1.165, 1.915" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.038, 0.101, 0.19, 0.431, 0.68", \
            "0.052, 0.116, 0.205, 0.446, 0.695", \
            "0.086, 0.151, 0.241, 0.483, 0.732", \
            "0.16, 0.233, 0.327, 0.571, 0.821", \
            "0.22, 0.302, 0.4, 0.647, 0.898" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.015, 0.09, 0.21, 0.55, 0.9", \
            "0.016, 0.09, 0.21, 0.55, 0.9", \
            "0.018, 0.091, 0.211, 0.551, 0.901", \
            "0.023, 0.094, 0.213, 0.552, 0.902", \
            "0.027, 0.097, 0.215, 0.554, 0.903" \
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
          values ( \
            "0.051, 0.139, 0.301, 0.751, 1.221", \
            "0.058, 0.145, 0.307, 0.758, 1.227", \
            "0.077, 0.164, 0.326, 0.778, 1.248", \
            "0.152, 0.24, 0.403, 0.857, 1.329", \
            "0.253, 0.342, 0.506, 0.962, 1.437" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.024, 0.166, 0.426, 1.152, 1.908", \
            "0.025, 0.166, 0.427, 1.153, 1.909", \
            "0.027, 0.168, 0.429, 1.155, 1.911", \
            "0.034, 0.176, 0.436, 1.162, 1.918", \
            "0.044, 0.185, 0.446, 1.172, 1.928" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.047, 0.094, 0.182, 0.428, 0.684", \
            "0.052, 0.1, 0.188, 0.434, 0.69", \
            "0.07, 0.117, 0.206, 0.453, 0.709", \
            "0.139, 0.187, 0.277, 0.527, 0.787", \
            "0.231, 0.28, 0.371, 0.625, 0.89" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.016, 0.083, 0.207, 0.551, 0.91", \
            "0.017, 0.084, 0.207, 0.552, 0.911", \
            "0.018, 0.085, 0.209, 0.553, 0.912", \
            "0.024, 0.091, 0.214, 0.559, 0.918", \
            "0.031, 0.098, 0.222, 0.566, 0.925" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_5x5) {
          values ( \
            "0.0021, 0.0022, 0.0022, 0.0023, 0.0023", \
            "0.0022, 0.0022, 0.0023, 0.0023, 0.0024", \
            "0.0024, 0.0024, 0.0024, 0.0025, 0.0025", \
            "0.0031, 0.003, 0.0029, 0.0029, 0.0029", \
            "0.0039, 0.0037, 0.0035, 0.0034, 0.0033" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0011, 0.0012, 0.0012, 0.0013, 0.0013", \
            "0.0012, 0.0012, 0.0013, 0.0013, 0.0014", \
            "0.0014, 0.0014, 0.0014, 0.0015, 0.0015", \
            "0.0021, 0.002, 0.0019, 0.0019, 0.0019", \
            "0.0029, 0.0027, 0.0025, 0.0024, 0.0023" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.0023, 0.0023, 0.0022, 0.0021, 0.002", \
            "0.0024, 0.0023, 0.0023, 0.0022, 0.0021", \
            "0.0025, 0.0025, 0.0024, 0.0023, 0.0022", \
            "0.0031, 0.003, 0.003, 0.0029, 0.0028", \
            "0.0038, 0.0038, 0.0037, 0.0036, 0.0035" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0013, 0.0013, 0.0013, 0.0012, 0.0011", \
            "0.0013, 0.0013, 0.0013, 0.0012, 0.0011", \
            "0.0015, 0.0014, 0.0014, 0.0013, 0.0012", \
            "0.0019, 0.0019, 0.0019, 0.0018, 0.0017", \
            "0.0026, 0.0025, 0.0025, 0.0024, 0.0023" \
          );
        }
      }
    }
    pin (P) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(A^B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "(B == 1'b0)";
        cell_rise (delay_5x5) {
          values ( \
            "0.077, 0.165, 0.328, 0.782, 1.255", \
            "0.084, 0.172, 0.335, 0.789, 1.262", \
            "0.105, 0.194, 0.357, 0.812, 1.285", \
            "0.191, 0.28, 0.444, 0.901, 1.377", \
            "0.306, 0.395, 0.56, 1.02, 1.499" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.024, 0.166, 0.426, 1.152, 1.908", \
            "0.025, 0.166, 0.427, 1.153, 1.909", \
            "0.027, 0.168, 0.429, 1.155, 1.911", \
            "0.034, 0.176, 0.436, 1.162, 1.918", \
            "0.044, 0.185, 0.446, 1.172, 1.928" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.07, 0.118, 0.208, 0.456, 0.716", \
            "0.076, 0.125, 0.214, 0.464, 0.723", \
            "0.096, 0.145, 0.235, 0.485, 0.745", \
            "0.176, 0.225, 0.316, 0.569, 0.833", \
            "0.281, 0.331, 0.424, 0.681, 0.95" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.016, 0.083, 0.207, 0.551, 0.91", \
            "0.017, 0.084, 0.207, 0.552, 0.911", \
            "0.018, 0.085, 0.209, 0.553, 0.912", \
            "0.024, 0.091, 0.214, 0.559, 0.918", \
            "0.031, 0.098, 0.222, 0.566, 0.925" \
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
          values ( \
            "0.064, 0.153, 0.317, 0.775, 1.251", \
            "0.073, 0.162, 0.326, 0.784, 1.26", \
            "0.098, 0.187, 0.352, 0.81, 1.287", \
            "0.201, 0.29, 0.456, 0.916, 1.396", \
            "0.338, 0.428, 0.594, 1.057, 1.54" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.024, 0.166, 0.426, 1.152, 1.908", \
            "0.025, 0.166, 0.427, 1.153, 1.909", \
            "0.027, 0.168, 0.429, 1.155, 1.911", \
            "0.034, 0.176, 0.436, 1.162, 1.918", \
            "0.044, 0.185, 0.446, 1.172, 1.928" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.064, 0.113, 0.204, 0.455, 0.716", \
            "0.07, 0.119, 0.209, 0.461, 0.723", \
            "0.086, 0.135, 0.226, 0.478, 0.741", \
            "0.152, 0.201, 0.293, 0.549, 0.815", \
            "0.239, 0.289, 0.383, 0.642, 0.913" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.016, 0.083, 0.207, 0.551, 0.91", \
            "0.017, 0.084, 0.207, 0.552, 0.911", \
            "0.018, 0.085, 0.209, 0.553, 0.912", \
            "0.024, 0.091, 0.214, 0.559, 0.918", \
            "0.031, 0.098, 0.222, 0.566, 0.925" \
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
          values ( \
            "0.08, 0.168, 0.332, 0.787, 1.261", \
            "0.087, 0.176, 0.339, 0.794, 1.269", \
            "0.109, 0.198, 0.361, 0.817, 1.292", \
            "0.197, 0.286, 0.45, 0.908, 1.385", \
            "0.314, 0.403, 0.569, 1.03, 1.51" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.024, 0.166, 0.426, 1.152, 1.908", \
            "0.025, 0.166, 0.427, 1.153, 1.909", \
            "0.027, 0.168, 0.429, 1.155, 1.911", \
            "0.034, 0.176, 0.436, 1.162, 1.918", \
            "0.044, 0.185, 0.446, 1.172, 1.928" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.073, 0.121, 0.211, 0.461, 0.722", \
            "0.08, 0.128, 0.218, 0.469, 0.729", \
            "0.1, 0.149, 0.239, 0.49, 0.752", \
            "0.181, 0.231, 0.322, 0.576, 0.841", \
            "0.289, 0.34, 0.433, 0.691, 0.961" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.016, 0.083, 0.207, 0.551, 0.91", \
            "0.017, 0.084, 0.207, 0.552, 0.911", \
            "0.018, 0.085, 0.209, 0.553, 0.912", \
            "0.024, 0.091, 0.214, 0.559, 0.918", \
            "0.031, 0.098, 0.222, 0.566, 0.925" \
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
          values ( \
            "0.068, 0.157, 0.322, 0.781, 1.258", \
            "0.077, 0.166, 0.331, 0.79, 1.267", \
            "0.103, 0.192, 0.357, 0.816, 1.295", \
            "0.207, 0.297, 0.463, 0.924, 1.405", \
            "0.347, 0.437, 0.604, 1.068, 1.552" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.024, 0.166, 0.426, 1.152, 1.908", \
            "0.025, 0.166, 0.427, 1.153, 1.909", \
            "0.027, 0.168, 0.429, 1.155, 1.911", \
            "0.034, 0.176, 0.436, 1.162, 1.918", \
            "0.044, 0.185, 0.446, 1.172, 1.928" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.068, 0.117, 0.207, 0.46, 0.723", \
            "0.073, 0.122, 0.213, 0.466, 0.729", \
            "0.09, 0.139, 0.23, 0.484, 0.748", \
            "0.157, 0.207, 0.299, 0.556, 0.823", \
            "0.247, 0.298, 0.391, 0.652, 0.924" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.016, 0.083, 0.207, 0.551, 0.91", \
            "0.017, 0.084, 0.207, 0.552, 0.911", \
            "0.018, 0.085, 0.209, 0.553, 0.912", \
            "0.024, 0.091, 0.214, 0.559, 0.918", \
            "0.031, 0.098, 0.222, 0.566, 0.925" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_5x5) {
          values ( \
            "0.0034, 0.0034, 0.0033, 0.0032, 0.0031", \
            "0.0035, 0.0034, 0.0034, 0.0033, 0.0032", \
            "0.0036, 0.0036, 0.0035, 0.0034, 0.0033", \
            "0.0042, 0.0041, 0.0041, 0.004, 0.0039", \
            "0.0049, 0.0049, 0.0048, 0.0047, 0.0046" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0027, 0.0027, 0.0027, 0.0026, 0.0025", \
            "0.0027, 0.0027, 0.0027, 0.0026, 0.0025", \
            "0.0029, 0.0028, 0.0028, 0.0027, 0.0026", \
            "0.0033, 0.0033, 0.0033, 0.0032, 0.0031", \
            "0.004, 0.0039, 0.0039, 0.0038, 0.0037" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_5x5) {
          values ( \
            "0.0031, 0.0031, 0.003, 0.0029, 0.0028", \
            "0.0032, 0.0031, 0.0031, 0.003, 0.0029", \
            "0.0033, 0.0033, 0.0032, 0.0031, 0.003", \
            "0.0039, 0.0038, 0.0038, 0.0037, 0.0036", \
            "0.0046, 0.0046, 0.0045, 0.0044, 0.0043" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0025, 0.0025, 0.0025, 0.0024, 0.0023", \
            "0.0025, 0.0025, 0.0025, 0.0024, 0.0023", \
            "0.0027, 0.0026, 0.0026, 0.0025, 0.0024", \
            "0.0031, 0.0031, 0.0031, 0.003, 0.0029", \
            "0.0038, 0.0037, 0.0037, 0.0036, 0.0035" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_5x5) {
          values ( \
            "0.0035, 0.0035, 0.0034, 0.0033, 0.0032", \
            "0.0036, 0.0035, 0.0035, 0.0034, 0.0033", \
            "0.0037, 0.0037, 0.0036, 0.0035, 0.0034", \
            "0.0043, 0.0042, 0.0042, 0.0041, 0.004", \
            "0.005, 0.005, 0.0049, 0.0048, 0.0047" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0028, 0.0028, 0.0028, 0.0027, 0.0026", \
            "0.0028, 0.0028, 0.0028, 0.0027, 0.0026", \
            "0.003, 0.0029, 0.0029, 0.0028, 0.0027", \
            "0.0034, 0.0034, 0.0034, 0.0033, 0.0032", \
            "0.0041, 0.004, 0.004, 0.0039, 0.0038" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.0032, 0.0032, 0.0031, 0.003, 0.0029", \
            "0.0033, 0.0032, 0.0032, 0.0031, 0.003", \
            "0.0034, 0.0034, 0.0033, 0.0032, 0.0031", \
            "0.004, 0.0039, 0.0039, 0.0038, 0.0037", \
            "0.0047, 0.0047, 0.0046, 0.0045, 0.0044" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0026, 0.0026, 0.0026, 0.0025, 0.0024", \
            "0.0026, 0.0026, 0.0026, 0.0025, 0.0024", \
            "0.0028, 0.0027, 0.0027, 0.0026, 0.0025", \
            "0.0032, 0.0032, 0.0032, 0.0031, 0.003", \
            "0.0039, 0.0038, 0.0038, 0.0037, 0.0036" \
          );
        }
      }
    }
  }
}
