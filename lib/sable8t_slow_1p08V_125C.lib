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
      value : 1409.58;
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
      value : 634.138;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 902.544;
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
            "0.0959601, 0.211438, 0.289716, 0.419019, 0.63547, 0.996217, 1.59748", \
            "0.130691, 0.246135, 0.324527, 0.453872, 0.670344, 1.03112, 1.63238", \
            "0.166447, 0.281835, 0.360418, 0.489833, 0.706327, 1.06713, 1.66838", \
            "0.222893, 0.339581, 0.41816, 0.547742, 0.764419, 1.12518, 1.72645", \
            "0.299962, 0.421099, 0.499937, 0.62921, 0.84582, 1.20664, 1.80796", \
            "0.3979, 0.532097, 0.61043, 0.739786, 0.956604, 1.31737, 1.9184", \
            "0.51697, 0.681175, 0.759777, 0.889066, 1.10548, 1.46621, 2.06771" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228561, 0.181228, 0.293074, 0.478129, 0.78801, 1.30448, 2.16529", \
            "0.0230266, 0.181681, 0.293387, 0.478259, 0.788118, 1.30456, 2.16533", \
            "0.0238136, 0.18262, 0.2941, 0.478774, 0.788325, 1.3047, 2.16543", \
            "0.0290434, 0.183059, 0.294904, 0.479917, 0.789204, 1.3052, 2.16566", \
            "0.0399808, 0.184787, 0.295345, 0.480379, 0.789173, 1.30521, 2.16566", \
            "0.0585615, 0.189147, 0.298546, 0.482852, 0.790663, 1.30611, 2.16596", \
            "0.0866393, 0.205873, 0.307209, 0.486564, 0.793634, 1.30848, 2.1677" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.102754, 0.19048, 0.247805, 0.342443, 0.500793, 0.764656, 1.2044", \
            "0.134596, 0.222419, 0.279778, 0.374402, 0.532755, 0.796619, 1.23634", \
            "0.169708, 0.257758, 0.315287, 0.409873, 0.568218, 0.832066, 1.2718", \
            "0.22651, 0.317792, 0.375273, 0.47013, 0.628363, 0.892087, 1.33179", \
            "0.303866, 0.401429, 0.459312, 0.554602, 0.712831, 0.976513, 1.41612", \
            "0.40342, 0.514963, 0.572746, 0.667779, 0.826525, 1.09075, 1.52997", \
            "0.526899, 0.667818, 0.728123, 0.823129, 0.981613, 1.24527, 1.68531" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207455, 0.127284, 0.203804, 0.330739, 0.543386, 0.897828, 1.48858", \
            "0.0208436, 0.127728, 0.204253, 0.33102, 0.543563, 0.897921, 1.48863", \
            "0.0215561, 0.128136, 0.205205, 0.331467, 0.5439, 0.898183, 1.48878", \
            "0.0269065, 0.129044, 0.205806, 0.333159, 0.545087, 0.898596, 1.48921", \
            "0.0369561, 0.133283, 0.207732, 0.333845, 0.545728, 0.89894, 1.48917", \
            "0.054602, 0.140859, 0.212879, 0.338283, 0.548468, 0.901524, 1.49054", \
            "0.0820271, 0.163336, 0.225942, 0.344354, 0.552874, 0.905008, 1.49407" \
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
            "0.100558, 0.215949, 0.294256, 0.423595, 0.640078, 1.00085, 1.60213", \
            "0.132375, 0.247785, 0.326152, 0.455494, 0.672018, 1.03279, 1.63408", \
            "0.167296, 0.282666, 0.36119, 0.49058, 0.707151, 1.06797, 1.66927", \
            "0.223372, 0.339849, 0.418457, 0.547986, 0.764701, 1.12547, 1.72674", \
            "0.300033, 0.420991, 0.499714, 0.628837, 0.8455, 1.20635, 1.80756", \
            "0.397536, 0.531563, 0.609831, 0.739246, 0.955727, 1.31629, 1.91734", \
            "0.515864, 0.68021, 0.758648, 0.888005, 1.10416, 1.46469, 2.06594" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0229066, 0.181228, 0.293078, 0.478128, 0.78801, 1.30448, 2.16529", \
            "0.0230314, 0.181577, 0.293402, 0.478302, 0.788088, 1.30455, 2.16533", \
            "0.0238667, 0.182152, 0.294133, 0.478785, 0.788402, 1.30472, 2.16536", \
            "0.028988, 0.183366, 0.294916, 0.479985, 0.789175, 1.30519, 2.16566", \
            "0.0398298, 0.184302, 0.295213, 0.480357, 0.789235, 1.3052, 2.1657", \
            "0.0589351, 0.189198, 0.298931, 0.481622, 0.790586, 1.30594, 2.16591", \
            "0.0869468, 0.205592, 0.306679, 0.485835, 0.793274, 1.30796, 2.16741" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0956294, 0.183297, 0.240634, 0.335275, 0.493634, 0.757503, 1.19725", \
            "0.130342, 0.218128, 0.275498, 0.370145, 0.528508, 0.792375, 1.23211", \
            "0.165925, 0.253997, 0.311488, 0.406166, 0.564444, 0.828325, 1.26806", \
            "0.222519, 0.313661, 0.371125, 0.465895, 0.624258, 0.887969, 1.32761", \
            "0.299817, 0.397234, 0.454999, 0.550052, 0.708252, 0.971882, 1.4115", \
            "0.399422, 0.511, 0.568722, 0.663537, 0.821991, 1.08597, 1.52503", \
            "0.523284, 0.664161, 0.724437, 0.819263, 0.977647, 1.24103, 1.68074" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0206974, 0.127281, 0.203807, 0.330738, 0.543386, 0.897828, 1.48858", \
            "0.0208359, 0.127656, 0.204154, 0.331021, 0.543563, 0.897922, 1.48862", \
            "0.0216351, 0.128363, 0.204656, 0.331666, 0.543903, 0.898127, 1.48881", \
            "0.0270127, 0.129244, 0.205286, 0.333339, 0.545081, 0.898839, 1.48904", \
            "0.0370908, 0.132617, 0.207328, 0.333879, 0.545752, 0.898937, 1.48924", \
            "0.0548684, 0.140706, 0.212517, 0.337704, 0.547735, 0.901085, 1.49028", \
            "0.0824319, 0.163036, 0.226006, 0.344782, 0.552197, 0.904168, 1.49311" \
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
            "0.138599, 0.253974, 0.332295, 0.461641, 0.678128, 1.0389, 1.64019", \
            "0.174922, 0.290462, 0.368721, 0.498043, 0.71451, 1.07527, 1.67654", \
            "0.208626, 0.324096, 0.402502, 0.531882, 0.748286, 1.10904, 1.71028", \
            "0.258525, 0.373995, 0.45287, 0.582078, 0.798426, 1.15908, 1.76028", \
            "0.328213, 0.443738, 0.522122, 0.651462, 0.868018, 1.2288, 1.83004", \
            "0.422355, 0.537937, 0.616361, 0.746016, 0.962487, 1.32311, 1.92428", \
            "0.547358, 0.663023, 0.741518, 0.870987, 1.08767, 1.44831, 2.04952" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0229182, 0.181229, 0.293077, 0.478129, 0.78801, 1.30448, 2.16529", \
            "0.0229238, 0.181538, 0.293409, 0.478295, 0.788096, 1.30455, 2.16532", \
            "0.0229089, 0.182593, 0.294093, 0.478492, 0.7884, 1.30464, 2.16543", \
            "0.0229109, 0.183076, 0.29506, 0.479859, 0.789199, 1.3052, 2.16565", \
            "0.0230465, 0.181912, 0.294979, 0.479907, 0.788924, 1.3049, 2.16554", \
            "0.0234937, 0.183193, 0.29586, 0.479723, 0.788762, 1.30492, 2.16572", \
            "0.0244359, 0.181643, 0.295358, 0.480059, 0.789251, 1.30496, 2.16553" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.145184, 0.232897, 0.290245, 0.384891, 0.543252, 0.807122, 1.24687", \
            "0.180631, 0.268411, 0.325765, 0.420396, 0.57874, 0.842603, 1.28234", \
            "0.213434, 0.301243, 0.358708, 0.453306, 0.611646, 0.875482, 1.3152", \
            "0.260659, 0.348421, 0.405965, 0.500738, 0.658997, 0.922809, 1.36249", \
            "0.323208, 0.411125, 0.468681, 0.563122, 0.721569, 0.98546, 1.42517", \
            "0.40172, 0.489827, 0.547254, 0.641891, 0.800451, 1.06414, 1.50386", \
            "0.495624, 0.584123, 0.641515, 0.736241, 0.894724, 1.15857, 1.59828" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207783, 0.127276, 0.203808, 0.330739, 0.543385, 0.897828, 1.48858", \
            "0.020811, 0.127941, 0.204262, 0.331026, 0.543564, 0.897903, 1.48863", \
            "0.0208258, 0.127973, 0.205197, 0.331381, 0.543951, 0.898172, 1.48881", \
            "0.0208183, 0.12816, 0.205768, 0.332544, 0.545008, 0.898827, 1.48923", \
            "0.0209889, 0.127995, 0.20441, 0.332045, 0.544808, 0.898907, 1.48924", \
            "0.0212875, 0.128198, 0.204832, 0.333193, 0.544157, 0.898825, 1.4891", \
            "0.0222026, 0.12778, 0.204707, 0.332517, 0.544592, 0.898562, 1.48917" \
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
            "0.106014, 0.221439, 0.299724, 0.429042, 0.645515, 1.00628, 1.60756", \
            "0.14008, 0.255579, 0.333858, 0.463172, 0.67962, 1.04039, 1.64166", \
            "0.169428, 0.284939, 0.363412, 0.492649, 0.709132, 1.06987, 1.67111", \
            "0.211872, 0.327556, 0.406177, 0.535437, 0.751936, 1.11276, 1.71395", \
            "0.268996, 0.38496, 0.463553, 0.592873, 0.809627, 1.17028, 1.77153", \
            "0.340909, 0.458079, 0.536527, 0.666236, 0.882688, 1.24344, 1.84472", \
            "0.426787, 0.546891, 0.625238, 0.754617, 0.971239, 1.33209, 1.93332" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0227581, 0.181227, 0.293079, 0.478131, 0.78801, 1.30449, 2.16529", \
            "0.0228306, 0.181594, 0.293314, 0.478321, 0.788124, 1.30455, 2.16533", \
            "0.0230558, 0.182668, 0.293909, 0.478807, 0.788244, 1.30467, 2.16536", \
            "0.0239295, 0.182921, 0.295566, 0.480093, 0.788817, 1.30497, 2.16573", \
            "0.0258496, 0.183059, 0.293978, 0.479185, 0.789192, 1.30517, 2.16572", \
            "0.0298088, 0.182284, 0.294868, 0.479242, 0.788812, 1.30489, 2.16561", \
            "0.0364826, 0.183288, 0.294849, 0.479661, 0.788807, 1.30523, 2.16552" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.104817, 0.192493, 0.249817, 0.344455, 0.502818, 0.766688, 1.20643", \
            "0.139642, 0.227365, 0.284699, 0.379339, 0.537681, 0.801541, 1.24128", \
            "0.169406, 0.257184, 0.314668, 0.409246, 0.567615, 0.83145, 1.27118", \
            "0.214127, 0.302338, 0.35985, 0.454733, 0.612983, 0.876777, 1.31646", \
            "0.277421, 0.366664, 0.424135, 0.518928, 0.677195, 0.941088, 1.38073", \
            "0.362842, 0.454334, 0.511798, 0.60657, 0.764893, 1.02865, 1.46829", \
            "0.475047, 0.570828, 0.628525, 0.723105, 0.88145, 1.14504, 1.58446" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0206559, 0.127274, 0.203807, 0.330736, 0.543385, 0.897828, 1.48858", \
            "0.020722, 0.127911, 0.204193, 0.330946, 0.543566, 0.897925, 1.48864", \
            "0.0208692, 0.128292, 0.205181, 0.331483, 0.543969, 0.89809, 1.48878", \
            "0.0216445, 0.128292, 0.205721, 0.332761, 0.544961, 0.898567, 1.4892", \
            "0.0233517, 0.128424, 0.204854, 0.332369, 0.544894, 0.89864, 1.48911", \
            "0.0271478, 0.128876, 0.205486, 0.332404, 0.544376, 0.898509, 1.4892", \
            "0.0336458, 0.131178, 0.206057, 0.333646, 0.545214, 0.898863, 1.48906" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000431622, -0.000162729, -0.000151929, -0.000149985, -0.000152685, -0.000155925, -0.00015953", \
            "-0.000573886, -0.000344358, -0.000313038, -0.000298134, -0.000292086, -0.000291006, -0.000292441", \
            "-0.000564107, -0.000357722, -0.00032921, -0.000292598, -0.000272726, -0.000261926, -0.000260112", \
            "-0.000409614, -0.000258956, -0.000209924, -0.000192428, -0.000138968, -0.000110888, -9.71677e-05", \
            "2.37239e-05, 0.000171533, 7.70327e-05, 0.000164729, 0.000255989, 0.000300269, 0.00032268", \
            "0.00102607, 0.00106027, 0.00109601, 0.00113792, 0.0011539, 0.00122086, 0.00125524", \
            "0.00316615, 0.00303926, 0.00303008, 0.00308009, 0.00316897, 0.00319705, 0.0032391" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00864409, 0.00886451, 0.0088706, 0.008872, 0.00887193, 0.0088714, 0.00887079", \
            "0.00859461, 0.0088121, 0.00882332, 0.00882869, 0.00883086, 0.0088307, 0.00883055", \
            "0.00860687, 0.00883334, 0.00885568, 0.00886833, 0.0088786, 0.00888234, 0.0088828", \
            "0.00873708, 0.00895437, 0.00899017, 0.00901705, 0.00903179, 0.00904091, 0.00904547", \
            "0.00911906, 0.00929204, 0.00933095, 0.00936736, 0.00939266, 0.00940802, 0.00942029", \
            "0.0100497, 0.0101295, 0.0101739, 0.0102137, 0.0102434, 0.0102711, 0.0102873", \
            "0.0121203, 0.0120503, 0.0120815, 0.0121201, 0.0121566, 0.0121874, 0.0122109" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00131373, 0.00156597, 0.00157926, 0.00158531, 0.0015866, 0.0015866, 0.00158515", \
            "0.00118732, 0.00140849, 0.00144035, 0.00145687, 0.00146551, 0.00146875, 0.00146948", \
            "0.00119075, 0.00139627, 0.00142024, 0.00145804, 0.00147943, 0.00149023, 0.00149528", \
            "0.00133651, 0.00149062, 0.00153587, 0.00155099, 0.00160337, 0.00163145, 0.00164625", \
            "0.00176283, 0.0019113, 0.00181529, 0.00190245, 0.00199165, 0.00203701, 0.0020605", \
            "0.00275711, 0.00279263, 0.00284404, 0.00287406, 0.00288486, 0.00295182, 0.00298836", \
            "0.00489626, 0.00477054, 0.00475887, 0.00480931, 0.004897, 0.00492616, 0.00496605" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00706259, 0.00727589, 0.00728327, 0.0072865, 0.00728781, 0.00728827, 0.00728834", \
            "0.00693106, 0.00714508, 0.00715733, 0.00716445, 0.00716818, 0.00716941, 0.00716984", \
            "0.00692402, 0.00714821, 0.00717289, 0.00718658, 0.00719771, 0.00720235, 0.00720442", \
            "0.00704047, 0.00725448, 0.00729246, 0.00731884, 0.00733399, 0.00734516, 0.00735048", \
            "0.0074106, 0.00758094, 0.00762107, 0.00765834, 0.00768271, 0.00770158, 0.00771196", \
            "0.00833646, 0.00841636, 0.00845982, 0.00850127, 0.00853016, 0.00855731, 0.00857415", \
            "0.0104035, 0.0103334, 0.0103649, 0.0104038, 0.0104402, 0.0104704, 0.010495" \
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
            "0.00144909, 0.00169809, 0.00171429, 0.00172142, 0.0017238, 0.0017238, 0.00172124", \
            "0.00130512, 0.00154104, 0.00156426, 0.0015729, 0.00157679, 0.00157787, 0.0015764", \
            "0.0012941, 0.00152299, 0.00153141, 0.00155258, 0.00156046, 0.00156478, 0.00156548", \
            "0.00135438, 0.0015912, 0.00162824, 0.00157792, 0.00160232, 0.0016142, 0.00161926", \
            "0.00157473, 0.00180269, 0.00173638, 0.0017799, 0.00182429, 0.00184049, 0.00184776", \
            "0.00215718, 0.00239112, 0.00239091, 0.00240754, 0.0024043, 0.0024313, 0.00243975", \
            "0.00352307, 0.00371304, 0.00372729, 0.00375235, 0.00380732, 0.00380948, 0.00381805" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0123187, 0.0125342, 0.0125435, 0.0125476, 0.0125496, 0.0125503, 0.0125516", \
            "0.0121902, 0.0124055, 0.0124139, 0.0124199, 0.0124218, 0.0124228, 0.0124228", \
            "0.0121901, 0.0124076, 0.0124184, 0.0124214, 0.0124236, 0.0124245, 0.0124245", \
            "0.0122442, 0.0124627, 0.0124743, 0.01248, 0.0124801, 0.0124792, 0.0124797", \
            "0.0124527, 0.0126736, 0.0126856, 0.012697, 0.0126984, 0.0126984, 0.0126995", \
            "0.0130058, 0.0132338, 0.0132536, 0.0132647, 0.0132668, 0.0132695, 0.0132703", \
            "0.0143268, 0.014559, 0.0145826, 0.0145987, 0.0146061, 0.0146092, 0.0146109" \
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
            "0.00565741, 0.00591355, 0.00592499, 0.0059278, 0.00592726, 0.00592618, 0.00592356", \
            "0.00542717, 0.00566235, 0.00568482, 0.00569313, 0.00569605, 0.00569605, 0.00569559", \
            "0.00537868, 0.00560491, 0.00561884, 0.00564282, 0.00565383, 0.00565815, 0.0056588", \
            "0.00542122, 0.00564166, 0.00564986, 0.00565321, 0.00568604, 0.00570116, 0.00570833", \
            "0.00565862, 0.00587499, 0.00579896, 0.00585987, 0.00592759, 0.00595135, 0.00596074", \
            "0.00631102, 0.00647407, 0.00649275, 0.00656943, 0.00656943, 0.00661155, 0.00662646", \
            "0.00784992, 0.0079986, 0.00796177, 0.0080269, 0.00812312, 0.00814904, 0.00816409" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00635811, 0.00657081, 0.0065763, 0.0065787, 0.00657973, 0.00658001, 0.00657935", \
            "0.00610636, 0.00631735, 0.0063244, 0.00632868, 0.00633101, 0.00633142, 0.00633109", \
            "0.00606027, 0.0062778, 0.00628892, 0.00629196, 0.00629491, 0.00629597, 0.0062961", \
            "0.00610573, 0.006334, 0.00635248, 0.00636217, 0.00636373, 0.00636577, 0.00636761", \
            "0.00634517, 0.00658139, 0.00660466, 0.00662115, 0.00662638, 0.00663086, 0.00663347", \
            "0.00701689, 0.00724351, 0.00727754, 0.00730235, 0.00731332, 0.00732012, 0.00732434", \
            "0.00857209, 0.00877662, 0.00881709, 0.00884861, 0.00886808, 0.00887995, 0.00889148" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00820108;
      rise_capacitance : 0.00819509;
      rise_capacitance_range (0.00819001, 0.00820098);
      fall_capacitance : 0.00820707;
      fall_capacitance_range (0.00820004, 0.0082134);
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00768213;
      rise_capacitance : 0.00767905;
      rise_capacitance_range (0.00767002, 0.00768755);
      fall_capacitance : 0.00768522;
      fall_capacitance_range (0.00767602, 0.00769284);
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00410545;
      rise_capacitance : 0.00410525;
      rise_capacitance_range (0.00332765, 0.00488169);
      fall_capacitance : 0.00410565;
      fall_capacitance_range (0.00332862, 0.0048816);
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
      capacitance : 0.00206773;
      rise_capacitance : 0.00206748;
      fall_capacitance : 0.00206798;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0664636, 0.295088, 0.452714, 0.713138, 1.14899, 1.87525, 3.08556", \
            "0.0955256, 0.325017, 0.482778, 0.743305, 1.17923, 1.90553, 3.11588", \
            "0.119723, 0.352356, 0.510217, 0.770805, 1.2068, 1.93313, 3.14349", \
            "0.154885, 0.40654, 0.564906, 0.825598, 1.26178, 1.98818, 3.19856", \
            "0.200988, 0.512819, 0.672229, 0.933206, 1.36942, 2.09598, 3.30652", \
            "0.257525, 0.683797, 0.875949, 1.1477, 1.5847, 2.31169, 3.52244", \
            "0.329659, 0.926291, 1.18468, 1.53095, 2.01397, 2.74379, 3.95526" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0549503, 0.365914, 0.582514, 0.940647, 1.54018, 2.53925, 4.20418", \
            "0.0566708, 0.366236, 0.582702, 0.940776, 1.54026, 2.53928, 4.20421", \
            "0.0663436, 0.367022, 0.583159, 0.940988, 1.54035, 2.53939, 4.20427", \
            "0.0892311, 0.36967, 0.584445, 0.941833, 1.54094, 2.5397, 4.20441", \
            "0.132826, 0.400807, 0.597085, 0.942797, 1.54066, 2.53961, 4.20446", \
            "0.204231, 0.505985, 0.676212, 0.986079, 1.54944, 2.5397, 4.20437", \
            "0.310932, 0.70418, 0.892201, 1.17522, 1.66809, 2.57959, 4.20446" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0546489, 0.217955, 0.330248, 0.515745, 0.826161, 1.34339, 2.20533", \
            "0.0843031, 0.248889, 0.361287, 0.546874, 0.85733, 1.37458, 2.23655", \
            "0.108969, 0.279202, 0.391755, 0.577427, 0.887912, 1.40521, 2.26719", \
            "0.146139, 0.34008, 0.453247, 0.639164, 0.949887, 1.4673, 2.32934", \
            "0.197264, 0.455756, 0.574532, 0.761121, 1.0721, 1.58962, 2.45172", \
            "0.263466, 0.636448, 0.792063, 1.00295, 1.31628, 1.83453, 2.69706", \
            "0.353844, 0.896811, 1.11932, 1.4056, 1.78831, 2.32411, 3.18804" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0394807, 0.252981, 0.401375, 0.646668, 1.05726, 1.74146, 2.88164", \
            "0.0419607, 0.25335, 0.401675, 0.646799, 1.05737, 1.74153, 2.88168", \
            "0.0521504, 0.254315, 0.40216, 0.64728, 1.05761, 1.74168, 2.88176", \
            "0.074188, 0.260655, 0.403945, 0.648216, 1.05801, 1.7421, 2.882", \
            "0.116078, 0.299994, 0.426577, 0.653673, 1.05839, 1.74199, 2.88193", \
            "0.18677, 0.409974, 0.523193, 0.716038, 1.08115, 1.74244, 2.88206", \
            "0.294058, 0.607267, 0.739169, 0.931315, 1.23811, 1.81926, 2.89217" \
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
            "0.0391135, 0.26515, 0.422807, 0.683251, 1.11912, 1.84538, 3.05571", \
            "0.0686817, 0.295274, 0.452902, 0.713338, 1.14919, 1.87545, 3.08576", \
            "0.0877884, 0.325515, 0.483061, 0.743466, 1.17927, 1.90551, 3.11581", \
            "0.110047, 0.386176, 0.543836, 0.804102, 1.23977, 1.96593, 3.17621", \
            "0.126688, 0.507502, 0.665764, 0.925692, 1.36112, 2.0871, 3.29725", \
            "0.112184, 0.68697, 0.897504, 1.16942, 1.60414, 2.32958, 3.53933", \
            "0.00387479, 0.892913, 1.20902, 1.59849, 2.09194, 2.81619, 4.02467" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0403891, 0.365847, 0.582515, 0.940647, 1.54018, 2.53925, 4.20418", \
            "0.0495467, 0.366113, 0.582681, 0.940761, 1.54026, 2.53929, 4.20421", \
            "0.0675063, 0.3668, 0.582951, 0.941062, 1.54044, 2.53939, 4.20427", \
            "0.0981204, 0.374644, 0.584019, 0.94183, 1.54069, 2.53963, 4.20442", \
            "0.150417, 0.430336, 0.607911, 0.942908, 1.54085, 2.53961, 4.20438", \
            "0.241312, 0.597118, 0.735012, 1.01049, 1.55207, 2.53971, 4.20446", \
            "0.409241, 0.889273, 1.06569, 1.29738, 1.72891, 2.59174, 4.20443" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0736282, 0.236876, 0.349132, 0.534601, 0.845012, 1.36225, 2.22422", \
            "0.108182, 0.271393, 0.383637, 0.569101, 0.879497, 1.39672, 2.2587", \
            "0.136585, 0.300092, 0.412297, 0.597736, 0.90808, 1.42529, 2.28726", \
            "0.176677, 0.341359, 0.453584, 0.638842, 0.949141, 1.46619, 2.32812", \
            "0.228189, 0.397277, 0.509268, 0.694017, 1.00398, 1.52093, 2.38273", \
            "0.289358, 0.468837, 0.580533, 0.76563, 1.07476, 1.59112, 2.45253", \
            "0.355901, 0.559542, 0.671054, 0.85571, 1.16527, 1.68139, 2.54156" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0442075, 0.252993, 0.401373, 0.646668, 1.05726, 1.74146, 2.88164", \
            "0.0449855, 0.253462, 0.401621, 0.646822, 1.05736, 1.74152, 2.88167", \
            "0.0464734, 0.254088, 0.402296, 0.647275, 1.05764, 1.74166, 2.88178", \
            "0.0512268, 0.253634, 0.403303, 0.648065, 1.05803, 1.74212, 2.88199", \
            "0.0622674, 0.25373, 0.402176, 0.647594, 1.05828, 1.74206, 2.88201", \
            "0.0824065, 0.257864, 0.403705, 0.646688, 1.05713, 1.74102, 2.88193", \
            "0.115387, 0.269568, 0.409263, 0.650237, 1.0581, 1.74095, 2.88071" \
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
            "0.00279436, 0.0324358, 0.0496041, 0.0762167, 0.120851, 0.19613, 0.322196", \
            "0.00432091, 0.0318795, 0.0515228, 0.0800168, 0.124193, 0.19824, 0.323502", \
            "0.00450422, 0.0322724, 0.0517857, 0.0821904, 0.127186, 0.200272, 0.324786", \
            "0.00457516, 0.0327105, 0.0520365, 0.0833175, 0.130818, 0.204257, 0.327058", \
            "0.00458581, 0.0328466, 0.0522309, 0.0837546, 0.133938, 0.209204, 0.331692", \
            "0.00455435, 0.0327273, 0.0523206, 0.0837151, 0.135117, 0.215075, 0.337811", \
            "0.00449782, 0.032521, 0.0520283, 0.0836313, 0.135699, 0.218208, 0.345642" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0660054, 0.353118, 0.569261, 0.926922, 1.5258, 2.52393, 4.18748", \
            "0.0915446, 0.355083, 0.569131, 0.926726, 1.52571, 2.52386, 4.18744", \
            "0.111235, 0.358296, 0.569663, 0.926494, 1.52537, 2.52372, 4.18738", \
            "0.140724, 0.369927, 0.571555, 0.925689, 1.525, 2.52345, 4.1871", \
            "0.183915, 0.39071, 0.583121, 0.928153, 1.52416, 2.52297, 4.18703", \
            "0.241241, 0.42766, 0.606803, 0.935863, 1.52545, 2.52205, 4.1863", \
            "0.313887, 0.481237, 0.647903, 0.961434, 1.53098, 2.52221, 4.18537" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0075091, 0.0300709, 0.0447848, 0.0714324, 0.117046, 0.192972, 0.319445", \
            "0.00518355, 0.0308564, 0.0470349, 0.0726581, 0.117016, 0.193001, 0.319508", \
            "0.00465826, 0.0303925, 0.0469651, 0.0735484, 0.117037, 0.192998, 0.319531", \
            "0.00427928, 0.0297852, 0.0466392, 0.0738487, 0.118397, 0.192519, 0.319591", \
            "0.00404433, 0.0290995, 0.0460721, 0.0737051, 0.11924, 0.193702, 0.319129", \
            "0.00390795, 0.0285021, 0.0454321, 0.0732972, 0.119387, 0.195269, 0.320063", \
            "0.00383607, 0.0281083, 0.0449397, 0.0727434, 0.119175, 0.1958, 0.322378" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0318721, 0.352668, 0.569045, 0.926705, 1.52559, 2.52372, 4.18729", \
            "0.0401285, 0.349787, 0.568691, 0.926539, 1.52548, 2.52365, 4.18725", \
            "0.0430893, 0.348611, 0.567158, 0.926293, 1.52518, 2.52351, 4.18719", \
            "0.0458896, 0.349677, 0.566087, 0.925834, 1.52507, 2.52311, 4.18695", \
            "0.047692, 0.351047, 0.567168, 0.92506, 1.52606, 2.52382, 4.18687", \
            "0.0486697, 0.353146, 0.56983, 0.927847, 1.52625, 2.52515, 4.18786", \
            "0.0487635, 0.363423, 0.580916, 0.935993, 1.5317, 2.52809, 4.18967" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00399495, 0.00403458, 0.00403676, 0.00403753, 0.00403689, 0.00403398, 0.00402652", \
            "0.00390872, 0.00400221, 0.00401432, 0.00402264, 0.00402708, 0.00402741, 0.00402211", \
            "0.00388665, 0.00398668, 0.00400711, 0.00402224, 0.00403132, 0.00403488, 0.00403175", \
            "0.00388627, 0.00395207, 0.00399583, 0.00402899, 0.00404735, 0.00405631, 0.00405642", \
            "0.00398543, 0.00394516, 0.00399594, 0.00402121, 0.00403513, 0.00404409, 0.00404637", \
            "0.00443891, 0.00412516, 0.00406246, 0.00405425, 0.00403879, 0.00402937, 0.00402194", \
            "0.00574436, 0.0048276, 0.00463982, 0.00444865, 0.00430211, 0.00419977, 0.00412649" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0012472, 0.00127081, 0.00127207, 0.00127279, 0.00127282, 0.00127205, 0.00127023", \
            "0.00115606, 0.00123571, 0.0012449, 0.00125126, 0.00125483, 0.00125611, 0.00125616", \
            "0.00113133, 0.00121762, 0.0012312, 0.00124112, 0.00124802, 0.00125144, 0.00125231", \
            "0.0011345, 0.00120148, 0.00121819, 0.0012312, 0.00124161, 0.00124739, 0.00125044", \
            "0.00125861, 0.00122307, 0.00122813, 0.00123574, 0.00124305, 0.00124833, 0.00125087", \
            "0.001746, 0.00142212, 0.00136898, 0.00133098, 0.00130525, 0.00128784, 0.00127522", \
            "0.00307926, 0.00218454, 0.0019686, 0.00178042, 0.00162547, 0.00150755, 0.00142159" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00519551, 0.00520747, 0.00520674, 0.00520599, 0.00520439, 0.00520149, 0.00519409", \
            "0.00508048, 0.00508805, 0.00508828, 0.00508765, 0.00508658, 0.00508368, 0.00507628", \
            "0.00508975, 0.00508516, 0.00508755, 0.00508832, 0.00508757, 0.00508467, 0.00507835", \
            "0.0051556, 0.00509893, 0.00512724, 0.00513978, 0.00514032, 0.0051385, 0.00513218", \
            "0.0053545, 0.00526988, 0.00529701, 0.0053158, 0.00531494, 0.00531202, 0.0053057", \
            "0.00585046, 0.00579239, 0.00573137, 0.00574583, 0.0057441, 0.00574008, 0.00573268", \
            "0.00695656, 0.00678905, 0.00678054, 0.00674601, 0.00673096, 0.00672474, 0.00671519" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00537525, 0.00539438, 0.00539489, 0.00539518, 0.00539465, 0.00539404, 0.00539265", \
            "0.00525527, 0.00528122, 0.0052831, 0.00528423, 0.0052847, 0.00528435, 0.00528319", \
            "0.00525626, 0.00528705, 0.00528784, 0.00529026, 0.00529072, 0.00529003, 0.00528841", \
            "0.0053091, 0.00533754, 0.00533962, 0.00534113, 0.00534467, 0.00534376, 0.00534272", \
            "0.00547323, 0.00550503, 0.00550817, 0.00550975, 0.00551157, 0.00551261, 0.00551112", \
            "0.00589222, 0.00593284, 0.00593595, 0.00593482, 0.00593666, 0.00593774, 0.00593764", \
            "0.00685731, 0.00690606, 0.00691041, 0.00691123, 0.00691461, 0.00691568, 0.00691573" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00265918;
      rise_capacitance : 0.00265339;
      rise_capacitance_range (0.00264994, 0.00265591);
      fall_capacitance : 0.00266497;
      fall_capacitance_range (0.00266305, 0.00266626);
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00294348;
      rise_capacitance : 0.00297453;
      rise_capacitance_range (0.00239519, 0.00348125);
      fall_capacitance : 0.00291243;
      fall_capacitance_range (0.00234157, 0.00348094);
    }
  }
}
