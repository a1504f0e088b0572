/* Written by best_tail.characterise: python -m best_tail.characterise mcml_buf_x1 --corner tt --lef build/lef/mcml_buf_x1.lef --out build/lib/mcml_tt.lib */
library (mcml_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (tt) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : tt;
  /* Every threshold is a share of the pin's own levels: VDD - 0.3 V to VDD on an MCML input,
     VOL 0.8992 V to VOH 1.1999 V on an MCML output at this corner, 0 to VDD on a CMOS pin */
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.08, 0.13, 0.2, 0.32, 0.5, 0.8, 1.2");
    index_2 ("4, 6, 8, 16, 24, 33");
  }
  power_lut_template (energy_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.08, 0.13, 0.2, 0.32, 0.5, 0.8, 1.2");
    index_2 ("4, 6, 8, 16, 24, 33");
  }
  cell (mcml_buf_x1) {
    area : 26.6112;
    cell_leakage_power : 13662.4;
    leakage_power () {
      when : "!A & A_N";
      value : 13662.4;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 13662.4;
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
      capacitance : 4.1826;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.2130;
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
            "0.128903, 0.158621, 0.188572, 0.307093, 0.42569, 0.55864", \
            "0.118723, 0.148051, 0.177486, 0.296008, 0.413863, 0.547259", \
            "0.115356, 0.143734, 0.172621, 0.290234, 0.408161, 0.540895", \
            "0.108402, 0.139736, 0.17021, 0.285545, 0.402892, 0.535626", \
            "0.0997323, 0.13149, 0.162888, 0.282405, 0.397893, 0.529703", \
            "0.0826344, 0.118185, 0.151019, 0.272969, 0.391395, 0.52175", \
            "0.0460343, 0.0874436, 0.125588, 0.259231, 0.379098, 0.510998", \
            "-0.0150075, 0.0328071, 0.0771522, 0.230383, 0.361507, 0.497509" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.186898, 0.235967, 0.284738, 0.476544, 0.669866, 0.88618", \
            "0.193407, 0.23862, 0.284253, 0.477246, 0.669689, 0.886644", \
            "0.204164, 0.247809, 0.292615, 0.477076, 0.669605, 0.886145", \
            "0.223717, 0.262707, 0.304248, 0.483457, 0.671587, 0.886551", \
            "0.26698, 0.297912, 0.333285, 0.498017, 0.679819, 0.891561", \
            "0.327293, 0.350062, 0.380589, 0.526518, 0.696561, 0.901528", \
            "0.444172, 0.457228, 0.475961, 0.593407, 0.744771, 0.932309", \
            "0.614647, 0.616833, 0.626701, 0.710688, 0.834882, 1.00267" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.214097, 0.267604, 0.32023, 0.528867, 0.736326, 0.969072", \
            "0.191725, 0.24823, 0.302674, 0.514359, 0.722871, 0.956225", \
            "0.18077, 0.236631, 0.292145, 0.5057, 0.715399, 0.949305", \
            "0.186696, 0.230747, 0.284249, 0.499836, 0.709466, 0.943569", \
            "0.220419, 0.255524, 0.290717, 0.495369, 0.705008, 0.938898", \
            "0.260313, 0.297133, 0.33417, 0.496168, 0.702906, 0.935174", \
            "0.323476, 0.361064, 0.398426, 0.552579, 0.717096, 0.941699", \
            "0.405296, 0.444121, 0.48231, 0.635224, 0.794145, 0.981143" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.627891, 0.794936, 0.959851, 1.61602, 2.26877, 3.00269", \
            "0.601903, 0.775236, 0.946029, 1.61254, 2.26803, 3.00218", \
            "0.583509, 0.756496, 0.927491, 1.6039, 2.26582, 3.00167", \
            "0.570916, 0.744152, 0.914299, 1.58672, 2.25598, 2.99911", \
            "0.56446, 0.737905, 0.907071, 1.57407, 2.23779, 2.98346", \
            "0.574974, 0.746244, 0.913351, 1.57073, 2.22754, 2.96813", \
            "0.654556, 0.800204, 0.961245, 1.59624, 2.23831, 2.96731", \
            "0.875287, 0.960575, 1.07171, 1.67462, 2.29237, 3.00171" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.128903, 0.158621, 0.188572, 0.307093, 0.42569, 0.55864", \
            "0.118723, 0.148051, 0.177486, 0.296008, 0.413863, 0.547259", \
            "0.115356, 0.143734, 0.172621, 0.290234, 0.408161, 0.540895", \
            "0.108402, 0.139736, 0.17021, 0.285545, 0.402892, 0.535626", \
            "0.0997323, 0.13149, 0.162888, 0.282405, 0.397893, 0.529703", \
            "0.0826344, 0.118185, 0.151019, 0.272969, 0.391395, 0.52175", \
            "0.0460343, 0.0874436, 0.125588, 0.259231, 0.379098, 0.510998", \
            "-0.0150075, 0.0328071, 0.0771522, 0.230383, 0.361507, 0.497509" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.186898, 0.235967, 0.284738, 0.476544, 0.669866, 0.88618", \
            "0.193407, 0.23862, 0.284253, 0.477246, 0.669689, 0.886644", \
            "0.204164, 0.247809, 0.292615, 0.477076, 0.669605, 0.886145", \
            "0.223717, 0.262707, 0.304248, 0.483457, 0.671587, 0.886551", \
            "0.26698, 0.297912, 0.333285, 0.498017, 0.679819, 0.891561", \
            "0.327293, 0.350062, 0.380589, 0.526518, 0.696561, 0.901528", \
            "0.444172, 0.457228, 0.475961, 0.593407, 0.744771, 0.932309", \
            "0.614647, 0.616833, 0.626701, 0.710688, 0.834882, 1.00267" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.214097, 0.267604, 0.32023, 0.528867, 0.736326, 0.969072", \
            "0.191725, 0.24823, 0.302674, 0.514359, 0.722871, 0.956225", \
            "0.18077, 0.236631, 0.292145, 0.5057, 0.715399, 0.949305", \
            "0.186696, 0.230747, 0.284249, 0.499836, 0.709466, 0.943569", \
            "0.220419, 0.255524, 0.290717, 0.495369, 0.705008, 0.938898", \
            "0.260313, 0.297133, 0.33417, 0.496168, 0.702906, 0.935174", \
            "0.323476, 0.361064, 0.398426, 0.552579, 0.717096, 0.941699", \
            "0.405296, 0.444121, 0.48231, 0.635224, 0.794145, 0.981143" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.627891, 0.794936, 0.959851, 1.61602, 2.26877, 3.00269", \
            "0.601903, 0.775236, 0.946029, 1.61254, 2.26803, 3.00218", \
            "0.583509, 0.756496, 0.927491, 1.6039, 2.26582, 3.00167", \
            "0.570916, 0.744152, 0.914299, 1.58672, 2.25598, 2.99911", \
            "0.56446, 0.737905, 0.907071, 1.57407, 2.23779, 2.98346", \
            "0.574974, 0.746244, 0.913351, 1.57073, 2.22754, 2.96813", \
            "0.654556, 0.800204, 0.961245, 1.59624, 2.23831, 2.96731", \
            "0.875287, 0.960575, 1.07171, 1.67462, 2.29237, 3.00171" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-2.85572, -4.28979, -5.72459, -11.4666, -17.199, -23.6154", \
            "-2.86878, -4.30303, -5.73748, -11.4775, -17.2088, -23.6247", \
            "-2.8771, -4.31222, -5.74707, -11.4868, -17.2175, -23.6334", \
            "-2.88427, -4.32138, -5.75764, -11.499, -17.2299, -23.6455", \
            "-2.89505, -4.33304, -5.77083, -11.5169, -17.2487, -23.6641", \
            "-2.91994, -4.35656, -5.79354, -11.5403, -17.2734, -23.6897", \
            "-2.96056, -4.39733, -5.83405, -11.5797, -17.3133, -23.7305", \
            "-3.01265, -4.45, -5.8872, -11.6335, -17.3673, -23.7846" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-2.88756, -4.32158, -5.75618, -11.4995, -17.246, -23.7127", \
            "-2.90014, -4.33436, -5.7687, -11.5102, -17.2558, -23.7224", \
            "-2.90821, -4.34362, -5.77869, -11.5199, -17.2653, -23.732", \
            "-2.91585, -4.3524, -5.78905, -11.5323, -17.2776, -23.7448", \
            "-2.9262, -4.36432, -5.80226, -11.5501, -17.2977, -23.7674", \
            "-2.95117, -4.38772, -5.82469, -11.5734, -17.3233, -23.7965", \
            "-2.99185, -4.42863, -5.86538, -11.6134, -17.3651, -23.8429", \
            "-3.04402, -4.48139, -5.91866, -11.6678, -17.4214, -23.9043" \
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
            "0.126432, 0.156141, 0.18632, 0.304251, 0.421048, 0.547052", \
            "0.116245, 0.145548, 0.175132, 0.29292, 0.409572, 0.535668", \
            "0.112953, 0.141195, 0.170113, 0.287435, 0.403292, 0.529588", \
            "0.105778, 0.137145, 0.16775, 0.282674, 0.398376, 0.524293", \
            "0.0969307, 0.129301, 0.159938, 0.279881, 0.393563, 0.519067", \
            "0.0798134, 0.115384, 0.148618, 0.270422, 0.387279, 0.512103", \
            "0.0426914, 0.0843546, 0.122762, 0.25669, 0.375487, 0.502035", \
            "-0.018753, 0.0293388, 0.0739027, 0.227596, 0.357862, 0.48957" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.184434, 0.232785, 0.280674, 0.473291, 0.666264, 0.882955", \
            "0.18892, 0.233739, 0.280489, 0.473201, 0.666191, 0.882874", \
            "0.200552, 0.243984, 0.288025, 0.473636, 0.665926, 0.882506", \
            "0.220805, 0.259752, 0.299985, 0.479897, 0.668127, 0.882672", \
            "0.265303, 0.296387, 0.329037, 0.495046, 0.676782, 0.888617", \
            "0.325303, 0.349982, 0.378695, 0.523851, 0.694321, 0.899529", \
            "0.444015, 0.456014, 0.473956, 0.591417, 0.742734, 0.932283", \
            "0.614693, 0.615972, 0.62553, 0.709032, 0.833762, 1.00503" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.210342, 0.264089, 0.317002, 0.526005, 0.733534, 0.966354", \
            "0.187375, 0.244745, 0.299624, 0.511197, 0.719884, 0.953543", \
            "0.176931, 0.232602, 0.288907, 0.503244, 0.712634, 0.946477", \
            "0.184071, 0.226701, 0.280556, 0.496919, 0.706666, 0.940824", \
            "0.218134, 0.253025, 0.288158, 0.49261, 0.702057, 0.936167", \
            "0.257349, 0.294148, 0.331409, 0.492831, 0.699583, 0.93207", \
            "0.320461, 0.35813, 0.395571, 0.549774, 0.713863, 0.938257", \
            "0.402161, 0.441048, 0.479326, 0.632341, 0.791154, 0.978014" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.619637, 0.786388, 0.951624, 1.60672, 2.25869, 2.9916", \
            "0.592613, 0.766508, 0.93684, 1.60348, 2.25801, 2.99087", \
            "0.574611, 0.747446, 0.918443, 1.59416, 2.25548, 2.99035", \
            "0.561361, 0.734928, 0.905414, 1.57736, 2.24588, 2.98807", \
            "0.555612, 0.728487, 0.897874, 1.56429, 2.22729, 2.97198", \
            "0.563724, 0.736948, 0.90413, 1.5609, 2.21722, 2.95676", \
            "0.648197, 0.789984, 0.951263, 1.58654, 2.22789, 2.956", \
            "0.869858, 0.955115, 1.06258, 1.66524, 2.2823, 2.99065" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.126432, 0.156141, 0.18632, 0.304251, 0.421048, 0.547052", \
            "0.116245, 0.145548, 0.175132, 0.29292, 0.409572, 0.535668", \
            "0.112953, 0.141195, 0.170113, 0.287435, 0.403292, 0.529588", \
            "0.105778, 0.137145, 0.16775, 0.282674, 0.398376, 0.524293", \
            "0.0969307, 0.129301, 0.159938, 0.279881, 0.393563, 0.519067", \
            "0.0798134, 0.115384, 0.148618, 0.270422, 0.387279, 0.512103", \
            "0.0426914, 0.0843546, 0.122762, 0.25669, 0.375487, 0.502035", \
            "-0.018753, 0.0293388, 0.0739027, 0.227596, 0.357862, 0.48957" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.184434, 0.232785, 0.280674, 0.473291, 0.666264, 0.882955", \
            "0.18892, 0.233739, 0.280489, 0.473201, 0.666191, 0.882874", \
            "0.200552, 0.243984, 0.288025, 0.473636, 0.665926, 0.882506", \
            "0.220805, 0.259752, 0.299985, 0.479897, 0.668127, 0.882672", \
            "0.265303, 0.296387, 0.329037, 0.495046, 0.676782, 0.888617", \
            "0.325303, 0.349982, 0.378695, 0.523851, 0.694321, 0.899529", \
            "0.444015, 0.456014, 0.473956, 0.591417, 0.742734, 0.932283", \
            "0.614693, 0.615972, 0.62553, 0.709032, 0.833762, 1.00503" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.210342, 0.264089, 0.317002, 0.526005, 0.733534, 0.966354", \
            "0.187375, 0.244745, 0.299624, 0.511197, 0.719884, 0.953543", \
            "0.176931, 0.232602, 0.288907, 0.503244, 0.712634, 0.946477", \
            "0.184071, 0.226701, 0.280556, 0.496919, 0.706666, 0.940824", \
            "0.218134, 0.253025, 0.288158, 0.49261, 0.702057, 0.936167", \
            "0.257349, 0.294148, 0.331409, 0.492831, 0.699583, 0.93207", \
            "0.320461, 0.35813, 0.395571, 0.549774, 0.713863, 0.938257", \
            "0.402161, 0.441048, 0.479326, 0.632341, 0.791154, 0.978014" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.619637, 0.786388, 0.951624, 1.60672, 2.25869, 2.9916", \
            "0.592613, 0.766508, 0.93684, 1.60348, 2.25801, 2.99087", \
            "0.574611, 0.747446, 0.918443, 1.59416, 2.25548, 2.99035", \
            "0.561361, 0.734928, 0.905414, 1.57736, 2.24588, 2.98807", \
            "0.555612, 0.728487, 0.897874, 1.56429, 2.22729, 2.97198", \
            "0.563724, 0.736948, 0.90413, 1.5609, 2.21722, 2.95676", \
            "0.648197, 0.789984, 0.951263, 1.58654, 2.22789, 2.956", \
            "0.869858, 0.955115, 1.06258, 1.66524, 2.2823, 2.99065" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-2.88756, -4.32158, -5.75618, -11.4995, -17.246, -23.7127", \
            "-2.90014, -4.33436, -5.7687, -11.5102, -17.2558, -23.7224", \
            "-2.90821, -4.34362, -5.77869, -11.5199, -17.2653, -23.732", \
            "-2.91585, -4.3524, -5.78905, -11.5323, -17.2776, -23.7448", \
            "-2.9262, -4.36432, -5.80226, -11.5501, -17.2977, -23.7674", \
            "-2.95117, -4.38772, -5.82469, -11.5734, -17.3233, -23.7965", \
            "-2.99185, -4.42863, -5.86538, -11.6134, -17.3651, -23.8429", \
            "-3.04402, -4.48139, -5.91866, -11.6678, -17.4214, -23.9043" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-2.85572, -4.28979, -5.72459, -11.4666, -17.199, -23.6154", \
            "-2.86878, -4.30303, -5.73748, -11.4775, -17.2088, -23.6247", \
            "-2.8771, -4.31222, -5.74707, -11.4868, -17.2175, -23.6334", \
            "-2.88427, -4.32138, -5.75764, -11.499, -17.2299, -23.6455", \
            "-2.89505, -4.33304, -5.77083, -11.5169, -17.2487, -23.6641", \
            "-2.91994, -4.35656, -5.79354, -11.5403, -17.2734, -23.6897", \
            "-2.96056, -4.39733, -5.83405, -11.5797, -17.3133, -23.7305", \
            "-3.01265, -4.45, -5.8872, -11.6335, -17.3673, -23.7846" \
          );
        }
      }
    }
  }
}
