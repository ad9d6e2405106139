/* sable8t_typ_1p20V_25C: sable8t at typ_1p20V_25C, written by char/liberty.py from the project's ngspice runs */
/* run: python -m char, ngspice-45, on 2026-12-20 */
library (sable8t_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_max_transition : 2.5074;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sable8t_inv_1) {
    area : 4.8384;
    cell_leakage_power : 57.9978;
    leakage_power () {
      value : 37.4812;
      when : "!A";
    }
    leakage_power () {
      value : 78.5144;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0188152, 0.0816387, 0.124678, 0.195754, 0.314693, 0.512871, 0.843138", \
            "0.0387287, 0.115199, 0.158306, 0.229398, 0.348396, 0.546607, 0.876924", \
            "0.048796, 0.148912, 0.191973, 0.263166, 0.382059, 0.580221, 0.9105", \
            "0.0614978, 0.205475, 0.259228, 0.330991, 0.449969, 0.647982, 0.978039", \
            "0.0765051, 0.282559, 0.361948, 0.46039, 0.586033, 0.784015, 1.11398", \
            "0.0921403, 0.381486, 0.49879, 0.6452, 0.828938, 1.05669, 1.38678", \
            "0.104534, 0.50431, 0.671932, 0.887676, 1.16158, 1.50237, 1.92365" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0113952, 0.100367, 0.162697, 0.265791, 0.438423, 0.726152, 1.2057", \
            "0.0288544, 0.102158, 0.163199, 0.266143, 0.438543, 0.726267, 1.20577", \
            "0.0414038, 0.113385, 0.167997, 0.266792, 0.438805, 0.726414, 1.20586", \
            "0.0610126, 0.151435, 0.194116, 0.281063, 0.441982, 0.727114, 1.20625", \
            "0.0917569, 0.225143, 0.273406, 0.34231, 0.474404, 0.733517, 1.20642", \
            "0.142457, 0.335952, 0.408894, 0.496869, 0.612756, 0.820482, 1.23277", \
            "0.229793, 0.50298, 0.610936, 0.745515, 0.911777, 1.12152, 1.44561" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0174614, 0.0674497, 0.101683, 0.158216, 0.252836, 0.410577, 0.673458", \
            "0.0380176, 0.102726, 0.136939, 0.193521, 0.288144, 0.445821, 0.708557", \
            "0.0494013, 0.137706, 0.172236, 0.22887, 0.323338, 0.480921, 0.743665", \
            "0.0648854, 0.193305, 0.24058, 0.300095, 0.394575, 0.551834, 0.814426", \
            "0.0852916, 0.272466, 0.343067, 0.429534, 0.537515, 0.694411, 0.956622", \
            "0.111606, 0.380285, 0.486128, 0.61646, 0.778718, 0.978191, 1.24356", \
            "0.145633, 0.523586, 0.677954, 0.873198, 1.1183, 1.42009, 1.79006" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00873508, 0.0745677, 0.120847, 0.197413, 0.325623, 0.539319, 0.895482", \
            "0.0247786, 0.0774477, 0.121512, 0.197907, 0.32589, 0.539489, 0.895584", \
            "0.0367789, 0.0897012, 0.128505, 0.199347, 0.326504, 0.539876, 0.895845", \
            "0.0561314, 0.127886, 0.156726, 0.216531, 0.33146, 0.540509, 0.896576", \
            "0.0872176, 0.195456, 0.2332, 0.281602, 0.371293, 0.553078, 0.896566", \
            "0.138452, 0.300784, 0.358705, 0.429042, 0.517366, 0.652245, 0.938052", \
            "0.225655, 0.465263, 0.553602, 0.661131, 0.792183, 0.953948, 1.17272" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0036946, 0.0040408, 0.00407188, 0.00409312, 0.00410716, 0.00411556, 0.00412155", \
            "0.00372172, 0.00382804, 0.00386908, 0.00394204, 0.00399196, 0.00402796, 0.00405195", \
            "0.0039192, 0.00378915, 0.00379035, 0.00381231, 0.00389115, 0.00394635, 0.00398235", \
            "0.00442874, 0.00404606, 0.00387638, 0.00378926, 0.00372674, 0.00380954, 0.00385394", \
            "0.00561072, 0.00468096, 0.00456672, 0.00411588, 0.00380712, 0.00381192, 0.00380952", \
            "0.00818429, 0.00623624, 0.0058514, 0.005534, 0.00471668, 0.00437348, 0.00418508", \
            "0.0135912, 0.0101824, 0.00921289, 0.00824089, 0.00725221, 0.00632461, 0.00553021" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000702993, -0.000360134, -0.000334439, -0.000317909, -0.000307617, -0.000301257, -0.000297174", \
            "-0.000746517, -0.000518487, -0.000451085, -0.000399613, -0.000360059, -0.000334308, -0.000317853", \
            "-0.000562393, -0.000557303, -0.000495434, -0.0004383, -0.000390584, -0.000354614, -0.000330452", \
            "-6.64147e-05, -0.00045052, -0.000453247, -0.000430861, -0.000394639, -0.000363336, -0.000339057", \
            "0.0011007, 8.17325e-05, -8.0756e-05, -0.000190969, -0.000252809, -0.0002849, -0.000294512", \
            "0.00366689, 0.00162355, 0.00116392, 0.000756868, 0.000413644, 0.000159108, -1.05574e-05", \
            "0.00906518, 0.00551851, 0.00452484, 0.00353856, 0.00260557, 0.00179298, 0.00114114" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00311061;
      rise_capacitance : 0.00311055;
      rise_capacitance_range (0.00310833, 0.00311313);
      fall_capacitance : 0.00311067;
      fall_capacitance_range (0.00310845, 0.00311398);
    }
  }
  cell (sable8t_tiehi) {
    area : 3.2256;
    cell_leakage_power : 4.60921;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (sable8t_tielo) {
    area : 3.2256;
    cell_leakage_power : 8.24297;
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
  cell (sable8t_tap) {
    area : 3.2256;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
  }
  cell (sable8t_fill_1) {
    area : 1.6128;
    is_filler_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
  }
  cell (sable8t_mux2_1) {
    area : 14.5152;
    cell_leakage_power : 200.057;
    leakage_power () {
      value : 154.293;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 187.429;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 217.107;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 245.999;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 212.864;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 250.243;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 149.694;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 182.83;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0)|(S&A1)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0613633, 0.135362, 0.185395, 0.268036, 0.406359, 0.636886, 1.0211", \
            "0.0955602, 0.169433, 0.219627, 0.302381, 0.440715, 0.671296, 1.05552", \
            "0.122795, 0.197254, 0.247543, 0.330391, 0.468802, 0.699329, 1.08355", \
            "0.160318, 0.236903, 0.287118, 0.369887, 0.508635, 0.739149, 1.12328", \
            "0.208354, 0.29074, 0.340866, 0.424007, 0.562273, 0.792909, 1.17705", \
            "0.266382, 0.36303, 0.413025, 0.495756, 0.634299, 0.864849, 1.24898", \
            "0.333328, 0.45657, 0.509026, 0.592558, 0.731883, 0.962557, 1.34672" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0145275, 0.116968, 0.189375, 0.309169, 0.50978, 0.844142, 1.40142", \
            "0.0150654, 0.117582, 0.189852, 0.309481, 0.509887, 0.844245, 1.40146", \
            "0.0177473, 0.118426, 0.190486, 0.309912, 0.510397, 0.84439, 1.40158", \
            "0.0233173, 0.118338, 0.190875, 0.31166, 0.51156, 0.845202, 1.40198", \
            "0.0329058, 0.12082, 0.192929, 0.311365, 0.511723, 0.845348, 1.40206", \
            "0.047021, 0.127497, 0.195994, 0.313692, 0.51332, 0.846445, 1.40269", \
            "0.0661124, 0.148623, 0.208593, 0.321284, 0.517998, 0.84952, 1.40449" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0652187, 0.118405, 0.152702, 0.209291, 0.303965, 0.461714, 0.724603", \
            "0.0976154, 0.150956, 0.18533, 0.241971, 0.336638, 0.494389, 0.757265", \
            "0.124779, 0.179917, 0.214292, 0.270999, 0.365692, 0.523401, 0.78623", \
            "0.161934, 0.220435, 0.255219, 0.31208, 0.406889, 0.564603, 0.827326", \
            "0.210101, 0.27555, 0.310194, 0.367106, 0.462303, 0.620177, 0.882893", \
            "0.270777, 0.350315, 0.386009, 0.442883, 0.537763, 0.695723, 0.958864", \
            "0.344986, 0.448764, 0.489264, 0.548718, 0.644875, 0.803515, 1.06648" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0128155, 0.0768773, 0.12293, 0.199423, 0.327616, 0.541297, 0.897456", \
            "0.0132274, 0.0775014, 0.123506, 0.199735, 0.327811, 0.54141, 0.897563", \
            "0.0159403, 0.07772, 0.124157, 0.200886, 0.328357, 0.541898, 0.897764", \
            "0.021178, 0.0803109, 0.125053, 0.202058, 0.330577, 0.543098, 0.898539", \
            "0.0299639, 0.083887, 0.127656, 0.203804, 0.330987, 0.544176, 0.899052", \
            "0.0431318, 0.0942337, 0.133842, 0.206805, 0.333425, 0.546487, 0.900806", \
            "0.0627212, 0.11842, 0.152549, 0.219197, 0.341727, 0.550978, 0.903746" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0637485, 0.137671, 0.187733, 0.270393, 0.408736, 0.639277, 1.0235", \
            "0.0961649, 0.170041, 0.220248, 0.302979, 0.441354, 0.671913, 1.05614", \
            "0.123163, 0.197528, 0.247775, 0.330589, 0.468965, 0.699612, 1.08381", \
            "0.160456, 0.236896, 0.287044, 0.369829, 0.508524, 0.738991, 1.12313", \
            "0.20818, 0.290503, 0.340526, 0.423717, 0.561814, 0.792397, 1.17652", \
            "0.26607, 0.362517, 0.412531, 0.495148, 0.633619, 0.864066, 1.24814", \
            "0.332616, 0.455865, 0.508261, 0.591792, 0.731036, 0.961607, 1.34568" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0145639, 0.116977, 0.18937, 0.309169, 0.509781, 0.844142, 1.40142", \
            "0.0150907, 0.117659, 0.189665, 0.309464, 0.509933, 0.844253, 1.40148", \
            "0.0176919, 0.117615, 0.190771, 0.310007, 0.510162, 0.844478, 1.40162", \
            "0.0232845, 0.118176, 0.19125, 0.311711, 0.51157, 0.845035, 1.40182", \
            "0.0329756, 0.120162, 0.192853, 0.311043, 0.511455, 0.845364, 1.40197", \
            "0.0469211, 0.126946, 0.195869, 0.313432, 0.5132, 0.846249, 1.40268", \
            "0.0661942, 0.148633, 0.208223, 0.320983, 0.517416, 0.849147, 1.40415" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0612675, 0.114402, 0.148708, 0.205303, 0.299986, 0.457735, 0.720626", \
            "0.0951376, 0.148502, 0.182844, 0.239511, 0.334172, 0.491912, 0.75479", \
            "0.122186, 0.177273, 0.211627, 0.26831, 0.363075, 0.520792, 0.783634", \
            "0.159427, 0.2178, 0.252477, 0.30925, 0.404094, 0.561791, 0.824456", \
            "0.207874, 0.273146, 0.307745, 0.364458, 0.459522, 0.617283, 0.879966", \
            "0.268656, 0.348188, 0.383901, 0.440631, 0.535278, 0.693155, 0.95609", \
            "0.343186, 0.446827, 0.487309, 0.546754, 0.642709, 0.801334, 1.06407" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012793, 0.0768802, 0.122929, 0.199423, 0.327616, 0.5413, 0.897455", \
            "0.0133232, 0.0773446, 0.123547, 0.199858, 0.327866, 0.541428, 0.89757", \
            "0.0160577, 0.0778986, 0.124074, 0.200737, 0.32834, 0.541918, 0.897828", \
            "0.0212403, 0.0800786, 0.124848, 0.201529, 0.329839, 0.54308, 0.898423", \
            "0.0298508, 0.0836398, 0.127267, 0.203585, 0.330677, 0.543983, 0.898841", \
            "0.0433861, 0.0941936, 0.133813, 0.206693, 0.333347, 0.545892, 0.900385", \
            "0.0628364, 0.118318, 0.152417, 0.219091, 0.340665, 0.550532, 0.903373" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0878042, 0.161708, 0.211772, 0.294449, 0.432796, 0.663339, 1.04756", \
            "0.121908, 0.19589, 0.246018, 0.328633, 0.466958, 0.697475, 1.08169", \
            "0.146191, 0.220197, 0.270525, 0.353041, 0.491292, 0.721868, 1.10603", \
            "0.180374, 0.254395, 0.304393, 0.387273, 0.525783, 0.756289, 1.14036", \
            "0.226856, 0.300888, 0.351126, 0.434194, 0.572093, 0.802731, 1.18688", \
            "0.288982, 0.36303, 0.413131, 0.496141, 0.634686, 0.864956, 1.24916", \
            "0.371458, 0.445632, 0.495766, 0.578692, 0.71725, 0.947701, 1.33187" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0145499, 0.116977, 0.189368, 0.309171, 0.509778, 0.844141, 1.40142", \
            "0.0145639, 0.117452, 0.189721, 0.30942, 0.509946, 0.844223, 1.40147", \
            "0.014525, 0.118158, 0.190496, 0.310043, 0.510135, 0.844437, 1.40158", \
            "0.014636, 0.117388, 0.190081, 0.311712, 0.511547, 0.844958, 1.40201", \
            "0.0148154, 0.118153, 0.191326, 0.310098, 0.511244, 0.844913, 1.40195", \
            "0.0152288, 0.11752, 0.191566, 0.311881, 0.51137, 0.845038, 1.40202", \
            "0.0160797, 0.117292, 0.19101, 0.311491, 0.510973, 0.845259, 1.40181" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0927889, 0.145963, 0.180276, 0.236872, 0.331553, 0.489306, 0.752201", \
            "0.125724, 0.17891, 0.213328, 0.269899, 0.364549, 0.522283, 0.785155", \
            "0.148876, 0.202073, 0.23645, 0.29321, 0.38781, 0.54548, 0.808368", \
            "0.180015, 0.233271, 0.267651, 0.324209, 0.419042, 0.576858, 0.839606", \
            "0.219715, 0.273089, 0.307404, 0.364223, 0.458923, 0.616529, 0.879427", \
            "0.268397, 0.321975, 0.356306, 0.41295, 0.507983, 0.665626, 0.92843", \
            "0.324548, 0.378557, 0.412938, 0.46953, 0.56435, 0.722241, 0.98506" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0128536, 0.0768741, 0.122933, 0.199421, 0.327616, 0.541297, 0.897456", \
            "0.0128429, 0.0775154, 0.123606, 0.199914, 0.327924, 0.541491, 0.897548", \
            "0.0128106, 0.0775133, 0.124308, 0.200749, 0.328319, 0.541793, 0.897756", \
            "0.0129126, 0.0771641, 0.123313, 0.200584, 0.330304, 0.543026, 0.898439", \
            "0.0131152, 0.0774727, 0.123949, 0.201498, 0.328767, 0.542554, 0.898474", \
            "0.0134923, 0.0772816, 0.123826, 0.201173, 0.32911, 0.542871, 0.898363", \
            "0.0142988, 0.0774708, 0.123248, 0.200756, 0.330107, 0.543071, 0.898579" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0685466, 0.142478, 0.192515, 0.275161, 0.413496, 0.644034, 1.02826", \
            "0.098817, 0.172811, 0.222929, 0.305525, 0.443864, 0.674408, 1.05861", \
            "0.119254, 0.193332, 0.243431, 0.326303, 0.464616, 0.695051, 1.07928", \
            "0.147264, 0.221466, 0.27163, 0.354425, 0.492982, 0.723534, 1.10766", \
            "0.183479, 0.258176, 0.308318, 0.391151, 0.529664, 0.760278, 1.14443", \
            "0.227901, 0.303812, 0.353913, 0.436733, 0.575387, 0.805945, 1.19002", \
            "0.27922, 0.357779, 0.40799, 0.490616, 0.629074, 0.859795, 1.24389" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0144849, 0.116969, 0.189374, 0.309171, 0.509781, 0.844143, 1.40142", \
            "0.0146142, 0.117379, 0.189659, 0.309341, 0.509888, 0.84425, 1.40148", \
            "0.0150447, 0.118217, 0.190635, 0.309985, 0.510406, 0.844472, 1.40156", \
            "0.0159748, 0.117234, 0.190771, 0.311508, 0.51075, 0.845217, 1.40203", \
            "0.0177558, 0.117405, 0.191563, 0.31013, 0.511164, 0.844859, 1.40208", \
            "0.0209654, 0.117921, 0.190392, 0.310705, 0.510956, 0.845067, 1.40193", \
            "0.0261084, 0.11884, 0.19055, 0.31103, 0.511332, 0.84526, 1.40189" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0672609, 0.120408, 0.154705, 0.211295, 0.305971, 0.463724, 0.726616", \
            "0.0981223, 0.151338, 0.185692, 0.24229, 0.336959, 0.494677, 0.757567", \
            "0.119497, 0.172942, 0.207325, 0.264068, 0.358706, 0.516381, 0.779251", \
            "0.150288, 0.204194, 0.238556, 0.295156, 0.389873, 0.547862, 0.810575", \
            "0.192614, 0.247612, 0.281971, 0.338716, 0.433628, 0.591086, 0.854012", \
            "0.249053, 0.306126, 0.340591, 0.397194, 0.492135, 0.649524, 0.912536", \
            "0.323444, 0.384141, 0.418866, 0.475533, 0.57008, 0.727895, 0.990696" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0127677, 0.0768693, 0.122933, 0.199425, 0.327613, 0.541299, 0.897456", \
            "0.012852, 0.0772429, 0.123349, 0.199915, 0.327908, 0.541472, 0.897555", \
            "0.0132113, 0.077277, 0.124308, 0.200565, 0.328549, 0.541894, 0.897827", \
            "0.0140446, 0.0774749, 0.123207, 0.200538, 0.330169, 0.543106, 0.898363", \
            "0.0157756, 0.0776497, 0.124091, 0.201456, 0.328325, 0.542967, 0.898251", \
            "0.0187165, 0.0788515, 0.124133, 0.201351, 0.329131, 0.542548, 0.898409", \
            "0.0236085, 0.0811852, 0.125438, 0.201443, 0.329827, 0.543136, 0.898256" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000614814, -0.000255918, -0.000237918, -0.000232278, -0.000232758, -0.000236358, -0.000239601", \
            "-0.000699162, -0.000445772, -0.000374012, -0.000330212, -0.000305972, -0.000291572, -0.00028758", \
            "-0.000517607, -0.000321947, -0.000262787, -0.000215147, -0.000154787, -0.000123587, -0.00010755", \
            "-5.25894e-06, 0.000136305, 9.57451e-05, 0.000131745, 0.000226785, 0.000319185, 0.000360527", \
            "0.00119182, 0.00123497, 0.00133517, 0.00124661, 0.00124313, 0.00140753, 0.00147424", \
            "0.00374786, 0.00358277, 0.00358157, 0.00360665, 0.00374621, 0.00374501, 0.00383356", \
            "0.00901352, 0.00855691, 0.00849583, 0.00842119, 0.00852679, 0.00865399, 0.00869713" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0106493, 0.010939, 0.0109489, 0.0109551, 0.0109573, 0.0109575, 0.0109573", \
            "0.0106534, 0.0109497, 0.0109785, 0.0109946, 0.011004, 0.0110084, 0.0110104", \
            "0.0108223, 0.0111116, 0.0111552, 0.0111853, 0.0112023, 0.0112146, 0.0112193", \
            "0.0112994, 0.0115305, 0.011582, 0.0116281, 0.0116592, 0.0116741, 0.0116842", \
            "0.0124444, 0.0125715, 0.0126279, 0.0126765, 0.0127143, 0.0127437, 0.0127598", \
            "0.014961, 0.014902, 0.0149472, 0.0149999, 0.0150461, 0.0150809, 0.0151085", \
            "0.0202306, 0.0198334, 0.0198451, 0.019882, 0.0199283, 0.0199653, 0.0199987" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00162958, 0.00196775, 0.00199103, 0.00200123, 0.00200507, 0.00200627, 0.00200542", \
            "0.00154357, 0.00179554, 0.00186334, 0.00190906, 0.00193426, 0.00194866, 0.00195264", \
            "0.00171703, 0.0019022, 0.00195164, 0.00201548, 0.00207464, 0.00210824, 0.00212427", \
            "0.00222257, 0.00235685, 0.00232253, 0.00237161, 0.00245141, 0.00254141, 0.00258635", \
            "0.00341311, 0.00344206, 0.00355426, 0.00345454, 0.00346894, 0.00362374, 0.00369165", \
            "0.0059609, 0.00579465, 0.00579813, 0.00581997, 0.00596481, 0.00596121, 0.00604736", \
            "0.0112274, 0.0107689, 0.0107036, 0.0106354, 0.0107358, 0.0108642, 0.0109097" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00858463, 0.00886545, 0.00887829, 0.00888491, 0.00888853, 0.00888891, 0.00888961", \
            "0.00849204, 0.0087882, 0.00881703, 0.00883477, 0.00884709, 0.008853, 0.00885575", \
            "0.00864115, 0.00893007, 0.00897389, 0.00900556, 0.00902074, 0.00903428, 0.0090412", \
            "0.00910259, 0.00933516, 0.009387, 0.00943146, 0.00946466, 0.00947924, 0.00948969", \
            "0.010244, 0.0103658, 0.0104263, 0.0104753, 0.010512, 0.010542, 0.0105563", \
            "0.0127518, 0.0126947, 0.0127404, 0.0127935, 0.0128416, 0.0128752, 0.0129023", \
            "0.0180218, 0.0176257, 0.0176366, 0.0176738, 0.0177193, 0.0177585, 0.017792" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00161403, 0.00195024, 0.00197376, 0.00198444, 0.00198948, 0.00199068, 0.00198974", \
            "0.00148611, 0.00177718, 0.00181882, 0.00184402, 0.00185386, 0.00186106, 0.00186136", \
            "0.00155257, 0.00185313, 0.00186597, 0.00187233, 0.00190305, 0.00191745, 0.0019226", \
            "0.00181138, 0.00207401, 0.00205745, 0.00210557, 0.00209141, 0.00214301, 0.00216629", \
            "0.00250879, 0.00282143, 0.00290711, 0.00272759, 0.00274295, 0.00283895, 0.00287202", \
            "0.00415407, 0.00441682, 0.00446614, 0.00449842, 0.00451762, 0.00447682, 0.00452215", \
            "0.00779153, 0.00802676, 0.00801788, 0.00802712, 0.00808256, 0.00816776, 0.00817969" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0153137, 0.0155972, 0.0156106, 0.0156206, 0.0156249, 0.0156265, 0.0156265", \
            "0.015238, 0.0155261, 0.0155412, 0.0155483, 0.0155529, 0.0155553, 0.0155538", \
            "0.015318, 0.0156078, 0.0156239, 0.0156313, 0.0156327, 0.0156343, 0.0156355", \
            "0.015593, 0.0158831, 0.0159006, 0.0159135, 0.0159186, 0.0159192, 0.0159206", \
            "0.0163051, 0.0166033, 0.0166252, 0.0166401, 0.0166428, 0.0166447, 0.0166476", \
            "0.0179615, 0.0182627, 0.0182921, 0.0183121, 0.0183189, 0.0183213, 0.0183218", \
            "0.0216069, 0.0219115, 0.0219438, 0.0219695, 0.0219865, 0.0219901, 0.0219934" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00692414, 0.00726858, 0.0072861, 0.00729294, 0.00729486, 0.00729486, 0.00729375", \
            "0.00670107, 0.00699089, 0.00703961, 0.00706517, 0.00707645, 0.00708365, 0.00708378", \
            "0.0067694, 0.00704835, 0.00706407, 0.00709479, 0.00713163, 0.00714963, 0.00715584", \
            "0.00707063, 0.00732048, 0.007284, 0.00731652, 0.0073608, 0.0074244, 0.00744997", \
            "0.00789219, 0.00811747, 0.00815827, 0.00811711, 0.00811795, 0.00824155, 0.00828414", \
            "0.00979479, 0.00998095, 0.00997291, 0.00997891, 0.010147, 0.0101266, 0.0101827", \
            "0.0139255, 0.0140864, 0.0140715, 0.0139836, 0.014126, 0.0142628, 0.0142999" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00765648, 0.00793756, 0.00794872, 0.00795378, 0.0079568, 0.00796156, 0.00796206", \
            "0.00739074, 0.00767765, 0.00768994, 0.00769686, 0.00770182, 0.00770328, 0.00770421", \
            "0.00744558, 0.00774488, 0.00776735, 0.00777787, 0.00778171, 0.00778556, 0.00778686", \
            "0.00773405, 0.00804208, 0.00806648, 0.00808532, 0.00809637, 0.00809863, 0.00810254", \
            "0.00854236, 0.00884322, 0.00888264, 0.00891079, 0.00891804, 0.0089275, 0.00893125", \
            "0.0104299, 0.0107042, 0.0107557, 0.0107915, 0.0108148, 0.0108262, 0.0108309", \
            "0.0145245, 0.0147581, 0.0148118, 0.0148551, 0.014886, 0.0149063, 0.0149133" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00824644;
      rise_capacitance : 0.00824514;
      rise_capacitance_range (0.00824073, 0.00825057);
      fall_capacitance : 0.00824775;
      fall_capacitance_range (0.00824299, 0.00825393);
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00772332;
      rise_capacitance : 0.00772218;
      rise_capacitance_range (0.00771877, 0.00772682);
      fall_capacitance : 0.00772446;
      fall_capacitance_range (0.00771792, 0.00773135);
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00424957;
      rise_capacitance : 0.00424947;
      rise_capacitance_range (0.00342616, 0.00507214);
      fall_capacitance : 0.00424968;
      fall_capacitance_range (0.00342702, 0.00507277);
    }
  }
  cell (sable8t_einvn_1) {
    area : 8.064;
    cell_leakage_power : 79.0961;
    leakage_power () {
      value : 66.9812;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 65.9853;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 104.918;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 78.5;
      when : "A&TE_B";
    }
    pin (Z) {
      direction : "output";
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.00193585;
      rise_capacitance : 0.00193583;
      fall_capacitance : 0.00193586;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0443367, 0.189863, 0.289972, 0.455349, 0.73211, 1.19328, 1.96181", \
            "0.0686858, 0.215961, 0.316221, 0.481705, 0.758537, 1.21976, 1.98832", \
            "0.0849398, 0.240802, 0.341226, 0.506764, 0.783648, 1.24488, 2.01348", \
            "0.106949, 0.290073, 0.390935, 0.556625, 0.833715, 1.29494, 2.06352", \
            "0.135139, 0.373919, 0.487812, 0.655335, 0.932427, 1.39378, 2.16241", \
            "0.172666, 0.493054, 0.638999, 0.840334, 1.12985, 1.59165, 2.36041", \
            "0.220041, 0.655886, 0.852058, 1.11576, 1.478, 1.98657, 2.75797" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0352075, 0.235367, 0.374898, 0.60564, 0.991954, 1.63574, 2.70863", \
            "0.0410789, 0.235785, 0.375146, 0.605834, 0.992049, 1.63581, 2.70867", \
            "0.0526553, 0.237105, 0.375931, 0.606069, 0.992331, 1.63596, 2.70875", \
            "0.0736607, 0.249319, 0.380311, 0.606682, 0.992741, 1.63638, 2.70901", \
            "0.108992, 0.297852, 0.413208, 0.622766, 0.994138, 1.63642, 2.70904", \
            "0.162261, 0.396027, 0.516573, 0.70363, 1.03929, 1.64599, 2.70895", \
            "0.2424, 0.554035, 0.699621, 0.908228, 1.22494, 1.7646, 2.7502" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0355317, 0.13398, 0.201485, 0.312957, 0.499504, 0.81032, 1.32829", \
            "0.0601826, 0.162388, 0.230049, 0.341614, 0.528211, 0.839057, 1.35705", \
            "0.0773199, 0.190798, 0.258719, 0.370414, 0.557082, 0.86798, 1.386", \
            "0.1012, 0.245786, 0.315667, 0.427889, 0.614983, 0.925887, 1.44382", \
            "0.132515, 0.333328, 0.420768, 0.541927, 0.729398, 1.04058, 1.55867", \
            "0.174938, 0.459279, 0.579523, 0.737717, 0.954227, 1.26962, 1.78837", \
            "0.23225, 0.633344, 0.80472, 1.02665, 1.31733, 1.70531, 2.24768" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239058, 0.15305, 0.242878, 0.391394, 0.640013, 1.05432, 1.74477", \
            "0.0305923, 0.153619, 0.243362, 0.391669, 0.64019, 1.0544, 1.74482", \
            "0.0411708, 0.156613, 0.243852, 0.392331, 0.640594, 1.05462, 1.745", \
            "0.0617889, 0.173743, 0.253491, 0.394897, 0.641569, 1.05526, 1.74547", \
            "0.096973, 0.227981, 0.297774, 0.421283, 0.650012, 1.05514, 1.74547", \
            "0.151497, 0.325415, 0.404269, 0.521846, 0.716842, 1.08365, 1.74689", \
            "0.235789, 0.48465, 0.587729, 0.726556, 0.930096, 1.24695, 1.83254" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0265856, 0.1697, 0.269809, 0.435183, 0.711943, 1.17311, 1.94164", \
            "0.0490734, 0.198496, 0.298576, 0.463912, 0.740646, 1.2018, 1.97033", \
            "0.059282, 0.227223, 0.327377, 0.492644, 0.7693, 1.2304, 1.99891", \
            "0.0665595, 0.285108, 0.385053, 0.550455, 0.826954, 1.28797, 2.05638", \
            "0.0582543, 0.37851, 0.499735, 0.666182, 0.942407, 1.40324, 2.17146", \
            "0.00306133, 0.485145, 0.662563, 0.884142, 1.1738, 1.63402, 2.40185", \
            "-0.180063, 0.566267, 0.835082, 1.16412, 1.57584, 2.09661, 2.86389" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0249147, 0.235293, 0.374896, 0.605642, 0.991955, 1.63574, 2.70863", \
            "0.0400146, 0.23555, 0.375181, 0.605794, 0.992071, 1.63581, 2.70865", \
            "0.0550664, 0.238425, 0.37575, 0.606138, 0.992201, 1.63597, 2.70877", \
            "0.0803802, 0.262454, 0.383331, 0.606745, 0.992843, 1.63632, 2.70888", \
            "0.124732, 0.343169, 0.439619, 0.631143, 0.99414, 1.63628, 2.70904", \
            "0.206078, 0.495106, 0.604452, 0.758364, 1.06194, 1.64682, 2.70901", \
            "0.357974, 0.736431, 0.897843, 1.08325, 1.34713, 1.8239, 2.75968" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0475006, 0.14599, 0.213458, 0.324919, 0.511451, 0.822268, 1.34025", \
            "0.0774173, 0.176152, 0.243578, 0.355018, 0.541514, 0.852309, 1.37028", \
            "0.0967246, 0.19609, 0.263563, 0.374916, 0.561374, 0.872142, 1.39009", \
            "0.12188, 0.223677, 0.290785, 0.402085, 0.588372, 0.899132, 1.41698", \
            "0.15284, 0.25963, 0.326985, 0.438285, 0.624017, 0.934502, 1.45225", \
            "0.188085, 0.306628, 0.373857, 0.48498, 0.671235, 0.981352, 1.49853", \
            "0.223662, 0.366716, 0.435401, 0.547579, 0.734497, 1.04472, 1.5621" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0278006, 0.153057, 0.242876, 0.391395, 0.640015, 1.05432, 1.74477", \
            "0.0287641, 0.153829, 0.243217, 0.391696, 0.640187, 1.05444, 1.74483", \
            "0.0307263, 0.153595, 0.243712, 0.392408, 0.64062, 1.0547, 1.74496", \
            "0.0358463, 0.15322, 0.242843, 0.392662, 0.641393, 1.05533, 1.74528", \
            "0.0453509, 0.154537, 0.244216, 0.392143, 0.640605, 1.05487, 1.74546", \
            "0.0613097, 0.159963, 0.247104, 0.394111, 0.640894, 1.05428, 1.74459", \
            "0.0868413, 0.176373, 0.256975, 0.401138, 0.645463, 1.05627, 1.74493" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00359717, 0.0345027, 0.0499332, 0.0760246, 0.120785, 0.196158, 0.322286", \
            "0.00497963, 0.0369607, 0.0548988, 0.0805505, 0.123812, 0.198071, 0.323456", \
            "0.00507246, 0.0370806, 0.05683, 0.0837956, 0.126468, 0.199696, 0.324478", \
            "0.0050783, 0.0370675, 0.0577587, 0.0873251, 0.130914, 0.202876, 0.326224", \
            "0.00502876, 0.0369493, 0.0579983, 0.0898516, 0.135733, 0.207877, 0.329857", \
            "0.00493774, 0.0364449, 0.0575769, 0.0908778, 0.140456, 0.21348, 0.3349", \
            "0.00481706, 0.0359894, 0.0570011, 0.0905304, 0.142846, 0.220544, 0.341197" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0455907, 0.351204, 0.567464, 0.925127, 1.52401, 2.52214, 4.18569", \
            "0.0652177, 0.351028, 0.567211, 0.924967, 1.52389, 2.52209, 4.18565", \
            "0.0823259, 0.351351, 0.566409, 0.92469, 1.5237, 2.52192, 4.18559", \
            "0.105783, 0.353554, 0.565865, 0.923303, 1.52318, 2.52164, 4.18525", \
            "0.137396, 0.36206, 0.56808, 0.922839, 1.52201, 2.52116, 4.18527", \
            "0.181426, 0.3833, 0.576449, 0.923298, 1.52128, 2.52008, 4.18444", \
            "0.238272, 0.416827, 0.598758, 0.932207, 1.52182, 2.51899, 4.18351" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00693851, 0.028537, 0.0443388, 0.0716507, 0.117259, 0.193174, 0.319641", \
            "0.00469302, 0.0301186, 0.045747, 0.0713921, 0.117192, 0.19318, 0.319674", \
            "0.00428017, 0.0298359, 0.0461415, 0.0720149, 0.116819, 0.193195, 0.319716", \
            "0.00399882, 0.029317, 0.0461271, 0.0729988, 0.116759, 0.192785, 0.319849", \
            "0.00383814, 0.0287546, 0.0457414, 0.0733858, 0.118461, 0.192859, 0.319771", \
            "0.00375243, 0.0283267, 0.0453128, 0.0732493, 0.119353, 0.194993, 0.32103", \
            "0.00371471, 0.0280675, 0.0450135, 0.0729872, 0.119751, 0.196657, 0.323597" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0318425, 0.351009, 0.567269, 0.924932, 1.52381, 2.52194, 4.1855", \
            "0.0361142, 0.350178, 0.567043, 0.924717, 1.52371, 2.52188, 4.18546", \
            "0.0395494, 0.348901, 0.567312, 0.924404, 1.52347, 2.52173, 4.18537", \
            "0.0438415, 0.350185, 0.56628, 0.925137, 1.52322, 2.52137, 4.18509", \
            "0.0480615, 0.352468, 0.568088, 0.92571, 1.5246, 2.52189, 4.1851", \
            "0.0510313, 0.362775, 0.573546, 0.929709, 1.52689, 2.52326, 4.18602", \
            "0.0525815, 0.385579, 0.599513, 0.946111, 1.53717, 2.52918, 4.18799" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00495734, 0.0050389, 0.00504485, 0.00504831, 0.00504933, 0.00504762, 0.0050422", \
            "0.00485286, 0.00498744, 0.0050132, 0.0050319, 0.00504443, 0.00504992, 0.00504811", \
            "0.00485704, 0.00492496, 0.00500303, 0.00503649, 0.00505634, 0.00506902, 0.00507203", \
            "0.00498578, 0.00496353, 0.00494021, 0.00501555, 0.00508015, 0.00509523, 0.00509826", \
            "0.00556092, 0.00520171, 0.00509824, 0.00512653, 0.00513618, 0.00512844, 0.00511471", \
            "0.00717812, 0.00599365, 0.00576151, 0.00552575, 0.00539584, 0.00527168, 0.00518362", \
            "0.0107613, 0.00859672, 0.00792015, 0.00730331, 0.00670955, 0.00620024, 0.00581468" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00135083, 0.00140136, 0.00140495, 0.00140723, 0.0014084, 0.00140831, 0.00140723", \
            "0.00123484, 0.00134813, 0.00136502, 0.00137709, 0.00138442, 0.00138931, 0.00139102", \
            "0.00123857, 0.00132859, 0.00134886, 0.00136518, 0.0013768, 0.00138406, 0.00138799", \
            "0.00138261, 0.00135072, 0.00136028, 0.00137045, 0.0013797, 0.00138605, 0.00138974", \
            "0.00196677, 0.00157105, 0.00151348, 0.00147485, 0.00144723, 0.00142957, 0.0014163", \
            "0.0035775, 0.00242646, 0.00217855, 0.00196656, 0.00179554, 0.00166716, 0.0015738", \
            "0.00715845, 0.00496741, 0.00429614, 0.00364819, 0.00307179, 0.002594, 0.00222163" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00632386, 0.00634871, 0.00634879, 0.00634806, 0.00634657, 0.00634369, 0.00633844", \
            "0.00627592, 0.00627338, 0.00627609, 0.00627728, 0.00627687, 0.00627398, 0.00626754", \
            "0.00637106, 0.00629141, 0.00633912, 0.00635099, 0.00635117, 0.00634948, 0.00634425", \
            "0.0066355, 0.0065347, 0.00646962, 0.0065398, 0.00657538, 0.00657608, 0.00657206", \
            "0.00727576, 0.00715808, 0.00705951, 0.00710113, 0.00713779, 0.00713727, 0.00712967", \
            "0.00869141, 0.00848041, 0.00846435, 0.00837129, 0.00840181, 0.00839648, 0.00838891", \
            "0.0116339, 0.0112658, 0.0112137, 0.0112009, 0.0111435, 0.0111117, 0.0110982" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00650813, 0.00653747, 0.00653868, 0.00653929, 0.00653947, 0.00653918, 0.00653829", \
            "0.0064355, 0.0064757, 0.00647863, 0.00648099, 0.00648198, 0.00648206, 0.00648132", \
            "0.00651198, 0.00654954, 0.00655282, 0.00655672, 0.00655825, 0.00655791, 0.00655722", \
            "0.00673366, 0.00677098, 0.00677585, 0.00677854, 0.00678119, 0.00678222, 0.0067818", \
            "0.00727796, 0.00732972, 0.00733202, 0.00733263, 0.00733457, 0.00733641, 0.00733692", \
            "0.00851673, 0.00858009, 0.00858601, 0.00858907, 0.00858876, 0.00859173, 0.00859398", \
            "0.0111969, 0.0112798, 0.0112919, 0.011298, 0.0113003, 0.0113052, 0.0113061" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0027607;
      rise_capacitance : 0.00274705;
      rise_capacitance_range (0.0027444, 0.00274899);
      fall_capacitance : 0.00277434;
      fall_capacitance_range (0.00277273, 0.00277561);
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00304268;
      rise_capacitance : 0.00307057;
      rise_capacitance_range (0.00238056, 0.00360307);
      fall_capacitance : 0.00301479;
      fall_capacitance_range (0.00242449, 0.00360328);
    }
  }
}
