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
  /* The outputs swing between VOL and VOH of this corner, and every threshold is a share of VDD */
  input_threshold_pct_rise : 87.4599;
  input_threshold_pct_fall : 87.4599;
  output_threshold_pct_rise : 87.4599;
  output_threshold_pct_fall : 87.4599;
  slew_lower_threshold_pct_rise : 79.9425;
  slew_lower_threshold_pct_fall : 79.9425;
  slew_upper_threshold_pct_rise : 94.9772;
  slew_upper_threshold_pct_fall : 94.9772;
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
    index_1 ("0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.8, 1.2");
    index_2 ("4, 8, 12, 16, 24, 33");
  }
  power_lut_template (energy_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.8, 1.2");
    index_2 ("4, 8, 12, 16, 24, 33");
  }
  cell (mcml_buf_x1) {
    area : 26.6112;
    cell_leakage_power : 13487.4;
    leakage_power () {
      when : "!A & A_N";
      value : 13662.4;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 13312.3;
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
      capacitance : 4.1756;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.2099;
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
            "0.122364, 0.186758, 0.244052, 0.302359, 0.419621, 0.552424", \
            "0.110452, 0.174402, 0.237776, 0.299932, 0.41578, 0.54712", \
            "0.0989772, 0.163185, 0.225612, 0.286908, 0.409329, 0.542381", \
            "0.0782156, 0.14555, 0.209588, 0.272347, 0.393707, 0.528587", \
            "0.0389829, 0.11596, 0.184206, 0.249335, 0.375017, 0.511842", \
            "-0.0409604, 0.0472566, 0.12742, 0.200735, 0.334288, 0.478005", \
            "-0.170469, -0.0751535, 0.0161091, 0.101345, 0.256386, 0.4123", \
            "-0.387487, -0.29272, -0.195769, -0.100528, 0.0796525, 0.264378", \
            "-0.674203, -0.583179, -0.488261, -0.39088, -0.196981, 0.0112857" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.220859, 0.306175, 0.394765, 0.486864, 0.671459, 0.886609", \
            "0.249929, 0.325927, 0.410498, 0.499423, 0.684373, 0.894702", \
            "0.284821, 0.356261, 0.440556, 0.521978, 0.69906, 0.906456", \
            "0.374521, 0.418615, 0.48718, 0.565151, 0.734522, 0.931145", \
            "0.521578, 0.540002, 0.586233, 0.648123, 0.794464, 0.982554", \
            "0.805169, 0.792222, 0.807969, 0.841229, 0.950706, 1.10349", \
            "1.27755, 1.21973, 1.20006, 1.20479, 1.25475, 1.36407", \
            "2.11219, 2.01291, 1.94415, 1.90145, 1.8811, 1.91782", \
            "3.25896, 3.12904, 3.02468, 2.94288, 2.83452, 2.79046" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.194768, 0.300421, 0.408472, 0.514035, 0.722964, 0.95728", \
            "0.216237, 0.298436, 0.399888, 0.506168, 0.715791, 0.949742", \
            "0.244213, 0.327465, 0.413573, 0.5032, 0.710085, 0.94325", \
            "0.28747, 0.372703, 0.457099, 0.543048, 0.720551, 0.941855", \
            "0.34401, 0.432333, 0.517866, 0.603022, 0.775043, 0.975517", \
            "0.434771, 0.529049, 0.618453, 0.705421, 0.876346, 1.06985", \
            "0.56474, 0.66536, 0.760618, 0.852071, 1.02841, 1.22237", \
            "0.776446, 0.881447, 0.983171, 1.08135, 1.26909, 1.47126", \
            "1.05955, 1.16397, 1.26889, 1.37195, 1.57115, 1.78529" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.603777, 0.939764, 1.27248, 1.60408, 2.26599, 3.00323", \
            "0.596783, 0.933912, 1.2651, 1.59531, 2.25414, 2.99455", \
            "0.600264, 0.937615, 1.2668, 1.59414, 2.24862, 2.98533", \
            "0.676747, 0.970496, 1.29026, 1.61271, 2.25873, 2.98776", \
            "0.872034, 1.08092, 1.36656, 1.67318, 2.29993, 3.01687", \
            "1.21318, 1.40651, 1.61855, 1.85319, 2.43633, 3.11783", \
            "1.73353, 1.91516, 2.10911, 2.31555, 2.76499, 3.37711", \
            "2.61023, 2.78168, 2.96135, 3.14958, 3.55171, 4.04249", \
            "3.78275, 3.94993, 4.12093, 4.29755, 4.66876, 5.11445" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.122364, 0.186758, 0.244052, 0.302359, 0.419621, 0.552424", \
            "0.110452, 0.174402, 0.237776, 0.299932, 0.41578, 0.54712", \
            "0.0989772, 0.163185, 0.225612, 0.286908, 0.409329, 0.542381", \
            "0.0782156, 0.14555, 0.209588, 0.272347, 0.393707, 0.528587", \
            "0.0389829, 0.11596, 0.184206, 0.249335, 0.375017, 0.511842", \
            "-0.0409604, 0.0472566, 0.12742, 0.200735, 0.334288, 0.478005", \
            "-0.170469, -0.0751535, 0.0161091, 0.101345, 0.256386, 0.4123", \
            "-0.387487, -0.29272, -0.195769, -0.100528, 0.0796525, 0.264378", \
            "-0.674203, -0.583179, -0.488261, -0.39088, -0.196981, 0.0112857" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.220859, 0.306175, 0.394765, 0.486864, 0.671459, 0.886609", \
            "0.249929, 0.325927, 0.410498, 0.499423, 0.684373, 0.894702", \
            "0.284821, 0.356261, 0.440556, 0.521978, 0.69906, 0.906456", \
            "0.374521, 0.418615, 0.48718, 0.565151, 0.734522, 0.931145", \
            "0.521578, 0.540002, 0.586233, 0.648123, 0.794464, 0.982554", \
            "0.805169, 0.792222, 0.807969, 0.841229, 0.950706, 1.10349", \
            "1.27755, 1.21973, 1.20006, 1.20479, 1.25475, 1.36407", \
            "2.11219, 2.01291, 1.94415, 1.90145, 1.8811, 1.91782", \
            "3.25896, 3.12904, 3.02468, 2.94288, 2.83452, 2.79046" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.194768, 0.300421, 0.408472, 0.514035, 0.722964, 0.95728", \
            "0.216237, 0.298436, 0.399888, 0.506168, 0.715791, 0.949742", \
            "0.244213, 0.327465, 0.413573, 0.5032, 0.710085, 0.94325", \
            "0.28747, 0.372703, 0.457099, 0.543048, 0.720551, 0.941855", \
            "0.34401, 0.432333, 0.517866, 0.603022, 0.775043, 0.975517", \
            "0.434771, 0.529049, 0.618453, 0.705421, 0.876346, 1.06985", \
            "0.56474, 0.66536, 0.760618, 0.852071, 1.02841, 1.22237", \
            "0.776446, 0.881447, 0.983171, 1.08135, 1.26909, 1.47126", \
            "1.05955, 1.16397, 1.26889, 1.37195, 1.57115, 1.78529" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.603777, 0.939764, 1.27248, 1.60408, 2.26599, 3.00323", \
            "0.596783, 0.933912, 1.2651, 1.59531, 2.25414, 2.99455", \
            "0.600264, 0.937615, 1.2668, 1.59414, 2.24862, 2.98533", \
            "0.676747, 0.970496, 1.29026, 1.61271, 2.25873, 2.98776", \
            "0.872034, 1.08092, 1.36656, 1.67318, 2.29993, 3.01687", \
            "1.21318, 1.40651, 1.61855, 1.85319, 2.43633, 3.11783", \
            "1.73353, 1.91516, 2.10911, 2.31555, 2.76499, 3.37711", \
            "2.61023, 2.78168, 2.96135, 3.14958, 3.55171, 4.04249", \
            "3.78275, 3.94993, 4.12093, 4.29755, 4.66876, 5.11445" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-2.851, -5.72337, -8.59469, -11.4652, -17.1966, -23.6124", \
            "-2.84837, -5.72044, -8.59299, -11.4643, -17.1963, -23.6127", \
            "-2.84823, -5.71849, -8.59045, -11.4619, -17.1946, -23.6112", \
            "-2.84214, -5.71503, -8.58727, -11.4586, -17.1911, -23.6077", \
            "-2.83043, -5.70574, -8.57963, -11.4517, -17.1849, -23.602", \
            "-2.81203, -5.68815, -8.56332, -11.4367, -17.1713, -23.5887", \
            "-2.78516, -5.66195, -8.5378, -11.4119, -17.147, -23.5641", \
            "-2.73997, -5.61756, -8.49413, -11.3684, -17.1025, -23.5161", \
            "-2.6792, -5.55741, -8.43424, -11.3079, -17.0374, -23.4416" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-2.88264, -5.75474, -8.62646, -11.4984, -17.244, -23.711", \
            "-2.87971, -5.75207, -8.62483, -11.4972, -17.244, -23.7123", \
            "-2.87966, -5.74977, -8.62208, -11.4949, -17.243, -23.7135", \
            "-2.87327, -5.7463, -8.61874, -11.4918, -17.241, -23.7146", \
            "-2.86148, -5.73684, -8.6111, -11.4852, -17.2363, -23.7136", \
            "-2.84311, -5.71922, -8.59485, -11.4705, -17.2256, -23.7097", \
            "-2.81625, -5.69307, -8.56953, -11.4466, -17.2061, -23.6996", \
            "-2.77105, -5.64873, -8.52631, -11.4049, -17.171, -23.6785", \
            "-2.71027, -5.58873, -8.46752, -11.3484, -17.1236, -23.6495" \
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
            "0.119633, 0.184533, 0.241645, 0.299681, 0.415141, 0.541032", \
            "0.107744, 0.17139, 0.234794, 0.297367, 0.411344, 0.536195", \
            "0.0963432, 0.160753, 0.223147, 0.283925, 0.404998, 0.532245", \
            "0.07549, 0.143085, 0.207196, 0.269848, 0.389869, 0.518839", \
            "0.0359025, 0.113292, 0.181749, 0.246815, 0.371238, 0.502957", \
            "-0.0444292, 0.0441221, 0.124583, 0.198016, 0.330622, 0.469866", \
            "-0.17403, -0.07863, 0.0128438, 0.0982049, 0.252675, 0.40513", \
            "-0.390936, -0.296372, -0.199394, -0.10407, 0.0757198, 0.257637", \
            "-0.677636, -0.58674, -0.491924, -0.394596, -0.201045, 0.0051232" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.21796, 0.302847, 0.391635, 0.483278, 0.668041, 0.882415", \
            "0.245879, 0.322878, 0.406952, 0.496028, 0.681137, 0.892226", \
            "0.282587, 0.35369, 0.436488, 0.518673, 0.696058, 0.904097", \
            "0.373587, 0.416422, 0.483968, 0.562146, 0.732283, 0.929149", \
            "0.521249, 0.53861, 0.583795, 0.645379, 0.792643, 0.982506", \
            "0.805962, 0.791526, 0.806873, 0.839426, 0.950295, 1.10695", \
            "1.27972, 1.22031, 1.19971, 1.20419, 1.25611, 1.37166", \
            "2.11567, 2.01518, 1.94561, 1.90239, 1.88437, 1.93192", \
            "3.26343, 3.1325, 3.02741, 2.94523, 2.8394, 2.80718" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.191679, 0.296521, 0.405347, 0.511258, 0.720362, 0.954449", \
            "0.213163, 0.295447, 0.39647, 0.502942, 0.712901, 0.946696", \
            "0.241139, 0.324385, 0.410122, 0.49992, 0.707055, 0.940097", \
            "0.284078, 0.369402, 0.453879, 0.540239, 0.717729, 0.938319", \
            "0.340224, 0.428783, 0.514764, 0.599916, 0.772006, 0.97213", \
            "0.43079, 0.525324, 0.615024, 0.702092, 0.87306, 1.06632", \
            "0.560715, 0.661494, 0.756878, 0.848434, 1.02494, 1.21865", \
            "0.772423, 0.87746, 0.979254, 1.0775, 1.26532, 1.46738", \
            "1.05566, 1.15993, 1.26487, 1.36796, 1.56722, 1.78131" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.594912, 0.931378, 1.26363, 1.59471, 2.25573, 2.99212", \
            "0.586956, 0.924863, 1.25631, 1.5859, 2.24375, 2.98306", \
            "0.589979, 0.928629, 1.25761, 1.58497, 2.23827, 2.97414", \
            "0.669785, 0.960876, 1.28118, 1.60323, 2.2483, 2.97648", \
            "0.865572, 1.07378, 1.35711, 1.66407, 2.28986, 3.00585", \
            "1.20723, 1.40006, 1.6115, 1.84445, 2.42685, 3.10733", \
            "1.72808, 1.90907, 2.1025, 2.30848, 2.75694, 3.36757", \
            "2.60457, 2.77568, 2.95508, 3.14291, 3.5444, 4.03465", \
            "3.77676, 3.94389, 4.11477, 4.2911, 4.66188, 5.10733" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.119633, 0.184533, 0.241645, 0.299681, 0.415141, 0.541032", \
            "0.107744, 0.17139, 0.234794, 0.297367, 0.411344, 0.536195", \
            "0.0963432, 0.160753, 0.223147, 0.283925, 0.404998, 0.532245", \
            "0.07549, 0.143085, 0.207196, 0.269848, 0.389869, 0.518839", \
            "0.0359025, 0.113292, 0.181749, 0.246815, 0.371238, 0.502957", \
            "-0.0444292, 0.0441221, 0.124583, 0.198016, 0.330622, 0.469866", \
            "-0.17403, -0.07863, 0.0128438, 0.0982049, 0.252675, 0.40513", \
            "-0.390936, -0.296372, -0.199394, -0.10407, 0.0757198, 0.257637", \
            "-0.677636, -0.58674, -0.491924, -0.394596, -0.201045, 0.0051232" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.21796, 0.302847, 0.391635, 0.483278, 0.668041, 0.882415", \
            "0.245879, 0.322878, 0.406952, 0.496028, 0.681137, 0.892226", \
            "0.282587, 0.35369, 0.436488, 0.518673, 0.696058, 0.904097", \
            "0.373587, 0.416422, 0.483968, 0.562146, 0.732283, 0.929149", \
            "0.521249, 0.53861, 0.583795, 0.645379, 0.792643, 0.982506", \
            "0.805962, 0.791526, 0.806873, 0.839426, 0.950295, 1.10695", \
            "1.27972, 1.22031, 1.19971, 1.20419, 1.25611, 1.37166", \
            "2.11567, 2.01518, 1.94561, 1.90239, 1.88437, 1.93192", \
            "3.26343, 3.1325, 3.02741, 2.94523, 2.8394, 2.80718" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.191679, 0.296521, 0.405347, 0.511258, 0.720362, 0.954449", \
            "0.213163, 0.295447, 0.39647, 0.502942, 0.712901, 0.946696", \
            "0.241139, 0.324385, 0.410122, 0.49992, 0.707055, 0.940097", \
            "0.284078, 0.369402, 0.453879, 0.540239, 0.717729, 0.938319", \
            "0.340224, 0.428783, 0.514764, 0.599916, 0.772006, 0.97213", \
            "0.43079, 0.525324, 0.615024, 0.702092, 0.87306, 1.06632", \
            "0.560715, 0.661494, 0.756878, 0.848434, 1.02494, 1.21865", \
            "0.772423, 0.87746, 0.979254, 1.0775, 1.26532, 1.46738", \
            "1.05566, 1.15993, 1.26487, 1.36796, 1.56722, 1.78131" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.594912, 0.931378, 1.26363, 1.59471, 2.25573, 2.99212", \
            "0.586956, 0.924863, 1.25631, 1.5859, 2.24375, 2.98306", \
            "0.589979, 0.928629, 1.25761, 1.58497, 2.23827, 2.97414", \
            "0.669785, 0.960876, 1.28118, 1.60323, 2.2483, 2.97648", \
            "0.865572, 1.07378, 1.35711, 1.66407, 2.28986, 3.00585", \
            "1.20723, 1.40006, 1.6115, 1.84445, 2.42685, 3.10733", \
            "1.72808, 1.90907, 2.1025, 2.30848, 2.75694, 3.36757", \
            "2.60457, 2.77568, 2.95508, 3.14291, 3.5444, 4.03465", \
            "3.77676, 3.94389, 4.11477, 4.2911, 4.66188, 5.10733" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-2.88264, -5.75474, -8.62646, -11.4984, -17.244, -23.711", \
            "-2.87971, -5.75207, -8.62483, -11.4972, -17.244, -23.7123", \
            "-2.87966, -5.74977, -8.62208, -11.4949, -17.243, -23.7135", \
            "-2.87327, -5.7463, -8.61874, -11.4918, -17.241, -23.7146", \
            "-2.86148, -5.73684, -8.6111, -11.4852, -17.2363, -23.7136", \
            "-2.84311, -5.71922, -8.59485, -11.4705, -17.2256, -23.7097", \
            "-2.81625, -5.69307, -8.56953, -11.4466, -17.2061, -23.6996", \
            "-2.77105, -5.64873, -8.52631, -11.4049, -17.171, -23.6785", \
            "-2.71027, -5.58873, -8.46752, -11.3484, -17.1236, -23.6495" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-2.851, -5.72337, -8.59469, -11.4652, -17.1966, -23.6124", \
            "-2.84837, -5.72044, -8.59299, -11.4643, -17.1963, -23.6127", \
            "-2.84823, -5.71849, -8.59045, -11.4619, -17.1946, -23.6112", \
            "-2.84214, -5.71503, -8.58727, -11.4586, -17.1911, -23.6077", \
            "-2.83043, -5.70574, -8.57963, -11.4517, -17.1849, -23.602", \
            "-2.81203, -5.68815, -8.56332, -11.4367, -17.1713, -23.5887", \
            "-2.78516, -5.66195, -8.5378, -11.4119, -17.147, -23.5641", \
            "-2.73997, -5.61756, -8.49413, -11.3684, -17.1025, -23.5161", \
            "-2.6792, -5.55741, -8.43424, -11.3079, -17.0374, -23.4416" \
          );
        }
      }
    }
  }
}
