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
    cell_leakage_power : 13539.1;
    leakage_power () {
      when : "!A & A_N";
      value : 13662.4;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 13415.8;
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
      capacitance : 4.1795;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.2139;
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
            "0.121759, 0.186516, 0.243692, 0.3019, 0.419272, 0.551932", \
            "0.111107, 0.174508, 0.237567, 0.299907, 0.41562, 0.5474", \
            "0.0992371, 0.163388, 0.225352, 0.286467, 0.40883, 0.54237", \
            "0.0776526, 0.14523, 0.209537, 0.271929, 0.39323, 0.528012", \
            "0.0384066, 0.115253, 0.183643, 0.248733, 0.3747, 0.511371", \
            "-0.0416518, 0.0467182, 0.126886, 0.200191, 0.33376, 0.47767", \
            "-0.170929, -0.0756158, 0.0156214, 0.101, 0.256008, 0.411913", \
            "-0.388013, -0.293199, -0.196238, -0.100789, 0.0794659, 0.264181", \
            "-0.674716, -0.583588, -0.488619, -0.391222, -0.197107, 0.0112826" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.219889, 0.304416, 0.394455, 0.486212, 0.671315, 0.885998", \
            "0.246437, 0.323875, 0.408881, 0.498627, 0.683254, 0.894185", \
            "0.280807, 0.35332, 0.438154, 0.519829, 0.697629, 0.905538", \
            "0.371779, 0.416125, 0.484091, 0.562829, 0.733006, 0.929749", \
            "0.519041, 0.537918, 0.583882, 0.645831, 0.792754, 0.981284", \
            "0.803395, 0.790349, 0.806558, 0.83957, 0.948937, 1.10182", \
            "1.27656, 1.21847, 1.19858, 1.20357, 1.25375, 1.36312", \
            "2.11189, 2.01243, 1.94368, 1.90085, 1.88068, 1.91742", \
            "3.25888, 3.12882, 3.02444, 2.94261, 2.83395, 2.79022" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.195312, 0.300646, 0.408771, 0.514809, 0.724208, 0.958285", \
            "0.215737, 0.299149, 0.400321, 0.506744, 0.716573, 0.950881", \
            "0.243799, 0.327418, 0.413265, 0.503502, 0.710246, 0.943742", \
            "0.287292, 0.37217, 0.456655, 0.542665, 0.720434, 0.941621", \
            "0.344107, 0.432311, 0.517698, 0.602587, 0.774756, 0.975236", \
            "0.435085, 0.529353, 0.618576, 0.705343, 0.876232, 1.06963", \
            "0.56483, 0.66555, 0.760794, 0.852202, 1.02846, 1.22228", \
            "0.776294, 0.881749, 0.983514, 1.08165, 1.26926, 1.47133", \
            "1.05916, 1.1641, 1.26915, 1.37225, 1.57139, 1.78546" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.607391, 0.943752, 1.27647, 1.60784, 2.26877, 3.00545", \
            "0.599708, 0.937044, 1.2684, 1.59823, 2.25664, 2.9964", \
            "0.602986, 0.940215, 1.26947, 1.59668, 2.2506, 2.98697", \
            "0.678173, 0.972233, 1.29282, 1.61514, 2.26023, 2.98873", \
            "0.872485, 1.08221, 1.36752, 1.67475, 2.30115, 3.01772", \
            "1.21358, 1.40739, 1.61919, 1.85391, 2.43682, 3.11841", \
            "1.73411, 1.91541, 2.10949, 2.31616, 2.76536, 3.37772", \
            "2.61038, 2.78185, 2.96161, 3.15001, 3.55205, 4.04297", \
            "3.78274, 3.94995, 4.12108, 4.29776, 4.66911, 5.11476" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.121759, 0.186516, 0.243692, 0.3019, 0.419272, 0.551932", \
            "0.111107, 0.174508, 0.237567, 0.299907, 0.41562, 0.5474", \
            "0.0992371, 0.163388, 0.225352, 0.286467, 0.40883, 0.54237", \
            "0.0776526, 0.14523, 0.209537, 0.271929, 0.39323, 0.528012", \
            "0.0384066, 0.115253, 0.183643, 0.248733, 0.3747, 0.511371", \
            "-0.0416518, 0.0467182, 0.126886, 0.200191, 0.33376, 0.47767", \
            "-0.170929, -0.0756158, 0.0156214, 0.101, 0.256008, 0.411913", \
            "-0.388013, -0.293199, -0.196238, -0.100789, 0.0794659, 0.264181", \
            "-0.674716, -0.583588, -0.488619, -0.391222, -0.197107, 0.0112826" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.219889, 0.304416, 0.394455, 0.486212, 0.671315, 0.885998", \
            "0.246437, 0.323875, 0.408881, 0.498627, 0.683254, 0.894185", \
            "0.280807, 0.35332, 0.438154, 0.519829, 0.697629, 0.905538", \
            "0.371779, 0.416125, 0.484091, 0.562829, 0.733006, 0.929749", \
            "0.519041, 0.537918, 0.583882, 0.645831, 0.792754, 0.981284", \
            "0.803395, 0.790349, 0.806558, 0.83957, 0.948937, 1.10182", \
            "1.27656, 1.21847, 1.19858, 1.20357, 1.25375, 1.36312", \
            "2.11189, 2.01243, 1.94368, 1.90085, 1.88068, 1.91742", \
            "3.25888, 3.12882, 3.02444, 2.94261, 2.83395, 2.79022" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.195312, 0.300646, 0.408771, 0.514809, 0.724208, 0.958285", \
            "0.215737, 0.299149, 0.400321, 0.506744, 0.716573, 0.950881", \
            "0.243799, 0.327418, 0.413265, 0.503502, 0.710246, 0.943742", \
            "0.287292, 0.37217, 0.456655, 0.542665, 0.720434, 0.941621", \
            "0.344107, 0.432311, 0.517698, 0.602587, 0.774756, 0.975236", \
            "0.435085, 0.529353, 0.618576, 0.705343, 0.876232, 1.06963", \
            "0.56483, 0.66555, 0.760794, 0.852202, 1.02846, 1.22228", \
            "0.776294, 0.881749, 0.983514, 1.08165, 1.26926, 1.47133", \
            "1.05916, 1.1641, 1.26915, 1.37225, 1.57139, 1.78546" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.607391, 0.943752, 1.27647, 1.60784, 2.26877, 3.00545", \
            "0.599708, 0.937044, 1.2684, 1.59823, 2.25664, 2.9964", \
            "0.602986, 0.940215, 1.26947, 1.59668, 2.2506, 2.98697", \
            "0.678173, 0.972233, 1.29282, 1.61514, 2.26023, 2.98873", \
            "0.872485, 1.08221, 1.36752, 1.67475, 2.30115, 3.01772", \
            "1.21358, 1.40739, 1.61919, 1.85391, 2.43682, 3.11841", \
            "1.73411, 1.91541, 2.10949, 2.31616, 2.76536, 3.37772", \
            "2.61038, 2.78185, 2.96161, 3.15001, 3.55205, 4.04297", \
            "3.78274, 3.94995, 4.12108, 4.29776, 4.66911, 5.11476" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-2.84833, -5.72132, -8.59421, -11.466, -17.1992, -23.6158", \
            "-2.84725, -5.72025, -8.59323, -11.4651, -17.198, -23.6148", \
            "-2.84457, -5.71792, -8.59107, -11.4631, -17.1964, -23.6132", \
            "-2.83841, -5.71273, -8.58628, -11.4585, -17.1919, -23.6085", \
            "-2.82888, -5.70392, -8.5781, -11.4508, -17.1847, -23.6018", \
            "-2.81165, -5.68758, -8.56259, -11.4359, -17.1706, -23.5882", \
            "-2.78508, -5.66188, -8.53771, -11.4117, -17.1468, -23.5639", \
            "-2.74019, -5.61796, -8.49453, -11.3688, -17.1027, -23.5162", \
            "-2.6795, -5.5577, -8.4345, -11.3082, -17.0378, -23.4424" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-2.87947, -5.75243, -8.62564, -11.4988, -17.2464, -23.7143", \
            "-2.87845, -5.75142, -8.62463, -11.498, -17.2458, -23.7151", \
            "-2.87569, -5.74902, -8.62242, -11.496, -17.2448, -23.7155", \
            "-2.86951, -5.74382, -8.61766, -11.4917, -17.2417, -23.7155", \
            "-2.85996, -5.73502, -8.60954, -11.4841, -17.2361, -23.7136", \
            "-2.84274, -5.71869, -8.59413, -11.4698, -17.2249, -23.7094", \
            "-2.81616, -5.693, -8.56945, -11.4463, -17.2058, -23.6995", \
            "-2.77127, -5.64914, -8.52673, -11.4053, -17.1713, -23.679", \
            "-2.71057, -5.58902, -8.46776, -11.3486, -17.1237, -23.6495" \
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
            "0.119227, 0.184335, 0.241441, 0.299437, 0.414909, 0.540735", \
            "0.10856, 0.171894, 0.234982, 0.297491, 0.411379, 0.536573", \
            "0.0967143, 0.160989, 0.222987, 0.283954, 0.404545, 0.53217", \
            "0.074932, 0.14274, 0.20712, 0.269438, 0.389291, 0.518187", \
            "0.0353184, 0.112565, 0.181162, 0.246205, 0.370939, 0.502478", \
            "-0.0450981, 0.0435994, 0.124046, 0.197475, 0.330147, 0.469553", \
            "-0.174511, -0.0791044, 0.0123462, 0.097885, 0.252308, 0.404742", \
            "-0.391496, -0.296813, -0.199849, -0.104331, 0.0755308, 0.25743", \
            "-0.678155, -0.587124, -0.492271, -0.394938, -0.201143, 0.00513452" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.216752, 0.301176, 0.390952, 0.482672, 0.667953, 0.882204", \
            "0.242404, 0.320696, 0.40561, 0.495151, 0.679837, 0.891407", \
            "0.278192, 0.350272, 0.435108, 0.516691, 0.694478, 0.902943", \
            "0.370523, 0.41356, 0.481014, 0.559738, 0.730514, 0.928219", \
            "0.518605, 0.536526, 0.581614, 0.643337, 0.790886, 0.981216", \
            "0.804172, 0.789619, 0.805275, 0.837819, 0.948426, 1.10525", \
            "1.27876, 1.21921, 1.19821, 1.20296, 1.25523, 1.37058", \
            "2.1154, 2.01468, 1.94507, 1.90164, 1.88378, 1.93123", \
            "3.26334, 3.13231, 3.02713, 2.94498, 2.83882, 2.80677" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.191861, 0.297099, 0.405501, 0.511799, 0.721388, 0.955404", \
            "0.212697, 0.296074, 0.397013, 0.503538, 0.713674, 0.947918", \
            "0.240641, 0.32445, 0.410278, 0.500261, 0.707156, 0.940583", \
            "0.283851, 0.369022, 0.453651, 0.539645, 0.717399, 0.93813", \
            "0.34042, 0.428948, 0.514471, 0.599472, 0.771667, 0.971817", \
            "0.431219, 0.5257, 0.615107, 0.701999, 0.872983, 1.06605", \
            "0.560826, 0.6617, 0.757065, 0.848574, 1.02496, 1.21855", \
            "0.77224, 0.877681, 0.979546, 1.07776, 1.2655, 1.46745", \
            "1.05519, 1.16001, 1.2651, 1.36823, 1.56745, 1.7815" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.598276, 0.934911, 1.26741, 1.59849, 2.25853, 2.99429", \
            "0.590377, 0.928195, 1.25935, 1.58884, 2.24642, 2.98516", \
            "0.592711, 0.931003, 1.26037, 1.58731, 2.24039, 2.97573", \
            "0.671414, 0.962932, 1.28353, 1.60572, 2.25011, 2.97759", \
            "0.866308, 1.07521, 1.35829, 1.66546, 2.29109, 3.00671", \
            "1.20777, 1.40089, 1.61199, 1.84498, 2.42726, 3.10785", \
            "1.72849, 1.90932, 2.10288, 2.309, 2.7574, 3.3681", \
            "2.60468, 2.77592, 2.95534, 3.14339, 3.54471, 4.03515", \
            "3.77678, 3.9439, 4.11486, 4.29134, 4.66225, 5.10758" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.119227, 0.184335, 0.241441, 0.299437, 0.414909, 0.540735", \
            "0.10856, 0.171894, 0.234982, 0.297491, 0.411379, 0.536573", \
            "0.0967143, 0.160989, 0.222987, 0.283954, 0.404545, 0.53217", \
            "0.074932, 0.14274, 0.20712, 0.269438, 0.389291, 0.518187", \
            "0.0353184, 0.112565, 0.181162, 0.246205, 0.370939, 0.502478", \
            "-0.0450981, 0.0435994, 0.124046, 0.197475, 0.330147, 0.469553", \
            "-0.174511, -0.0791044, 0.0123462, 0.097885, 0.252308, 0.404742", \
            "-0.391496, -0.296813, -0.199849, -0.104331, 0.0755308, 0.25743", \
            "-0.678155, -0.587124, -0.492271, -0.394938, -0.201143, 0.00513452" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.216752, 0.301176, 0.390952, 0.482672, 0.667953, 0.882204", \
            "0.242404, 0.320696, 0.40561, 0.495151, 0.679837, 0.891407", \
            "0.278192, 0.350272, 0.435108, 0.516691, 0.694478, 0.902943", \
            "0.370523, 0.41356, 0.481014, 0.559738, 0.730514, 0.928219", \
            "0.518605, 0.536526, 0.581614, 0.643337, 0.790886, 0.981216", \
            "0.804172, 0.789619, 0.805275, 0.837819, 0.948426, 1.10525", \
            "1.27876, 1.21921, 1.19821, 1.20296, 1.25523, 1.37058", \
            "2.1154, 2.01468, 1.94507, 1.90164, 1.88378, 1.93123", \
            "3.26334, 3.13231, 3.02713, 2.94498, 2.83882, 2.80677" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.191861, 0.297099, 0.405501, 0.511799, 0.721388, 0.955404", \
            "0.212697, 0.296074, 0.397013, 0.503538, 0.713674, 0.947918", \
            "0.240641, 0.32445, 0.410278, 0.500261, 0.707156, 0.940583", \
            "0.283851, 0.369022, 0.453651, 0.539645, 0.717399, 0.93813", \
            "0.34042, 0.428948, 0.514471, 0.599472, 0.771667, 0.971817", \
            "0.431219, 0.5257, 0.615107, 0.701999, 0.872983, 1.06605", \
            "0.560826, 0.6617, 0.757065, 0.848574, 1.02496, 1.21855", \
            "0.77224, 0.877681, 0.979546, 1.07776, 1.2655, 1.46745", \
            "1.05519, 1.16001, 1.2651, 1.36823, 1.56745, 1.7815" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.598276, 0.934911, 1.26741, 1.59849, 2.25853, 2.99429", \
            "0.590377, 0.928195, 1.25935, 1.58884, 2.24642, 2.98516", \
            "0.592711, 0.931003, 1.26037, 1.58731, 2.24039, 2.97573", \
            "0.671414, 0.962932, 1.28353, 1.60572, 2.25011, 2.97759", \
            "0.866308, 1.07521, 1.35829, 1.66546, 2.29109, 3.00671", \
            "1.20777, 1.40089, 1.61199, 1.84498, 2.42726, 3.10785", \
            "1.72849, 1.90932, 2.10288, 2.309, 2.7574, 3.3681", \
            "2.60468, 2.77592, 2.95534, 3.14339, 3.54471, 4.03515", \
            "3.77678, 3.9439, 4.11486, 4.29134, 4.66225, 5.10758" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-2.87947, -5.75243, -8.62564, -11.4988, -17.2464, -23.7143", \
            "-2.87845, -5.75142, -8.62463, -11.498, -17.2458, -23.7151", \
            "-2.87569, -5.74902, -8.62242, -11.496, -17.2448, -23.7155", \
            "-2.86951, -5.74382, -8.61766, -11.4917, -17.2417, -23.7155", \
            "-2.85996, -5.73502, -8.60954, -11.4841, -17.2361, -23.7136", \
            "-2.84274, -5.71869, -8.59413, -11.4698, -17.2249, -23.7094", \
            "-2.81616, -5.693, -8.56945, -11.4463, -17.2058, -23.6995", \
            "-2.77127, -5.64914, -8.52673, -11.4053, -17.1713, -23.679", \
            "-2.71057, -5.58902, -8.46776, -11.3486, -17.1237, -23.6495" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-2.84833, -5.72132, -8.59421, -11.466, -17.1992, -23.6158", \
            "-2.84725, -5.72025, -8.59323, -11.4651, -17.198, -23.6148", \
            "-2.84457, -5.71792, -8.59107, -11.4631, -17.1964, -23.6132", \
            "-2.83841, -5.71273, -8.58628, -11.4585, -17.1919, -23.6085", \
            "-2.82888, -5.70392, -8.5781, -11.4508, -17.1847, -23.6018", \
            "-2.81165, -5.68758, -8.56259, -11.4359, -17.1706, -23.5882", \
            "-2.78508, -5.66188, -8.53771, -11.4117, -17.1468, -23.5639", \
            "-2.74019, -5.61796, -8.49453, -11.3688, -17.1027, -23.5162", \
            "-2.6795, -5.5577, -8.4345, -11.3082, -17.0378, -23.4424" \
          );
        }
      }
    }
  }
}
