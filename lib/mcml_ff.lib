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
    cell_leakage_power : 17028.9;
    leakage_power () {
      when : "!A & A_N";
      value : 17227.8;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 16829.9;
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
      capacitance : 4.3340;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.3697;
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
            "0.0987603, 0.127447, 0.156217, 0.210016, 0.260552, 0.362899, 0.478765", \
            "0.0891173, 0.11694, 0.144601, 0.1993, 0.253876, 0.359296, 0.474001", \
            "0.077589, 0.106286, 0.134324, 0.188886, 0.242292, 0.348206, 0.468203", \
            "0.0536482, 0.0860967, 0.11604, 0.172919, 0.228051, 0.335021, 0.452562", \
            "0.00855314, 0.0462885, 0.0813603, 0.145305, 0.203431, 0.315171, 0.436032", \
            "-0.0820928, -0.0386389, 0.0026247, 0.0788314, 0.147883, 0.271039, 0.39889", \
            "-0.227412, -0.18149, -0.13578, -0.0482931, 0.0332165, 0.180377, 0.326109", \
            "-0.469516, -0.42578, -0.380201, -0.286894, -0.194879, -0.0220133, 0.154196", \
            "-0.786961, -0.746488, -0.704207, -0.614813, -0.521448, -0.334227, -0.133579" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.195963, 0.228953, 0.265203, 0.341063, 0.418836, 0.576768, 0.756432", \
            "0.216892, 0.250799, 0.287191, 0.356285, 0.430849, 0.586931, 0.767029", \
            "0.256679, 0.28075, 0.309953, 0.379454, 0.454396, 0.602468, 0.777327", \
            "0.34879, 0.357483, 0.376855, 0.429155, 0.491719, 0.634147, 0.803226", \
            "0.493004, 0.492564, 0.499248, 0.529901, 0.577455, 0.69415, 0.847138", \
            "0.774121, 0.754214, 0.746163, 0.7495, 0.769113, 0.851189, 0.972976", \
            "1.23844, 1.19965, 1.17069, 1.13538, 1.12636, 1.15278, 1.2317", \
            "2.05827, 1.9989, 1.94878, 1.87108, 1.81768, 1.76702, 1.77582", \
            "3.18722, 3.11189, 3.04427, 2.92966, 2.83882, 2.7126, 2.6359" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.182704, 0.224909, 0.27604, 0.3796, 0.479901, 0.67889, 0.900313", \
            "0.20543, 0.243606, 0.282734, 0.370089, 0.471329, 0.670828, 0.892798", \
            "0.23535, 0.274011, 0.312771, 0.393412, 0.476063, 0.664378, 0.886233", \
            "0.28284, 0.321981, 0.361252, 0.439617, 0.519822, 0.686404, 0.885186", \
            "0.345828, 0.387152, 0.427226, 0.506175, 0.584559, 0.744413, 0.931688", \
            "0.447832, 0.492393, 0.535282, 0.617784, 0.697912, 0.855383, 1.03402", \
            "0.593971, 0.641771, 0.687971, 0.776672, 0.86152, 1.02412, 1.20252", \
            "0.831744, 0.882268, 0.93159, 1.02702, 1.11866, 1.29296, 1.47982", \
            "1.14542, 1.19752, 1.24876, 1.34881, 1.44588, 1.63209, 1.83131" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.599567, 0.774522, 0.947142, 1.28972, 1.63004, 2.30846, 3.06959", \
            "0.586585, 0.764786, 0.938615, 1.28117, 1.62068, 2.29748, 3.05776", \
            "0.580444, 0.762513, 0.937542, 1.2799, 1.61805, 2.29172, 3.04933", \
            "0.679315, 0.79424, 0.962473, 1.29898, 1.63319, 2.30023, 3.05113", \
            "0.872748, 0.978741, 1.0915, 1.36667, 1.68929, 2.33891, 3.07924", \
            "1.21139, 1.30959, 1.41346, 1.63611, 1.87637, 2.47079, 3.17851", \
            "1.72872, 1.82123, 1.91701, 2.12023, 2.33761, 2.81095, 3.43037", \
            "2.59827, 2.68732, 2.7777, 2.96497, 3.16173, 3.58395, 4.10215", \
            "3.7587, 3.84755, 3.93612, 4.11573, 4.30034, 4.68801, 5.15587" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.0987603, 0.127447, 0.156217, 0.210016, 0.260552, 0.362899, 0.478765", \
            "0.0891173, 0.11694, 0.144601, 0.1993, 0.253876, 0.359296, 0.474001", \
            "0.077589, 0.106286, 0.134324, 0.188886, 0.242292, 0.348206, 0.468203", \
            "0.0536482, 0.0860967, 0.11604, 0.172919, 0.228051, 0.335021, 0.452562", \
            "0.00855314, 0.0462885, 0.0813603, 0.145305, 0.203431, 0.315171, 0.436032", \
            "-0.0820928, -0.0386389, 0.0026247, 0.0788314, 0.147883, 0.271039, 0.39889", \
            "-0.227412, -0.18149, -0.13578, -0.0482931, 0.0332165, 0.180377, 0.326109", \
            "-0.469516, -0.42578, -0.380201, -0.286894, -0.194879, -0.0220133, 0.154196", \
            "-0.786961, -0.746488, -0.704207, -0.614813, -0.521448, -0.334227, -0.133579" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.195963, 0.228953, 0.265203, 0.341063, 0.418836, 0.576768, 0.756432", \
            "0.216892, 0.250799, 0.287191, 0.356285, 0.430849, 0.586931, 0.767029", \
            "0.256679, 0.28075, 0.309953, 0.379454, 0.454396, 0.602468, 0.777327", \
            "0.34879, 0.357483, 0.376855, 0.429155, 0.491719, 0.634147, 0.803226", \
            "0.493004, 0.492564, 0.499248, 0.529901, 0.577455, 0.69415, 0.847138", \
            "0.774121, 0.754214, 0.746163, 0.7495, 0.769113, 0.851189, 0.972976", \
            "1.23844, 1.19965, 1.17069, 1.13538, 1.12636, 1.15278, 1.2317", \
            "2.05827, 1.9989, 1.94878, 1.87108, 1.81768, 1.76702, 1.77582", \
            "3.18722, 3.11189, 3.04427, 2.92966, 2.83882, 2.7126, 2.6359" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.182704, 0.224909, 0.27604, 0.3796, 0.479901, 0.67889, 0.900313", \
            "0.20543, 0.243606, 0.282734, 0.370089, 0.471329, 0.670828, 0.892798", \
            "0.23535, 0.274011, 0.312771, 0.393412, 0.476063, 0.664378, 0.886233", \
            "0.28284, 0.321981, 0.361252, 0.439617, 0.519822, 0.686404, 0.885186", \
            "0.345828, 0.387152, 0.427226, 0.506175, 0.584559, 0.744413, 0.931688", \
            "0.447832, 0.492393, 0.535282, 0.617784, 0.697912, 0.855383, 1.03402", \
            "0.593971, 0.641771, 0.687971, 0.776672, 0.86152, 1.02412, 1.20252", \
            "0.831744, 0.882268, 0.93159, 1.02702, 1.11866, 1.29296, 1.47982", \
            "1.14542, 1.19752, 1.24876, 1.34881, 1.44588, 1.63209, 1.83131" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.599567, 0.774522, 0.947142, 1.28972, 1.63004, 2.30846, 3.06959", \
            "0.586585, 0.764786, 0.938615, 1.28117, 1.62068, 2.29748, 3.05776", \
            "0.580444, 0.762513, 0.937542, 1.2799, 1.61805, 2.29172, 3.04933", \
            "0.679315, 0.79424, 0.962473, 1.29898, 1.63319, 2.30023, 3.05113", \
            "0.872748, 0.978741, 1.0915, 1.36667, 1.68929, 2.33891, 3.07924", \
            "1.21139, 1.30959, 1.41346, 1.63611, 1.87637, 2.47079, 3.17851", \
            "1.72872, 1.82123, 1.91701, 2.12023, 2.33761, 2.81095, 3.43037", \
            "2.59827, 2.68732, 2.7777, 2.96497, 3.16173, 3.58395, 4.10215", \
            "3.7587, 3.84755, 3.93612, 4.11573, 4.30034, 4.68801, 5.15587" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-3.45558, -5.19513, -6.93394, -10.4098, -13.8831, -20.8149, -28.5716", \
            "-3.45476, -5.19087, -6.92854, -10.4053, -13.8805, -20.8144, -28.5717", \
            "-3.45675, -5.19287, -6.92919, -10.4034, -13.8777, -20.8122, -28.5707", \
            "-3.44827, -5.18768, -6.92627, -10.4022, -13.8761, -20.8095, -28.5679", \
            "-3.43483, -5.17516, -6.9152, -10.3937, -13.8694, -20.804, -28.5626", \
            "-3.4161, -5.15649, -6.89673, -10.3764, -13.8534, -20.79, -28.5491", \
            "-3.38908, -5.12985, -6.87039, -10.3508, -13.8284, -20.7647, -28.5232", \
            "-3.34365, -5.08488, -6.82597, -10.3071, -13.7845, -20.719, -28.4718", \
            "-3.28266, -5.02437, -6.76579, -10.247, -13.7237, -20.6526, -28.3952" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-3.48604, -5.22582, -6.9648, -10.4414, -13.9176, -20.8717, -28.6995", \
            "-3.48589, -5.22196, -6.95963, -10.4369, -13.9148, -20.8716, -28.7015", \
            "-3.48793, -5.22428, -6.9606, -10.4351, -13.9121, -20.8701, -28.7029", \
            "-3.47871, -5.21823, -6.95698, -10.4336, -13.9106, -20.8692, -28.7056", \
            "-3.46561, -5.20596, -6.94606, -10.4253, -13.9044, -20.8662, -28.7078", \
            "-3.44681, -5.18717, -6.92742, -10.4078, -13.8888, -20.8562, -28.7068", \
            "-3.41963, -5.1603, -6.90081, -10.3821, -13.8646, -20.8373, -28.7002", \
            "-3.37385, -5.11488, -6.85587, -10.3383, -13.8225, -20.8042, -28.6851", \
            "-3.31241, -5.0538, -6.7951, -10.2785, -13.7653, -20.7578, -28.6607" \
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
            "0.0968332, 0.125118, 0.153895, 0.208195, 0.258358, 0.35875, 0.46705", \
            "0.0871197, 0.115068, 0.142492, 0.197319, 0.251678, 0.355159, 0.462642", \
            "0.0756428, 0.104378, 0.132296, 0.187348, 0.240586, 0.344476, 0.456881", \
            "0.0512379, 0.0840524, 0.114158, 0.171009, 0.226287, 0.33131, 0.44234", \
            "0.00600484, 0.0438684, 0.0791516, 0.143298, 0.201385, 0.311571, 0.426719", \
            "-0.0849922, -0.0414101, -2.78944e-05, 0.0764681, 0.145589, 0.267683, 0.39048", \
            "-0.230429, -0.184528, -0.138759, -0.0511062, 0.0305311, 0.176864, 0.318534", \
            "-0.472406, -0.428803, -0.383307, -0.290018, -0.197979, -0.0256755, 0.147166", \
            "-0.789771, -0.749377, -0.707196, -0.617972, -0.524699, -0.337931, -0.13978" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.194256, 0.226611, 0.262735, 0.338139, 0.416318, 0.574577, 0.754955", \
            "0.214476, 0.248202, 0.284891, 0.353738, 0.42816, 0.584563, 0.765123", \
            "0.254608, 0.279063, 0.306591, 0.376739, 0.451943, 0.600323, 0.775921", \
            "0.347937, 0.356272, 0.374546, 0.426185, 0.48846, 0.631709, 0.803328", \
            "0.492992, 0.491951, 0.498268, 0.528299, 0.575915, 0.693291, 0.84919", \
            "0.775444, 0.754783, 0.745943, 0.748509, 0.768161, 0.851988, 0.979298", \
            "1.24069, 1.2014, 1.17169, 1.13551, 1.12623, 1.1559, 1.24198", \
            "2.062, 2.00212, 1.95132, 1.87274, 1.81908, 1.7716, 1.79285", \
            "3.19229, 3.11639, 3.04827, 2.93283, 2.84159, 2.71844, 2.6553" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.17977, 0.221973, 0.273086, 0.376609, 0.477623, 0.676678, 0.89803", \
            "0.202877, 0.241052, 0.280385, 0.367356, 0.468506, 0.668306, 0.890407", \
            "0.232561, 0.271592, 0.31063, 0.39061, 0.473989, 0.662077, 0.883347", \
            "0.279831, 0.319493, 0.358801, 0.437165, 0.517118, 0.683838, 0.881953", \
            "0.342842, 0.384236, 0.424363, 0.503614, 0.581922, 0.741786, 0.928602", \
            "0.44469, 0.489334, 0.532292, 0.614994, 0.695178, 0.852676, 1.03089", \
            "0.590608, 0.638503, 0.684773, 0.773659, 0.858565, 1.02124, 1.19934", \
            "0.828315, 0.878894, 0.928263, 1.02376, 1.11546, 1.28985, 1.47659", \
            "1.14178, 1.19394, 1.24524, 1.34537, 1.4425, 1.6288, 1.82802" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.5919, 0.766835, 0.939532, 1.28141, 1.62123, 2.29875, 3.05842", \
            "0.578089, 0.756626, 0.930189, 1.27281, 1.61205, 2.28748, 3.04643", \
            "0.571167, 0.753839, 0.929352, 1.27141, 1.60923, 2.28174, 3.03802", \
            "0.673251, 0.786009, 0.954176, 1.29035, 1.62439, 2.29023, 3.04012", \
            "0.86683, 0.972718, 1.08479, 1.35784, 1.6806, 2.32931, 3.06825", \
            "1.20581, 1.30382, 1.40702, 1.62911, 1.869, 2.46149, 3.16798", \
            "1.7231, 1.8155, 1.91106, 2.1137, 2.3305, 2.80291, 3.42081", \
            "2.59237, 2.68142, 2.77171, 2.95862, 3.15498, 3.57659, 4.09422", \
            "3.75259, 3.84149, 3.93008, 4.10952, 4.29399, 4.68125, 5.1488" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.0968332, 0.125118, 0.153895, 0.208195, 0.258358, 0.35875, 0.46705", \
            "0.0871197, 0.115068, 0.142492, 0.197319, 0.251678, 0.355159, 0.462642", \
            "0.0756428, 0.104378, 0.132296, 0.187348, 0.240586, 0.344476, 0.456881", \
            "0.0512379, 0.0840524, 0.114158, 0.171009, 0.226287, 0.33131, 0.44234", \
            "0.00600484, 0.0438684, 0.0791516, 0.143298, 0.201385, 0.311571, 0.426719", \
            "-0.0849922, -0.0414101, -2.78944e-05, 0.0764681, 0.145589, 0.267683, 0.39048", \
            "-0.230429, -0.184528, -0.138759, -0.0511062, 0.0305311, 0.176864, 0.318534", \
            "-0.472406, -0.428803, -0.383307, -0.290018, -0.197979, -0.0256755, 0.147166", \
            "-0.789771, -0.749377, -0.707196, -0.617972, -0.524699, -0.337931, -0.13978" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.194256, 0.226611, 0.262735, 0.338139, 0.416318, 0.574577, 0.754955", \
            "0.214476, 0.248202, 0.284891, 0.353738, 0.42816, 0.584563, 0.765123", \
            "0.254608, 0.279063, 0.306591, 0.376739, 0.451943, 0.600323, 0.775921", \
            "0.347937, 0.356272, 0.374546, 0.426185, 0.48846, 0.631709, 0.803328", \
            "0.492992, 0.491951, 0.498268, 0.528299, 0.575915, 0.693291, 0.84919", \
            "0.775444, 0.754783, 0.745943, 0.748509, 0.768161, 0.851988, 0.979298", \
            "1.24069, 1.2014, 1.17169, 1.13551, 1.12623, 1.1559, 1.24198", \
            "2.062, 2.00212, 1.95132, 1.87274, 1.81908, 1.7716, 1.79285", \
            "3.19229, 3.11639, 3.04827, 2.93283, 2.84159, 2.71844, 2.6553" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.17977, 0.221973, 0.273086, 0.376609, 0.477623, 0.676678, 0.89803", \
            "0.202877, 0.241052, 0.280385, 0.367356, 0.468506, 0.668306, 0.890407", \
            "0.232561, 0.271592, 0.31063, 0.39061, 0.473989, 0.662077, 0.883347", \
            "0.279831, 0.319493, 0.358801, 0.437165, 0.517118, 0.683838, 0.881953", \
            "0.342842, 0.384236, 0.424363, 0.503614, 0.581922, 0.741786, 0.928602", \
            "0.44469, 0.489334, 0.532292, 0.614994, 0.695178, 0.852676, 1.03089", \
            "0.590608, 0.638503, 0.684773, 0.773659, 0.858565, 1.02124, 1.19934", \
            "0.828315, 0.878894, 0.928263, 1.02376, 1.11546, 1.28985, 1.47659", \
            "1.14178, 1.19394, 1.24524, 1.34537, 1.4425, 1.6288, 1.82802" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.5919, 0.766835, 0.939532, 1.28141, 1.62123, 2.29875, 3.05842", \
            "0.578089, 0.756626, 0.930189, 1.27281, 1.61205, 2.28748, 3.04643", \
            "0.571167, 0.753839, 0.929352, 1.27141, 1.60923, 2.28174, 3.03802", \
            "0.673251, 0.786009, 0.954176, 1.29035, 1.62439, 2.29023, 3.04012", \
            "0.86683, 0.972718, 1.08479, 1.35784, 1.6806, 2.32931, 3.06825", \
            "1.20581, 1.30382, 1.40702, 1.62911, 1.869, 2.46149, 3.16798", \
            "1.7231, 1.8155, 1.91106, 2.1137, 2.3305, 2.80291, 3.42081", \
            "2.59237, 2.68142, 2.77171, 2.95862, 3.15498, 3.57659, 4.09422", \
            "3.75259, 3.84149, 3.93008, 4.10952, 4.29399, 4.68125, 5.1488" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-3.48604, -5.22582, -6.9648, -10.4414, -13.9176, -20.8717, -28.6995", \
            "-3.48589, -5.22196, -6.95963, -10.4369, -13.9148, -20.8716, -28.7015", \
            "-3.48793, -5.22428, -6.9606, -10.4351, -13.9121, -20.8701, -28.7029", \
            "-3.47871, -5.21823, -6.95698, -10.4336, -13.9106, -20.8692, -28.7056", \
            "-3.46561, -5.20596, -6.94606, -10.4253, -13.9044, -20.8662, -28.7078", \
            "-3.44681, -5.18717, -6.92742, -10.4078, -13.8888, -20.8562, -28.7068", \
            "-3.41963, -5.1603, -6.90081, -10.3821, -13.8646, -20.8373, -28.7002", \
            "-3.37385, -5.11488, -6.85587, -10.3383, -13.8225, -20.8042, -28.6851", \
            "-3.31241, -5.0538, -6.7951, -10.2785, -13.7653, -20.7578, -28.6607" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-3.45558, -5.19513, -6.93394, -10.4098, -13.8831, -20.8149, -28.5716", \
            "-3.45476, -5.19087, -6.92854, -10.4053, -13.8805, -20.8144, -28.5717", \
            "-3.45675, -5.19287, -6.92919, -10.4034, -13.8777, -20.8122, -28.5707", \
            "-3.44827, -5.18768, -6.92627, -10.4022, -13.8761, -20.8095, -28.5679", \
            "-3.43483, -5.17516, -6.9152, -10.3937, -13.8694, -20.804, -28.5626", \
            "-3.4161, -5.15649, -6.89673, -10.3764, -13.8534, -20.79, -28.5491", \
            "-3.38908, -5.12985, -6.87039, -10.3508, -13.8284, -20.7647, -28.5232", \
            "-3.34365, -5.08488, -6.82597, -10.3071, -13.7845, -20.719, -28.4718", \
            "-3.28266, -5.02437, -6.76579, -10.247, -13.7237, -20.6526, -28.3952" \
          );
        }
      }
    }
  }
}
