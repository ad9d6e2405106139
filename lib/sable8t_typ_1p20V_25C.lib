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
            "0.0614197, 0.135389, 0.185433, 0.268075, 0.406398, 0.636925, 1.02114", \
            "0.0956166, 0.169488, 0.219623, 0.302418, 0.440753, 0.671328, 1.05555", \
            "0.122843, 0.197272, 0.247437, 0.33043, 0.468818, 0.699347, 1.08356", \
            "0.160366, 0.236889, 0.287103, 0.369871, 0.508433, 0.739129, 1.12328", \
            "0.20841, 0.290665, 0.340815, 0.423954, 0.562207, 0.792843, 1.17695", \
            "0.266411, 0.362873, 0.412894, 0.495604, 0.63414, 0.864671, 1.24891", \
            "0.333495, 0.45638, 0.508853, 0.592352, 0.731688, 0.962336, 1.34651" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0146426, 0.11709, 0.189496, 0.309294, 0.509904, 0.844266, 1.40154", \
            "0.0151702, 0.117611, 0.189929, 0.309605, 0.510042, 0.844371, 1.40159", \
            "0.0178101, 0.118559, 0.190517, 0.310127, 0.51052, 0.844488, 1.40172", \
            "0.0234096, 0.11846, 0.190987, 0.311759, 0.511463, 0.845337, 1.40215", \
            "0.0330368, 0.120912, 0.193065, 0.311488, 0.511968, 0.845388, 1.40206", \
            "0.0471742, 0.127592, 0.196129, 0.313414, 0.513235, 0.846707, 1.40303", \
            "0.0664607, 0.148719, 0.208704, 0.321459, 0.518122, 0.849518, 1.40461" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0652672, 0.11841, 0.152711, 0.209291, 0.30397, 0.46172, 0.724611", \
            "0.0976672, 0.150969, 0.185336, 0.241958, 0.336636, 0.494397, 0.757278", \
            "0.124835, 0.179896, 0.214288, 0.271052, 0.365715, 0.523385, 0.786258", \
            "0.161976, 0.220394, 0.255189, 0.312031, 0.406937, 0.564597, 0.827287", \
            "0.210144, 0.275456, 0.310112, 0.367008, 0.462353, 0.620103, 0.882837", \
            "0.270637, 0.350175, 0.385877, 0.442746, 0.537612, 0.695579, 0.958716", \
            "0.344903, 0.448569, 0.489011, 0.548474, 0.644607, 0.803212, 1.06615" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0128823, 0.0769432, 0.123008, 0.199501, 0.327692, 0.541376, 0.897533", \
            "0.0132941, 0.0776062, 0.123673, 0.199894, 0.327896, 0.541551, 0.897605", \
            "0.0160978, 0.0780721, 0.124263, 0.20066, 0.328557, 0.541771, 0.897892", \
            "0.0211826, 0.0803805, 0.125194, 0.202065, 0.329862, 0.543175, 0.898607", \
            "0.0299266, 0.0838504, 0.127589, 0.203861, 0.331248, 0.544262, 0.899111", \
            "0.0434344, 0.0943492, 0.134102, 0.206936, 0.333805, 0.546562, 0.900999", \
            "0.0627971, 0.11844, 0.152686, 0.219218, 0.34105, 0.550408, 0.903911" \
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
            "0.0637992, 0.1377, 0.187762, 0.270423, 0.408766, 0.639308, 1.02353", \
            "0.0962127, 0.17009, 0.220269, 0.303007, 0.441366, 0.671939, 1.05617", \
            "0.123205, 0.197519, 0.24777, 0.330623, 0.469022, 0.699629, 1.08383", \
            "0.160499, 0.236875, 0.287021, 0.3698, 0.508542, 0.738999, 1.12317", \
            "0.208258, 0.290442, 0.340484, 0.423596, 0.561746, 0.792333, 1.17642", \
            "0.266134, 0.362388, 0.412392, 0.495001, 0.633285, 0.863916, 1.248", \
            "0.332645, 0.455669, 0.508046, 0.591579, 0.73075, 0.961388, 1.34545" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0146792, 0.1171, 0.189493, 0.309293, 0.509905, 0.844267, 1.40154", \
            "0.0151561, 0.117769, 0.189985, 0.30959, 0.510047, 0.844366, 1.4016", \
            "0.0177843, 0.118335, 0.190363, 0.309888, 0.510327, 0.844554, 1.40176", \
            "0.0233601, 0.118307, 0.191437, 0.311757, 0.51169, 0.845372, 1.40207", \
            "0.0330646, 0.120585, 0.192917, 0.311192, 0.511636, 0.845452, 1.40203", \
            "0.0470562, 0.127373, 0.196075, 0.313728, 0.512862, 0.846062, 1.40278", \
            "0.0662865, 0.148698, 0.208368, 0.321067, 0.517196, 0.849266, 1.40427" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0613067, 0.114413, 0.148717, 0.20531, 0.299989, 0.457741, 0.720632", \
            "0.0951785, 0.148505, 0.182887, 0.239475, 0.334173, 0.491908, 0.75479", \
            "0.122245, 0.177258, 0.211634, 0.268329, 0.363084, 0.52075, 0.783623", \
            "0.159451, 0.217753, 0.252427, 0.309213, 0.404087, 0.561619, 0.824482", \
            "0.207815, 0.273064, 0.307644, 0.364424, 0.459551, 0.617196, 0.879812", \
            "0.268546, 0.348053, 0.383693, 0.44049, 0.535192, 0.693023, 0.95581", \
            "0.343145, 0.446652, 0.487115, 0.546557, 0.64256, 0.801132, 1.06384" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0128784, 0.0769495, 0.123009, 0.199502, 0.327689, 0.541377, 0.897531", \
            "0.0133807, 0.0774394, 0.123721, 0.19991, 0.32795, 0.541533, 0.897647", \
            "0.0161924, 0.078017, 0.124244, 0.200911, 0.32868, 0.541745, 0.897905", \
            "0.0212751, 0.08015, 0.12488, 0.201311, 0.330273, 0.542809, 0.898624", \
            "0.0301118, 0.0836872, 0.127815, 0.202982, 0.330817, 0.544194, 0.899", \
            "0.0434249, 0.0941305, 0.133904, 0.206493, 0.333849, 0.54602, 0.900526", \
            "0.0629369, 0.118428, 0.152629, 0.219121, 0.340887, 0.550715, 0.903483" \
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
            "0.0876073, 0.161515, 0.211573, 0.294236, 0.432582, 0.663125, 1.04735", \
            "0.121693, 0.195628, 0.245776, 0.328353, 0.46671, 0.697221, 1.08146", \
            "0.145863, 0.219854, 0.269954, 0.352774, 0.49104, 0.721482, 1.10569", \
            "0.179906, 0.253909, 0.303899, 0.387003, 0.525335, 0.7558, 1.13986", \
            "0.226207, 0.300227, 0.350455, 0.433541, 0.571433, 0.802139, 1.18625", \
            "0.288138, 0.362167, 0.412395, 0.495474, 0.633748, 0.864181, 1.2483", \
            "0.37037, 0.4445, 0.494651, 0.577577, 0.716199, 0.946534, 1.33072" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0146812, 0.1171, 0.189499, 0.309295, 0.509902, 0.844265, 1.40154", \
            "0.0146715, 0.117779, 0.18996, 0.309474, 0.510081, 0.84435, 1.4016", \
            "0.0146271, 0.117662, 0.190845, 0.310315, 0.510532, 0.844623, 1.40176", \
            "0.0147362, 0.117513, 0.191138, 0.311047, 0.511716, 0.844969, 1.40208", \
            "0.0149206, 0.11824, 0.191232, 0.310289, 0.511352, 0.844885, 1.40215", \
            "0.0153332, 0.117466, 0.191574, 0.311463, 0.511088, 0.845113, 1.40215", \
            "0.0161641, 0.117509, 0.191184, 0.311566, 0.511694, 0.845367, 1.40191" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0925382, 0.145677, 0.179988, 0.236582, 0.331263, 0.489013, 0.751902", \
            "0.125443, 0.178606, 0.212982, 0.269522, 0.364214, 0.52194, 0.784823", \
            "0.14848, 0.201658, 0.236025, 0.292746, 0.387374, 0.545089, 0.807916", \
            "0.179475, 0.23269, 0.267027, 0.323629, 0.418538, 0.57631, 0.839034", \
            "0.219013, 0.272335, 0.306668, 0.363499, 0.458177, 0.615746, 0.878702", \
            "0.267493, 0.321029, 0.355395, 0.41201, 0.506911, 0.66471, 0.92748", \
            "0.323393, 0.377365, 0.41175, 0.468359, 0.563168, 0.720943, 0.983855" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0129254, 0.0769588, 0.123005, 0.199499, 0.327692, 0.541375, 0.897532", \
            "0.012926, 0.0773733, 0.123731, 0.199902, 0.327978, 0.541567, 0.897631", \
            "0.0128832, 0.0773159, 0.123862, 0.201025, 0.328693, 0.541906, 0.897842", \
            "0.0129862, 0.077267, 0.123337, 0.200673, 0.329925, 0.543187, 0.89853", \
            "0.0131843, 0.0775216, 0.124057, 0.201443, 0.329061, 0.542552, 0.898606", \
            "0.0135578, 0.0774298, 0.123472, 0.201215, 0.329975, 0.543175, 0.898409", \
            "0.0143574, 0.0774276, 0.123334, 0.200672, 0.330154, 0.542562, 0.898657" \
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
            "0.0685916, 0.142499, 0.192542, 0.275188, 0.413525, 0.644061, 1.02829", \
            "0.0988346, 0.172818, 0.222901, 0.305566, 0.443893, 0.674396, 1.05863", \
            "0.119256, 0.193294, 0.2435, 0.32629, 0.464582, 0.695075, 1.07926", \
            "0.147231, 0.221404, 0.271563, 0.354362, 0.493042, 0.723511, 1.10762", \
            "0.183392, 0.258063, 0.308203, 0.39123, 0.529542, 0.760162, 1.14427", \
            "0.227761, 0.303645, 0.353743, 0.436497, 0.575235, 0.805745, 1.18981", \
            "0.279029, 0.357545, 0.407715, 0.490343, 0.628844, 0.859515, 1.24368" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0145951, 0.117098, 0.189499, 0.309295, 0.509905, 0.844267, 1.40154", \
            "0.0147166, 0.11751, 0.189979, 0.309564, 0.510083, 0.844326, 1.4016", \
            "0.015177, 0.117932, 0.190905, 0.310292, 0.510469, 0.844494, 1.40168", \
            "0.0160748, 0.117352, 0.190658, 0.311584, 0.511373, 0.845202, 1.40218", \
            "0.0179319, 0.117512, 0.191591, 0.310209, 0.510921, 0.845183, 1.40209", \
            "0.0210699, 0.118053, 0.190494, 0.311553, 0.511283, 0.845159, 1.40199", \
            "0.0261988, 0.118904, 0.190643, 0.311019, 0.511579, 0.845384, 1.40216" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0672977, 0.120401, 0.154685, 0.211287, 0.305966, 0.46372, 0.726606", \
            "0.0981424, 0.151294, 0.185699, 0.242265, 0.336934, 0.494671, 0.757547", \
            "0.119498, 0.172876, 0.207272, 0.264033, 0.358649, 0.516329, 0.779205", \
            "0.150253, 0.204109, 0.238512, 0.295089, 0.390015, 0.547785, 0.810539", \
            "0.192534, 0.247484, 0.281835, 0.33859, 0.433509, 0.590975, 0.853851", \
            "0.248908, 0.305932, 0.340398, 0.39701, 0.49179, 0.649462, 0.912294", \
            "0.323237, 0.383839, 0.418561, 0.475232, 0.569792, 0.727627, 0.990395" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0128428, 0.0769387, 0.123008, 0.199502, 0.327689, 0.541376, 0.897531", \
            "0.0129373, 0.0775493, 0.123713, 0.199987, 0.328003, 0.541542, 0.897619", \
            "0.013282, 0.0775732, 0.124005, 0.200976, 0.32843, 0.541962, 0.897893", \
            "0.0141225, 0.0774558, 0.123421, 0.200903, 0.330231, 0.543146, 0.898577", \
            "0.0158504, 0.0779377, 0.124013, 0.20124, 0.328706, 0.542888, 0.898268", \
            "0.0188142, 0.0788493, 0.124469, 0.201175, 0.330341, 0.542475, 0.898513", \
            "0.0236654, 0.0812924, 0.125485, 0.201524, 0.330045, 0.543245, 0.898391" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000593903, -0.000238038, -0.000218118, -0.000212838, -0.000213558, -0.000215958, -0.000219202", \
            "-0.000677484, -0.000418653, -0.000354213, -0.000309693, -0.000286773, -0.000272373, -0.000267181", \
            "-0.000496878, -0.000302267, -0.000250307, -0.000194867, -0.000134387, -0.000104387, -8.71508e-05", \
            "1.5849e-05, 0.000157545, 0.000115425, 0.000151305, 0.000248385, 0.000339585, 0.000380927", \
            "0.00121237, 0.00125501, 0.00135653, 0.00126785, 0.00126353, 0.00142673, 0.00149464", \
            "0.00376868, 0.00360233, 0.00360353, 0.00365777, 0.00377261, 0.00376661, 0.00385396", \
            "0.00903028, 0.00857203, 0.00851971, 0.00844243, 0.00854959, 0.00867439, 0.00871873" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0106598, 0.0109467, 0.0109578, 0.0109629, 0.010967, 0.0109657, 0.0109653", \
            "0.0106655, 0.0109609, 0.0109896, 0.0110052, 0.0110154, 0.0110197, 0.0110222", \
            "0.010834, 0.0111227, 0.0111664, 0.0111962, 0.0112123, 0.0112225, 0.0112283", \
            "0.0113092, 0.0115416, 0.0115936, 0.0116396, 0.0116695, 0.0116846, 0.0116959", \
            "0.0124508, 0.0125824, 0.0126395, 0.0126844, 0.0127237, 0.0127496, 0.0127698", \
            "0.0149689, 0.0149116, 0.0149581, 0.0150097, 0.015058, 0.0150909, 0.0151189", \
            "0.0202378, 0.0198442, 0.0198577, 0.0198928, 0.0199367, 0.019977, 0.0200089" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00167151, 0.00200723, 0.00203063, 0.00204095, 0.00204467, 0.00204587, 0.00204502", \
            "0.00158576, 0.00183598, 0.00190354, 0.00194866, 0.00197506, 0.00198946, 0.00199344", \
            "0.00175795, 0.00195044, 0.00200264, 0.00205604, 0.00211544, 0.00214784, 0.00216507", \
            "0.00226264, 0.00239969, 0.00236153, 0.00241529, 0.00249101, 0.00258341, 0.00262595", \
            "0.0034532, 0.00348946, 0.00359554, 0.00349798, 0.00350854, 0.00366454, 0.00373365", \
            "0.00600044, 0.00583701, 0.00584037, 0.00586521, 0.00601521, 0.00600081, 0.00608816", \
            "0.0112653, 0.0108058, 0.0107473, 0.0106773, 0.0107754, 0.010905, 0.0109505" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00858237, 0.00886028, 0.00887374, 0.00887958, 0.00888339, 0.00888488, 0.00888553", \
            "0.00848837, 0.00878207, 0.00881103, 0.0088294, 0.00884285, 0.00884911, 0.00885204", \
            "0.00864003, 0.00892408, 0.00896961, 0.00899951, 0.00901653, 0.00902931, 0.00903705", \
            "0.00910048, 0.00932968, 0.00938226, 0.00942593, 0.00945822, 0.00947351, 0.00948535", \
            "0.0102338, 0.0103615, 0.0104178, 0.0104674, 0.0105044, 0.0105338, 0.0105521", \
            "0.0127447, 0.0126907, 0.0127387, 0.0127918, 0.0128377, 0.0128714, 0.0128985", \
            "0.0180143, 0.017621, 0.0176327, 0.0176694, 0.0177163, 0.0177543, 0.0177875" \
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
            "0.00163921, 0.00197568, 0.00199776, 0.00200868, 0.00201348, 0.00201468, 0.00201374", \
            "0.00151912, 0.0018037, 0.00185122, 0.0018745, 0.00188626, 0.00189106, 0.00189256", \
            "0.00158737, 0.00188085, 0.00188973, 0.00190689, 0.00193665, 0.00195105, 0.0019574", \
            "0.00184847, 0.00211121, 0.00210977, 0.00212513, 0.00212621, 0.00217901, 0.00220229", \
            "0.00254747, 0.00285719, 0.00294119, 0.00276587, 0.00278015, 0.00287855, 0.00290802", \
            "0.00419513, 0.00445366, 0.00450718, 0.0045529, 0.00456202, 0.00451762, 0.00456175", \
            "0.00783488, 0.00807176, 0.00806384, 0.00806828, 0.00812456, 0.00821096, 0.00822169" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0152589, 0.0155427, 0.0155558, 0.0155645, 0.0155703, 0.0155705, 0.0155695", \
            "0.0151908, 0.0154762, 0.0154905, 0.0154973, 0.0155019, 0.015504, 0.0155045", \
            "0.0152709, 0.0155598, 0.0155748, 0.0155833, 0.0155844, 0.0155863, 0.0155874", \
            "0.0155462, 0.0158353, 0.0158549, 0.0158673, 0.015872, 0.0158712, 0.0158735", \
            "0.0162617, 0.0165576, 0.0165798, 0.0165953, 0.0165981, 0.0166008, 0.0165999", \
            "0.0179173, 0.0182193, 0.0182481, 0.0182688, 0.0182759, 0.0182768, 0.0182791", \
            "0.021567, 0.0218704, 0.0219043, 0.0219286, 0.0219465, 0.0219498, 0.021954" \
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
            "0.0068723, 0.0072147, 0.00723294, 0.0072399, 0.00724206, 0.00724206, 0.00724095", \
            "0.00665515, 0.00694301, 0.00699125, 0.00701933, 0.00703085, 0.00703565, 0.00703699", \
            "0.00672382, 0.00699999, 0.00701463, 0.00704691, 0.00708483, 0.00710163, 0.00711024", \
            "0.0070291, 0.0072768, 0.00724908, 0.00727452, 0.007314, 0.0073812, 0.00740797", \
            "0.00785114, 0.00807703, 0.00811711, 0.00810079, 0.00808075, 0.00820315, 0.00824214", \
            "0.00975729, 0.00994147, 0.00994363, 0.00993979, 0.0101098, 0.0100894, 0.0101443", \
            "0.0138913, 0.0140532, 0.014038, 0.0139496, 0.0140972, 0.0142268, 0.0142639" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0076777, 0.00795666, 0.00796704, 0.0079736, 0.00797704, 0.0079815, 0.00797983", \
            "0.00741902, 0.0077037, 0.00771702, 0.00772377, 0.00772852, 0.00773027, 0.0077316", \
            "0.00747614, 0.0077733, 0.00779518, 0.00780584, 0.00781136, 0.00781411, 0.00781628", \
            "0.00776765, 0.00807149, 0.0080984, 0.00811569, 0.0081286, 0.00812897, 0.00813248", \
            "0.00857706, 0.00887591, 0.00891534, 0.00894139, 0.00895274, 0.00896138, 0.00896501", \
            "0.0104678, 0.0107413, 0.0107892, 0.0108254, 0.010853, 0.0108595, 0.0108671", \
            "0.0145649, 0.014798, 0.0148488, 0.0148958, 0.0149226, 0.0149425, 0.0149505" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0082327;
      rise_capacitance : 0.00823163;
      rise_capacitance_range (0.0082283, 0.00823682);
      fall_capacitance : 0.00823377;
      fall_capacitance_range (0.00822826, 0.00823954);
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00769321;
      rise_capacitance : 0.00769182;
      rise_capacitance_range (0.00768821, 0.00769711);
      fall_capacitance : 0.0076946;
      fall_capacitance_range (0.00768743, 0.00770163);
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00420013;
      rise_capacitance : 0.00420005;
      rise_capacitance_range (0.00337673, 0.00502236);
      fall_capacitance : 0.00420022;
      fall_capacitance_range (0.00337726, 0.00502264);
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
      value : 78.5001;
      when : "A&TE_B";
    }
    pin (Z) {
      direction : "output";
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.00193551;
      rise_capacitance : 0.00193549;
      fall_capacitance : 0.00193553;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0443277, 0.189852, 0.289961, 0.455338, 0.7321, 1.19327, 1.9618", \
            "0.0686774, 0.215951, 0.316211, 0.481695, 0.758527, 1.21975, 1.98831", \
            "0.0849324, 0.240795, 0.341216, 0.506754, 0.783637, 1.24487, 2.01347", \
            "0.106926, 0.29001, 0.390929, 0.556618, 0.833707, 1.29491, 2.06351", \
            "0.135126, 0.373896, 0.487804, 0.655334, 0.932423, 1.39377, 2.1624", \
            "0.172653, 0.493027, 0.63898, 0.840326, 1.12984, 1.59164, 2.3604", \
            "0.220026, 0.655882, 0.852048, 1.11575, 1.47799, 1.98657, 2.75796" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0352091, 0.235364, 0.374894, 0.605637, 0.991951, 1.63573, 2.70863", \
            "0.0410833, 0.23578, 0.37514, 0.605831, 0.992049, 1.6358, 2.70867", \
            "0.0526527, 0.237106, 0.37593, 0.60607, 0.992331, 1.63596, 2.70875", \
            "0.0734301, 0.24972, 0.380306, 0.6067, 0.992749, 1.63639, 2.709", \
            "0.108988, 0.297789, 0.413108, 0.622742, 0.994109, 1.63642, 2.70904", \
            "0.162255, 0.396034, 0.516879, 0.703627, 1.03928, 1.64599, 2.70894", \
            "0.242391, 0.554054, 0.699625, 0.908222, 1.22493, 1.7646, 2.75019" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0355272, 0.133982, 0.20148, 0.312957, 0.4995, 0.810315, 1.32828", \
            "0.0601818, 0.1624, 0.230045, 0.341602, 0.528201, 0.839055, 1.35704", \
            "0.077322, 0.190796, 0.258712, 0.370386, 0.5571, 0.867965, 1.386", \
            "0.101155, 0.245842, 0.315663, 0.427921, 0.614977, 0.925902, 1.44382", \
            "0.132539, 0.333342, 0.42078, 0.541927, 0.729401, 1.04053, 1.55863", \
            "0.174949, 0.459331, 0.579618, 0.737711, 0.95422, 1.26962, 1.78838", \
            "0.232311, 0.633381, 0.804723, 1.02664, 1.31732, 1.7053, 2.24768" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239062, 0.153047, 0.242877, 0.391394, 0.640014, 1.05432, 1.74477", \
            "0.0306636, 0.153743, 0.243363, 0.391611, 0.640196, 1.05441, 1.74482", \
            "0.041141, 0.156631, 0.243883, 0.392402, 0.640583, 1.05471, 1.745", \
            "0.0617317, 0.174235, 0.253555, 0.394946, 0.641566, 1.05517, 1.74547", \
            "0.0969597, 0.228263, 0.297798, 0.421112, 0.650037, 1.0554, 1.74547", \
            "0.151672, 0.324802, 0.404277, 0.521884, 0.716777, 1.08365, 1.74693", \
            "0.235475, 0.485138, 0.587726, 0.726555, 0.930093, 1.24696, 1.83251" \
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
            "0.0265728, 0.16969, 0.269799, 0.435172, 0.711932, 1.1731, 1.94163", \
            "0.0490543, 0.198492, 0.298561, 0.463908, 0.740634, 1.20179, 1.97032", \
            "0.059257, 0.227195, 0.327368, 0.492618, 0.769306, 1.2304, 1.99891", \
            "0.0665292, 0.285098, 0.38504, 0.550445, 0.82695, 1.28796, 2.05637", \
            "0.058217, 0.378497, 0.499724, 0.666226, 0.942385, 1.40324, 2.17145", \
            "0.00301744, 0.485126, 0.66254, 0.884023, 1.17379, 1.63406, 2.40183", \
            "-0.180111, 0.56624, 0.835062, 1.1641, 1.57583, 2.0966, 2.8639" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0249136, 0.235289, 0.374892, 0.605639, 0.991951, 1.63574, 2.70863", \
            "0.0400133, 0.235589, 0.375136, 0.605818, 0.992068, 1.6358, 2.70865", \
            "0.0550656, 0.238548, 0.375767, 0.606271, 0.992302, 1.63596, 2.70877", \
            "0.0803724, 0.262439, 0.38329, 0.606744, 0.992884, 1.63635, 2.70889", \
            "0.124713, 0.343194, 0.439633, 0.631148, 0.99412, 1.63632, 2.70903", \
            "0.206049, 0.495136, 0.604444, 0.758389, 1.06194, 1.64666, 2.70889", \
            "0.357958, 0.736425, 0.89788, 1.08325, 1.34712, 1.8239, 2.7596" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0474699, 0.145958, 0.213429, 0.324889, 0.511422, 0.822239, 1.34022", \
            "0.0773797, 0.176111, 0.243541, 0.354992, 0.541474, 0.852269, 1.37024", \
            "0.0966785, 0.196039, 0.263515, 0.374869, 0.56132, 0.87209, 1.39004", \
            "0.121813, 0.223611, 0.290717, 0.402014, 0.588298, 0.899009, 1.41691", \
            "0.152766, 0.259545, 0.326867, 0.438184, 0.623985, 0.934415, 1.45216", \
            "0.187996, 0.30652, 0.373751, 0.484876, 0.671103, 0.981233, 1.49846", \
            "0.223556, 0.36658, 0.435263, 0.547505, 0.734355, 1.04456, 1.56191" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0277967, 0.153055, 0.242875, 0.391395, 0.640015, 1.05432, 1.74477", \
            "0.0287548, 0.15382, 0.243238, 0.391712, 0.640195, 1.05444, 1.74483", \
            "0.0307139, 0.153592, 0.243651, 0.392387, 0.640604, 1.05468, 1.74495", \
            "0.0358439, 0.153215, 0.242872, 0.392654, 0.641368, 1.05547, 1.74528", \
            "0.0453454, 0.154559, 0.244365, 0.392097, 0.641057, 1.05476, 1.74546", \
            "0.0613021, 0.159947, 0.246776, 0.394184, 0.640817, 1.05427, 1.74457", \
            "0.0868412, 0.176386, 0.256983, 0.400522, 0.64547, 1.05632, 1.74492" \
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
            "0.00359805, 0.0345032, 0.0499355, 0.0760267, 0.120789, 0.196163, 0.322291", \
            "0.00498994, 0.0369609, 0.0548952, 0.0805496, 0.123812, 0.198074, 0.323459", \
            "0.0050715, 0.0370805, 0.056826, 0.0837923, 0.126465, 0.199715, 0.324477", \
            "0.00507725, 0.0370853, 0.057755, 0.0873242, 0.13091, 0.202873, 0.326226", \
            "0.00502762, 0.0369497, 0.0579968, 0.0898467, 0.135723, 0.20787, 0.329853", \
            "0.00493654, 0.0364466, 0.057578, 0.0908734, 0.140551, 0.213468, 0.334892", \
            "0.00481581, 0.0359884, 0.0570005, 0.0905216, 0.142838, 0.220527, 0.341177" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0455867, 0.351199, 0.56746, 0.925122, 1.524, 2.52213, 4.18569", \
            "0.0652301, 0.351023, 0.567183, 0.924987, 1.52389, 2.52208, 4.18565", \
            "0.0823032, 0.351366, 0.566389, 0.924636, 1.52368, 2.52192, 4.18558", \
            "0.105754, 0.354228, 0.566316, 0.923301, 1.52317, 2.52164, 4.18524", \
            "0.137353, 0.362039, 0.568093, 0.922884, 1.52198, 2.52115, 4.18527", \
            "0.181372, 0.383276, 0.576436, 0.923304, 1.52129, 2.52008, 4.18444", \
            "0.238208, 0.416777, 0.598714, 0.932194, 1.52182, 2.51899, 4.1835" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00693498, 0.0285281, 0.0443316, 0.0716442, 0.117252, 0.193167, 0.319634", \
            "0.00469151, 0.0301139, 0.0457395, 0.0713842, 0.117183, 0.193172, 0.319666", \
            "0.00427886, 0.0298325, 0.0461361, 0.0720064, 0.116812, 0.193187, 0.31971", \
            "0.00399763, 0.0293142, 0.0461233, 0.072993, 0.116751, 0.192779, 0.319843", \
            "0.00383707, 0.0287525, 0.0457387, 0.0733818, 0.118454, 0.192852, 0.319765", \
            "0.00375142, 0.0283248, 0.0453106, 0.0732464, 0.119349, 0.194986, 0.321024", \
            "0.00371374, 0.0280658, 0.0450115, 0.0729849, 0.119748, 0.196652, 0.32359" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0318425, 0.351004, 0.567264, 0.924928, 1.52381, 2.52194, 4.18549", \
            "0.0360963, 0.350179, 0.567043, 0.924704, 1.52371, 2.52188, 4.18545", \
            "0.0395331, 0.348904, 0.567294, 0.924524, 1.52345, 2.52173, 4.18536", \
            "0.0438201, 0.350176, 0.566276, 0.925132, 1.52322, 2.52136, 4.18508", \
            "0.0480341, 0.352456, 0.568083, 0.925737, 1.52459, 2.52189, 4.1851", \
            "0.0509965, 0.362774, 0.573613, 0.929704, 1.52692, 2.52326, 4.18601", \
            "0.0525549, 0.385584, 0.599506, 0.946114, 1.53717, 2.52918, 4.18799" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00495444, 0.00503578, 0.00504173, 0.00504519, 0.00504573, 0.00504522, 0.0050386", \
            "0.00484952, 0.00498444, 0.00501008, 0.0050289, 0.00504083, 0.00504752, 0.00504571", \
            "0.00485438, 0.00492208, 0.00500003, 0.00503349, 0.00505394, 0.00506662, 0.00506843", \
            "0.00498286, 0.00495213, 0.00493757, 0.00501255, 0.00507775, 0.00509163, 0.00509586", \
            "0.00555827, 0.00519511, 0.00509536, 0.00512377, 0.00513378, 0.00512484, 0.00511231", \
            "0.00717549, 0.00599041, 0.00576091, 0.00552299, 0.00539224, 0.00526928, 0.00518002", \
            "0.0107587, 0.00859408, 0.00791739, 0.00730055, 0.00670715, 0.00619664, 0.00581228" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00135265, 0.00140331, 0.00140709, 0.00140905, 0.00140998, 0.00141, 0.0014089", \
            "0.00123739, 0.0013494, 0.00136657, 0.00137866, 0.00138628, 0.00139051, 0.00139235", \
            "0.00124069, 0.0013307, 0.0013509, 0.00136745, 0.00137873, 0.00138587, 0.00138988", \
            "0.00138471, 0.00135304, 0.00136207, 0.00137272, 0.00138145, 0.00138779, 0.00139148", \
            "0.0019687, 0.00157333, 0.00151546, 0.00147675, 0.001449, 0.0014312, 0.00141784", \
            "0.00358008, 0.00242814, 0.00218066, 0.00196884, 0.00179756, 0.00166933, 0.0015757", \
            "0.00716039, 0.00497038, 0.00429837, 0.00365027, 0.00307381, 0.00259604, 0.00222324" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00631541, 0.00634067, 0.00634063, 0.0063399, 0.00633937, 0.00633649, 0.00633004", \
            "0.00626825, 0.0062657, 0.00626841, 0.0062696, 0.00626847, 0.00626678, 0.00626034", \
            "0.00636354, 0.00628157, 0.00633156, 0.00634319, 0.00634397, 0.00634228, 0.00633585", \
            "0.00662815, 0.00652726, 0.0064623, 0.00653236, 0.00656698, 0.00656888, 0.00656486", \
            "0.00726862, 0.00715052, 0.00705879, 0.00709321, 0.00713059, 0.00713007, 0.00712247", \
            "0.00868459, 0.00847333, 0.00845607, 0.00836373, 0.00839461, 0.00839048, 0.00838171", \
            "0.0116275, 0.0112592, 0.011207, 0.011194, 0.0111363, 0.0111045, 0.011091" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00650269, 0.00653247, 0.00653318, 0.00653386, 0.00653404, 0.00653376, 0.00653286", \
            "0.00643058, 0.00647078, 0.00647375, 0.00647638, 0.00647705, 0.00647718, 0.00647645", \
            "0.00650719, 0.0065448, 0.00654806, 0.00655199, 0.00655355, 0.0065532, 0.00655245", \
            "0.00672926, 0.00676635, 0.00677122, 0.00677397, 0.00677659, 0.0067777, 0.00677734", \
            "0.00727346, 0.00732523, 0.00732797, 0.00732816, 0.00733028, 0.00733195, 0.00733246", \
            "0.00851238, 0.00857563, 0.00858156, 0.00858481, 0.00858458, 0.00858747, 0.00859029", \
            "0.0111928, 0.0112757, 0.0112875, 0.0112932, 0.0112963, 0.0113011, 0.0113018" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00275198;
      rise_capacitance : 0.0027383;
      rise_capacitance_range (0.00273614, 0.00274052);
      fall_capacitance : 0.00276565;
      fall_capacitance_range (0.00276403, 0.00276691);
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00303118;
      rise_capacitance : 0.00305907;
      rise_capacitance_range (0.0023692, 0.00359138);
      fall_capacitance : 0.00300329;
      fall_capacitance_range (0.00241357, 0.00359159);
    }
  }
}
