/* Written by best_tail.characterise: python -m best_tail.characterise mcml_buf_x1 mcml_and2_x1 --corner ss --lef-dir build/lef --out build/lib/mcml_ss.lib */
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
  /* Every threshold is a share of the pin's own levels: VDD - 0.3 V to VDD on an MCML input,
     the measured VOL and VOH of each arc on an MCML output (0.7864 V to 1.0792 V at this corner), 0 to VDD on a CMOS pin */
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
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  lu_table_template (delay_mcml_buf_x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.08, 0.13, 0.2, 0.32, 0.5, 0.8, 1.2");
    index_2 ("4, 8, 16, 24, 33");
  }
  power_lut_template (energy_mcml_buf_x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.08, 0.13, 0.2, 0.32, 0.5, 0.8, 1.2");
    index_2 ("4, 8, 16, 24, 33");
  }
  lu_table_template (delay_mcml_and2_x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.08, 0.13, 0.2, 0.32, 0.5, 0.8, 1.2");
    index_2 ("4, 6, 8, 12, 16, 24, 33");
  }
  power_lut_template (energy_mcml_and2_x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.08, 0.13, 0.2, 0.32, 0.5, 0.8, 1.2");
    index_2 ("4, 6, 8, 12, 16, 24, 33");
  }
  cell (mcml_buf_x1) {
    area : 26.6112;
    cell_leakage_power : 10731.1;
    leakage_power () {
      when : "!A & A_N";
      value : 10731.1;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 10731.1;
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
      capacitance : 4.0836;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.1152;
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
        cell_rise (delay_mcml_buf_x1) {
          values ( \
            "0.154691, 0.223794, 0.360284, 0.496876, 0.650612", \
            "0.144827, 0.212962, 0.349328, 0.485927, 0.639571", \
            "0.141297, 0.207752, 0.34303, 0.479641, 0.633088", \
            "0.138056, 0.205244, 0.338584, 0.474166, 0.627187", \
            "0.128193, 0.20038, 0.334766, 0.4683, 0.620158", \
            "0.111419, 0.188963, 0.328384, 0.462734, 0.612085", \
            "0.0748791, 0.163802, 0.315497, 0.453121, 0.604649", \
            "0.013722, 0.115318, 0.287481, 0.436892, 0.592817" \
          );
        }
        rise_transition (delay_mcml_buf_x1) {
          values ( \
            "0.226397, 0.341743, 0.571445, 0.800868, 1.05922", \
            "0.227979, 0.341596, 0.571318, 0.800957, 1.05911", \
            "0.241364, 0.347824, 0.570932, 0.80106, 1.05921", \
            "0.263275, 0.361559, 0.576687, 0.801008, 1.05938", \
            "0.311521, 0.39257, 0.593091, 0.811062, 1.06274", \
            "0.384308, 0.452352, 0.626253, 0.830684, 1.07563", \
            "0.522968, 0.56745, 0.710613, 0.887898, 1.113", \
            "0.725986, 0.748889, 0.854144, 1.00413, 1.19813" \
          );
        }
        cell_fall (delay_mcml_buf_x1) {
          values ( \
            "0.224904, 0.335726, 0.552376, 0.766905, 1.008", \
            "0.206805, 0.319576, 0.538814, 0.75434, 0.995957", \
            "0.198093, 0.3098, 0.530594, 0.746782, 0.988652", \
            "0.202776, 0.303413, 0.524606, 0.741026, 0.982889", \
            "0.236614, 0.310362, 0.520122, 0.736278, 0.97765", \
            "0.278148, 0.354818, 0.52436, 0.735211, 0.974687", \
            "0.341851, 0.42243, 0.582881, 0.754012, 0.984445", \
            "0.423285, 0.507134, 0.670288, 0.835275, 1.02598" \
          );
        }
        fall_transition (delay_mcml_buf_x1) {
          values ( \
            "0.599054, 0.906945, 1.51325, 2.11567, 2.79298", \
            "0.576689, 0.893238, 1.50878, 2.11436, 2.79255", \
            "0.557992, 0.875098, 1.50121, 2.11209, 2.79165", \
            "0.547866, 0.863257, 1.4843, 2.1039, 2.78956", \
            "0.549361, 0.859944, 1.47242, 2.08509, 2.77525", \
            "0.576996, 0.878275, 1.47455, 2.07738, 2.75978", \
            "0.687914, 0.951185, 1.51631, 2.09873, 2.7656", \
            "0.936147, 1.10191, 1.62333, 2.17437, 2.81598" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_mcml_buf_x1) {
          values ( \
            "0.154691, 0.223794, 0.360284, 0.496876, 0.650612", \
            "0.144827, 0.212962, 0.349328, 0.485927, 0.639571", \
            "0.141297, 0.207752, 0.34303, 0.479641, 0.633088", \
            "0.138056, 0.205244, 0.338584, 0.474166, 0.627187", \
            "0.128193, 0.20038, 0.334766, 0.4683, 0.620158", \
            "0.111419, 0.188963, 0.328384, 0.462734, 0.612085", \
            "0.0748791, 0.163802, 0.315497, 0.453121, 0.604649", \
            "0.013722, 0.115318, 0.287481, 0.436892, 0.592817" \
          );
        }
        rise_transition (delay_mcml_buf_x1) {
          values ( \
            "0.226397, 0.341743, 0.571445, 0.800868, 1.05922", \
            "0.227979, 0.341596, 0.571318, 0.800957, 1.05911", \
            "0.241364, 0.347824, 0.570932, 0.80106, 1.05921", \
            "0.263275, 0.361559, 0.576687, 0.801008, 1.05938", \
            "0.311521, 0.39257, 0.593091, 0.811062, 1.06274", \
            "0.384308, 0.452352, 0.626253, 0.830684, 1.07563", \
            "0.522968, 0.56745, 0.710613, 0.887898, 1.113", \
            "0.725986, 0.748889, 0.854144, 1.00413, 1.19813" \
          );
        }
        cell_fall (delay_mcml_buf_x1) {
          values ( \
            "0.224904, 0.335726, 0.552376, 0.766905, 1.008", \
            "0.206805, 0.319576, 0.538814, 0.75434, 0.995957", \
            "0.198093, 0.3098, 0.530594, 0.746782, 0.988652", \
            "0.202776, 0.303413, 0.524606, 0.741026, 0.982889", \
            "0.236614, 0.310362, 0.520122, 0.736278, 0.97765", \
            "0.278148, 0.354818, 0.52436, 0.735211, 0.974687", \
            "0.341851, 0.42243, 0.582881, 0.754012, 0.984445", \
            "0.423285, 0.507134, 0.670288, 0.835275, 1.02598" \
          );
        }
        fall_transition (delay_mcml_buf_x1) {
          values ( \
            "0.599054, 0.906945, 1.51325, 2.11567, 2.79298", \
            "0.576689, 0.893238, 1.50878, 2.11436, 2.79255", \
            "0.557992, 0.875098, 1.50121, 2.11209, 2.79165", \
            "0.547866, 0.863257, 1.4843, 2.1039, 2.78956", \
            "0.549361, 0.859944, 1.47242, 2.08509, 2.77525", \
            "0.576996, 0.878275, 1.47455, 2.07738, 2.75978", \
            "0.687914, 0.951185, 1.51631, 2.09873, 2.7656", \
            "0.936147, 1.10191, 1.62333, 2.17437, 2.81598" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_mcml_buf_x1) {
          values ( \
            "-2.30454, -4.62856, -9.27764, -13.9145, -19.0958", \
            "-2.31542, -4.63851, -9.28614, -13.9226, -19.1042", \
            "-2.32333, -4.6468, -9.29398, -13.93, -19.1114", \
            "-2.33129, -4.65635, -9.30408, -13.94, -19.1203", \
            "-2.34192, -4.66922, -9.31929, -13.9557, -19.1372", \
            "-2.36173, -4.68853, -9.33972, -13.9769, -19.1584", \
            "-2.39494, -4.72187, -9.37345, -14.0114, -19.1935", \
            "-2.43813, -4.76589, -9.41831, -14.0567, -19.2392" \
          );
        }
        fall_power (energy_mcml_buf_x1) {
          values ( \
            "-2.33659, -4.66031, -9.311, -13.9635, -19.1994", \
            "-2.34705, -4.67012, -9.31933, -13.9713, -19.2073", \
            "-2.35483, -4.67832, -9.3272, -13.9791, -19.2158", \
            "-2.36259, -4.68768, -9.33752, -13.9899, -19.2286", \
            "-2.37329, -4.70066, -9.35291, -14.0068, -19.2471", \
            "-2.39305, -4.71983, -9.37346, -14.0295, -19.2741", \
            "-2.42629, -4.75316, -9.40743, -14.0661, -19.3159", \
            "-2.46949, -4.79729, -9.45277, -14.114, -19.3702" \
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
        cell_rise (delay_mcml_buf_x1) {
          values ( \
            "0.151545, 0.220301, 0.3571, 0.490916, 0.6349", \
            "0.141767, 0.209898, 0.346089, 0.479976, 0.62392", \
            "0.138221, 0.204486, 0.340046, 0.473465, 0.61786", \
            "0.13458, 0.202141, 0.33534, 0.468209, 0.61226", \
            "0.124444, 0.197031, 0.33148, 0.462569, 0.60599", \
            "0.107668, 0.18564, 0.325229, 0.457596, 0.599427", \
            "0.0706361, 0.160119, 0.312156, 0.448165, 0.593133", \
            "0.00900005, 0.111155, 0.283842, 0.432163, 0.582678" \
          );
        }
        rise_transition (delay_mcml_buf_x1) {
          values ( \
            "0.22238, 0.335971, 0.566476, 0.795912, 1.05428", \
            "0.2244, 0.336098, 0.566117, 0.795828, 1.05414", \
            "0.237576, 0.342086, 0.566321, 0.795927, 1.05425", \
            "0.259083, 0.356662, 0.57231, 0.795567, 1.05405", \
            "0.307867, 0.388904, 0.58859, 0.806634, 1.05865", \
            "0.382152, 0.449748, 0.621656, 0.827417, 1.07276", \
            "0.521845, 0.564794, 0.707586, 0.885216, 1.11272", \
            "0.725698, 0.747263, 0.850858, 1.002, 1.20081" \
          );
        }
        cell_fall (delay_mcml_buf_x1) {
          values ( \
            "0.220952, 0.331789, 0.548172, 0.763293, 1.00405", \
            "0.201172, 0.315662, 0.534758, 0.750568, 0.992042", \
            "0.193496, 0.305852, 0.52685, 0.743009, 0.98504", \
            "0.199893, 0.298571, 0.520571, 0.737171, 0.979181", \
            "0.233611, 0.306451, 0.516351, 0.732188, 0.973819", \
            "0.274349, 0.351724, 0.519807, 0.731563, 0.970659", \
            "0.338024, 0.418806, 0.579431, 0.750071, 0.980042", \
            "0.419268, 0.503285, 0.666625, 0.831695, 1.02197" \
          );
        }
        fall_transition (delay_mcml_buf_x1) {
          values ( \
            "0.59002, 0.89707, 1.5032, 2.1056, 2.78198", \
            "0.565832, 0.88361, 1.499, 2.10438, 2.78145", \
            "0.547002, 0.865043, 1.4909, 2.10187, 2.78105", \
            "0.537227, 0.853022, 1.47424, 2.09365, 2.77855", \
            "0.53867, 0.850149, 1.46211, 2.07435, 2.7641", \
            "0.565797, 0.867896, 1.46483, 2.06702, 2.74877", \
            "0.680432, 0.941311, 1.50665, 2.08852, 2.75456", \
            "0.930905, 1.09338, 1.61369, 2.16435, 2.80515" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_mcml_buf_x1) {
          values ( \
            "0.151545, 0.220301, 0.3571, 0.490916, 0.6349", \
            "0.141767, 0.209898, 0.346089, 0.479976, 0.62392", \
            "0.138221, 0.204486, 0.340046, 0.473465, 0.61786", \
            "0.13458, 0.202141, 0.33534, 0.468209, 0.61226", \
            "0.124444, 0.197031, 0.33148, 0.462569, 0.60599", \
            "0.107668, 0.18564, 0.325229, 0.457596, 0.599427", \
            "0.0706361, 0.160119, 0.312156, 0.448165, 0.593133", \
            "0.00900005, 0.111155, 0.283842, 0.432163, 0.582678" \
          );
        }
        rise_transition (delay_mcml_buf_x1) {
          values ( \
            "0.22238, 0.335971, 0.566476, 0.795912, 1.05428", \
            "0.2244, 0.336098, 0.566117, 0.795828, 1.05414", \
            "0.237576, 0.342086, 0.566321, 0.795927, 1.05425", \
            "0.259083, 0.356662, 0.57231, 0.795567, 1.05405", \
            "0.307867, 0.388904, 0.58859, 0.806634, 1.05865", \
            "0.382152, 0.449748, 0.621656, 0.827417, 1.07276", \
            "0.521845, 0.564794, 0.707586, 0.885216, 1.11272", \
            "0.725698, 0.747263, 0.850858, 1.002, 1.20081" \
          );
        }
        cell_fall (delay_mcml_buf_x1) {
          values ( \
            "0.220952, 0.331789, 0.548172, 0.763293, 1.00405", \
            "0.201172, 0.315662, 0.534758, 0.750568, 0.992042", \
            "0.193496, 0.305852, 0.52685, 0.743009, 0.98504", \
            "0.199893, 0.298571, 0.520571, 0.737171, 0.979181", \
            "0.233611, 0.306451, 0.516351, 0.732188, 0.973819", \
            "0.274349, 0.351724, 0.519807, 0.731563, 0.970659", \
            "0.338024, 0.418806, 0.579431, 0.750071, 0.980042", \
            "0.419268, 0.503285, 0.666625, 0.831695, 1.02197" \
          );
        }
        fall_transition (delay_mcml_buf_x1) {
          values ( \
            "0.59002, 0.89707, 1.5032, 2.1056, 2.78198", \
            "0.565832, 0.88361, 1.499, 2.10438, 2.78145", \
            "0.547002, 0.865043, 1.4909, 2.10187, 2.78105", \
            "0.537227, 0.853022, 1.47424, 2.09365, 2.77855", \
            "0.53867, 0.850149, 1.46211, 2.07435, 2.7641", \
            "0.565797, 0.867896, 1.46483, 2.06702, 2.74877", \
            "0.680432, 0.941311, 1.50665, 2.08852, 2.75456", \
            "0.930905, 1.09338, 1.61369, 2.16435, 2.80515" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_mcml_buf_x1) {
          values ( \
            "-2.33659, -4.66031, -9.311, -13.9635, -19.1994", \
            "-2.34705, -4.67012, -9.31933, -13.9713, -19.2073", \
            "-2.35483, -4.67832, -9.3272, -13.9791, -19.2158", \
            "-2.36259, -4.68768, -9.33752, -13.9899, -19.2286", \
            "-2.37329, -4.70066, -9.35291, -14.0068, -19.2471", \
            "-2.39305, -4.71983, -9.37346, -14.0295, -19.2741", \
            "-2.42629, -4.75316, -9.40743, -14.0661, -19.3159", \
            "-2.46949, -4.79729, -9.45277, -14.114, -19.3702" \
          );
        }
        fall_power (energy_mcml_buf_x1) {
          values ( \
            "-2.30454, -4.62856, -9.27764, -13.9145, -19.0958", \
            "-2.31542, -4.63851, -9.28614, -13.9226, -19.1042", \
            "-2.32333, -4.6468, -9.29398, -13.93, -19.1114", \
            "-2.33129, -4.65635, -9.30408, -13.94, -19.1203", \
            "-2.34192, -4.66922, -9.31929, -13.9557, -19.1372", \
            "-2.36173, -4.68853, -9.33972, -13.9769, -19.1584", \
            "-2.39494, -4.72187, -9.37345, -14.0114, -19.1935", \
            "-2.43813, -4.76589, -9.41831, -14.0567, -19.2392" \
          );
        }
      }
    }
  }
  cell (mcml_and2_x1) {
    area : 38.7072;
    cell_leakage_power : 10629.7;
    leakage_power () {
      when : "!A & A_N & !B & B_N";
      value : 10628.1;
    }
    leakage_power () {
      when : "!A & A_N & B & !B_N";
      value : 10629.4;
    }
    leakage_power () {
      when : "A & !A_N & !B & B_N";
      value : 10630;
    }
    leakage_power () {
      when : "A & !A_N & B & !B_N";
      value : 10631.2;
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
      capacitance : 4.5167;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.5592;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.3612;
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.3596;
    }
    pin (Y) {
      direction : output;
      function : "(A & B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 33;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_mcml_and2_x1) {
          values ( \
            "0.192234, 0.226509, 0.260418, 0.32896, 0.397278, 0.533398, 0.686441", \
            "0.178689, 0.212881, 0.246765, 0.315315, 0.383226, 0.519498, 0.672498", \
            "0.169877, 0.203255, 0.23701, 0.305075, 0.372762, 0.508954, 0.661727", \
            "0.164005, 0.196294, 0.229143, 0.295774, 0.362978, 0.498559, 0.651137", \
            "0.148691, 0.185159, 0.221202, 0.289235, 0.354749, 0.488089, 0.639752", \
            "0.130458, 0.170182, 0.207799, 0.279059, 0.34829, 0.481983, 0.631365", \
            "0.0977733, 0.142834, 0.185136, 0.263665, 0.336942, 0.475606, 0.627788", \
            "0.0462039, 0.0965559, 0.144176, 0.232662, 0.314215, 0.463981, 0.620889" \
          );
        }
        rise_transition (delay_mcml_and2_x1) {
          values ( \
            "0.283173, 0.341932, 0.399321, 0.515526, 0.630861, 0.860531, 1.11913", \
            "0.284569, 0.341566, 0.400138, 0.515228, 0.631477, 0.861475, 1.1199", \
            "0.296089, 0.350177, 0.405447, 0.516194, 0.632019, 0.86243, 1.12064", \
            "0.318673, 0.367834, 0.421208, 0.528695, 0.6392, 0.863871, 1.12208", \
            "0.369826, 0.411789, 0.457859, 0.556707, 0.661132, 0.878529, 1.12884", \
            "0.464363, 0.495884, 0.531505, 0.613424, 0.705446, 0.908637, 1.14957", \
            "0.625329, 0.64546, 0.671149, 0.736075, 0.808197, 0.981464, 1.20221", \
            "0.852262, 0.859368, 0.873668, 0.916593, 0.97366, 1.1167, 1.30544" \
          );
        }
        cell_fall (delay_mcml_and2_x1) {
          values ( \
            "0.258137, 0.311854, 0.366147, 0.474446, 0.581431, 0.792556, 1.02857", \
            "0.235612, 0.286403, 0.339886, 0.448766, 0.557158, 0.771342, 1.00868", \
            "0.224127, 0.269963, 0.320929, 0.428073, 0.537469, 0.75367, 0.992625", \
            "0.22698, 0.264885, 0.308003, 0.408072, 0.515774, 0.734308, 0.975003", \
            "0.260479, 0.287089, 0.318657, 0.397771, 0.495612, 0.711417, 0.953667", \
            "0.305669, 0.337725, 0.369043, 0.430202, 0.501665, 0.693705, 0.933774", \
            "0.370176, 0.405905, 0.441026, 0.509722, 0.57812, 0.716906, 0.923904", \
            "0.44788, 0.486747, 0.524668, 0.598828, 0.671457, 0.816012, 0.98093" \
          );
        }
        fall_transition (delay_mcml_and2_x1) {
          values ( \
            "0.724097, 0.876111, 1.02579, 1.32186, 1.61577, 2.19819, 2.84921", \
            "0.676485, 0.835439, 0.991282, 1.2962, 1.59563, 2.1857, 2.84141", \
            "0.623884, 0.791329, 0.953266, 1.26587, 1.57066, 2.16888, 2.83071", \
            "0.568027, 0.741098, 0.905355, 1.22201, 1.53175, 2.14066, 2.81181", \
            "0.502617, 0.683832, 0.853421, 1.17396, 1.48309, 2.09059, 2.76869", \
            "0.484038, 0.640476, 0.812022, 1.13497, 1.44295, 2.04658, 2.71885", \
            "0.619611, 0.69069, 0.814411, 1.12532, 1.42816, 2.02065, 2.68257", \
            "0.870502, 0.922677, 0.976723, 1.18596, 1.47302, 2.04518, 2.68976" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_mcml_and2_x1) {
          values ( \
            "0.192234, 0.226509, 0.260418, 0.32896, 0.397278, 0.533398, 0.686441", \
            "0.178689, 0.212881, 0.246765, 0.315315, 0.383226, 0.519498, 0.672498", \
            "0.169877, 0.203255, 0.23701, 0.305075, 0.372762, 0.508954, 0.661727", \
            "0.164005, 0.196294, 0.229143, 0.295774, 0.362978, 0.498559, 0.651137", \
            "0.148691, 0.185159, 0.221202, 0.289235, 0.354749, 0.488089, 0.639752", \
            "0.130458, 0.170182, 0.207799, 0.279059, 0.34829, 0.481983, 0.631365", \
            "0.0977733, 0.142834, 0.185136, 0.263665, 0.336942, 0.475606, 0.627788", \
            "0.0462039, 0.0965559, 0.144176, 0.232662, 0.314215, 0.463981, 0.620889" \
          );
        }
        rise_transition (delay_mcml_and2_x1) {
          values ( \
            "0.283173, 0.341932, 0.399321, 0.515526, 0.630861, 0.860531, 1.11913", \
            "0.284569, 0.341566, 0.400138, 0.515228, 0.631477, 0.861475, 1.1199", \
            "0.296089, 0.350177, 0.405447, 0.516194, 0.632019, 0.86243, 1.12064", \
            "0.318673, 0.367834, 0.421208, 0.528695, 0.6392, 0.863871, 1.12208", \
            "0.369826, 0.411789, 0.457859, 0.556707, 0.661132, 0.878529, 1.12884", \
            "0.464363, 0.495884, 0.531505, 0.613424, 0.705446, 0.908637, 1.14957", \
            "0.625329, 0.64546, 0.671149, 0.736075, 0.808197, 0.981464, 1.20221", \
            "0.852262, 0.859368, 0.873668, 0.916593, 0.97366, 1.1167, 1.30544" \
          );
        }
        cell_fall (delay_mcml_and2_x1) {
          values ( \
            "0.258137, 0.311854, 0.366147, 0.474446, 0.581431, 0.792556, 1.02857", \
            "0.235612, 0.286403, 0.339886, 0.448766, 0.557158, 0.771342, 1.00868", \
            "0.224127, 0.269963, 0.320929, 0.428073, 0.537469, 0.75367, 0.992625", \
            "0.22698, 0.264885, 0.308003, 0.408072, 0.515774, 0.734308, 0.975003", \
            "0.260479, 0.287089, 0.318657, 0.397771, 0.495612, 0.711417, 0.953667", \
            "0.305669, 0.337725, 0.369043, 0.430202, 0.501665, 0.693705, 0.933774", \
            "0.370176, 0.405905, 0.441026, 0.509722, 0.57812, 0.716906, 0.923904", \
            "0.44788, 0.486747, 0.524668, 0.598828, 0.671457, 0.816012, 0.98093" \
          );
        }
        fall_transition (delay_mcml_and2_x1) {
          values ( \
            "0.724097, 0.876111, 1.02579, 1.32186, 1.61577, 2.19819, 2.84921", \
            "0.676485, 0.835439, 0.991282, 1.2962, 1.59563, 2.1857, 2.84141", \
            "0.623884, 0.791329, 0.953266, 1.26587, 1.57066, 2.16888, 2.83071", \
            "0.568027, 0.741098, 0.905355, 1.22201, 1.53175, 2.14066, 2.81181", \
            "0.502617, 0.683832, 0.853421, 1.17396, 1.48309, 2.09059, 2.76869", \
            "0.484038, 0.640476, 0.812022, 1.13497, 1.44295, 2.04658, 2.71885", \
            "0.619611, 0.69069, 0.814411, 1.12532, 1.42816, 2.02065, 2.68257", \
            "0.870502, 0.922677, 0.976723, 1.18596, 1.47302, 2.04518, 2.68976" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_mcml_and2_x1) {
          values ( \
            "0.282966, 0.319817, 0.355933, 0.42666, 0.496706, 0.634601, 0.788556", \
            "0.276748, 0.31354, 0.349296, 0.420808, 0.490497, 0.628845, 0.782629", \
            "0.272903, 0.309889, 0.345812, 0.417268, 0.486964, 0.625375, 0.779166", \
            "0.268306, 0.305342, 0.341963, 0.412854, 0.483401, 0.621448, 0.775347", \
            "0.261083, 0.299525, 0.33654, 0.408676, 0.479174, 0.61756, 0.771388", \
            "0.248864, 0.289738, 0.329087, 0.403938, 0.475941, 0.615561, 0.769502", \
            "0.221664, 0.267265, 0.310242, 0.391138, 0.467124, 0.61155, 0.76812", \
            "0.172269, 0.224025, 0.272707, 0.36303, 0.446496, 0.600859, 0.763306" \
          );
        }
        rise_transition (delay_mcml_and2_x1) {
          values ( \
            "0.326434, 0.383317, 0.438899, 0.551165, 0.663234, 0.887104, 1.14018", \
            "0.331159, 0.385703, 0.442189, 0.553401, 0.664692, 0.888966, 1.14122", \
            "0.336819, 0.391003, 0.446318, 0.556665, 0.667383, 0.890802, 1.14257", \
            "0.350266, 0.402208, 0.455064, 0.562881, 0.672817, 0.894077, 1.14526", \
            "0.378928, 0.42632, 0.477569, 0.580785, 0.686967, 0.90378, 1.15164", \
            "0.436168, 0.47906, 0.523704, 0.618748, 0.718037, 0.926355, 1.16799", \
            "0.550385, 0.585545, 0.623243, 0.705261, 0.793164, 0.982483, 1.21011", \
            "0.730393, 0.754353, 0.782195, 0.8488, 0.92339, 1.09005, 1.29561" \
          );
        }
        cell_fall (delay_mcml_and2_x1) {
          values ( \
            "0.427689, 0.476738, 0.525789, 0.624323, 0.723239, 0.922979, 1.14916", \
            "0.418826, 0.468155, 0.517653, 0.616701, 0.716229, 0.916353, 1.14234", \
            "0.413049, 0.462723, 0.512392, 0.611854, 0.711666, 0.912106, 1.13868", \
            "0.40896, 0.458375, 0.508009, 0.60777, 0.707881, 0.908727, 1.13513", \
            "0.412489, 0.461041, 0.509854, 0.608454, 0.707837, 0.907803, 1.13358", \
            "0.433449, 0.479268, 0.525818, 0.621039, 0.718153, 0.915512, 1.13947", \
            "0.474178, 0.520682, 0.567061, 0.660295, 0.752539, 0.941104, 1.15944", \
            "0.539147, 0.586321, 0.632754, 0.724524, 0.81575, 0.999381, 1.20694" \
          );
        }
        fall_transition (delay_mcml_and2_x1) {
          values ( \
            "0.751432, 0.881202, 1.01281, 1.27938, 1.54897, 2.09259, 2.70798", \
            "0.746972, 0.87761, 1.0098, 1.27732, 1.54737, 2.09161, 2.70737", \
            "0.741267, 0.872969, 1.006, 1.27463, 1.54562, 2.09065, 2.70706", \
            "0.733865, 0.867169, 1.00126, 1.2714, 1.54321, 2.08933, 2.70615", \
            "0.734759, 0.866189, 0.999152, 1.26817, 1.53974, 2.08748, 2.70508", \
            "0.762446, 0.888907, 1.01777, 1.28107, 1.54833, 2.08987, 2.70459", \
            "0.859454, 0.972913, 1.09124, 1.33802, 1.59317, 2.11828, 2.7215", \
            "1.05249, 1.14582, 1.24804, 1.46766, 1.7021, 2.19703, 2.77756" \
          );
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_mcml_and2_x1) {
          values ( \
            "0.282966, 0.319817, 0.355933, 0.42666, 0.496706, 0.634601, 0.788556", \
            "0.276748, 0.31354, 0.349296, 0.420808, 0.490497, 0.628845, 0.782629", \
            "0.272903, 0.309889, 0.345812, 0.417268, 0.486964, 0.625375, 0.779166", \
            "0.268306, 0.305342, 0.341963, 0.412854, 0.483401, 0.621448, 0.775347", \
            "0.261083, 0.299525, 0.33654, 0.408676, 0.479174, 0.61756, 0.771388", \
            "0.248864, 0.289738, 0.329087, 0.403938, 0.475941, 0.615561, 0.769502", \
            "0.221664, 0.267265, 0.310242, 0.391138, 0.467124, 0.61155, 0.76812", \
            "0.172269, 0.224025, 0.272707, 0.36303, 0.446496, 0.600859, 0.763306" \
          );
        }
        rise_transition (delay_mcml_and2_x1) {
          values ( \
            "0.326434, 0.383317, 0.438899, 0.551165, 0.663234, 0.887104, 1.14018", \
            "0.331159, 0.385703, 0.442189, 0.553401, 0.664692, 0.888966, 1.14122", \
            "0.336819, 0.391003, 0.446318, 0.556665, 0.667383, 0.890802, 1.14257", \
            "0.350266, 0.402208, 0.455064, 0.562881, 0.672817, 0.894077, 1.14526", \
            "0.378928, 0.42632, 0.477569, 0.580785, 0.686967, 0.90378, 1.15164", \
            "0.436168, 0.47906, 0.523704, 0.618748, 0.718037, 0.926355, 1.16799", \
            "0.550385, 0.585545, 0.623243, 0.705261, 0.793164, 0.982483, 1.21011", \
            "0.730393, 0.754353, 0.782195, 0.8488, 0.92339, 1.09005, 1.29561" \
          );
        }
        cell_fall (delay_mcml_and2_x1) {
          values ( \
            "0.427689, 0.476738, 0.525789, 0.624323, 0.723239, 0.922979, 1.14916", \
            "0.418826, 0.468155, 0.517653, 0.616701, 0.716229, 0.916353, 1.14234", \
            "0.413049, 0.462723, 0.512392, 0.611854, 0.711666, 0.912106, 1.13868", \
            "0.40896, 0.458375, 0.508009, 0.60777, 0.707881, 0.908727, 1.13513", \
            "0.412489, 0.461041, 0.509854, 0.608454, 0.707837, 0.907803, 1.13358", \
            "0.433449, 0.479268, 0.525818, 0.621039, 0.718153, 0.915512, 1.13947", \
            "0.474178, 0.520682, 0.567061, 0.660295, 0.752539, 0.941104, 1.15944", \
            "0.539147, 0.586321, 0.632754, 0.724524, 0.81575, 0.999381, 1.20694" \
          );
        }
        fall_transition (delay_mcml_and2_x1) {
          values ( \
            "0.751432, 0.881202, 1.01281, 1.27938, 1.54897, 2.09259, 2.70798", \
            "0.746972, 0.87761, 1.0098, 1.27732, 1.54737, 2.09161, 2.70737", \
            "0.741267, 0.872969, 1.006, 1.27463, 1.54562, 2.09065, 2.70706", \
            "0.733865, 0.867169, 1.00126, 1.2714, 1.54321, 2.08933, 2.70615", \
            "0.734759, 0.866189, 0.999152, 1.26817, 1.53974, 2.08748, 2.70508", \
            "0.762446, 0.888907, 1.01777, 1.28107, 1.54833, 2.08987, 2.70459", \
            "0.859454, 0.972913, 1.09124, 1.33802, 1.59317, 2.11828, 2.7215", \
            "1.05249, 1.14582, 1.24804, 1.46766, 1.7021, 2.19703, 2.77756" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_mcml_and2_x1) {
          values ( \
            "-2.1768, -3.33316, -4.48963, -6.80259, -9.11498, -13.733, -18.9049", \
            "-2.18516, -3.34083, -4.49669, -6.80875, -9.12058, -13.7381, -18.9094", \
            "-2.19241, -3.34777, -4.50334, -6.81488, -9.12628, -13.7432, -18.9146", \
            "-2.20001, -3.35562, -4.5113, -6.8228, -9.13401, -13.7505, -18.9217", \
            "-2.20958, -3.36583, -4.52188, -6.83374, -9.14519, -13.7619, -18.9334", \
            "-2.22225, -3.37845, -4.53476, -6.84734, -9.15927, -13.7765, -18.948", \
            "-2.24326, -3.39959, -4.55599, -6.8688, -9.18103, -13.799, -18.9713", \
            "-2.2716, -3.42824, -4.58486, -6.89796, -9.2104, -13.8286, -19.0012" \
          );
        }
        fall_power (energy_mcml_and2_x1) {
          values ( \
            "-2.45712, -3.62892, -4.80102, -7.14521, -9.48829, -14.1685, -19.4243", \
            "-2.4643, -3.63593, -4.80779, -7.15151, -9.49407, -14.1741, -19.4312", \
            "-2.46994, -3.64184, -4.81357, -7.15718, -9.49979, -14.18, -19.4375", \
            "-2.47614, -3.6483, -4.82049, -7.16451, -9.50728, -14.1881, -19.447", \
            "-2.48411, -3.65694, -4.82968, -7.17468, -9.51804, -14.2003, -19.4615", \
            "-2.49684, -3.66959, -4.84248, -7.18794, -9.5323, -14.217, -19.4824", \
            "-2.51808, -3.691, -4.86395, -7.20965, -9.55466, -14.2421, -19.5131", \
            "-2.54626, -3.71949, -4.8927, -7.23885, -9.58454, -14.2748, -19.5524" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_mcml_and2_x1) {
          values ( \
            "-2.67349, -3.83469, -4.996, -7.31868, -9.64086, -14.2783, -19.4714", \
            "-2.67999, -3.84131, -5.00269, -7.32551, -9.64779, -14.2854, -19.4788", \
            "-2.68532, -3.84665, -5.00804, -7.33088, -9.65318, -14.2909, -19.4842", \
            "-2.69225, -3.85358, -5.01493, -7.33766, -9.65987, -14.2974, -19.4904", \
            "-2.70333, -3.86489, -5.02633, -7.34901, -9.67109, -14.3084, -19.5016", \
            "-2.71725, -3.87913, -5.04092, -7.3641, -9.68641, -14.3238, -19.5168", \
            "-2.73888, -3.90069, -5.0625, -7.3859, -9.70849, -14.3463, -19.5394", \
            "-2.7663, -3.92822, -5.09008, -7.41354, -9.73619, -14.374, -19.5669" \
          );
        }
        fall_power (energy_mcml_and2_x1) {
          values ( \
            "-1.95273, -3.12008, -4.28758, -6.62288, -8.95805, -13.6268, -18.8761", \
            "-1.95818, -3.12552, -4.29327, -6.62862, -8.96391, -13.6327, -18.8831", \
            "-1.96223, -3.12947, -4.2969, -6.63213, -8.9674, -13.6364, -18.8873", \
            "-1.9683, -3.13545, -4.30323, -6.63843, -8.973, -13.643, -18.895", \
            "-1.97943, -3.14736, -4.31504, -6.65025, -8.98541, -13.6554, -18.9091", \
            "-1.98957, -3.15787, -4.32622, -6.66251, -8.99843, -13.67, -18.9267", \
            "-2.01046, -3.17868, -4.34692, -6.68339, -9.01984, -13.6935, -18.9547", \
            "-2.03791, -3.20626, -4.37454, -6.71107, -9.04778, -13.7234, -18.9902" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!(A & B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 33;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_mcml_and2_x1) {
          values ( \
            "0.164271, 0.197953, 0.231457, 0.297582, 0.363312, 0.494599, 0.637848", \
            "0.151106, 0.183935, 0.216864, 0.283377, 0.349321, 0.480144, 0.623412", \
            "0.14287, 0.174766, 0.207465, 0.272901, 0.338595, 0.469262, 0.612371", \
            "0.13302, 0.168535, 0.199675, 0.263521, 0.328188, 0.458134, 0.601097", \
            "0.115862, 0.152686, 0.187939, 0.256408, 0.3198, 0.446785, 0.588801", \
            "0.0927997, 0.133704, 0.171614, 0.242467, 0.30984, 0.439522, 0.578527", \
            "0.052546, 0.0988482, 0.141934, 0.221024, 0.293598, 0.428171, 0.571038", \
            "-0.00708724, 0.0438071, 0.0919198, 0.180906, 0.262272, 0.409566, 0.559468" \
          );
        }
        rise_transition (delay_mcml_and2_x1) {
          values ( \
            "0.235383, 0.292496, 0.348645, 0.461785, 0.574291, 0.8003, 1.05436", \
            "0.236599, 0.292668, 0.348619, 0.461304, 0.573996, 0.800233, 1.05445", \
            "0.252139, 0.302697, 0.356232, 0.463049, 0.574091, 0.800307, 1.05436", \
            "0.276551, 0.323708, 0.372355, 0.47607, 0.582948, 0.801081, 1.05415", \
            "0.337276, 0.372303, 0.413323, 0.505301, 0.604356, 0.815292, 1.06133", \
            "0.433408, 0.461777, 0.494343, 0.565588, 0.65227, 0.845542, 1.08071", \
            "0.606332, 0.619345, 0.63886, 0.693879, 0.761008, 0.921376, 1.13424", \
            "0.8428, 0.841882, 0.849401, 0.881346, 0.930132, 1.06168, 1.24175" \
          );
        }
        cell_fall (delay_mcml_and2_x1) {
          values ( \
            "0.209004, 0.259057, 0.309832, 0.412433, 0.514714, 0.716948, 0.942296", \
            "0.191433, 0.236528, 0.284945, 0.38691, 0.490767, 0.695864, 0.92322", \
            "0.187484, 0.226407, 0.270061, 0.367931, 0.471394, 0.678663, 0.907727", \
            "0.197836, 0.228459, 0.264994, 0.352138, 0.451953, 0.660038, 0.89127", \
            "0.232951, 0.26095, 0.286833, 0.352359, 0.437211, 0.63931, 0.872448", \
            "0.273146, 0.305354, 0.336463, 0.39766, 0.458999, 0.628655, 0.856707", \
            "0.333584, 0.369705, 0.404803, 0.473335, 0.540513, 0.67386, 0.858339", \
            "0.410884, 0.449897, 0.487972, 0.56196, 0.634299, 0.776533, 0.937069" \
          );
        }
        fall_transition (delay_mcml_and2_x1) {
          values ( \
            "0.555063, 0.697976, 0.837977, 1.11345, 1.38553, 1.92545, 2.52955", \
            "0.497822, 0.653271, 0.800805, 1.0865, 1.36579, 1.91376, 2.52316", \
            "0.440005, 0.603892, 0.759933, 1.05582, 1.34106, 1.89864, 2.51463", \
            "0.380171, 0.552722, 0.714328, 1.01496, 1.30424, 1.87282, 2.49782", \
            "0.340813, 0.496632, 0.665202, 0.974723, 1.26565, 1.8323, 2.46129", \
            "0.395909, 0.486874, 0.633415, 0.948033, 1.24127, 1.80452, 2.42761", \
            "0.581984, 0.625161, 0.695198, 0.960433, 1.25022, 1.80329, 2.41528", \
            "0.835477, 0.883156, 0.932967, 1.06908, 1.32368, 1.85706, 2.44943" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_mcml_and2_x1) {
          values ( \
            "0.164271, 0.197953, 0.231457, 0.297582, 0.363312, 0.494599, 0.637848", \
            "0.151106, 0.183935, 0.216864, 0.283377, 0.349321, 0.480144, 0.623412", \
            "0.14287, 0.174766, 0.207465, 0.272901, 0.338595, 0.469262, 0.612371", \
            "0.13302, 0.168535, 0.199675, 0.263521, 0.328188, 0.458134, 0.601097", \
            "0.115862, 0.152686, 0.187939, 0.256408, 0.3198, 0.446785, 0.588801", \
            "0.0927997, 0.133704, 0.171614, 0.242467, 0.30984, 0.439522, 0.578527", \
            "0.052546, 0.0988482, 0.141934, 0.221024, 0.293598, 0.428171, 0.571038", \
            "-0.00708724, 0.0438071, 0.0919198, 0.180906, 0.262272, 0.409566, 0.559468" \
          );
        }
        rise_transition (delay_mcml_and2_x1) {
          values ( \
            "0.235383, 0.292496, 0.348645, 0.461785, 0.574291, 0.8003, 1.05436", \
            "0.236599, 0.292668, 0.348619, 0.461304, 0.573996, 0.800233, 1.05445", \
            "0.252139, 0.302697, 0.356232, 0.463049, 0.574091, 0.800307, 1.05436", \
            "0.276551, 0.323708, 0.372355, 0.47607, 0.582948, 0.801081, 1.05415", \
            "0.337276, 0.372303, 0.413323, 0.505301, 0.604356, 0.815292, 1.06133", \
            "0.433408, 0.461777, 0.494343, 0.565588, 0.65227, 0.845542, 1.08071", \
            "0.606332, 0.619345, 0.63886, 0.693879, 0.761008, 0.921376, 1.13424", \
            "0.8428, 0.841882, 0.849401, 0.881346, 0.930132, 1.06168, 1.24175" \
          );
        }
        cell_fall (delay_mcml_and2_x1) {
          values ( \
            "0.209004, 0.259057, 0.309832, 0.412433, 0.514714, 0.716948, 0.942296", \
            "0.191433, 0.236528, 0.284945, 0.38691, 0.490767, 0.695864, 0.92322", \
            "0.187484, 0.226407, 0.270061, 0.367931, 0.471394, 0.678663, 0.907727", \
            "0.197836, 0.228459, 0.264994, 0.352138, 0.451953, 0.660038, 0.89127", \
            "0.232951, 0.26095, 0.286833, 0.352359, 0.437211, 0.63931, 0.872448", \
            "0.273146, 0.305354, 0.336463, 0.39766, 0.458999, 0.628655, 0.856707", \
            "0.333584, 0.369705, 0.404803, 0.473335, 0.540513, 0.67386, 0.858339", \
            "0.410884, 0.449897, 0.487972, 0.56196, 0.634299, 0.776533, 0.937069" \
          );
        }
        fall_transition (delay_mcml_and2_x1) {
          values ( \
            "0.555063, 0.697976, 0.837977, 1.11345, 1.38553, 1.92545, 2.52955", \
            "0.497822, 0.653271, 0.800805, 1.0865, 1.36579, 1.91376, 2.52316", \
            "0.440005, 0.603892, 0.759933, 1.05582, 1.34106, 1.89864, 2.51463", \
            "0.380171, 0.552722, 0.714328, 1.01496, 1.30424, 1.87282, 2.49782", \
            "0.340813, 0.496632, 0.665202, 0.974723, 1.26565, 1.8323, 2.46129", \
            "0.395909, 0.486874, 0.633415, 0.948033, 1.24127, 1.80452, 2.42761", \
            "0.581984, 0.625161, 0.695198, 0.960433, 1.25022, 1.80329, 2.41528", \
            "0.835477, 0.883156, 0.932967, 1.06908, 1.32368, 1.85706, 2.44943" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_mcml_and2_x1) {
          values ( \
            "0.271833, 0.31024, 0.347322, 0.420677, 0.491673, 0.629685, 0.778287", \
            "0.265304, 0.303248, 0.340959, 0.414162, 0.485136, 0.623415, 0.772261", \
            "0.260675, 0.29939, 0.336522, 0.409988, 0.480893, 0.61952, 0.768469", \
            "0.255567, 0.294632, 0.332595, 0.405468, 0.476902, 0.615541, 0.764586", \
            "0.247421, 0.287711, 0.32628, 0.400586, 0.472242, 0.611393, 0.760969", \
            "0.235273, 0.278058, 0.318531, 0.395936, 0.469165, 0.609618, 0.759973", \
            "0.205158, 0.253087, 0.297979, 0.381308, 0.459114, 0.604938, 0.758517", \
            "0.154142, 0.208007, 0.258476, 0.351581, 0.437028, 0.593349, 0.754021" \
          );
        }
        rise_transition (delay_mcml_and2_x1) {
          values ( \
            "0.311429, 0.367473, 0.423476, 0.535085, 0.647067, 0.870774, 1.1231", \
            "0.315983, 0.37136, 0.426195, 0.537212, 0.64904, 0.872482, 1.12461", \
            "0.322437, 0.375658, 0.43125, 0.540956, 0.651622, 0.874558, 1.12589", \
            "0.335317, 0.388003, 0.440629, 0.548491, 0.657364, 0.878447, 1.12891", \
            "0.366909, 0.413534, 0.464114, 0.566757, 0.672096, 0.888769, 1.13646", \
            "0.428218, 0.469328, 0.513812, 0.606858, 0.705815, 0.912725, 1.15429", \
            "0.548745, 0.580054, 0.615933, 0.695964, 0.782595, 0.971652, 1.19919", \
            "0.736974, 0.756748, 0.781766, 0.844656, 0.916832, 1.0822, 1.28869" \
          );
        }
        cell_fall (delay_mcml_and2_x1) {
          values ( \
            "0.421034, 0.469027, 0.516846, 0.612664, 0.709082, 0.903607, 1.124", \
            "0.413264, 0.461469, 0.509473, 0.605561, 0.702195, 0.897037, 1.11809", \
            "0.408482, 0.456893, 0.505076, 0.601478, 0.698344, 0.893482, 1.1147", \
            "0.403678, 0.452425, 0.500872, 0.597717, 0.694866, 0.890296, 1.11114", \
            "0.406308, 0.453226, 0.500587, 0.596565, 0.693411, 0.888515, 1.10925", \
            "0.425419, 0.470403, 0.515877, 0.608093, 0.702387, 0.894563, 1.11391", \
            "0.461755, 0.507804, 0.553644, 0.645418, 0.736141, 0.919966, 1.13293", \
            "0.519942, 0.567412, 0.613947, 0.705166, 0.795122, 0.975787, 1.17903" \
          );
        }
        fall_transition (delay_mcml_and2_x1) {
          values ( \
            "0.66063, 0.78348, 0.908859, 1.16435, 1.42361, 1.9489, 2.54479", \
            "0.656805, 0.780061, 0.905757, 1.16231, 1.42249, 1.94794, 2.54406", \
            "0.651497, 0.775816, 0.902313, 1.15986, 1.42069, 1.94691, 2.54346", \
            "0.642655, 0.769092, 0.897119, 1.15624, 1.4178, 1.94554, 2.54259", \
            "0.640048, 0.76478, 0.892205, 1.15094, 1.41344, 1.9427, 2.54087", \
            "0.664471, 0.785158, 0.908327, 1.16185, 1.42006, 1.94393, 2.53976", \
            "0.760786, 0.867887, 0.980426, 1.21712, 1.46355, 1.97147, 2.55625", \
            "0.961794, 1.04756, 1.14196, 1.34953, 1.57372, 2.05071, 2.61255" \
          );
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_mcml_and2_x1) {
          values ( \
            "0.271833, 0.31024, 0.347322, 0.420677, 0.491673, 0.629685, 0.778287", \
            "0.265304, 0.303248, 0.340959, 0.414162, 0.485136, 0.623415, 0.772261", \
            "0.260675, 0.29939, 0.336522, 0.409988, 0.480893, 0.61952, 0.768469", \
            "0.255567, 0.294632, 0.332595, 0.405468, 0.476902, 0.615541, 0.764586", \
            "0.247421, 0.287711, 0.32628, 0.400586, 0.472242, 0.611393, 0.760969", \
            "0.235273, 0.278058, 0.318531, 0.395936, 0.469165, 0.609618, 0.759973", \
            "0.205158, 0.253087, 0.297979, 0.381308, 0.459114, 0.604938, 0.758517", \
            "0.154142, 0.208007, 0.258476, 0.351581, 0.437028, 0.593349, 0.754021" \
          );
        }
        rise_transition (delay_mcml_and2_x1) {
          values ( \
            "0.311429, 0.367473, 0.423476, 0.535085, 0.647067, 0.870774, 1.1231", \
            "0.315983, 0.37136, 0.426195, 0.537212, 0.64904, 0.872482, 1.12461", \
            "0.322437, 0.375658, 0.43125, 0.540956, 0.651622, 0.874558, 1.12589", \
            "0.335317, 0.388003, 0.440629, 0.548491, 0.657364, 0.878447, 1.12891", \
            "0.366909, 0.413534, 0.464114, 0.566757, 0.672096, 0.888769, 1.13646", \
            "0.428218, 0.469328, 0.513812, 0.606858, 0.705815, 0.912725, 1.15429", \
            "0.548745, 0.580054, 0.615933, 0.695964, 0.782595, 0.971652, 1.19919", \
            "0.736974, 0.756748, 0.781766, 0.844656, 0.916832, 1.0822, 1.28869" \
          );
        }
        cell_fall (delay_mcml_and2_x1) {
          values ( \
            "0.421034, 0.469027, 0.516846, 0.612664, 0.709082, 0.903607, 1.124", \
            "0.413264, 0.461469, 0.509473, 0.605561, 0.702195, 0.897037, 1.11809", \
            "0.408482, 0.456893, 0.505076, 0.601478, 0.698344, 0.893482, 1.1147", \
            "0.403678, 0.452425, 0.500872, 0.597717, 0.694866, 0.890296, 1.11114", \
            "0.406308, 0.453226, 0.500587, 0.596565, 0.693411, 0.888515, 1.10925", \
            "0.425419, 0.470403, 0.515877, 0.608093, 0.702387, 0.894563, 1.11391", \
            "0.461755, 0.507804, 0.553644, 0.645418, 0.736141, 0.919966, 1.13293", \
            "0.519942, 0.567412, 0.613947, 0.705166, 0.795122, 0.975787, 1.17903" \
          );
        }
        fall_transition (delay_mcml_and2_x1) {
          values ( \
            "0.66063, 0.78348, 0.908859, 1.16435, 1.42361, 1.9489, 2.54479", \
            "0.656805, 0.780061, 0.905757, 1.16231, 1.42249, 1.94794, 2.54406", \
            "0.651497, 0.775816, 0.902313, 1.15986, 1.42069, 1.94691, 2.54346", \
            "0.642655, 0.769092, 0.897119, 1.15624, 1.4178, 1.94554, 2.54259", \
            "0.640048, 0.76478, 0.892205, 1.15094, 1.41344, 1.9427, 2.54087", \
            "0.664471, 0.785158, 0.908327, 1.16185, 1.42006, 1.94393, 2.53976", \
            "0.760786, 0.867887, 0.980426, 1.21712, 1.46355, 1.97147, 2.55625", \
            "0.961794, 1.04756, 1.14196, 1.34953, 1.57372, 2.05071, 2.61255" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_mcml_and2_x1) {
          values ( \
            "-2.45712, -3.62892, -4.80102, -7.14521, -9.48829, -14.1685, -19.4243", \
            "-2.4643, -3.63593, -4.80779, -7.15151, -9.49407, -14.1741, -19.4312", \
            "-2.46994, -3.64184, -4.81357, -7.15718, -9.49979, -14.18, -19.4375", \
            "-2.47614, -3.6483, -4.82049, -7.16451, -9.50728, -14.1881, -19.447", \
            "-2.48411, -3.65694, -4.82968, -7.17468, -9.51804, -14.2003, -19.4615", \
            "-2.49684, -3.66959, -4.84248, -7.18794, -9.5323, -14.217, -19.4824", \
            "-2.51808, -3.691, -4.86395, -7.20965, -9.55466, -14.2421, -19.5131", \
            "-2.54626, -3.71949, -4.8927, -7.23885, -9.58454, -14.2748, -19.5524" \
          );
        }
        fall_power (energy_mcml_and2_x1) {
          values ( \
            "-2.1768, -3.33316, -4.48963, -6.80259, -9.11498, -13.733, -18.9049", \
            "-2.18516, -3.34083, -4.49669, -6.80875, -9.12058, -13.7381, -18.9094", \
            "-2.19241, -3.34777, -4.50334, -6.81488, -9.12628, -13.7432, -18.9146", \
            "-2.20001, -3.35562, -4.5113, -6.8228, -9.13401, -13.7505, -18.9217", \
            "-2.20958, -3.36583, -4.52188, -6.83374, -9.14519, -13.7619, -18.9334", \
            "-2.22225, -3.37845, -4.53476, -6.84734, -9.15927, -13.7765, -18.948", \
            "-2.24326, -3.39959, -4.55599, -6.8688, -9.18103, -13.799, -18.9713", \
            "-2.2716, -3.42824, -4.58486, -6.89796, -9.2104, -13.8286, -19.0012" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_mcml_and2_x1) {
          values ( \
            "-1.95273, -3.12008, -4.28758, -6.62288, -8.95805, -13.6268, -18.8761", \
            "-1.95818, -3.12552, -4.29327, -6.62862, -8.96391, -13.6327, -18.8831", \
            "-1.96223, -3.12947, -4.2969, -6.63213, -8.9674, -13.6364, -18.8873", \
            "-1.9683, -3.13545, -4.30323, -6.63843, -8.973, -13.643, -18.895", \
            "-1.97943, -3.14736, -4.31504, -6.65025, -8.98541, -13.6554, -18.9091", \
            "-1.98957, -3.15787, -4.32622, -6.66251, -8.99843, -13.67, -18.9267", \
            "-2.01046, -3.17868, -4.34692, -6.68339, -9.01984, -13.6935, -18.9547", \
            "-2.03791, -3.20626, -4.37454, -6.71107, -9.04778, -13.7234, -18.9902" \
          );
        }
        fall_power (energy_mcml_and2_x1) {
          values ( \
            "-2.67349, -3.83469, -4.996, -7.31868, -9.64086, -14.2783, -19.4714", \
            "-2.67999, -3.84131, -5.00269, -7.32551, -9.64779, -14.2854, -19.4788", \
            "-2.68532, -3.84665, -5.00804, -7.33088, -9.65318, -14.2909, -19.4842", \
            "-2.69225, -3.85358, -5.01493, -7.33766, -9.65987, -14.2974, -19.4904", \
            "-2.70333, -3.86489, -5.02633, -7.34901, -9.67109, -14.3084, -19.5016", \
            "-2.71725, -3.87913, -5.04092, -7.3641, -9.68641, -14.3238, -19.5168", \
            "-2.73888, -3.90069, -5.0625, -7.3859, -9.70849, -14.3463, -19.5394", \
            "-2.7663, -3.92822, -5.09008, -7.41354, -9.73619, -14.374, -19.5669" \
          );
        }
      }
    }
  }
}
