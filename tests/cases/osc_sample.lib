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
    }
  }
}
