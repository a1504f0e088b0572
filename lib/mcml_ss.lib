/* Written by best_tail.characterise: python -m best_tail.characterise mcml_buf_x1 --corner ss --lef build/lef/mcml_buf_x1.lef --out build/lib/mcml_ss.lib */
library (mcml_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (ss) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : ss;
  /* The outputs swing between VOL and VOH of this corner, and every threshold is a share of VDD */
  input_threshold_pct_rise : 86.372;
  input_threshold_pct_fall : 86.372;
  output_threshold_pct_rise : 86.372;
  output_threshold_pct_fall : 86.372;
  slew_lower_threshold_pct_rise : 78.2398;
  slew_lower_threshold_pct_fall : 78.2398;
  slew_upper_threshold_pct_rise : 94.5042;
  slew_upper_threshold_pct_fall : 94.5042;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.8, 1.2");
    index_2 ("4, 8, 16, 24, 33");
  }
  power_lut_template (energy_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.8, 1.2");
    index_2 ("4, 8, 16, 24, 33");
  }
  cell (mcml_buf_x1) {
    area : 26.6112;
    cell_leakage_power : 10636;
    leakage_power () {
      when : "!A & A_N";
      value : 10731.1;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 10541;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.0880;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.1195;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 33;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.157255, 0.222058, 0.355977, 0.491632, 0.644651", \
            "0.142837, 0.21694, 0.353508, 0.487598, 0.639709", \
            "0.130075, 0.204127, 0.346937, 0.484403, 0.634449", \
            "0.109669, 0.186074, 0.331577, 0.471419, 0.627412", \
            "0.075847, 0.158466, 0.3095, 0.453851, 0.610698", \
            "0.00617908, 0.0992694, 0.264373, 0.415239, 0.580036", \
            "-0.10653, -0.00719645, 0.178787, 0.345377, 0.517378", \
            "-0.296709, -0.196608, 0.00316904, 0.192302, 0.389177", \
            "-0.549968, -0.450569, -0.249175, -0.0483694, 0.169128" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.255577, 0.358705, 0.575092, 0.800672, 1.05886", \
            "0.287057, 0.379433, 0.590897, 0.81119, 1.06195", \
            "0.331895, 0.421571, 0.613973, 0.828, 1.07636", \
            "0.427027, 0.491202, 0.671623, 0.865433, 1.10351", \
            "0.590912, 0.624777, 0.765006, 0.946161, 1.16147", \
            "0.898269, 0.905248, 0.982479, 1.12048, 1.30798", \
            "1.40007, 1.36901, 1.39067, 1.46654, 1.60522", \
            "2.29099, 2.21253, 2.15198, 2.16847, 2.23526", \
            "3.51246, 3.40592, 3.26089, 3.20354, 3.20534" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.212428, 0.321932, 0.541071, 0.756901, 0.998525", \
            "0.22814, 0.318807, 0.534195, 0.749858, 0.991365", \
            "0.254979, 0.343227, 0.531965, 0.744771, 0.984831", \
            "0.294376, 0.385617, 0.564816, 0.750691, 0.984064", \
            "0.344402, 0.439914, 0.622176, 0.803014, 1.01052", \
            "0.42356, 0.525292, 0.715507, 0.898629, 1.1031", \
            "0.536477, 0.643798, 0.845037, 1.03555, 1.2439", \
            "0.724323, 0.832271, 1.04487, 1.24692, 1.4653", \
            "0.984558, 1.08299, 1.29804, 1.50984, 1.73983" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.586447, 0.894884, 1.50786, 2.11661, 2.7952", \
            "0.58556, 0.891577, 1.49906, 2.10649, 2.79041", \
            "0.60056, 0.902024, 1.50104, 2.10199, 2.78083", \
            "0.676822, 0.948531, 1.528, 2.1173, 2.78598", \
            "0.881413, 1.06955, 1.60221, 2.16922, 2.82317", \
            "1.2424, 1.413, 1.81573, 2.3287, 2.94211", \
            "1.79109, 1.95207, 2.3024, 2.69614, 3.23958", \
            "2.7143, 2.8661, 3.19161, 3.54227, 3.96583", \
            "3.95128, 4.09694, 4.40447, 4.73223, 5.12155" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.157255, 0.222058, 0.355977, 0.491632, 0.644651", \
            "0.142837, 0.21694, 0.353508, 0.487598, 0.639709", \
            "0.130075, 0.204127, 0.346937, 0.484403, 0.634449", \
            "0.109669, 0.186074, 0.331577, 0.471419, 0.627412", \
            "0.075847, 0.158466, 0.3095, 0.453851, 0.610698", \
            "0.00617908, 0.0992694, 0.264373, 0.415239, 0.580036", \
            "-0.10653, -0.00719645, 0.178787, 0.345377, 0.517378", \
            "-0.296709, -0.196608, 0.00316904, 0.192302, 0.389177", \
            "-0.549968, -0.450569, -0.249175, -0.0483694, 0.169128" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.255577, 0.358705, 0.575092, 0.800672, 1.05886", \
            "0.287057, 0.379433, 0.590897, 0.81119, 1.06195", \
            "0.331895, 0.421571, 0.613973, 0.828, 1.07636", \
            "0.427027, 0.491202, 0.671623, 0.865433, 1.10351", \
            "0.590912, 0.624777, 0.765006, 0.946161, 1.16147", \
            "0.898269, 0.905248, 0.982479, 1.12048, 1.30798", \
            "1.40007, 1.36901, 1.39067, 1.46654, 1.60522", \
            "2.29099, 2.21253, 2.15198, 2.16847, 2.23526", \
            "3.51246, 3.40592, 3.26089, 3.20354, 3.20534" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.212428, 0.321932, 0.541071, 0.756901, 0.998525", \
            "0.22814, 0.318807, 0.534195, 0.749858, 0.991365", \
            "0.254979, 0.343227, 0.531965, 0.744771, 0.984831", \
            "0.294376, 0.385617, 0.564816, 0.750691, 0.984064", \
            "0.344402, 0.439914, 0.622176, 0.803014, 1.01052", \
            "0.42356, 0.525292, 0.715507, 0.898629, 1.1031", \
            "0.536477, 0.643798, 0.845037, 1.03555, 1.2439", \
            "0.724323, 0.832271, 1.04487, 1.24692, 1.4653", \
            "0.984558, 1.08299, 1.29804, 1.50984, 1.73983" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.586447, 0.894884, 1.50786, 2.11661, 2.7952", \
            "0.58556, 0.891577, 1.49906, 2.10649, 2.79041", \
            "0.60056, 0.902024, 1.50104, 2.10199, 2.78083", \
            "0.676822, 0.948531, 1.528, 2.1173, 2.78598", \
            "0.881413, 1.06955, 1.60221, 2.16922, 2.82317", \
            "1.2424, 1.413, 1.81573, 2.3287, 2.94211", \
            "1.79109, 1.95207, 2.3024, 2.69614, 3.23958", \
            "2.7143, 2.8661, 3.19161, 3.54227, 3.96583", \
            "3.95128, 4.09694, 4.40447, 4.73223, 5.12155" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-2.29997, -4.62579, -9.2775, -13.9245, -19.1349", \
            "-2.29818, -4.6242, -9.27601, -13.9231, -19.1338", \
            "-2.29445, -4.62082, -9.27304, -13.9203, -19.1307", \
            "-2.28713, -4.61426, -9.26715, -13.9147, -19.125", \
            "-2.27578, -4.60379, -9.25775, -13.9059, -19.1167", \
            "-2.25526, -4.58425, -9.23987, -13.8891, -19.1005", \
            "-2.22358, -4.55346, -9.21078, -13.8611, -19.0726", \
            "-2.16998, -4.50067, -9.15955, -13.8102, -19.02", \
            "-2.0977, -4.42891, -9.08839, -13.7369, -18.9404" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-2.33134, -4.65709, -9.3091, -13.9615, -19.1971", \
            "-2.3295, -4.65545, -9.30763, -13.9602, -19.1966", \
            "-2.32576, -4.65209, -9.3047, -13.9577, -19.1948", \
            "-2.31842, -4.64552, -9.29884, -13.9527, -19.1914", \
            "-2.30708, -4.63505, -9.28952, -13.9446, -19.1857", \
            "-2.28658, -4.61553, -9.27181, -13.929, -19.1744", \
            "-2.25494, -4.5848, -9.24305, -13.9031, -19.1544", \
            "-2.20141, -4.53215, -9.19263, -13.8568, -19.117", \
            "-2.12925, -4.4606, -9.12342, -13.7935, -19.0662" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 33;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.153677, 0.219136, 0.352873, 0.487623, 0.636528", \
            "0.139462, 0.213556, 0.3505, 0.483674, 0.631728", \
            "0.126738, 0.200896, 0.343729, 0.480643, 0.626922", \
            "0.106234, 0.182748, 0.328415, 0.467623, 0.620041", \
            "0.072017, 0.155058, 0.30625, 0.450137, 0.603952", \
            "0.00198889, 0.0954096, 0.261032, 0.411511, 0.573734", \
            "-0.11088, -0.0114337, 0.17498, 0.341558, 0.511559", \
            "-0.301068, -0.200997, -0.00109078, 0.188046, 0.383568", \
            "-0.554394, -0.454969, -0.25363, -0.0529083, 0.163581" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.251215, 0.35389, 0.570306, 0.795608, 1.05382", \
            "0.283743, 0.375036, 0.586125, 0.806395, 1.05766", \
            "0.327938, 0.418012, 0.609428, 0.823293, 1.07212", \
            "0.425402, 0.487687, 0.667685, 0.861158, 1.09977", \
            "0.589689, 0.622439, 0.76134, 0.942315, 1.15897", \
            "0.898065, 0.903738, 0.979725, 1.11788, 1.30737", \
            "1.40168, 1.36882, 1.38913, 1.46534, 1.60724", \
            "2.29429, 2.21438, 2.15182, 2.16887, 2.24163", \
            "3.51669, 3.40941, 3.26261, 3.20568, 3.21415" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.207827, 0.317518, 0.53721, 0.753218, 0.994852", \
            "0.224396, 0.31451, 0.530291, 0.746177, 0.987712", \
            "0.250928, 0.339467, 0.527933, 0.740941, 0.981031", \
            "0.290026, 0.381614, 0.561104, 0.746773, 0.980048", \
            "0.33966, 0.435625, 0.618299, 0.799259, 1.00663", \
            "0.418507, 0.52061, 0.711333, 0.894676, 1.09902", \
            "0.531339, 0.638874, 0.840484, 1.03123, 1.23957", \
            "0.719522, 0.827236, 1.03996, 1.2422, 1.46063", \
            "0.980104, 1.07816, 1.293, 1.50488, 1.7349" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.576302, 0.885155, 1.49792, 2.10642, 2.78442", \
            "0.575244, 0.881826, 1.4892, 2.09616, 2.77948", \
            "0.589804, 0.892128, 1.49117, 2.09166, 2.76989", \
            "0.668896, 0.938686, 1.51811, 2.10704, 2.77513", \
            "0.874956, 1.06092, 1.59258, 2.15904, 2.81248", \
            "1.23652, 1.4065, 1.80665, 2.3191, 2.93179", \
            "1.78562, 1.94607, 2.29542, 2.68746, 3.23016", \
            "2.70896, 2.86042, 3.18521, 3.53521, 3.95831", \
            "3.94582, 4.09129, 4.39835, 4.72562, 5.11459" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.153677, 0.219136, 0.352873, 0.487623, 0.636528", \
            "0.139462, 0.213556, 0.3505, 0.483674, 0.631728", \
            "0.126738, 0.200896, 0.343729, 0.480643, 0.626922", \
            "0.106234, 0.182748, 0.328415, 0.467623, 0.620041", \
            "0.072017, 0.155058, 0.30625, 0.450137, 0.603952", \
            "0.00198889, 0.0954096, 0.261032, 0.411511, 0.573734", \
            "-0.11088, -0.0114337, 0.17498, 0.341558, 0.511559", \
            "-0.301068, -0.200997, -0.00109078, 0.188046, 0.383568", \
            "-0.554394, -0.454969, -0.25363, -0.0529083, 0.163581" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.251215, 0.35389, 0.570306, 0.795608, 1.05382", \
            "0.283743, 0.375036, 0.586125, 0.806395, 1.05766", \
            "0.327938, 0.418012, 0.609428, 0.823293, 1.07212", \
            "0.425402, 0.487687, 0.667685, 0.861158, 1.09977", \
            "0.589689, 0.622439, 0.76134, 0.942315, 1.15897", \
            "0.898065, 0.903738, 0.979725, 1.11788, 1.30737", \
            "1.40168, 1.36882, 1.38913, 1.46534, 1.60724", \
            "2.29429, 2.21438, 2.15182, 2.16887, 2.24163", \
            "3.51669, 3.40941, 3.26261, 3.20568, 3.21415" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.207827, 0.317518, 0.53721, 0.753218, 0.994852", \
            "0.224396, 0.31451, 0.530291, 0.746177, 0.987712", \
            "0.250928, 0.339467, 0.527933, 0.740941, 0.981031", \
            "0.290026, 0.381614, 0.561104, 0.746773, 0.980048", \
            "0.33966, 0.435625, 0.618299, 0.799259, 1.00663", \
            "0.418507, 0.52061, 0.711333, 0.894676, 1.09902", \
            "0.531339, 0.638874, 0.840484, 1.03123, 1.23957", \
            "0.719522, 0.827236, 1.03996, 1.2422, 1.46063", \
            "0.980104, 1.07816, 1.293, 1.50488, 1.7349" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.576302, 0.885155, 1.49792, 2.10642, 2.78442", \
            "0.575244, 0.881826, 1.4892, 2.09616, 2.77948", \
            "0.589804, 0.892128, 1.49117, 2.09166, 2.76989", \
            "0.668896, 0.938686, 1.51811, 2.10704, 2.77513", \
            "0.874956, 1.06092, 1.59258, 2.15904, 2.81248", \
            "1.23652, 1.4065, 1.80665, 2.3191, 2.93179", \
            "1.78562, 1.94607, 2.29542, 2.68746, 3.23016", \
            "2.70896, 2.86042, 3.18521, 3.53521, 3.95831", \
            "3.94582, 4.09129, 4.39835, 4.72562, 5.11459" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-2.33134, -4.65709, -9.3091, -13.9615, -19.1971", \
            "-2.3295, -4.65545, -9.30763, -13.9602, -19.1966", \
            "-2.32576, -4.65209, -9.3047, -13.9577, -19.1948", \
            "-2.31842, -4.64552, -9.29884, -13.9527, -19.1914", \
            "-2.30708, -4.63505, -9.28952, -13.9446, -19.1857", \
            "-2.28658, -4.61553, -9.27181, -13.929, -19.1744", \
            "-2.25494, -4.5848, -9.24305, -13.9031, -19.1544", \
            "-2.20141, -4.53215, -9.19263, -13.8568, -19.117", \
            "-2.12925, -4.4606, -9.12342, -13.7935, -19.0662" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-2.29997, -4.62579, -9.2775, -13.9245, -19.1349", \
            "-2.29818, -4.6242, -9.27601, -13.9231, -19.1338", \
            "-2.29445, -4.62082, -9.27304, -13.9203, -19.1307", \
            "-2.28713, -4.61426, -9.26715, -13.9147, -19.125", \
            "-2.27578, -4.60379, -9.25775, -13.9059, -19.1167", \
            "-2.25526, -4.58425, -9.23987, -13.8891, -19.1005", \
            "-2.22358, -4.55346, -9.21078, -13.8611, -19.0726", \
            "-2.16998, -4.50067, -9.15955, -13.8102, -19.02", \
            "-2.0977, -4.42891, -9.08839, -13.7369, -18.9404" \
          );
        }
      }
    }
  }
}
