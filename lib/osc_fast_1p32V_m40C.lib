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
    area : 23.5872;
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
      capacitance : 0.00522176;
      rise_capacitance : 0.00524578;
      fall_capacitance : 0.00519774;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00499423;
      rise_capacitance : 0.00500649;
      fall_capacitance : 0.00498196;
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
            "0.0576501, 0.107929, 0.181421, 0.38276, 0.592319", \
            "0.0855626, 0.136115, 0.209653, 0.41107, 0.620655", \
            "0.135459, 0.194088, 0.268581, 0.470052, 0.67962", \
            "0.231713, 0.315618, 0.394371, 0.59628, 0.806168", \
            "0.309283, 0.415813, 0.505458, 0.711856, 0.923049" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0163793, 0.0717562, 0.173901, 0.468103, 0.775394", \
            "0.0174781, 0.0718116, 0.173884, 0.468147, 0.77541", \
            "0.0263333, 0.0770506, 0.175615, 0.468364, 0.775485", \
            "0.0466944, 0.100862, 0.184016, 0.470999, 0.777706", \
            "0.0661904, 0.130155, 0.202045, 0.479183, 0.78292" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0463585, 0.0873406, 0.149709, 0.318216, 0.493626", \
            "0.0752214, 0.11747, 0.179818, 0.348371, 0.523791", \
            "0.118968, 0.170391, 0.233948, 0.402688, 0.578028", \
            "0.188723, 0.265911, 0.336347, 0.505979, 0.681491", \
            "0.230147, 0.329911, 0.412143, 0.587638, 0.765287" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0123452, 0.0579423, 0.139381, 0.371879, 0.615995", \
            "0.0143037, 0.0584635, 0.139302, 0.371916, 0.615975", \
            "0.0228362, 0.065085, 0.14167, 0.372512, 0.616077", \
            "0.0432996, 0.0905121, 0.153154, 0.375823, 0.618636", \
            "0.0632972, 0.1197, 0.173039, 0.386425, 0.62584" \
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
            "0.0580775, 0.108483, 0.181985, 0.383328, 0.592889", \
            "0.0821414, 0.132844, 0.206377, 0.407792, 0.617373", \
            "0.126502, 0.183689, 0.257943, 0.459371, 0.668948", \
            "0.214134, 0.293621, 0.372889, 0.575187, 0.784803", \
            "0.281361, 0.381472, 0.470619, 0.678833, 0.89054" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0163614, 0.0717237, 0.173903, 0.468005, 0.775396", \
            "0.0172584, 0.0719499, 0.173906, 0.468132, 0.775468", \
            "0.0237855, 0.0760886, 0.175073, 0.468284, 0.77549", \
            "0.041718, 0.0966161, 0.183588, 0.470577, 0.776801", \
            "0.0584596, 0.121817, 0.200273, 0.480233, 0.783387" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0474628, 0.0892002, 0.151381, 0.319959, 0.495406", \
            "0.0773951, 0.120005, 0.182196, 0.350837, 0.526304", \
            "0.125617, 0.176737, 0.239829, 0.408477, 0.583885", \
            "0.207219, 0.281715, 0.35077, 0.520007, 0.695429", \
            "0.263747, 0.358529, 0.437246, 0.610679, 0.787559" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0127671, 0.0581902, 0.139103, 0.371998, 0.616084", \
            "0.0142777, 0.058629, 0.139219, 0.372112, 0.616155", \
            "0.0227994, 0.0644536, 0.140944, 0.372428, 0.61624", \
            "0.0420607, 0.0873115, 0.151054, 0.375223, 0.618055", \
            "0.0601089, 0.112447, 0.167419, 0.383194, 0.62361" \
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
            "0.00733611, 0.00778303, 0.00789796, 0.00794772, 0.00795855", \
            "0.00722647, 0.00756469, 0.00770245, 0.00777704, 0.00779595", \
            "0.00810594, 0.00815436, 0.0082705, 0.00836377, 0.00839354", \
            "0.0132354, 0.0124516, 0.0124173, 0.0124631, 0.0124931", \
            "0.0207334, 0.0191531, 0.0188755, 0.0187633, 0.0187481" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01202, 0.0124648, 0.0125771, 0.0126337, 0.0126505", \
            "0.0117666, 0.0121329, 0.0122856, 0.0123661, 0.012389", \
            "0.0125466, 0.0126419, 0.0127918, 0.0128989, 0.012931", \
            "0.0175754, 0.0168108, 0.0168187, 0.0168916, 0.0169272", \
            "0.0248091, 0.0232097, 0.0229846, 0.022938, 0.0229445" \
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
            "0.00684129, 0.00727904, 0.00738697, 0.00742466, 0.00743043", \
            "0.00674181, 0.00711219, 0.00724505, 0.00730779, 0.00732108", \
            "0.00735957, 0.0075024, 0.00762995, 0.0077187, 0.00774338", \
            "0.0119201, 0.011352, 0.0113499, 0.0114016, 0.0114298", \
            "0.0186393, 0.0173744, 0.0171875, 0.0171334, 0.0171351" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0121536, 0.0126165, 0.0127418, 0.0128031, 0.0128215", \
            "0.0121423, 0.0125314, 0.012689, 0.0127751, 0.0128004", \
            "0.0131041, 0.0132049, 0.0133584, 0.013472, 0.0135079", \
            "0.0182351, 0.0175071, 0.0175196, 0.0175988, 0.0176378", \
            "0.0253486, 0.0238446, 0.0236437, 0.0236117, 0.023625" \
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
            "0.0507386, 0.0950711, 0.167707, 0.36895, 0.578507", \
            "0.0748185, 0.119799, 0.192524, 0.39385, 0.603408", \
            "0.113464, 0.163664, 0.236895, 0.438272, 0.64782", \
            "0.187126, 0.25613, 0.334009, 0.537171, 0.746841", \
            "0.245836, 0.330959, 0.418283, 0.629258, 0.842337" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0133704, 0.0680442, 0.172906, 0.467826, 0.775196", \
            "0.0143715, 0.068161, 0.172938, 0.467883, 0.77521", \
            "0.0208111, 0.07144, 0.174011, 0.468078, 0.775224", \
            "0.0380293, 0.0892405, 0.182846, 0.471398, 0.777057", \
            "0.0532274, 0.111142, 0.199862, 0.48443, 0.786665" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0556578, 0.096861, 0.158574, 0.327502, 0.50306", \
            "0.0812563, 0.122951, 0.184788, 0.353782, 0.529356", \
            "0.123394, 0.169367, 0.231974, 0.401462, 0.577023", \
            "0.193372, 0.252562, 0.31784, 0.488281, 0.66438", \
            "0.239501, 0.311386, 0.382837, 0.558058, 0.73652" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014199, 0.0574226, 0.13968, 0.373364, 0.617383", \
            "0.0152154, 0.0576805, 0.139727, 0.373424, 0.617409", \
            "0.0220624, 0.0616536, 0.141766, 0.374237, 0.617579", \
            "0.0380387, 0.0753483, 0.148449, 0.377645, 0.62083", \
            "0.052767, 0.0929496, 0.161184, 0.387321, 0.628305" \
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
            "0.0862407, 0.128593, 0.201109, 0.402358, 0.611951", \
            "0.11428, 0.156845, 0.22934, 0.430588, 0.640191", \
            "0.164541, 0.203786, 0.275803, 0.477067, 0.686646", \
            "0.250232, 0.282985, 0.35406, 0.554614, 0.763964", \
            "0.304082, 0.332111, 0.401748, 0.60172, 0.810944" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0142527, 0.0683502, 0.173233, 0.467888, 0.775269", \
            "0.014376, 0.0683734, 0.173234, 0.467904, 0.775287", \
            "0.0153432, 0.0686111, 0.17327, 0.468158, 0.775407", \
            "0.0203245, 0.0703184, 0.173783, 0.467899, 0.775229", \
            "0.0254564, 0.0720945, 0.17451, 0.468305, 0.77532" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0892824, 0.123677, 0.184111, 0.352414, 0.527777", \
            "0.117017, 0.151614, 0.212044, 0.380364, 0.555722", \
            "0.174765, 0.206765, 0.266692, 0.434809, 0.610138", \
            "0.290371, 0.316923, 0.376347, 0.544134, 0.719208", \
            "0.38419, 0.406173, 0.465181, 0.633486, 0.808335" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0120768, 0.0547754, 0.137845, 0.371948, 0.615883", \
            "0.0121931, 0.0547332, 0.13786, 0.371939, 0.615902", \
            "0.0137114, 0.0551622, 0.137756, 0.37193, 0.615984", \
            "0.0190339, 0.0576837, 0.139019, 0.371947, 0.615624", \
            "0.0238928, 0.0607849, 0.141486, 0.37349, 0.616189" \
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
            "0.0553127, 0.10009, 0.172997, 0.374367, 0.583978", \
            "0.0802302, 0.125459, 0.198442, 0.399886, 0.609508", \
            "0.123618, 0.173532, 0.246843, 0.448404, 0.658035", \
            "0.213718, 0.279828, 0.356371, 0.558927, 0.768667", \
            "0.293718, 0.374226, 0.457765, 0.665666, 0.87744" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0140045, 0.0681131, 0.173213, 0.467886, 0.775277", \
            "0.0147121, 0.0682741, 0.173231, 0.468011, 0.775356", \
            "0.0206286, 0.0713596, 0.174094, 0.46828, 0.775433", \
            "0.0360828, 0.0857995, 0.180677, 0.470718, 0.776928", \
            "0.0495489, 0.10411, 0.193612, 0.479708, 0.783378" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0587887, 0.100056, 0.161812, 0.330722, 0.506274", \
            "0.0794691, 0.12129, 0.183095, 0.352057, 0.527635", \
            "0.113692, 0.159935, 0.222543, 0.391772, 0.56734", \
            "0.169739, 0.229065, 0.295921, 0.467201, 0.643202", \
            "0.199235, 0.270588, 0.344257, 0.52207, 0.701353" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0141451, 0.0575726, 0.13965, 0.373429, 0.617338", \
            "0.0148932, 0.0577745, 0.139764, 0.373401, 0.617419", \
            "0.0201958, 0.0614225, 0.141266, 0.373931, 0.617564", \
            "0.0340016, 0.0746147, 0.149305, 0.377924, 0.620234", \
            "0.0464656, 0.0905206, 0.162614, 0.389478, 0.629757" \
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
            "0.0828285, 0.124766, 0.197113, 0.398252, 0.607796", \
            "0.112585, 0.154709, 0.227171, 0.428323, 0.637854", \
            "0.167093, 0.206561, 0.278539, 0.479603, 0.689111", \
            "0.262876, 0.296671, 0.367937, 0.568469, 0.777782", \
            "0.330113, 0.359838, 0.429874, 0.629918, 0.839128" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.013892, 0.0681955, 0.172944, 0.467761, 0.775146", \
            "0.0140153, 0.0679557, 0.17303, 0.467789, 0.775161", \
            "0.0153894, 0.0683451, 0.172943, 0.46788, 0.775204", \
            "0.0204513, 0.0697381, 0.173665, 0.467761, 0.774996", \
            "0.0253414, 0.0715878, 0.174289, 0.468069, 0.77517" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0897254, 0.124269, 0.184698, 0.352996, 0.528349", \
            "0.113958, 0.148611, 0.209043, 0.377353, 0.552714", \
            "0.163982, 0.197106, 0.257331, 0.425539, 0.600884", \
            "0.268331, 0.296869, 0.356307, 0.524049, 0.699256", \
            "0.349983, 0.374433, 0.432853, 0.600026, 0.775073" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0120152, 0.0547368, 0.13785, 0.371809, 0.615873", \
            "0.0121776, 0.0548094, 0.137835, 0.371954, 0.615967", \
            "0.0133502, 0.0552156, 0.137941, 0.37195, 0.61599", \
            "0.0178959, 0.0569924, 0.13843, 0.371919, 0.615928", \
            "0.0222549, 0.0590163, 0.139291, 0.372271, 0.616092" \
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
            "0.00517064, 0.00571302, 0.00583604, 0.00589392, 0.00591369", \
            "0.00493638, 0.0053589, 0.0055241, 0.00561723, 0.00564578", \
            "0.00590232, 0.00599277, 0.00617207, 0.00631613, 0.00636417", \
            "0.0145296, 0.0136944, 0.0136688, 0.0137724, 0.0138364", \
            "0.0274194, 0.0257053, 0.0254264, 0.0253821, 0.0254148" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0135517, 0.0140488, 0.014207, 0.014305, 0.0143423", \
            "0.0136721, 0.0140327, 0.0142331, 0.0143689, 0.0144167", \
            "0.0155762, 0.0155358, 0.0157161, 0.0158871, 0.0159509", \
            "0.025073, 0.0240464, 0.0240228, 0.0241375, 0.0242083", \
            "0.0382722, 0.0362942, 0.0360126, 0.0359882, 0.03603" \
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
            "0.01202, 0.0124648, 0.0125771, 0.0126337, 0.0126505", \
            "0.0117666, 0.0121329, 0.0122856, 0.0123661, 0.012389", \
            "0.0125466, 0.0126419, 0.0127918, 0.0128989, 0.012931", \
            "0.0175754, 0.0168108, 0.0168187, 0.0168916, 0.0169272", \
            "0.0248091, 0.0232097, 0.0229846, 0.022938, 0.0229445" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00733611, 0.00778303, 0.00789796, 0.00794772, 0.00795855", \
            "0.00722647, 0.00756469, 0.00770245, 0.00777704, 0.00779595", \
            "0.00810594, 0.00815436, 0.0082705, 0.00836377, 0.00839354", \
            "0.0132354, 0.0124516, 0.0124173, 0.0124631, 0.0124931", \
            "0.0207334, 0.0191531, 0.0188755, 0.0187633, 0.0187481" \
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
            "0.00649992, 0.00695952, 0.00708872, 0.00714994, 0.00716795", \
            "0.00638065, 0.00674173, 0.00690159, 0.00699119, 0.00701642", \
            "0.00733475, 0.00736626, 0.00752664, 0.00766131, 0.00770496", \
            "0.0157977, 0.014962, 0.0149024, 0.0149794, 0.0150341", \
            "0.0283198, 0.0266892, 0.0263784, 0.0263016, 0.0263215" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0138196, 0.0143379, 0.0145094, 0.014628, 0.0146766", \
            "0.0137324, 0.0141507, 0.0143444, 0.0144772, 0.0145289", \
            "0.0149769, 0.0150641, 0.015262, 0.015431, 0.0154947", \
            "0.0236984, 0.0229362, 0.0229673, 0.0231081, 0.0231828", \
            "0.0361415, 0.0345763, 0.0343952, 0.0344279, 0.034484" \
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
            "0.0121536, 0.0126165, 0.0127418, 0.0128031, 0.0128215", \
            "0.0121423, 0.0125314, 0.012689, 0.0127751, 0.0128004", \
            "0.0131041, 0.0132049, 0.0133584, 0.013472, 0.0135079", \
            "0.0182351, 0.0175071, 0.0175196, 0.0175988, 0.0176378", \
            "0.0253486, 0.0238446, 0.0236437, 0.0236117, 0.023625" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00684129, 0.00727904, 0.00738697, 0.00742466, 0.00743043", \
            "0.00674181, 0.00711219, 0.00724505, 0.00730779, 0.00732108", \
            "0.00735957, 0.0075024, 0.00762995, 0.0077187, 0.00774338", \
            "0.0119201, 0.011352, 0.0113499, 0.0114016, 0.0114298", \
            "0.0186393, 0.0173744, 0.0171875, 0.0171334, 0.0171351" \
          );
        }
      }
    }
  }
}
