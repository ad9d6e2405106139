/* Kit-like Liberty header for the characteriser's tests.
   Input and output thresholds differ between edges, and the delay template
   has three slews and four loads, so that a swapped key or index shows. */
library (case_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 1.2;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 55;
  input_threshold_pct_rise : 45;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 60;
  output_threshold_pct_rise : 40;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (case_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : case_typ_1p20V_25C;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.06, 0.5, 1, 1.2");
    index_2 ("0.06, 0.5, 1, 1.2");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.06, 0.3, 1.2");
    index_2 ("0.001, 0.02, 0.1, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.06, 0.3, 1.2");
    index_2 ("0.001, 0.02, 0.1, 0.3");
  }
  cell (case_inv) {
    area : 5.0;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
    }
  }
}
