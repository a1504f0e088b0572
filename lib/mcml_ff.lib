/* Written by best_tail.characterise: python -m best_tail.characterise mcml_buf_x1 --corner ff --lef build/lef/mcml_buf_x1.lef --out build/lib/mcml_ff.lib */
library (mcml_ff) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 1.32;
  nom_temperature : -40;
  operating_conditions (ff) {
    process : 1;
    voltage : 1.32;
    temperature : -40;
  }
  default_operating_conditions : ff;
  /* The outputs swing between VOL and VOH of this corner, and every threshold is a share of VDD */
  input_threshold_pct_rise : 88.3907;
  input_threshold_pct_fall : 88.3907;
  output_threshold_pct_rise : 88.3907;
  output_threshold_pct_fall : 88.3907;
  slew_lower_threshold_pct_rise : 81.4262;
  slew_lower_threshold_pct_fall : 81.4262;
  slew_upper_threshold_pct_rise : 95.3551;
  slew_upper_threshold_pct_fall : 95.3551;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.8, 1.2");
    index_2 ("4, 6, 8, 12, 16, 24, 33");
  }
  power_lut_template (energy_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.8, 1.2");
    index_2 ("4, 6, 8, 12, 16, 24, 33");
  }
  cell (mcml_buf_x1) {
    area : 26.6112;
    cell_leakage_power : 17059.7;
    leakage_power () {
      when : "!A & A_N";
      value : 17227.8;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 16891.5;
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
      capacitance : 4.3379;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.3743;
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
            "0.0988463, 0.127348, 0.155828, 0.210174, 0.260663, 0.362881, 0.478527", \
            "0.089974, 0.117877, 0.145167, 0.199366, 0.253694, 0.359642, 0.474349", \
            "0.0779784, 0.10673, 0.134813, 0.189242, 0.242392, 0.348187, 0.467855", \
            "0.0532544, 0.0856487, 0.115607, 0.172717, 0.228003, 0.334632, 0.452014", \
            "0.00802648, 0.0457959, 0.0808535, 0.144654, 0.202987, 0.314833, 0.435607", \
            "-0.082674, -0.039243, 0.00209344, 0.078312, 0.147353, 0.270522, 0.39843", \
            "-0.227819, -0.181967, -0.136289, -0.0486224, 0.033053, 0.179914, 0.325688", \
            "-0.469794, -0.426118, -0.380576, -0.287361, -0.195252, -0.0220231, 0.153859", \
            "-0.787307, -0.746755, -0.704487, -0.615186, -0.521871, -0.33439, -0.133594" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.195251, 0.227623, 0.263937, 0.339785, 0.417908, 0.576496, 0.755726", \
            "0.212062, 0.246996, 0.285261, 0.354322, 0.429339, 0.585895, 0.765871", \
            "0.252063, 0.276138, 0.306202, 0.376181, 0.452837, 0.6004, 0.776157", \
            "0.344414, 0.354057, 0.373164, 0.425445, 0.48824, 0.631484, 0.801919", \
            "0.489645, 0.489435, 0.496866, 0.526845, 0.574574, 0.691921, 0.845528", \
            "0.77241, 0.752535, 0.743555, 0.747515, 0.767708, 0.849517, 0.971806", \
            "1.23764, 1.19873, 1.16944, 1.13391, 1.12466, 1.15183, 1.23018", \
            "2.05807, 1.99854, 1.94821, 1.87037, 1.81716, 1.76596, 1.77513", \
            "3.18704, 3.11173, 3.04409, 2.9295, 2.83857, 2.71233, 2.63527" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.182875, 0.225422, 0.276424, 0.380093, 0.481093, 0.679949, 0.901726", \
            "0.205035, 0.243935, 0.283699, 0.371004, 0.472178, 0.671921, 0.89415", \
            "0.234985, 0.273612, 0.312744, 0.393266, 0.476566, 0.665113, 0.88685", \
            "0.282763, 0.322063, 0.360944, 0.439102, 0.519176, 0.686193, 0.885094", \
            "0.346062, 0.387332, 0.427434, 0.506024, 0.584257, 0.743927, 0.931332", \
            "0.44822, 0.492755, 0.535624, 0.618056, 0.697916, 0.855187, 1.03376", \
            "0.594499, 0.6423, 0.688501, 0.777073, 0.861738, 1.02425, 1.20248", \
            "0.83215, 0.882721, 0.932027, 1.02738, 1.11894, 1.29325, 1.47996", \
            "1.14566, 1.19786, 1.2491, 1.34918, 1.44624, 1.63242, 1.83156" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.603169, 0.778665, 0.951456, 1.29371, 1.63406, 2.31214, 3.07215", \
            "0.590598, 0.768586, 0.942197, 1.28447, 1.62412, 2.30078, 3.06028", \
            "0.585232, 0.765821, 0.94095, 1.28304, 1.62116, 2.29444, 3.05139", \
            "0.680673, 0.796366, 0.965572, 1.30208, 1.63612, 2.30254, 3.05269", \
            "0.873199, 0.979939, 1.09314, 1.36861, 1.69128, 2.34074, 3.08028", \
            "1.21149, 1.31023, 1.41419, 1.63694, 1.87699, 2.47156, 3.17902", \
            "1.72873, 1.82135, 1.91747, 2.12062, 2.33806, 2.81144, 3.43096", \
            "2.5981, 2.68725, 2.77786, 2.96528, 3.16207, 3.58442, 4.10249", \
            "3.75866, 3.84741, 3.93625, 4.11597, 4.30053, 4.68838, 5.15614" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.0988463, 0.127348, 0.155828, 0.210174, 0.260663, 0.362881, 0.478527", \
            "0.089974, 0.117877, 0.145167, 0.199366, 0.253694, 0.359642, 0.474349", \
            "0.0779784, 0.10673, 0.134813, 0.189242, 0.242392, 0.348187, 0.467855", \
            "0.0532544, 0.0856487, 0.115607, 0.172717, 0.228003, 0.334632, 0.452014", \
            "0.00802648, 0.0457959, 0.0808535, 0.144654, 0.202987, 0.314833, 0.435607", \
            "-0.082674, -0.039243, 0.00209344, 0.078312, 0.147353, 0.270522, 0.39843", \
            "-0.227819, -0.181967, -0.136289, -0.0486224, 0.033053, 0.179914, 0.325688", \
            "-0.469794, -0.426118, -0.380576, -0.287361, -0.195252, -0.0220231, 0.153859", \
            "-0.787307, -0.746755, -0.704487, -0.615186, -0.521871, -0.33439, -0.133594" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.195251, 0.227623, 0.263937, 0.339785, 0.417908, 0.576496, 0.755726", \
            "0.212062, 0.246996, 0.285261, 0.354322, 0.429339, 0.585895, 0.765871", \
            "0.252063, 0.276138, 0.306202, 0.376181, 0.452837, 0.6004, 0.776157", \
            "0.344414, 0.354057, 0.373164, 0.425445, 0.48824, 0.631484, 0.801919", \
            "0.489645, 0.489435, 0.496866, 0.526845, 0.574574, 0.691921, 0.845528", \
            "0.77241, 0.752535, 0.743555, 0.747515, 0.767708, 0.849517, 0.971806", \
            "1.23764, 1.19873, 1.16944, 1.13391, 1.12466, 1.15183, 1.23018", \
            "2.05807, 1.99854, 1.94821, 1.87037, 1.81716, 1.76596, 1.77513", \
            "3.18704, 3.11173, 3.04409, 2.9295, 2.83857, 2.71233, 2.63527" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.182875, 0.225422, 0.276424, 0.380093, 0.481093, 0.679949, 0.901726", \
            "0.205035, 0.243935, 0.283699, 0.371004, 0.472178, 0.671921, 0.89415", \
            "0.234985, 0.273612, 0.312744, 0.393266, 0.476566, 0.665113, 0.88685", \
            "0.282763, 0.322063, 0.360944, 0.439102, 0.519176, 0.686193, 0.885094", \
            "0.346062, 0.387332, 0.427434, 0.506024, 0.584257, 0.743927, 0.931332", \
            "0.44822, 0.492755, 0.535624, 0.618056, 0.697916, 0.855187, 1.03376", \
            "0.594499, 0.6423, 0.688501, 0.777073, 0.861738, 1.02425, 1.20248", \
            "0.83215, 0.882721, 0.932027, 1.02738, 1.11894, 1.29325, 1.47996", \
            "1.14566, 1.19786, 1.2491, 1.34918, 1.44624, 1.63242, 1.83156" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.603169, 0.778665, 0.951456, 1.29371, 1.63406, 2.31214, 3.07215", \
            "0.590598, 0.768586, 0.942197, 1.28447, 1.62412, 2.30078, 3.06028", \
            "0.585232, 0.765821, 0.94095, 1.28304, 1.62116, 2.29444, 3.05139", \
            "0.680673, 0.796366, 0.965572, 1.30208, 1.63612, 2.30254, 3.05269", \
            "0.873199, 0.979939, 1.09314, 1.36861, 1.69128, 2.34074, 3.08028", \
            "1.21149, 1.31023, 1.41419, 1.63694, 1.87699, 2.47156, 3.17902", \
            "1.72873, 1.82135, 1.91747, 2.12062, 2.33806, 2.81144, 3.43096", \
            "2.5981, 2.68725, 2.77786, 2.96528, 3.16207, 3.58442, 4.10249", \
            "3.75866, 3.84741, 3.93625, 4.11597, 4.30053, 4.68838, 5.15614" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-3.45199, -5.19094, -6.92971, -10.4069, -13.8822, -20.8167, -28.5751", \
            "-3.45208, -5.19053, -6.92915, -10.4063, -13.8816, -20.8163, -28.5749", \
            "-3.44956, -5.18831, -6.927, -10.4042, -13.8797, -20.815, -28.5736", \
            "-3.44293, -5.18246, -6.92175, -10.3994, -13.875, -20.8105, -28.5695", \
            "-3.43319, -5.17308, -6.91277, -10.3913, -13.8673, -20.803, -28.5624", \
            "-3.41579, -5.15611, -6.89621, -10.3756, -13.8524, -20.7886, -28.5477", \
            "-3.38902, -5.12981, -6.87044, -10.3506, -13.828, -20.7645, -28.5225", \
            "-3.34381, -5.08516, -6.82624, -10.3072, -13.7847, -20.7193, -28.4728", \
            "-3.28315, -5.0248, -6.76618, -10.2473, -13.7238, -20.6526, -28.3951" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-3.48307, -5.2218, -6.96094, -10.4387, -13.9164, -20.8731, -28.7021", \
            "-3.48308, -5.2215, -6.96013, -10.4378, -13.9157, -20.8733, -28.7041", \
            "-3.48051, -5.21929, -6.95802, -10.4358, -13.9141, -20.8731, -28.7061", \
            "-3.47382, -5.21338, -6.95271, -10.431, -13.9096, -20.8704, -28.7075", \
            "-3.46403, -5.20392, -6.94363, -10.4228, -13.9023, -20.8653, -28.7079", \
            "-3.44652, -5.18681, -6.92691, -10.4071, -13.8879, -20.8553, -28.7067", \
            "-3.41956, -5.16025, -6.90085, -10.382, -13.8643, -20.8375, -28.7007", \
            "-3.37402, -5.11516, -6.85615, -10.3384, -13.8226, -20.8041, -28.6852", \
            "-3.31288, -5.05422, -6.79548, -10.2788, -13.7656, -20.7583, -28.6618" \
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
            "0.0969483, 0.125237, 0.153837, 0.208351, 0.25846, 0.358472, 0.466775", \
            "0.0881361, 0.115868, 0.143297, 0.197339, 0.251558, 0.355537, 0.463042", \
            "0.0760017, 0.104764, 0.132932, 0.187366, 0.240369, 0.34404, 0.456696", \
            "0.0509964, 0.0835789, 0.113673, 0.170835, 0.225975, 0.33088, 0.441933", \
            "0.00543785, 0.0434046, 0.0786221, 0.142651, 0.200935, 0.311246, 0.426383", \
            "-0.0856037, -0.0420411, -0.000547675, 0.0759446, 0.145064, 0.267157, 0.390052", \
            "-0.23088, -0.185018, -0.139287, -0.0514235, 0.0303626, 0.1764, 0.318117", \
            "-0.47269, -0.429164, -0.383715, -0.290502, -0.198344, -0.0256872, 0.146849", \
            "-0.79007, -0.749625, -0.707477, -0.618374, -0.525141, -0.338092, -0.139792" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.193116, 0.225382, 0.261342, 0.337095, 0.415266, 0.574065, 0.754306", \
            "0.209421, 0.243895, 0.282882, 0.351652, 0.426612, 0.583412, 0.763933", \
            "0.250546, 0.274341, 0.30387, 0.373496, 0.450574, 0.598274, 0.774699", \
            "0.343714, 0.352641, 0.371552, 0.423399, 0.486037, 0.629689, 0.801725", \
            "0.489633, 0.488854, 0.495754, 0.525229, 0.572976, 0.691271, 0.847403", \
            "0.773533, 0.752986, 0.74346, 0.746646, 0.766854, 0.850435, 0.977761", \
            "1.24005, 1.20038, 1.17052, 1.13412, 1.12463, 1.15508, 1.24088", \
            "2.06189, 2.0017, 1.95077, 1.87203, 1.81858, 1.77053, 1.79208", \
            "3.19215, 3.11631, 3.04811, 2.93262, 2.84132, 2.71824, 2.65463" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.180424, 0.222311, 0.273545, 0.377511, 0.478803, 0.677738, 0.899426", \
            "0.202566, 0.241522, 0.281316, 0.368257, 0.469636, 0.669583, 0.891752", \
            "0.232409, 0.271107, 0.310278, 0.390848, 0.474191, 0.66254, 0.884226", \
            "0.279978, 0.319392, 0.358348, 0.436646, 0.516744, 0.683664, 0.882107", \
            "0.343126, 0.384514, 0.424708, 0.503427, 0.581724, 0.74133, 0.92838", \
            "0.445091, 0.489735, 0.532689, 0.615235, 0.69519, 0.852484, 1.03068", \
            "0.591186, 0.6391, 0.685355, 0.774034, 0.85879, 1.02136, 1.19931", \
            "0.828668, 0.879278, 0.928673, 1.02411, 1.11574, 1.29014, 1.47672", \
            "1.14207, 1.19428, 1.24561, 1.34576, 1.44287, 1.62914, 1.82828" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.595494, 0.770806, 0.94363, 1.28554, 1.62535, 2.30231, 3.06095", \
            "0.58214, 0.760644, 0.934211, 1.27622, 1.6154, 2.29094, 3.04904", \
            "0.575328, 0.757256, 0.932637, 1.2746, 1.61238, 2.28456, 3.04016", \
            "0.674529, 0.788558, 0.956731, 1.2936, 1.62733, 2.29273, 3.04156", \
            "0.867413, 0.973689, 1.08654, 1.35972, 1.68254, 2.33109, 3.06925", \
            "1.20596, 1.30437, 1.40797, 1.63, 1.86965, 2.46224, 3.1685", \
            "1.72313, 1.81562, 1.91145, 2.11402, 2.33098, 2.80347, 3.42136", \
            "2.59222, 2.68132, 2.77182, 2.95892, 3.15538, 3.57698, 4.09457", \
            "3.75258, 3.84138, 3.93018, 4.1098, 4.29419, 4.6816, 5.14907" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.0969483, 0.125237, 0.153837, 0.208351, 0.25846, 0.358472, 0.466775", \
            "0.0881361, 0.115868, 0.143297, 0.197339, 0.251558, 0.355537, 0.463042", \
            "0.0760017, 0.104764, 0.132932, 0.187366, 0.240369, 0.34404, 0.456696", \
            "0.0509964, 0.0835789, 0.113673, 0.170835, 0.225975, 0.33088, 0.441933", \
            "0.00543785, 0.0434046, 0.0786221, 0.142651, 0.200935, 0.311246, 0.426383", \
            "-0.0856037, -0.0420411, -0.000547675, 0.0759446, 0.145064, 0.267157, 0.390052", \
            "-0.23088, -0.185018, -0.139287, -0.0514235, 0.0303626, 0.1764, 0.318117", \
            "-0.47269, -0.429164, -0.383715, -0.290502, -0.198344, -0.0256872, 0.146849", \
            "-0.79007, -0.749625, -0.707477, -0.618374, -0.525141, -0.338092, -0.139792" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.193116, 0.225382, 0.261342, 0.337095, 0.415266, 0.574065, 0.754306", \
            "0.209421, 0.243895, 0.282882, 0.351652, 0.426612, 0.583412, 0.763933", \
            "0.250546, 0.274341, 0.30387, 0.373496, 0.450574, 0.598274, 0.774699", \
            "0.343714, 0.352641, 0.371552, 0.423399, 0.486037, 0.629689, 0.801725", \
            "0.489633, 0.488854, 0.495754, 0.525229, 0.572976, 0.691271, 0.847403", \
            "0.773533, 0.752986, 0.74346, 0.746646, 0.766854, 0.850435, 0.977761", \
            "1.24005, 1.20038, 1.17052, 1.13412, 1.12463, 1.15508, 1.24088", \
            "2.06189, 2.0017, 1.95077, 1.87203, 1.81858, 1.77053, 1.79208", \
            "3.19215, 3.11631, 3.04811, 2.93262, 2.84132, 2.71824, 2.65463" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.180424, 0.222311, 0.273545, 0.377511, 0.478803, 0.677738, 0.899426", \
            "0.202566, 0.241522, 0.281316, 0.368257, 0.469636, 0.669583, 0.891752", \
            "0.232409, 0.271107, 0.310278, 0.390848, 0.474191, 0.66254, 0.884226", \
            "0.279978, 0.319392, 0.358348, 0.436646, 0.516744, 0.683664, 0.882107", \
            "0.343126, 0.384514, 0.424708, 0.503427, 0.581724, 0.74133, 0.92838", \
            "0.445091, 0.489735, 0.532689, 0.615235, 0.69519, 0.852484, 1.03068", \
            "0.591186, 0.6391, 0.685355, 0.774034, 0.85879, 1.02136, 1.19931", \
            "0.828668, 0.879278, 0.928673, 1.02411, 1.11574, 1.29014, 1.47672", \
            "1.14207, 1.19428, 1.24561, 1.34576, 1.44287, 1.62914, 1.82828" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.595494, 0.770806, 0.94363, 1.28554, 1.62535, 2.30231, 3.06095", \
            "0.58214, 0.760644, 0.934211, 1.27622, 1.6154, 2.29094, 3.04904", \
            "0.575328, 0.757256, 0.932637, 1.2746, 1.61238, 2.28456, 3.04016", \
            "0.674529, 0.788558, 0.956731, 1.2936, 1.62733, 2.29273, 3.04156", \
            "0.867413, 0.973689, 1.08654, 1.35972, 1.68254, 2.33109, 3.06925", \
            "1.20596, 1.30437, 1.40797, 1.63, 1.86965, 2.46224, 3.1685", \
            "1.72313, 1.81562, 1.91145, 2.11402, 2.33098, 2.80347, 3.42136", \
            "2.59222, 2.68132, 2.77182, 2.95892, 3.15538, 3.57698, 4.09457", \
            "3.75258, 3.84138, 3.93018, 4.1098, 4.29419, 4.6816, 5.14907" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-3.48307, -5.2218, -6.96094, -10.4387, -13.9164, -20.8731, -28.7021", \
            "-3.48308, -5.2215, -6.96013, -10.4378, -13.9157, -20.8733, -28.7041", \
            "-3.48051, -5.21929, -6.95802, -10.4358, -13.9141, -20.8731, -28.7061", \
            "-3.47382, -5.21338, -6.95271, -10.431, -13.9096, -20.8704, -28.7075", \
            "-3.46403, -5.20392, -6.94363, -10.4228, -13.9023, -20.8653, -28.7079", \
            "-3.44652, -5.18681, -6.92691, -10.4071, -13.8879, -20.8553, -28.7067", \
            "-3.41956, -5.16025, -6.90085, -10.382, -13.8643, -20.8375, -28.7007", \
            "-3.37402, -5.11516, -6.85615, -10.3384, -13.8226, -20.8041, -28.6852", \
            "-3.31288, -5.05422, -6.79548, -10.2788, -13.7656, -20.7583, -28.6618" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-3.45199, -5.19094, -6.92971, -10.4069, -13.8822, -20.8167, -28.5751", \
            "-3.45208, -5.19053, -6.92915, -10.4063, -13.8816, -20.8163, -28.5749", \
            "-3.44956, -5.18831, -6.927, -10.4042, -13.8797, -20.815, -28.5736", \
            "-3.44293, -5.18246, -6.92175, -10.3994, -13.875, -20.8105, -28.5695", \
            "-3.43319, -5.17308, -6.91277, -10.3913, -13.8673, -20.803, -28.5624", \
            "-3.41579, -5.15611, -6.89621, -10.3756, -13.8524, -20.7886, -28.5477", \
            "-3.38902, -5.12981, -6.87044, -10.3506, -13.828, -20.7645, -28.5225", \
            "-3.34381, -5.08516, -6.82624, -10.3072, -13.7847, -20.7193, -28.4728", \
            "-3.28315, -5.0248, -6.76618, -10.2473, -13.7238, -20.6526, -28.3951" \
          );
        }
      }
    }
  }
}
