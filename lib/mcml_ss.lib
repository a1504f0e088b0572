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
  /* Every threshold is a share of the pin's own levels: VDD - 0.3 V to VDD on an MCML input,
     VOL 0.7864 V to VOH 1.0792 V on an MCML output at this corner, 0 to VDD on a CMOS pin */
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
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.08, 0.13, 0.2, 0.32, 0.5, 0.8, 1.2");
    index_2 ("4, 8, 16, 24, 33");
  }
  power_lut_template (energy_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.08, 0.13, 0.2, 0.32, 0.5, 0.8, 1.2");
    index_2 ("4, 8, 16, 24, 33");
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
      capacitance : 4.0896;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.1191;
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
        rise_transition (delay_template) {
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
        cell_fall (delay_template) {
          values ( \
            "0.224905, 0.335727, 0.552367, 0.766847, 1.00788", \
            "0.206805, 0.319576, 0.538805, 0.754292, 0.995825", \
            "0.198094, 0.309801, 0.530584, 0.746728, 0.988507", \
            "0.202776, 0.303413, 0.524596, 0.740967, 0.982721", \
            "0.236615, 0.310362, 0.520109, 0.736205, 0.97745", \
            "0.278148, 0.354818, 0.524347, 0.735127, 0.974443", \
            "0.341851, 0.42243, 0.58287, 0.753923, 0.98415", \
            "0.423285, 0.507134, 0.670278, 0.835195, 1.0257" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.59906, 0.90695, 1.51326, 2.11566, 2.79303", \
            "0.576694, 0.893243, 1.50878, 2.11435, 2.79256", \
            "0.557997, 0.875102, 1.5012, 2.11208, 2.79166", \
            "0.547871, 0.863261, 1.48429, 2.10388, 2.78954", \
            "0.549365, 0.859947, 1.47242, 2.08506, 2.77521", \
            "0.576998, 0.878277, 1.47454, 2.07736, 2.75973", \
            "0.687914, 0.951183, 1.5163, 2.09871, 2.76556", \
            "0.936145, 1.10191, 1.62332, 2.17435, 2.81596" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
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
        rise_transition (delay_template) {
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
        cell_fall (delay_template) {
          values ( \
            "0.224905, 0.335727, 0.552367, 0.766847, 1.00788", \
            "0.206805, 0.319576, 0.538805, 0.754292, 0.995825", \
            "0.198094, 0.309801, 0.530584, 0.746728, 0.988507", \
            "0.202776, 0.303413, 0.524596, 0.740967, 0.982721", \
            "0.236615, 0.310362, 0.520109, 0.736205, 0.97745", \
            "0.278148, 0.354818, 0.524347, 0.735127, 0.974443", \
            "0.341851, 0.42243, 0.58287, 0.753923, 0.98415", \
            "0.423285, 0.507134, 0.670278, 0.835195, 1.0257" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.59906, 0.90695, 1.51326, 2.11566, 2.79303", \
            "0.576694, 0.893243, 1.50878, 2.11435, 2.79256", \
            "0.557997, 0.875102, 1.5012, 2.11208, 2.79166", \
            "0.547871, 0.863261, 1.48429, 2.10388, 2.78954", \
            "0.549365, 0.859947, 1.47242, 2.08506, 2.77521", \
            "0.576998, 0.878277, 1.47454, 2.07736, 2.75973", \
            "0.687914, 0.951183, 1.5163, 2.09871, 2.76556", \
            "0.936145, 1.10191, 1.62332, 2.17435, 2.81596" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-2.30453, -4.62856, -9.27916, -13.9261, -19.136", \
            "-2.31541, -4.63851, -9.28762, -13.9339, -19.1437", \
            "-2.32332, -4.64681, -9.29545, -13.9413, -19.1509", \
            "-2.33128, -4.65635, -9.30554, -13.9512, -19.1602", \
            "-2.34192, -4.66922, -9.32076, -13.967, -19.1766", \
            "-2.36173, -4.68854, -9.3412, -13.9883, -19.1981", \
            "-2.39494, -4.72189, -9.37494, -14.0228, -19.2332", \
            "-2.43814, -4.76591, -9.41986, -14.0683, -19.2792" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-2.33662, -4.66035, -9.31101, -13.963, -19.1976", \
            "-2.34707, -4.67016, -9.31931, -13.9707, -19.2051", \
            "-2.35485, -4.67836, -9.32713, -13.9782, -19.2128", \
            "-2.36261, -4.68772, -9.33738, -13.9885, -19.2238", \
            "-2.37332, -4.7007, -9.35264, -14.0047, -19.2408", \
            "-2.39308, -4.71987, -9.37302, -14.0264, -19.2648", \
            "-2.42632, -4.7532, -9.40677, -14.0616, -19.3027", \
            "-2.46952, -4.79733, -9.45189, -14.108, -19.3525" \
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
            "0.151543, 0.220301, 0.357369, 0.493038, 0.642355", \
            "0.141765, 0.209898, 0.34634, 0.482026, 0.631264", \
            "0.138219, 0.204486, 0.340287, 0.475381, 0.624787", \
            "0.134578, 0.202142, 0.335564, 0.470093, 0.618881", \
            "0.124443, 0.197031, 0.331676, 0.46422, 0.612148", \
            "0.107667, 0.18564, 0.325404, 0.459054, 0.605099", \
            "0.0706358, 0.16012, 0.312297, 0.449429, 0.597934", \
            "0.0090013, 0.111159, 0.28396, 0.433207, 0.586776" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.22238, 0.335971, 0.566476, 0.795948, 1.0543", \
            "0.2244, 0.336098, 0.566109, 0.795886, 1.05433", \
            "0.237577, 0.342085, 0.56632, 0.795884, 1.05405", \
            "0.259084, 0.356662, 0.572267, 0.795633, 1.054", \
            "0.307868, 0.388903, 0.588528, 0.8063, 1.05814", \
            "0.382154, 0.449747, 0.621544, 0.826929, 1.07167", \
            "0.521846, 0.564791, 0.707401, 0.884238, 1.11013", \
            "0.725694, 0.747257, 0.850662, 1.00074, 1.19701" \
          );
        }
        cell_fall (delay_template) {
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
        fall_transition (delay_template) {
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
        cell_rise (delay_template) {
          values ( \
            "0.151543, 0.220301, 0.357369, 0.493038, 0.642355", \
            "0.141765, 0.209898, 0.34634, 0.482026, 0.631264", \
            "0.138219, 0.204486, 0.340287, 0.475381, 0.624787", \
            "0.134578, 0.202142, 0.335564, 0.470093, 0.618881", \
            "0.124443, 0.197031, 0.331676, 0.46422, 0.612148", \
            "0.107667, 0.18564, 0.325404, 0.459054, 0.605099", \
            "0.0706358, 0.16012, 0.312297, 0.449429, 0.597934", \
            "0.0090013, 0.111159, 0.28396, 0.433207, 0.586776" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.22238, 0.335971, 0.566476, 0.795948, 1.0543", \
            "0.2244, 0.336098, 0.566109, 0.795886, 1.05433", \
            "0.237577, 0.342085, 0.56632, 0.795884, 1.05405", \
            "0.259084, 0.356662, 0.572267, 0.795633, 1.054", \
            "0.307868, 0.388903, 0.588528, 0.8063, 1.05814", \
            "0.382154, 0.449747, 0.621544, 0.826929, 1.07167", \
            "0.521846, 0.564791, 0.707401, 0.884238, 1.11013", \
            "0.725694, 0.747257, 0.850662, 1.00074, 1.19701" \
          );
        }
        cell_fall (delay_template) {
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
        fall_transition (delay_template) {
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
        rise_power (energy_template) {
          values ( \
            "-2.33662, -4.66035, -9.31101, -13.963, -19.1976", \
            "-2.34707, -4.67016, -9.31931, -13.9707, -19.2051", \
            "-2.35485, -4.67836, -9.32713, -13.9782, -19.2128", \
            "-2.36261, -4.68772, -9.33738, -13.9885, -19.2238", \
            "-2.37332, -4.7007, -9.35264, -14.0047, -19.2408", \
            "-2.39308, -4.71987, -9.37302, -14.0264, -19.2648", \
            "-2.42632, -4.7532, -9.40677, -14.0616, -19.3027", \
            "-2.46952, -4.79733, -9.45189, -14.108, -19.3525" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-2.30453, -4.62856, -9.27916, -13.9261, -19.136", \
            "-2.31541, -4.63851, -9.28762, -13.9339, -19.1437", \
            "-2.32332, -4.64681, -9.29545, -13.9413, -19.1509", \
            "-2.33128, -4.65635, -9.30554, -13.9512, -19.1602", \
            "-2.34192, -4.66922, -9.32076, -13.967, -19.1766", \
            "-2.36173, -4.68854, -9.3412, -13.9883, -19.1981", \
            "-2.39494, -4.72189, -9.37494, -14.0228, -19.2332", \
            "-2.43814, -4.76591, -9.41986, -14.0683, -19.2792" \
          );
        }
      }
    }
  }
}
