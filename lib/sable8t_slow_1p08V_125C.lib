/* sable8t_slow_1p08V_125C: sable8t at slow_1p08V_125C, written by char/liberty.py from the project's ngspice runs */
/* run: python -m char, ngspice-45, on 2026-12-20 */
library (sable8t_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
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
    cell_leakage_power : 303.455;
    leakage_power () {
      value : 131.915;
      when : "!A";
    }
    leakage_power () {
      value : 474.996;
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
            "0.0257374, 0.123906, 0.191297, 0.302631, 0.488979, 0.799512, 1.31704", \
            "0.0537536, 0.158966, 0.226504, 0.33794, 0.524382, 0.834995, 1.35256", \
            "0.0700577, 0.194058, 0.26168, 0.37307, 0.559579, 0.870205, 1.38778", \
            "0.0912537, 0.264808, 0.33268, 0.444181, 0.630322, 0.94098, 1.4586", \
            "0.117273, 0.376219, 0.469488, 0.587014, 0.773212, 1.08361, 1.60106", \
            "0.146649, 0.528823, 0.670971, 0.845125, 1.05967, 1.36997, 1.88722", \
            "0.176051, 0.725088, 0.940752, 1.20694, 1.53493, 1.93479, 2.46046" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0172577, 0.155464, 0.251807, 0.41116, 0.677984, 1.12269, 1.86388", \
            "0.0336592, 0.155985, 0.252184, 0.411391, 0.678073, 1.12277, 1.86393", \
            "0.0496285, 0.159634, 0.252816, 0.411627, 0.678351, 1.12297, 1.86405", \
            "0.075641, 0.185281, 0.265882, 0.413986, 0.679325, 1.12326, 1.86431", \
            "0.115294, 0.264444, 0.324436, 0.445123, 0.685101, 1.1233, 1.86438", \
            "0.178124, 0.405028, 0.483179, 0.583159, 0.769891, 1.14894, 1.86425", \
            "0.282694, 0.622012, 0.743103, 0.88872, 1.07285, 1.35999, 1.95469" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239638, 0.107291, 0.164509, 0.259059, 0.417394, 0.681249, 1.12099", \
            "0.0521098, 0.143306, 0.200589, 0.295171, 0.453449, 0.717175, 1.1568", \
            "0.0690742, 0.179545, 0.236738, 0.331264, 0.489485, 0.753107, 1.19264", \
            "0.0931708, 0.250853, 0.309823, 0.404276, 0.562275, 0.825675, 1.26513", \
            "0.124491, 0.361705, 0.446803, 0.551254, 0.708885, 0.972069, 1.41146", \
            "0.164538, 0.518606, 0.648835, 0.807355, 1.00268, 1.26703, 1.70579", \
            "0.215771, 0.731573, 0.929928, 1.17398, 1.47325, 1.83756, 2.29572" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0137164, 0.123877, 0.200674, 0.327682, 0.540353, 0.894808, 1.48557", \
            "0.0293482, 0.124409, 0.201039, 0.327979, 0.540521, 0.894917, 1.48563", \
            "0.0446655, 0.129498, 0.202098, 0.328523, 0.540945, 0.895159, 1.48575", \
            "0.069591, 0.156276, 0.216638, 0.333083, 0.541781, 0.895806, 1.4862", \
            "0.109524, 0.235071, 0.279707, 0.368946, 0.551289, 0.895879, 1.48623", \
            "0.172639, 0.367302, 0.432809, 0.514029, 0.645988, 0.932278, 1.48708", \
            "0.276318, 0.578158, 0.680683, 0.802084, 0.951856, 1.15993, 1.60145" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00301431, 0.00324065, 0.00325598, 0.0032656, 0.00327143, 0.00327575, 0.00327786", \
            "0.00291172, 0.0030944, 0.00315013, 0.00319052, 0.00321633, 0.00323469, 0.00324652", \
            "0.00295026, 0.00303412, 0.00305712, 0.00311317, 0.00316123, 0.00318823, 0.00320763", \
            "0.00310407, 0.00299672, 0.00299996, 0.00299553, 0.00304996, 0.00309856, 0.00313416", \
            "0.00350647, 0.00324472, 0.0030135, 0.00295896, 0.00299265, 0.00302721, 0.00305525", \
            "0.00446299, 0.00370208, 0.00364473, 0.00326619, 0.00315776, 0.00312968, 0.00312209", \
            "0.0065776, 0.00496702, 0.00456829, 0.00420659, 0.00385948, 0.00358516, 0.00342422" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000394703, -0.000178311, -0.000165157, -0.000156684, -0.000151067, -0.000148013, -0.000146354", \
            "-0.00053659, -0.000280705, -0.000235441, -0.000202565, -0.000180642, -0.000166507, -0.000157543", \
            "-0.000497422, -0.000333456, -0.00028019, -0.000235672, -0.000202704, -0.000180864, -0.000167025", \
            "-0.00033636, -0.000360759, -0.000316323, -0.000270826, -0.000231025, -0.000200515, -0.000179744", \
            "8.96765e-05, -0.000243558, -0.000263697, -0.00025542, -0.00023522, -0.000209967, -0.000188456", \
            "0.00107674, 0.000245417, 9.62897e-05, -1.9821e-05, -9.41998e-05, -0.000131147, -0.000145401", \
            "0.00322602, 0.00162182, 0.00123216, 0.000865871, 0.000549708, 0.00030631, 0.000137817" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00299211;
      rise_capacitance : 0.00299194;
      rise_capacitance_range (0.00299017, 0.00299438);
      fall_capacitance : 0.00299229;
      fall_capacitance_range (0.00299012, 0.00299571);
    }
  }
  cell (sable8t_tiehi) {
    area : 3.2256;
    cell_leakage_power : 1.52081;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (sable8t_tielo) {
    area : 3.2256;
    cell_leakage_power : 1.67905;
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
    cell_leakage_power : 1176.38;
    leakage_power () {
      value : 1046.58;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1314.99;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1346.79;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1409.59;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1141.18;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1615.2;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 634.143;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 902.55;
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
            "0.0960638, 0.211509, 0.289787, 0.419091, 0.635543, 0.996292, 1.59755", \
            "0.130802, 0.24621, 0.324603, 0.453927, 0.67043, 1.0312, 1.63246", \
            "0.166546, 0.281882, 0.360494, 0.489896, 0.706406, 1.0672, 1.66846", \
            "0.222989, 0.339593, 0.418185, 0.547777, 0.764449, 1.12521, 1.72648", \
            "0.300056, 0.421083, 0.499919, 0.62918, 0.845882, 1.20662, 1.80792", \
            "0.398008, 0.531974, 0.610409, 0.739683, 0.956495, 1.31723, 1.91833", \
            "0.517128, 0.680938, 0.759529, 0.888952, 1.10519, 1.46597, 2.06745" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0230393, 0.18145, 0.293298, 0.478352, 0.788233, 1.30471, 2.16551", \
            "0.023153, 0.181913, 0.293614, 0.47851, 0.788347, 1.30478, 2.16555", \
            "0.0240193, 0.182742, 0.294287, 0.47901, 0.788498, 1.30485, 2.16565", \
            "0.0291846, 0.183555, 0.29506, 0.480136, 0.789423, 1.30542, 2.16574", \
            "0.0401158, 0.184971, 0.295608, 0.480596, 0.78962, 1.3052, 2.16593", \
            "0.0587859, 0.189217, 0.299506, 0.483068, 0.790971, 1.30627, 2.16614", \
            "0.0869493, 0.205841, 0.307516, 0.48627, 0.793688, 1.30869, 2.16803" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.102861, 0.190514, 0.247847, 0.342478, 0.50083, 0.764693, 1.20444", \
            "0.134703, 0.222434, 0.279821, 0.37445, 0.532805, 0.796662, 1.23639", \
            "0.169823, 0.257768, 0.315333, 0.409928, 0.568261, 0.832098, 1.27184", \
            "0.226624, 0.317793, 0.375266, 0.470026, 0.628394, 0.892125, 1.3318", \
            "0.303961, 0.40137, 0.459263, 0.55453, 0.71276, 0.976459, 1.41606", \
            "0.403319, 0.514813, 0.572602, 0.667627, 0.826354, 1.0907, 1.52989", \
            "0.527267, 0.667531, 0.727819, 0.822799, 0.981275, 1.24501, 1.68507" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0208445, 0.12743, 0.203955, 0.330886, 0.543535, 0.897977, 1.48873", \
            "0.0209851, 0.128084, 0.204397, 0.331177, 0.543714, 0.898057, 1.48878", \
            "0.0216708, 0.12843, 0.205173, 0.331534, 0.543904, 0.898281, 1.48888", \
            "0.0270713, 0.129341, 0.205892, 0.333487, 0.545241, 0.898842, 1.48938", \
            "0.0371578, 0.133424, 0.207914, 0.334965, 0.546219, 0.899079, 1.48938", \
            "0.0549687, 0.140976, 0.212994, 0.338388, 0.548607, 0.901444, 1.49066", \
            "0.0824028, 0.163547, 0.226468, 0.345279, 0.552584, 0.90528, 1.494" \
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
            "0.100647, 0.216005, 0.294314, 0.423654, 0.640139, 1.00091, 1.60219", \
            "0.132478, 0.24786, 0.326212, 0.455578, 0.672086, 1.03286, 1.63415", \
            "0.167395, 0.282717, 0.361298, 0.490635, 0.707257, 1.06804, 1.66932", \
            "0.223453, 0.339858, 0.418475, 0.548152, 0.764697, 1.1255, 1.72676", \
            "0.300115, 0.420891, 0.499687, 0.62883, 0.845512, 1.20624, 1.80756", \
            "0.397665, 0.531424, 0.609685, 0.739113, 0.955555, 1.31616, 1.91723", \
            "0.516005, 0.679941, 0.758372, 0.887726, 1.10383, 1.46442, 2.06566" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0230879, 0.181452, 0.293301, 0.478351, 0.788233, 1.30471, 2.16551", \
            "0.0232466, 0.181906, 0.29363, 0.478464, 0.788314, 1.30477, 2.16555", \
            "0.0240676, 0.182421, 0.294371, 0.478995, 0.788551, 1.30493, 2.16563", \
            "0.0291218, 0.183393, 0.295336, 0.479836, 0.78927, 1.30542, 2.1659", \
            "0.0400258, 0.184782, 0.295463, 0.479963, 0.789587, 1.30543, 2.16582", \
            "0.0590411, 0.189331, 0.299169, 0.481843, 0.790712, 1.30624, 2.16614", \
            "0.0872468, 0.205704, 0.307011, 0.485808, 0.793235, 1.30819, 2.16763" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0957098, 0.183311, 0.240652, 0.335289, 0.493652, 0.757521, 1.19726", \
            "0.130431, 0.218165, 0.275519, 0.370165, 0.528529, 0.792389, 1.23213", \
            "0.166011, 0.254011, 0.311567, 0.406104, 0.564473, 0.828342, 1.26809", \
            "0.222579, 0.313655, 0.371124, 0.46598, 0.624254, 0.887931, 1.32763", \
            "0.299833, 0.397147, 0.454906, 0.549983, 0.708131, 0.971894, 1.41143", \
            "0.399512, 0.510849, 0.568615, 0.663281, 0.821859, 1.08585, 1.525", \
            "0.523577, 0.663855, 0.724068, 0.818939, 0.977379, 1.24066, 1.68045" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0208298, 0.127419, 0.20395, 0.330886, 0.543534, 0.897977, 1.48873", \
            "0.0209721, 0.127952, 0.204271, 0.331167, 0.543713, 0.898066, 1.48878", \
            "0.0217949, 0.128247, 0.205241, 0.331714, 0.544075, 0.898222, 1.48896", \
            "0.0270962, 0.129493, 0.205909, 0.333396, 0.545263, 0.899019, 1.48938", \
            "0.0374212, 0.13261, 0.207478, 0.333844, 0.545717, 0.89887, 1.48934", \
            "0.0550683, 0.140829, 0.212676, 0.337305, 0.547851, 0.901257, 1.49039", \
            "0.0824343, 0.163075, 0.225857, 0.344888, 0.552438, 0.904285, 1.49327" \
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
            "0.138271, 0.253616, 0.331935, 0.461282, 0.677771, 1.03855, 1.63983", \
            "0.174649, 0.290142, 0.368413, 0.497727, 0.714181, 1.07494, 1.67624", \
            "0.208222, 0.323749, 0.402127, 0.531367, 0.747874, 1.10858, 1.70985", \
            "0.257938, 0.373352, 0.451778, 0.581456, 0.797815, 1.15844, 1.75962", \
            "0.327347, 0.442777, 0.521227, 0.650545, 0.867248, 1.22794, 1.82913", \
            "0.421152, 0.536688, 0.615264, 0.744716, 0.961123, 1.32181, 1.92304", \
            "0.545723, 0.661344, 0.739863, 0.869315, 1.0859, 1.44664, 2.04788" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0231328, 0.181452, 0.293297, 0.478354, 0.788231, 1.30471, 2.16551", \
            "0.0231326, 0.181721, 0.293591, 0.478554, 0.788338, 1.30477, 2.16554", \
            "0.0231445, 0.182897, 0.294369, 0.478981, 0.788524, 1.30494, 2.1656", \
            "0.0231462, 0.18333, 0.296119, 0.480101, 0.789423, 1.30541, 2.16595", \
            "0.0232417, 0.182161, 0.295078, 0.480146, 0.789375, 1.30541, 2.16595", \
            "0.0237246, 0.18339, 0.296118, 0.480168, 0.788704, 1.30535, 2.16594", \
            "0.0245216, 0.182756, 0.295755, 0.480246, 0.789247, 1.30533, 2.1659" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.144788, 0.23243, 0.289786, 0.384429, 0.542794, 0.806665, 1.24641", \
            "0.180274, 0.267948, 0.325341, 0.419952, 0.578316, 0.842179, 1.28191", \
            "0.212973, 0.300701, 0.358034, 0.452774, 0.611093, 0.874941, 1.31467", \
            "0.259968, 0.347692, 0.405188, 0.499956, 0.658179, 0.922013, 1.36173", \
            "0.322238, 0.410074, 0.467651, 0.562083, 0.720587, 0.984433, 1.42412", \
            "0.400392, 0.488423, 0.545821, 0.640489, 0.799027, 1.06275, 1.50248", \
            "0.493884, 0.582296, 0.639707, 0.734487, 0.892881, 1.15677, 1.59643" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0208702, 0.127426, 0.203952, 0.330886, 0.543534, 0.897976, 1.48873", \
            "0.0209469, 0.128063, 0.204344, 0.331148, 0.543715, 0.898063, 1.4888", \
            "0.0209562, 0.128072, 0.205037, 0.331823, 0.543969, 0.898319, 1.48896", \
            "0.0209555, 0.128446, 0.205985, 0.333454, 0.544957, 0.899006, 1.48936", \
            "0.0210579, 0.128199, 0.204552, 0.332425, 0.544934, 0.898994, 1.48938", \
            "0.0214136, 0.128323, 0.2055, 0.333324, 0.544276, 0.89885, 1.48915", \
            "0.022332, 0.128038, 0.20488, 0.33327, 0.54466, 0.898694, 1.48931" \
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
            "0.106109, 0.221498, 0.299781, 0.429099, 0.645573, 1.00635, 1.60763", \
            "0.140164, 0.255629, 0.333934, 0.463231, 0.679681, 1.04044, 1.64171", \
            "0.169484, 0.284947, 0.363401, 0.49267, 0.709157, 1.06987, 1.67114", \
            "0.211906, 0.327483, 0.405984, 0.535597, 0.752079, 1.1127, 1.71397", \
            "0.268929, 0.384856, 0.463422, 0.592774, 0.809425, 1.17021, 1.77144", \
            "0.340755, 0.457865, 0.536312, 0.666032, 0.882408, 1.24326, 1.84447", \
            "0.426519, 0.546555, 0.624924, 0.754301, 0.970869, 1.33174, 1.93295" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0229454, 0.181451, 0.293302, 0.478351, 0.788233, 1.30471, 2.16551", \
            "0.023015, 0.181809, 0.29358, 0.478554, 0.788351, 1.30476, 2.16555", \
            "0.0233018, 0.182885, 0.293911, 0.479027, 0.788479, 1.30494, 2.16561", \
            "0.0241279, 0.182436, 0.29599, 0.480076, 0.789441, 1.30539, 2.16575", \
            "0.0261158, 0.18328, 0.294594, 0.47962, 0.789206, 1.30543, 2.16595", \
            "0.029994, 0.182601, 0.295495, 0.479731, 0.789208, 1.30532, 2.16594", \
            "0.0366326, 0.183497, 0.295137, 0.479698, 0.789077, 1.30544, 2.16577" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.104886, 0.192497, 0.249828, 0.344469, 0.502822, 0.766693, 1.20644", \
            "0.139709, 0.227392, 0.28469, 0.379334, 0.537687, 0.801551, 1.24129", \
            "0.169449, 0.257184, 0.314675, 0.409248, 0.567601, 0.831412, 1.27115", \
            "0.214102, 0.302289, 0.359781, 0.454543, 0.612924, 0.876718, 1.31638", \
            "0.27739, 0.36654, 0.423955, 0.518746, 0.677131, 0.94094, 1.38064", \
            "0.362697, 0.4541, 0.511554, 0.606301, 0.764575, 1.02841, 1.46808", \
            "0.474802, 0.570458, 0.628118, 0.722712, 0.881054, 1.14471, 1.58407" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207486, 0.127426, 0.203954, 0.330885, 0.543535, 0.897977, 1.48873", \
            "0.0208684, 0.128056, 0.204296, 0.331144, 0.543715, 0.898087, 1.48877", \
            "0.0210338, 0.12848, 0.20535, 0.331539, 0.544008, 0.898272, 1.48888", \
            "0.0217244, 0.128431, 0.205728, 0.333493, 0.54511, 0.899023, 1.48936", \
            "0.0236134, 0.128491, 0.205112, 0.332713, 0.54505, 0.899073, 1.48937", \
            "0.0273275, 0.129037, 0.205637, 0.333264, 0.544495, 0.898926, 1.48932", \
            "0.0337377, 0.13134, 0.206551, 0.333779, 0.545342, 0.899086, 1.4893" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000411915, -0.000144694, -0.000133786, -0.000132382, -0.000135406, -0.000138646, -0.000141171", \
            "-0.000553062, -0.000325783, -0.000294463, -0.000279775, -0.000272647, -0.000271567, -0.000273002", \
            "-0.000544507, -0.000343575, -0.000310743, -0.000274023, -0.000254367, -0.000243567, -0.000240673", \
            "-0.000390121, -0.000236385, -0.000196965, -0.000173745, -0.000120609, -9.25287e-05, -7.88088e-05", \
            "4.29037e-05, 0.000190864, 9.72277e-05, 0.000183628, 0.000274348, 0.000318628, 0.000342118", \
            "0.00104522, 0.0010796, 0.00109731, 0.00115693, 0.00117442, 0.00123922, 0.00127684", \
            "0.0031841, 0.00306064, 0.00304866, 0.00309898, 0.00318841, 0.00321649, 0.00325746" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00865659, 0.00887446, 0.00888096, 0.00888285, 0.00888291, 0.00888255, 0.00888183", \
            "0.00860789, 0.00882376, 0.00883488, 0.00884045, 0.00884247, 0.00884267, 0.00884224", \
            "0.00861946, 0.00884493, 0.00886775, 0.0088795, 0.00888931, 0.00889265, 0.00889386", \
            "0.00875087, 0.00896634, 0.00900185, 0.00902886, 0.0090439, 0.00905315, 0.0090578", \
            "0.00913074, 0.00930272, 0.00934167, 0.00937844, 0.00940244, 0.00941997, 0.00943061", \
            "0.0100622, 0.0101423, 0.0101842, 0.0102254, 0.0102558, 0.010282, 0.010298", \
            "0.0121303, 0.0120615, 0.0120941, 0.0121311, 0.0121674, 0.0121979, 0.0122227" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00135201, 0.00160215, 0.00161673, 0.00162289, 0.0016244, 0.0016244, 0.00162295", \
            "0.00122598, 0.00144629, 0.00147761, 0.00149456, 0.00150331, 0.00150547, 0.00150619", \
            "0.00122917, 0.00143342, 0.00145782, 0.00149552, 0.00151614, 0.00152802, 0.00153308", \
            "0.00137464, 0.00152874, 0.00156416, 0.00158836, 0.00164117, 0.00167033, 0.00168405", \
            "0.00180062, 0.00194662, 0.00185449, 0.00193927, 0.00203053, 0.00207373, 0.0020983", \
            "0.00279492, 0.00283097, 0.00288195, 0.00291219, 0.00292482, 0.0029907, 0.00302832", \
            "0.00493366, 0.00480942, 0.00479559, 0.00484624, 0.0049348, 0.00496288, 0.00500385" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00705164, 0.00726251, 0.00727011, 0.00727327, 0.00727485, 0.00727533, 0.00727523", \
            "0.00692001, 0.00713266, 0.00714505, 0.00715254, 0.00715571, 0.00715776, 0.00715821", \
            "0.00691328, 0.00713639, 0.00715978, 0.00717342, 0.00718524, 0.00718999, 0.00719216", \
            "0.00702974, 0.00724377, 0.00727999, 0.00730739, 0.00732326, 0.00733358, 0.00733937", \
            "0.00740041, 0.00757017, 0.00760886, 0.00764675, 0.00767142, 0.00768819, 0.00770067", \
            "0.00832574, 0.00840493, 0.00844864, 0.00849005, 0.00851932, 0.00854595, 0.00856268", \
            "0.0103914, 0.0103221, 0.0103529, 0.0103925, 0.0104287, 0.0104588, 0.0104841" \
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
            "0.00147183, 0.00171948, 0.00173492, 0.00174183, 0.00174432, 0.00174432, 0.00174284", \
            "0.00133365, 0.00156837, 0.00159061, 0.00160012, 0.00160379, 0.00160487, 0.00160448", \
            "0.00132381, 0.00154837, 0.00155938, 0.00158044, 0.00158962, 0.00159286, 0.00159356", \
            "0.00138622, 0.0016195, 0.00163678, 0.00160805, 0.00163256, 0.00164444, 0.0016495", \
            "0.0016071, 0.00183746, 0.00176888, 0.00181036, 0.00185561, 0.00187181, 0.001878", \
            "0.00219059, 0.00242244, 0.00242655, 0.00244124, 0.00243562, 0.0024637, 0.00247323", \
            "0.00355924, 0.00375192, 0.0037544, 0.0037868, 0.0038408, 0.00384296, 0.00385153" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0122753, 0.0124889, 0.0124988, 0.0125031, 0.0125054, 0.0125059, 0.0125059", \
            "0.0121525, 0.0123664, 0.0123751, 0.0123802, 0.012383, 0.0123841, 0.0123831", \
            "0.0121541, 0.0123684, 0.0123805, 0.0123831, 0.0123858, 0.0123866, 0.0123868", \
            "0.0122096, 0.0124253, 0.0124363, 0.0124431, 0.0124427, 0.0124428, 0.0124432", \
            "0.0124191, 0.0126377, 0.0126504, 0.0126613, 0.012662, 0.0126633, 0.0126649", \
            "0.0129736, 0.0131993, 0.0132185, 0.013231, 0.0132322, 0.0132352, 0.0132366", \
            "0.0142965, 0.0145264, 0.0145498, 0.0145668, 0.0145739, 0.014579, 0.0145804" \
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
            "0.00561585, 0.00587024, 0.0058806, 0.00588395, 0.00588406, 0.00588406, 0.00588251", \
            "0.00539116, 0.00562455, 0.00564755, 0.0056563, 0.00565825, 0.00565933, 0.00565779", \
            "0.00534407, 0.00556905, 0.00558331, 0.00560718, 0.00561711, 0.00562035, 0.00562207", \
            "0.00538873, 0.00560267, 0.00560861, 0.00561854, 0.00565256, 0.0056666, 0.00567269", \
            "0.00562689, 0.00584216, 0.0057779, 0.00582736, 0.00589519, 0.00591895, 0.00592834", \
            "0.00628159, 0.00644523, 0.00645798, 0.00653865, 0.00653703, 0.00658131, 0.0065973", \
            "0.00782194, 0.00796998, 0.00793466, 0.0080027, 0.00809504, 0.00812204, 0.00813708" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0063761, 0.00658658, 0.0065926, 0.00659561, 0.0065962, 0.0065967, 0.00659651", \
            "0.00613073, 0.00633914, 0.00634696, 0.00635181, 0.00635364, 0.00635408, 0.00635412", \
            "0.00608625, 0.00630301, 0.00631365, 0.00631656, 0.00631951, 0.00632035, 0.00632133", \
            "0.00613199, 0.00635985, 0.00637824, 0.00638696, 0.00638989, 0.00639206, 0.0063939", \
            "0.00637587, 0.00660972, 0.00663325, 0.00664857, 0.0066543, 0.00665899, 0.00666138", \
            "0.00704711, 0.00727156, 0.00730612, 0.0073292, 0.00734215, 0.00735127, 0.00735527", \
            "0.00860431, 0.00880867, 0.00884935, 0.00888016, 0.00889888, 0.00891342, 0.00892142" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00818669;
      rise_capacitance : 0.00818324;
      rise_capacitance_range (0.00817623, 0.00819131);
      fall_capacitance : 0.00819014;
      fall_capacitance_range (0.008179, 0.00820017);
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00765105;
      rise_capacitance : 0.00765024;
      rise_capacitance_range (0.00764622, 0.00765519);
      fall_capacitance : 0.00765186;
      fall_capacitance_range (0.00764457, 0.00765807);
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0040559;
      rise_capacitance : 0.00405579;
      rise_capacitance_range (0.00327828, 0.00483206);
      fall_capacitance : 0.004056;
      fall_capacitance_range (0.00327887, 0.00483206);
    }
  }
  cell (sable8t_einvn_1) {
    area : 8.064;
    cell_leakage_power : 369.627;
    leakage_power () {
      value : 176.2;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 303.08;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 624.367;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 374.863;
      when : "A&TE_B";
    }
    pin (Z) {
      direction : "output";
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.00206739;
      rise_capacitance : 0.00206714;
      fall_capacitance : 0.00206764;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0664479, 0.295071, 0.452696, 0.71312, 1.14897, 1.87523, 3.08554", \
            "0.0955125, 0.325002, 0.482762, 0.743288, 1.17921, 1.90552, 3.11586", \
            "0.11971, 0.352341, 0.510201, 0.770788, 1.20678, 1.93312, 3.14348", \
            "0.154864, 0.406518, 0.564892, 0.825585, 1.26177, 1.98816, 3.19855", \
            "0.200967, 0.512806, 0.672215, 0.933193, 1.3694, 2.09596, 3.3065", \
            "0.257506, 0.683784, 0.875935, 1.14769, 1.58474, 2.31167, 3.52243", \
            "0.32959, 0.926277, 1.18467, 1.53093, 2.01396, 2.74378, 3.95525" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0549468, 0.36591, 0.58251, 0.940642, 1.54018, 2.53925, 4.20418", \
            "0.0566716, 0.36623, 0.582696, 0.940771, 1.54025, 2.53927, 4.2042", \
            "0.0663381, 0.367019, 0.583155, 0.940984, 1.54035, 2.53939, 4.20427", \
            "0.08915, 0.369707, 0.584442, 0.941824, 1.54094, 2.53969, 4.20441", \
            "0.132839, 0.400856, 0.597072, 0.942698, 1.54065, 2.5396, 4.20445", \
            "0.204225, 0.505971, 0.676183, 0.98607, 1.54959, 2.5397, 4.20437", \
            "0.310983, 0.70417, 0.892198, 1.17522, 1.66807, 2.57958, 4.20446" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0546408, 0.217946, 0.330242, 0.515736, 0.826152, 1.34338, 2.20532", \
            "0.0842946, 0.24888, 0.361277, 0.546865, 0.857319, 1.37458, 2.23654", \
            "0.108951, 0.279153, 0.391746, 0.577418, 0.887897, 1.4052, 2.26719", \
            "0.146199, 0.34007, 0.453235, 0.639145, 0.949876, 1.46729, 2.32933", \
            "0.197254, 0.455753, 0.574521, 0.76115, 1.07209, 1.58961, 2.45171", \
            "0.26357, 0.636301, 0.792067, 1.00294, 1.31627, 1.83453, 2.69705", \
            "0.353709, 0.896806, 1.11931, 1.40559, 1.7883, 2.3241, 3.18804" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0394813, 0.25298, 0.401375, 0.646666, 1.05726, 1.74146, 2.88164", \
            "0.0419742, 0.253347, 0.401675, 0.646797, 1.05737, 1.74151, 2.88168", \
            "0.0521646, 0.2544, 0.402153, 0.647279, 1.05763, 1.74162, 2.88176", \
            "0.0741125, 0.260694, 0.403943, 0.647964, 1.05801, 1.74208, 2.882", \
            "0.116083, 0.300541, 0.426728, 0.654048, 1.05839, 1.74199, 2.882", \
            "0.186787, 0.410218, 0.523031, 0.715685, 1.0811, 1.7425, 2.88206", \
            "0.293506, 0.607244, 0.739176, 0.931259, 1.23811, 1.81926, 2.8922" \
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
            "0.03909, 0.265134, 0.422791, 0.683235, 1.1191, 1.84537, 3.05569", \
            "0.0686593, 0.295264, 0.45289, 0.713322, 1.14917, 1.87543, 3.08575", \
            "0.0877559, 0.325476, 0.483061, 0.743449, 1.17925, 1.90549, 3.11579", \
            "0.110006, 0.386246, 0.543847, 0.804074, 1.23978, 1.96593, 3.17619", \
            "0.126633, 0.507542, 0.665756, 0.925677, 1.3611, 2.08707, 3.29724", \
            "0.112115, 0.686939, 0.89746, 1.16941, 1.60412, 2.32956, 3.53934", \
            "0.00379453, 0.892883, 1.20899, 1.59847, 2.09193, 2.81617, 4.02465" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040388, 0.365843, 0.58251, 0.940642, 1.54018, 2.53925, 4.20418", \
            "0.049551, 0.366019, 0.5827, 0.94075, 1.54025, 2.53928, 4.2042", \
            "0.0674778, 0.366603, 0.583054, 0.941047, 1.54043, 2.53938, 4.20427", \
            "0.0981173, 0.374536, 0.583933, 0.941863, 1.54086, 2.53967, 4.20445", \
            "0.150406, 0.430152, 0.607706, 0.942892, 1.54084, 2.53957, 4.20437", \
            "0.241284, 0.597173, 0.735332, 1.01048, 1.55205, 2.53959, 4.20439", \
            "0.409196, 0.889332, 1.06572, 1.2974, 1.72892, 2.59173, 4.20444" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.073578, 0.236829, 0.349085, 0.534554, 0.844965, 1.3622, 2.22418", \
            "0.108128, 0.271344, 0.383589, 0.569053, 0.879449, 1.39667, 2.25865", \
            "0.136524, 0.300024, 0.412242, 0.597673, 0.908002, 1.42522, 2.28719", \
            "0.176595, 0.341262, 0.453502, 0.638805, 0.949051, 1.46609, 2.32803", \
            "0.228084, 0.397153, 0.509141, 0.693889, 1.00389, 1.5208, 2.3826", \
            "0.289216, 0.468673, 0.580365, 0.765461, 1.07459, 1.59095, 2.45235", \
            "0.355728, 0.559332, 0.670839, 0.855491, 1.16505, 1.68117, 2.54134" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0441968, 0.252992, 0.401372, 0.646667, 1.05726, 1.74146, 2.88164", \
            "0.0450179, 0.253464, 0.401624, 0.646823, 1.05736, 1.74152, 2.88167", \
            "0.0464524, 0.254386, 0.402307, 0.647271, 1.05765, 1.74168, 2.88175", \
            "0.051204, 0.253763, 0.403297, 0.648445, 1.05801, 1.7421, 2.88201", \
            "0.0622498, 0.253734, 0.402196, 0.64759, 1.05817, 1.74205, 2.88202", \
            "0.0823988, 0.257858, 0.403705, 0.646698, 1.05712, 1.74123, 2.88192", \
            "0.115382, 0.269547, 0.409273, 0.650229, 1.05808, 1.74096, 2.88075" \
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
            "0.00279557, 0.0324374, 0.0496062, 0.0762177, 0.120853, 0.196134, 0.322201", \
            "0.00432032, 0.0318805, 0.0515337, 0.0800154, 0.124192, 0.198236, 0.323507", \
            "0.00450133, 0.0322729, 0.0517862, 0.0821919, 0.127187, 0.200272, 0.324792", \
            "0.00457423, 0.0327104, 0.0520367, 0.0833149, 0.130811, 0.204255, 0.327058", \
            "0.00458967, 0.0328445, 0.052232, 0.0837536, 0.133932, 0.209195, 0.331687", \
            "0.00455334, 0.0327269, 0.0523201, 0.0836787, 0.135114, 0.215064, 0.3378", \
            "0.00449676, 0.0325203, 0.0520268, 0.0836321, 0.135697, 0.2182, 0.345624" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0659758, 0.353112, 0.569255, 0.926917, 1.52579, 2.52393, 4.18748", \
            "0.0915153, 0.355087, 0.569128, 0.926781, 1.5257, 2.52385, 4.18744", \
            "0.111228, 0.358237, 0.569723, 0.926383, 1.5255, 2.52371, 4.18738", \
            "0.140678, 0.369896, 0.571581, 0.925713, 1.52499, 2.52343, 4.18709", \
            "0.183849, 0.390807, 0.583089, 0.928157, 1.52411, 2.52297, 4.18702", \
            "0.241165, 0.427614, 0.606753, 0.935966, 1.52545, 2.52205, 4.18639", \
            "0.313795, 0.481159, 0.647857, 0.961383, 1.53096, 2.52221, 4.18537" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00750526, 0.0300623, 0.044775, 0.0714263, 0.11704, 0.192965, 0.319437", \
            "0.00518192, 0.0308523, 0.0470288, 0.0726482, 0.117008, 0.192996, 0.319502", \
            "0.00465691, 0.0303895, 0.046961, 0.0735417, 0.117028, 0.192993, 0.319527", \
            "0.00427808, 0.0297831, 0.0466362, 0.0738446, 0.118389, 0.192512, 0.319584", \
            "0.00404329, 0.0290976, 0.0460698, 0.0737027, 0.119235, 0.193694, 0.319122", \
            "0.00390696, 0.0285004, 0.0454302, 0.0732952, 0.119384, 0.195264, 0.320054", \
            "0.00383512, 0.0281067, 0.0449379, 0.0727412, 0.119172, 0.195796, 0.322372" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0318597, 0.352666, 0.56904, 0.926701, 1.52558, 2.52372, 4.18728", \
            "0.0401067, 0.34979, 0.568698, 0.92654, 1.52548, 2.52365, 4.18724", \
            "0.0430632, 0.348571, 0.56716, 0.926285, 1.52516, 2.52351, 4.18718", \
            "0.045863, 0.349416, 0.566036, 0.925827, 1.52507, 2.52317, 4.18695", \
            "0.0476727, 0.351034, 0.567036, 0.925058, 1.52606, 2.52381, 4.18686", \
            "0.0486458, 0.35314, 0.569809, 0.927837, 1.52625, 2.52515, 4.18785", \
            "0.0487383, 0.363411, 0.580906, 0.935992, 1.53169, 2.52809, 4.18966" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00399252, 0.00403199, 0.00403417, 0.00403493, 0.00403365, 0.00403182, 0.00402436", \
            "0.00390646, 0.00399972, 0.00401184, 0.00402016, 0.00402492, 0.00402525, 0.00401995", \
            "0.00388442, 0.00398431, 0.00400463, 0.00401975, 0.00402916, 0.00403272, 0.00402959", \
            "0.00388419, 0.0039497, 0.00399345, 0.0040265, 0.00404519, 0.00405415, 0.00405426", \
            "0.00398329, 0.00394279, 0.00399367, 0.00401861, 0.00403189, 0.00404193, 0.00404313", \
            "0.00443676, 0.00412213, 0.0040603, 0.00405188, 0.00403663, 0.00402721, 0.00401978", \
            "0.00574245, 0.00482544, 0.00463755, 0.00444649, 0.00429995, 0.00419761, 0.00412325" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00124861, 0.00127215, 0.00127352, 0.00127414, 0.00127416, 0.00127339, 0.00127157", \
            "0.00115769, 0.00123711, 0.00124626, 0.00125262, 0.00125602, 0.00125789, 0.00125752", \
            "0.00113297, 0.00121876, 0.00123261, 0.0012425, 0.00124939, 0.0012528, 0.00125366", \
            "0.00113642, 0.0012031, 0.00121964, 0.00123265, 0.00124299, 0.00124876, 0.00125179", \
            "0.00126037, 0.00122467, 0.00122961, 0.0012374, 0.00124449, 0.00124973, 0.00125223", \
            "0.00174782, 0.0014237, 0.0013706, 0.00133235, 0.00130627, 0.00128932, 0.00127663", \
            "0.00308076, 0.00218625, 0.00197028, 0.00178206, 0.00162704, 0.00150907, 0.00142303" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00518855, 0.00520067, 0.00519993, 0.00519897, 0.00519791, 0.00519501, 0.00518761", \
            "0.0050742, 0.00508179, 0.00508191, 0.00508117, 0.0050801, 0.0050772, 0.0050698", \
            "0.00508366, 0.0050789, 0.00508129, 0.00508205, 0.00508109, 0.00507819, 0.00507187", \
            "0.00514945, 0.00510282, 0.00511849, 0.00513351, 0.00513384, 0.00513202, 0.0051257", \
            "0.00534851, 0.00526848, 0.00529107, 0.00530975, 0.00530954, 0.00530554, 0.0053003", \
            "0.00584468, 0.00578321, 0.00572564, 0.00574022, 0.0057387, 0.0057336, 0.0057262", \
            "0.00695108, 0.00678333, 0.00677481, 0.00674029, 0.00672556, 0.00671934, 0.00670871" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00537082, 0.00538978, 0.00539029, 0.00539058, 0.00539004, 0.00538943, 0.00538805", \
            "0.00525119, 0.00527714, 0.00527902, 0.00528017, 0.00528064, 0.00528029, 0.00527913", \
            "0.00525227, 0.00528317, 0.00528423, 0.00528631, 0.0052865, 0.00528626, 0.00528448", \
            "0.00530521, 0.00533335, 0.00533574, 0.00533848, 0.0053408, 0.00533978, 0.00533907", \
            "0.00546945, 0.00550128, 0.00550437, 0.00550598, 0.00550807, 0.00550884, 0.00550736", \
            "0.00588857, 0.00592924, 0.00593233, 0.00593119, 0.00593309, 0.00593373, 0.005934", \
            "0.00685381, 0.0069026, 0.00690695, 0.00690775, 0.00691082, 0.00691223, 0.00691248" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00265048;
      rise_capacitance : 0.0026447;
      rise_capacitance_range (0.00264122, 0.00264721);
      fall_capacitance : 0.00265626;
      fall_capacitance_range (0.00265434, 0.00265756);
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002932;
      rise_capacitance : 0.00296308;
      rise_capacitance_range (0.00238384, 0.00346957);
      fall_capacitance : 0.00290093;
      fall_capacitance_range (0.00233079, 0.00346923);
    }
  }
}
