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
  /* Every threshold is a share of the pin's own levels: VDD - 0.3 V to VDD on an MCML input,
     VOL 1.0135 V to VOH 1.3200 V on an MCML output at this corner, 0 to VDD on a CMOS pin */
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
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.8, 1.2");
    index_2 ("4, 6, 8, 16, 24, 33");
  }
  power_lut_template (energy_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.8, 1.2");
    index_2 ("4, 6, 8, 16, 24, 33");
  }
  cell (mcml_buf_x1) {
    area : 26.6112;
    cell_leakage_power : 17227.8;
    leakage_power () {
      when : "!A & A_N";
      value : 17227.8;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 17227.8;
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
      capacitance : 4.3390;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.3709;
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
            "0.110284, 0.136288, 0.162296, 0.266111, 0.369349, 0.485321", \
            "0.105071, 0.130964, 0.156825, 0.260648, 0.363955, 0.480044", \
            "0.100442, 0.125918, 0.151651, 0.255277, 0.358484, 0.474557", \
            "0.0963201, 0.122229, 0.147317, 0.249737, 0.352915, 0.469087", \
            "0.089618, 0.11672, 0.14383, 0.24582, 0.348229, 0.464209", \
            "0.0808409, 0.109502, 0.13625, 0.242283, 0.343784, 0.458773", \
            "0.0638475, 0.0958449, 0.125568, 0.233053, 0.336436, 0.452202", \
            "0.0266936, 0.0645806, 0.0993576, 0.219156, 0.324974, 0.440394", \
            "-0.0345489, 0.00960086, 0.0502576, 0.189325, 0.306722, 0.427094" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.160665, 0.201338, 0.242308, 0.406608, 0.570852, 0.75524", \
            "0.158853, 0.200125, 0.241407, 0.406298, 0.570764, 0.755264", \
            "0.164888, 0.204661, 0.243199, 0.406175, 0.570689, 0.755286", \
            "0.175626, 0.212285, 0.250383, 0.407551, 0.570265, 0.755595", \
            "0.194793, 0.225854, 0.26107, 0.413049, 0.572998, 0.755523", \
            "0.231919, 0.259601, 0.287299, 0.426514, 0.581029, 0.760813", \
            "0.289765, 0.305336, 0.330451, 0.453787, 0.597176, 0.770404", \
            "0.392285, 0.402241, 0.417245, 0.512054, 0.641052, 0.799131", \
            "0.544507, 0.544252, 0.551432, 0.617151, 0.719964, 0.861059" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.199625, 0.249944, 0.299518, 0.496595, 0.693057, 0.913469", \
            "0.189173, 0.240764, 0.291617, 0.490145, 0.686762, 0.907384", \
            "0.177287, 0.2311, 0.28323, 0.482787, 0.680049, 0.901145", \
            "0.166135, 0.219715, 0.27248, 0.47532, 0.673535, 0.894815", \
            "0.174667, 0.213533, 0.264484, 0.469199, 0.668034, 0.88965", \
            "0.207008, 0.240942, 0.274006, 0.46514, 0.663881, 0.884798", \
            "0.246402, 0.280472, 0.315629, 0.466487, 0.66212, 0.882147", \
            "0.308167, 0.343042, 0.377681, 0.523042, 0.677993, 0.88816", \
            "0.389785, 0.425422, 0.460409, 0.602572, 0.752673, 0.931188" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.629817, 0.801492, 0.971207, 1.64498, 2.31519, 3.06944", \
            "0.620578, 0.794899, 0.966798, 1.64416, 2.31501, 3.06945", \
            "0.603114, 0.780368, 0.956185, 1.64166, 2.31455, 3.06892", \
            "0.586172, 0.76365, 0.938495, 1.63143, 2.31212, 3.06824", \
            "0.57189, 0.750457, 0.925818, 1.61582, 2.30006, 3.06559", \
            "0.561376, 0.741339, 0.915922, 1.60268, 2.28403, 3.04863", \
            "0.563696, 0.744082, 0.918046, 1.59788, 2.27393, 3.03477", \
            "0.634441, 0.783244, 0.952938, 1.61662, 2.28038, 3.03213", \
            "0.836894, 0.930442, 1.04461, 1.68188, 2.32543, 3.06028" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.110284, 0.136288, 0.162296, 0.266111, 0.369349, 0.485321", \
            "0.105071, 0.130964, 0.156825, 0.260648, 0.363955, 0.480044", \
            "0.100442, 0.125918, 0.151651, 0.255277, 0.358484, 0.474557", \
            "0.0963201, 0.122229, 0.147317, 0.249737, 0.352915, 0.469087", \
            "0.089618, 0.11672, 0.14383, 0.24582, 0.348229, 0.464209", \
            "0.0808409, 0.109502, 0.13625, 0.242283, 0.343784, 0.458773", \
            "0.0638475, 0.0958449, 0.125568, 0.233053, 0.336436, 0.452202", \
            "0.0266936, 0.0645806, 0.0993576, 0.219156, 0.324974, 0.440394", \
            "-0.0345489, 0.00960086, 0.0502576, 0.189325, 0.306722, 0.427094" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.160665, 0.201338, 0.242308, 0.406608, 0.570852, 0.75524", \
            "0.158853, 0.200125, 0.241407, 0.406298, 0.570764, 0.755264", \
            "0.164888, 0.204661, 0.243199, 0.406175, 0.570689, 0.755286", \
            "0.175626, 0.212285, 0.250383, 0.407551, 0.570265, 0.755595", \
            "0.194793, 0.225854, 0.26107, 0.413049, 0.572998, 0.755523", \
            "0.231919, 0.259601, 0.287299, 0.426514, 0.581029, 0.760813", \
            "0.289765, 0.305336, 0.330451, 0.453787, 0.597176, 0.770404", \
            "0.392285, 0.402241, 0.417245, 0.512054, 0.641052, 0.799131", \
            "0.544507, 0.544252, 0.551432, 0.617151, 0.719964, 0.861059" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.199625, 0.249944, 0.299518, 0.496595, 0.693057, 0.913469", \
            "0.189173, 0.240764, 0.291617, 0.490145, 0.686762, 0.907384", \
            "0.177287, 0.2311, 0.28323, 0.482787, 0.680049, 0.901145", \
            "0.166135, 0.219715, 0.27248, 0.47532, 0.673535, 0.894815", \
            "0.174667, 0.213533, 0.264484, 0.469199, 0.668034, 0.88965", \
            "0.207008, 0.240942, 0.274006, 0.46514, 0.663881, 0.884798", \
            "0.246402, 0.280472, 0.315629, 0.466487, 0.66212, 0.882147", \
            "0.308167, 0.343042, 0.377681, 0.523042, 0.677993, 0.88816", \
            "0.389785, 0.425422, 0.460409, 0.602572, 0.752673, 0.931188" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.629817, 0.801492, 0.971207, 1.64498, 2.31519, 3.06944", \
            "0.620578, 0.794899, 0.966798, 1.64416, 2.31501, 3.06945", \
            "0.603114, 0.780368, 0.956185, 1.64166, 2.31455, 3.06892", \
            "0.586172, 0.76365, 0.938495, 1.63143, 2.31212, 3.06824", \
            "0.57189, 0.750457, 0.925818, 1.61582, 2.30006, 3.06559", \
            "0.561376, 0.741339, 0.915922, 1.60268, 2.28403, 3.04863", \
            "0.563696, 0.744082, 0.918046, 1.59788, 2.27393, 3.03477", \
            "0.634441, 0.783244, 0.952938, 1.61662, 2.28038, 3.03213", \
            "0.836894, 0.930442, 1.04461, 1.68188, 2.32543, 3.06028" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-3.465, -5.19973, -6.93533, -13.8823, -20.816, -28.5747", \
            "-3.47224, -5.20716, -6.94258, -13.8881, -20.821, -28.5791", \
            "-3.47988, -5.21587, -6.95134, -13.896, -20.8279, -28.5854", \
            "-3.48797, -5.22593, -6.96279, -13.9077, -20.8389, -28.5959", \
            "-3.49519, -5.23573, -6.97468, -13.9227, -20.8537, -28.6093", \
            "-3.50645, -5.24655, -6.98726, -13.9424, -20.8757, -28.6323", \
            "-3.53692, -5.27505, -7.01382, -13.9687, -20.9047, -28.6632", \
            "-3.58589, -5.3247, -7.06343, -14.0159, -20.9512, -28.7102", \
            "-3.64817, -5.38768, -7.12703, -14.0805, -21.0155, -28.7741" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-3.49671, -5.23147, -6.96704, -13.9165, -20.8713, -28.6984", \
            "-3.50347, -5.23868, -6.97424, -13.9224, -20.8762, -28.703", \
            "-3.51116, -5.24701, -6.98294, -13.9301, -20.8836, -28.7104", \
            "-3.51886, -5.25707, -6.99425, -13.9423, -20.8952, -28.7223", \
            "-3.52577, -5.26575, -7.00577, -13.9571, -20.9104, -28.7392", \
            "-3.53802, -5.27841, -7.01921, -13.978, -20.9342, -28.7652", \
            "-3.56806, -5.30606, -7.04493, -14.0037, -20.9646, -28.8003", \
            "-3.61689, -5.35576, -7.09458, -14.0513, -21.0139, -28.8556", \
            "-3.67906, -5.41862, -7.1581, -14.1166, -21.0815, -28.9294" \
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
            "0.108249, 0.134339, 0.160148, 0.263922, 0.364807, 0.473144", \
            "0.103138, 0.129085, 0.154886, 0.258498, 0.35935, 0.467664", \
            "0.098618, 0.124132, 0.149702, 0.25312, 0.353982, 0.462406", \
            "0.0943098, 0.120546, 0.145517, 0.247717, 0.348501, 0.457014", \
            "0.087409, 0.114641, 0.141741, 0.243616, 0.344377, 0.452439", \
            "0.0786349, 0.107579, 0.134786, 0.239426, 0.339704, 0.447507", \
            "0.0613652, 0.0938264, 0.123646, 0.231178, 0.332716, 0.441975", \
            "0.0240347, 0.0621405, 0.0970966, 0.217086, 0.321412, 0.43096", \
            "-0.0376726, 0.0067671, 0.0476925, 0.187114, 0.303261, 0.418578" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.157451, 0.198082, 0.239024, 0.403584, 0.567988, 0.752539", \
            "0.156068, 0.197668, 0.239017, 0.40363, 0.567952, 0.752276", \
            "0.163015, 0.201201, 0.239492, 0.403492, 0.567903, 0.75248", \
            "0.173531, 0.209331, 0.248131, 0.405124, 0.56759, 0.752235", \
            "0.193381, 0.224347, 0.258463, 0.410998, 0.571033, 0.752859", \
            "0.22995, 0.257722, 0.286123, 0.423088, 0.578282, 0.759171", \
            "0.288508, 0.305363, 0.329118, 0.452336, 0.595336, 0.769841", \
            "0.392134, 0.401108, 0.416126, 0.510518, 0.640143, 0.800468", \
            "0.545628, 0.544075, 0.550064, 0.616496, 0.719577, 0.864973" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.196678, 0.247339, 0.297136, 0.494432, 0.690798, 0.911309", \
            "0.18646, 0.238747, 0.289328, 0.487925, 0.684749, 0.905256", \
            "0.173735, 0.228165, 0.280179, 0.48066, 0.678101, 0.898922", \
            "0.16257, 0.216381, 0.270147, 0.473267, 0.67138, 0.892352", \
            "0.172689, 0.210736, 0.261765, 0.46729, 0.665914, 0.887388", \
            "0.205109, 0.238191, 0.271926, 0.462632, 0.661317, 0.88294", \
            "0.243562, 0.278502, 0.313601, 0.4638, 0.659516, 0.879688", \
            "0.305851, 0.340614, 0.375153, 0.520832, 0.675634, 0.885328", \
            "0.387282, 0.423016, 0.458091, 0.600031, 0.750044, 0.928476" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.622611, 0.793995, 0.963367, 1.63641, 2.30539, 3.05804", \
            "0.613033, 0.786899, 0.959216, 1.63564, 2.30547, 3.05785", \
            "0.595785, 0.772337, 0.948115, 1.63308, 2.30487, 3.0577", \
            "0.578383, 0.755622, 0.930907, 1.62239, 2.30239, 3.05723", \
            "0.563753, 0.74248, 0.917779, 1.60695, 2.29012, 3.05451", \
            "0.552234, 0.732911, 0.907888, 1.594, 2.2741, 3.03763", \
            "0.553273, 0.735388, 0.909677, 1.5891, 2.26415, 3.02364", \
            "0.629969, 0.773645, 0.94414, 1.60781, 2.27062, 3.02098", \
            "0.831737, 0.924938, 1.03512, 1.67333, 2.31594, 3.04942" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.108249, 0.134339, 0.160148, 0.263922, 0.364807, 0.473144", \
            "0.103138, 0.129085, 0.154886, 0.258498, 0.35935, 0.467664", \
            "0.098618, 0.124132, 0.149702, 0.25312, 0.353982, 0.462406", \
            "0.0943098, 0.120546, 0.145517, 0.247717, 0.348501, 0.457014", \
            "0.087409, 0.114641, 0.141741, 0.243616, 0.344377, 0.452439", \
            "0.0786349, 0.107579, 0.134786, 0.239426, 0.339704, 0.447507", \
            "0.0613652, 0.0938264, 0.123646, 0.231178, 0.332716, 0.441975", \
            "0.0240347, 0.0621405, 0.0970966, 0.217086, 0.321412, 0.43096", \
            "-0.0376726, 0.0067671, 0.0476925, 0.187114, 0.303261, 0.418578" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.157451, 0.198082, 0.239024, 0.403584, 0.567988, 0.752539", \
            "0.156068, 0.197668, 0.239017, 0.40363, 0.567952, 0.752276", \
            "0.163015, 0.201201, 0.239492, 0.403492, 0.567903, 0.75248", \
            "0.173531, 0.209331, 0.248131, 0.405124, 0.56759, 0.752235", \
            "0.193381, 0.224347, 0.258463, 0.410998, 0.571033, 0.752859", \
            "0.22995, 0.257722, 0.286123, 0.423088, 0.578282, 0.759171", \
            "0.288508, 0.305363, 0.329118, 0.452336, 0.595336, 0.769841", \
            "0.392134, 0.401108, 0.416126, 0.510518, 0.640143, 0.800468", \
            "0.545628, 0.544075, 0.550064, 0.616496, 0.719577, 0.864973" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.196678, 0.247339, 0.297136, 0.494432, 0.690798, 0.911309", \
            "0.18646, 0.238747, 0.289328, 0.487925, 0.684749, 0.905256", \
            "0.173735, 0.228165, 0.280179, 0.48066, 0.678101, 0.898922", \
            "0.16257, 0.216381, 0.270147, 0.473267, 0.67138, 0.892352", \
            "0.172689, 0.210736, 0.261765, 0.46729, 0.665914, 0.887388", \
            "0.205109, 0.238191, 0.271926, 0.462632, 0.661317, 0.88294", \
            "0.243562, 0.278502, 0.313601, 0.4638, 0.659516, 0.879688", \
            "0.305851, 0.340614, 0.375153, 0.520832, 0.675634, 0.885328", \
            "0.387282, 0.423016, 0.458091, 0.600031, 0.750044, 0.928476" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.622611, 0.793995, 0.963367, 1.63641, 2.30539, 3.05804", \
            "0.613033, 0.786899, 0.959216, 1.63564, 2.30547, 3.05785", \
            "0.595785, 0.772337, 0.948115, 1.63308, 2.30487, 3.0577", \
            "0.578383, 0.755622, 0.930907, 1.62239, 2.30239, 3.05723", \
            "0.563753, 0.74248, 0.917779, 1.60695, 2.29012, 3.05451", \
            "0.552234, 0.732911, 0.907888, 1.594, 2.2741, 3.03763", \
            "0.553273, 0.735388, 0.909677, 1.5891, 2.26415, 3.02364", \
            "0.629969, 0.773645, 0.94414, 1.60781, 2.27062, 3.02098", \
            "0.831737, 0.924938, 1.03512, 1.67333, 2.31594, 3.04942" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-3.49671, -5.23147, -6.96704, -13.9165, -20.8713, -28.6984", \
            "-3.50347, -5.23868, -6.97424, -13.9224, -20.8762, -28.703", \
            "-3.51116, -5.24701, -6.98294, -13.9301, -20.8836, -28.7104", \
            "-3.51886, -5.25707, -6.99425, -13.9423, -20.8952, -28.7223", \
            "-3.52577, -5.26575, -7.00577, -13.9571, -20.9104, -28.7392", \
            "-3.53802, -5.27841, -7.01921, -13.978, -20.9342, -28.7652", \
            "-3.56806, -5.30606, -7.04493, -14.0037, -20.9646, -28.8003", \
            "-3.61689, -5.35576, -7.09458, -14.0513, -21.0139, -28.8556", \
            "-3.67906, -5.41862, -7.1581, -14.1166, -21.0815, -28.9294" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-3.465, -5.19973, -6.93533, -13.8823, -20.816, -28.5747", \
            "-3.47224, -5.20716, -6.94258, -13.8881, -20.821, -28.5791", \
            "-3.47988, -5.21587, -6.95134, -13.896, -20.8279, -28.5854", \
            "-3.48797, -5.22593, -6.96279, -13.9077, -20.8389, -28.5959", \
            "-3.49519, -5.23573, -6.97468, -13.9227, -20.8537, -28.6093", \
            "-3.50645, -5.24655, -6.98726, -13.9424, -20.8757, -28.6323", \
            "-3.53692, -5.27505, -7.01382, -13.9687, -20.9047, -28.6632", \
            "-3.58589, -5.3247, -7.06343, -14.0159, -20.9512, -28.7102", \
            "-3.64817, -5.38768, -7.12703, -14.0805, -21.0155, -28.7741" \
          );
        }
      }
    }
  }
}
