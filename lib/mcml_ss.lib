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
    cell_leakage_power : 10623.3;
    leakage_power () {
      when : "!A & A_N";
      value : 10731.1;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 10515.6;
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
      capacitance : 4.0850;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.1153;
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
            "0.157575, 0.222205, 0.356532, 0.492196, 0.645016", \
            "0.142811, 0.217496, 0.353669, 0.487757, 0.639884", \
            "0.129877, 0.204464, 0.347656, 0.484758, 0.63486", \
            "0.110474, 0.186728, 0.332229, 0.47213, 0.62811", \
            "0.0765966, 0.159239, 0.310089, 0.454383, 0.611221", \
            "0.00677402, 0.099837, 0.26494, 0.41579, 0.580452", \
            "-0.106031, -0.00674935, 0.179199, 0.345765, 0.517826", \
            "-0.296269, -0.196196, 0.00349711, 0.192594, 0.389422", \
            "-0.549551, -0.450233, -0.248969, -0.0482972, 0.16919" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.257145, 0.359487, 0.575171, 0.801106, 1.05926", \
            "0.28949, 0.381549, 0.591742, 0.811853, 1.06225", \
            "0.335501, 0.423129, 0.615453, 0.829378, 1.07731", \
            "0.430006, 0.493719, 0.673073, 0.866724, 1.10472", \
            "0.592846, 0.626022, 0.767089, 0.947696, 1.16263", \
            "0.89968, 0.906325, 0.984226, 1.12187, 1.30932", \
            "1.40087, 1.36942, 1.39114, 1.46748, 1.60617", \
            "2.29119, 2.21287, 2.15252, 2.16897, 2.23565", \
            "3.5126, 3.40604, 3.26141, 3.20378, 3.20563" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.212648, 0.321509, 0.540529, 0.756111, 0.997705", \
            "0.228625, 0.319287, 0.534045, 0.749116, 0.990512", \
            "0.255285, 0.343839, 0.532232, 0.74476, 0.984656", \
            "0.294252, 0.385998, 0.56554, 0.75132, 0.984492", \
            "0.344313, 0.440019, 0.622546, 0.803552, 1.01101", \
            "0.423477, 0.525209, 0.715655, 0.898879, 1.10345", \
            "0.536371, 0.643441, 0.844881, 1.03556, 1.24392", \
            "0.724838, 0.832167, 1.0446, 1.24674, 1.46529", \
            "0.984566, 1.08297, 1.298, 1.50977, 1.73974" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.583317, 0.89184, 1.5047, 2.11417, 2.79342", \
            "0.583358, 0.889044, 1.49665, 2.10454, 2.78875", \
            "0.599099, 0.900516, 1.49926, 2.10067, 2.77951", \
            "0.676122, 0.947759, 1.52611, 2.11604, 2.78526", \
            "0.880933, 1.06902, 1.60139, 2.16814, 2.82259", \
            "1.24177, 1.4128, 1.81497, 2.32835, 2.94191", \
            "1.79058, 1.9517, 2.30226, 2.69577, 3.23932", \
            "2.71398, 2.86582, 3.19151, 3.54186, 3.9656", \
            "3.95108, 4.09675, 4.40433, 4.73201, 5.12141" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.157575, 0.222205, 0.356532, 0.492196, 0.645016", \
            "0.142811, 0.217496, 0.353669, 0.487757, 0.639884", \
            "0.129877, 0.204464, 0.347656, 0.484758, 0.63486", \
            "0.110474, 0.186728, 0.332229, 0.47213, 0.62811", \
            "0.0765966, 0.159239, 0.310089, 0.454383, 0.611221", \
            "0.00677402, 0.099837, 0.26494, 0.41579, 0.580452", \
            "-0.106031, -0.00674935, 0.179199, 0.345765, 0.517826", \
            "-0.296269, -0.196196, 0.00349711, 0.192594, 0.389422", \
            "-0.549551, -0.450233, -0.248969, -0.0482972, 0.16919" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.257145, 0.359487, 0.575171, 0.801106, 1.05926", \
            "0.28949, 0.381549, 0.591742, 0.811853, 1.06225", \
            "0.335501, 0.423129, 0.615453, 0.829378, 1.07731", \
            "0.430006, 0.493719, 0.673073, 0.866724, 1.10472", \
            "0.592846, 0.626022, 0.767089, 0.947696, 1.16263", \
            "0.89968, 0.906325, 0.984226, 1.12187, 1.30932", \
            "1.40087, 1.36942, 1.39114, 1.46748, 1.60617", \
            "2.29119, 2.21287, 2.15252, 2.16897, 2.23565", \
            "3.5126, 3.40604, 3.26141, 3.20378, 3.20563" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.212648, 0.321509, 0.540529, 0.756111, 0.997705", \
            "0.228625, 0.319287, 0.534045, 0.749116, 0.990512", \
            "0.255285, 0.343839, 0.532232, 0.74476, 0.984656", \
            "0.294252, 0.385998, 0.56554, 0.75132, 0.984492", \
            "0.344313, 0.440019, 0.622546, 0.803552, 1.01101", \
            "0.423477, 0.525209, 0.715655, 0.898879, 1.10345", \
            "0.536371, 0.643441, 0.844881, 1.03556, 1.24392", \
            "0.724838, 0.832167, 1.0446, 1.24674, 1.46529", \
            "0.984566, 1.08297, 1.298, 1.50977, 1.73974" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.583317, 0.89184, 1.5047, 2.11417, 2.79342", \
            "0.583358, 0.889044, 1.49665, 2.10454, 2.78875", \
            "0.599099, 0.900516, 1.49926, 2.10067, 2.77951", \
            "0.676122, 0.947759, 1.52611, 2.11604, 2.78526", \
            "0.880933, 1.06902, 1.60139, 2.16814, 2.82259", \
            "1.24177, 1.4128, 1.81497, 2.32835, 2.94191", \
            "1.79058, 1.9517, 2.30226, 2.69577, 3.23932", \
            "2.71398, 2.86582, 3.19151, 3.54186, 3.9656", \
            "3.95108, 4.09675, 4.40433, 4.73201, 5.12141" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-2.30248, -4.62654, -9.276, -13.9222, -19.1322", \
            "-2.29939, -4.6247, -9.27507, -13.9214, -19.1312", \
            "-2.29622, -4.62136, -9.27251, -13.9191, -19.1288", \
            "-2.28906, -4.61511, -9.26685, -13.9141, -19.1242", \
            "-2.27692, -4.60473, -9.25805, -13.9059, -19.1166", \
            "-2.25561, -4.58464, -9.24019, -13.8891, -19.1002", \
            "-2.2237, -4.55356, -9.21093, -13.8612, -19.0726", \
            "-2.16993, -4.50057, -9.15946, -13.81, -19.0197", \
            "-2.0977, -4.42889, -9.08839, -13.737, -18.9407" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-2.33359, -4.65802, -9.30787, -13.9593, -19.1942", \
            "-2.33069, -4.65596, -9.30652, -13.9583, -19.1937", \
            "-2.32762, -4.65264, -9.30419, -13.9567, -19.1932", \
            "-2.32042, -4.6465, -9.29861, -13.9521, -19.1906", \
            "-2.3082, -4.63599, -9.28981, -13.9445, -19.1855", \
            "-2.28692, -4.61593, -9.27216, -13.9291, -19.1747", \
            "-2.25504, -4.58489, -9.24319, -13.9032, -19.1542", \
            "-2.20137, -4.53205, -9.19254, -13.8568, -19.1169", \
            "-2.12925, -4.46057, -9.12336, -13.7932, -19.0656" \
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
            "0.154213, 0.219449, 0.3533, 0.488192, 0.637087", \
            "0.139263, 0.214413, 0.350742, 0.483956, 0.632081", \
            "0.126532, 0.201021, 0.344292, 0.480871, 0.627403", \
            "0.107109, 0.183364, 0.328985, 0.468342, 0.620762", \
            "0.0727766, 0.155848, 0.306848, 0.450647, 0.604479", \
            "0.00270266, 0.095982, 0.261613, 0.412012, 0.574071", \
            "-0.110391, -0.0109935, 0.175393, 0.341942, 0.512012", \
            "-0.300598, -0.200562, -0.000743218, 0.188313, 0.383789", \
            "-0.553977, -0.454637, -0.253463, -0.0528395, 0.163631" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.251702, 0.353873, 0.570519, 0.795976, 1.0543", \
            "0.285385, 0.376709, 0.586684, 0.807212, 1.05806", \
            "0.331838, 0.419788, 0.610907, 0.824532, 1.07317", \
            "0.428431, 0.490456, 0.669041, 0.862366, 1.10095", \
            "0.591586, 0.623969, 0.763132, 0.94375, 1.16", \
            "0.89948, 0.904732, 0.981144, 1.11862, 1.30833", \
            "1.4025, 1.36906, 1.38963, 1.46613, 1.60828", \
            "2.29443, 2.21493, 2.15229, 2.16922, 2.24207", \
            "3.51676, 3.40952, 3.26307, 3.20593, 3.21439" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.208147, 0.317298, 0.53665, 0.752485, 0.993905", \
            "0.224791, 0.314712, 0.530118, 0.745425, 0.986896", \
            "0.251368, 0.340073, 0.528422, 0.740903, 0.980848", \
            "0.290162, 0.38215, 0.561647, 0.747463, 0.980481", \
            "0.339512, 0.435653, 0.618737, 0.799803, 1.00713", \
            "0.418514, 0.520616, 0.71148, 0.894775, 1.09926", \
            "0.531454, 0.638608, 0.840352, 1.03127, 1.23962", \
            "0.720085, 0.827198, 1.03978, 1.24205, 1.46061", \
            "0.980119, 1.07818, 1.29294, 1.50481, 1.7348" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.573308, 0.881992, 1.49489, 2.10372, 2.78243", \
            "0.573196, 0.879529, 1.48691, 2.09403, 2.77773", \
            "0.588141, 0.890317, 1.48923, 2.09001, 2.76879", \
            "0.668043, 0.937687, 1.51648, 2.10583, 2.77452", \
            "0.874302, 1.06036, 1.59178, 2.15781, 2.8119", \
            "1.23627, 1.40583, 1.80607, 2.31857, 2.93172", \
            "1.78524, 1.94582, 2.29533, 2.68703, 3.23002", \
            "2.70862, 2.86012, 3.18509, 3.53497, 3.95805", \
            "3.94563, 4.0911, 4.39822, 4.72544, 5.11446" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.154213, 0.219449, 0.3533, 0.488192, 0.637087", \
            "0.139263, 0.214413, 0.350742, 0.483956, 0.632081", \
            "0.126532, 0.201021, 0.344292, 0.480871, 0.627403", \
            "0.107109, 0.183364, 0.328985, 0.468342, 0.620762", \
            "0.0727766, 0.155848, 0.306848, 0.450647, 0.604479", \
            "0.00270266, 0.095982, 0.261613, 0.412012, 0.574071", \
            "-0.110391, -0.0109935, 0.175393, 0.341942, 0.512012", \
            "-0.300598, -0.200562, -0.000743218, 0.188313, 0.383789", \
            "-0.553977, -0.454637, -0.253463, -0.0528395, 0.163631" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.251702, 0.353873, 0.570519, 0.795976, 1.0543", \
            "0.285385, 0.376709, 0.586684, 0.807212, 1.05806", \
            "0.331838, 0.419788, 0.610907, 0.824532, 1.07317", \
            "0.428431, 0.490456, 0.669041, 0.862366, 1.10095", \
            "0.591586, 0.623969, 0.763132, 0.94375, 1.16", \
            "0.89948, 0.904732, 0.981144, 1.11862, 1.30833", \
            "1.4025, 1.36906, 1.38963, 1.46613, 1.60828", \
            "2.29443, 2.21493, 2.15229, 2.16922, 2.24207", \
            "3.51676, 3.40952, 3.26307, 3.20593, 3.21439" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.208147, 0.317298, 0.53665, 0.752485, 0.993905", \
            "0.224791, 0.314712, 0.530118, 0.745425, 0.986896", \
            "0.251368, 0.340073, 0.528422, 0.740903, 0.980848", \
            "0.290162, 0.38215, 0.561647, 0.747463, 0.980481", \
            "0.339512, 0.435653, 0.618737, 0.799803, 1.00713", \
            "0.418514, 0.520616, 0.71148, 0.894775, 1.09926", \
            "0.531454, 0.638608, 0.840352, 1.03127, 1.23962", \
            "0.720085, 0.827198, 1.03978, 1.24205, 1.46061", \
            "0.980119, 1.07818, 1.29294, 1.50481, 1.7348" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.573308, 0.881992, 1.49489, 2.10372, 2.78243", \
            "0.573196, 0.879529, 1.48691, 2.09403, 2.77773", \
            "0.588141, 0.890317, 1.48923, 2.09001, 2.76879", \
            "0.668043, 0.937687, 1.51648, 2.10583, 2.77452", \
            "0.874302, 1.06036, 1.59178, 2.15781, 2.8119", \
            "1.23627, 1.40583, 1.80607, 2.31857, 2.93172", \
            "1.78524, 1.94582, 2.29533, 2.68703, 3.23002", \
            "2.70862, 2.86012, 3.18509, 3.53497, 3.95805", \
            "3.94563, 4.0911, 4.39822, 4.72544, 5.11446" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-2.33359, -4.65802, -9.30787, -13.9593, -19.1942", \
            "-2.33069, -4.65596, -9.30652, -13.9583, -19.1937", \
            "-2.32762, -4.65264, -9.30419, -13.9567, -19.1932", \
            "-2.32042, -4.6465, -9.29861, -13.9521, -19.1906", \
            "-2.3082, -4.63599, -9.28981, -13.9445, -19.1855", \
            "-2.28692, -4.61593, -9.27216, -13.9291, -19.1747", \
            "-2.25504, -4.58489, -9.24319, -13.9032, -19.1542", \
            "-2.20137, -4.53205, -9.19254, -13.8568, -19.1169", \
            "-2.12925, -4.46057, -9.12336, -13.7932, -19.0656" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-2.30248, -4.62654, -9.276, -13.9222, -19.1322", \
            "-2.29939, -4.6247, -9.27507, -13.9214, -19.1312", \
            "-2.29622, -4.62136, -9.27251, -13.9191, -19.1288", \
            "-2.28906, -4.61511, -9.26685, -13.9141, -19.1242", \
            "-2.27692, -4.60473, -9.25805, -13.9059, -19.1166", \
            "-2.25561, -4.58464, -9.24019, -13.8891, -19.1002", \
            "-2.2237, -4.55356, -9.21093, -13.8612, -19.0726", \
            "-2.16993, -4.50057, -9.15946, -13.81, -19.0197", \
            "-2.0977, -4.42889, -9.08839, -13.737, -18.9407" \
          );
        }
      }
    }
  }
}
