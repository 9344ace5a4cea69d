/* Written by plhv.char (python -m plhv.char --corner slow_3p00V_125C) from the extracted netlists; regenerate, do not edit. */
library (plhv_slow_3p00V_125C) {
  delay_model : table_lookup ;
  technology (cmos) ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_rise : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  nom_process : 1 ;
  nom_voltage : 3 ;
  nom_temperature : 125 ;
  operating_conditions (slow_3p00V_125C) {
    process : 1 ;
    voltage : 3 ;
    temperature : 125 ;
  }
  default_operating_conditions : slow_3p00V_125C ;
  voltage_map (VDD, 3) ;
  voltage_map (VSS, 0) ;
  default_cell_leakage_power : 0 ;
  default_fanout_load : 1 ;
  default_inout_pin_cap : 0 ;
  default_input_pin_cap : 0 ;
  default_output_pin_cap : 0 ;
  default_leakage_power_density : 0 ;
  default_max_transition : 3 ;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3") ;
    index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07, 0.16") ;
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3") ;
    index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07, 0.16") ;
  }
  cell (pl_inv_1) {
    area : 6.048 ;
    cell_leakage_power : 46.667 ;
    leakage_power () {
      when : "!A" ;
      value : 17.507 ;
      related_pg_pin : VDD ;
    }
    leakage_power () {
      when : "A" ;
      value : 75.827 ;
      related_pg_pin : VDD ;
    }
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0032595 ;
      rise_capacitance : 0.0032612 ;
      fall_capacitance : 0.0032578 ;
      max_transition : 3 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      max_capacitance : 0.16 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_7x7) {
          values ( \
            "0.031463, 0.046738, 0.07537, 0.13977, 0.30315, 0.66507, 1.4789", \
            "0.040769, 0.055227, 0.083606, 0.14827, 0.31205, 0.67421, 1.4881", \
            "0.053529, 0.07435, 0.1061, 0.16998, 0.33359, 0.69583, 1.5098", \
            "0.076372, 0.1054, 0.14988, 0.22896, 0.39208, 0.7531, 1.5665", \
            "0.11133, 0.15235, 0.21411, 0.32164, 0.525, 0.88558, 1.6956", \
            "0.16164, 0.21832, 0.30341, 0.44914, 0.71808, 1.1554, 1.9621", \
            "0.23459, 0.31045, 0.42485, 0.62019, 0.97457, 1.5386, 2.4743" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.023869, 0.043407, 0.082572, 0.17402, 0.40923, 0.93193, 2.108", \
            "0.027945, 0.044359, 0.082567, 0.17403, 0.40923, 0.93193, 2.108", \
            "0.042029, 0.059543, 0.090248, 0.17436, 0.40924, 0.93194, 2.108", \
            "0.066525, 0.089308, 0.1273, 0.20068, 0.41218, 0.93195, 2.108", \
            "0.10955, 0.14115, 0.18983, 0.27998, 0.47177, 0.94076, 2.108", \
            "0.1785, 0.22433, 0.29124, 0.40565, 0.63287, 1.0575, 2.1226", \
            "0.28779, 0.35166, 0.44497, 0.59908, 0.87888, 1.3634, 2.3222" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.029091, 0.041855, 0.065926, 0.12019, 0.25794, 0.56311, 1.2493", \
            "0.037179, 0.050037, 0.073931, 0.12838, 0.26641, 0.57174, 1.258", \
            "0.046948, 0.066158, 0.095061, 0.14913, 0.28687, 0.59216, 1.2785", \
            "0.059512, 0.087355, 0.12946, 0.20229, 0.34255, 0.64639, 1.3319", \
            "0.071445, 0.11109, 0.17078, 0.27347, 0.46194, 0.77237, 1.454", \
            "0.075731, 0.13059, 0.21319, 0.35446, 0.61135, 1.0164, 1.7072", \
            "0.062722, 0.13622, 0.24727, 0.43725, 0.78072, 1.3173, 2.1816" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.018068, 0.033527, 0.064544, 0.137, 0.32339, 0.73759, 1.6696", \
            "0.022258, 0.034933, 0.064524, 0.13701, 0.32339, 0.7376, 1.6696", \
            "0.036581, 0.051118, 0.074321, 0.13844, 0.3234, 0.7376, 1.6696", \
            "0.062654, 0.083562, 0.11508, 0.17178, 0.33045, 0.73762, 1.6696", \
            "0.10747, 0.13842, 0.18311, 0.25967, 0.40717, 0.7574, 1.6696", \
            "0.17923, 0.2252, 0.29006, 0.39557, 0.58709, 0.90941, 1.7066", \
            "0.29337, 0.35866, 0.45136, 0.59965, 0.85447, 1.2568, 1.9721" \
          );
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_7x7) {
          values ( \
            "0.02157, 0.022399, 0.023148, 0.023704, 0.024026, 0.024171, 0.024234", \
            "0.021503, 0.021898, 0.022526, 0.023226, 0.023769, 0.024039, 0.024168", \
            "0.023418, 0.023124, 0.023005, 0.023216, 0.023624, 0.02394, 0.024108", \
            "0.030214, 0.02906, 0.02771, 0.026252, 0.025149, 0.024642, 0.024432", \
            "0.046907, 0.044869, 0.042015, 0.038048, 0.033294, 0.029526, 0.027044", \
            "0.081553, 0.078694, 0.074297, 0.067247, 0.057066, 0.046593, 0.037676", \
            "0.14749, 0.14385, 0.13799, 0.12777, 0.11078, 0.090299, 0.069005" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-0.0062427, -0.0055296, -0.0048587, -0.0043539, -0.0040569, -0.0039293, -0.0038748", \
            "-0.0063984, -0.0059732, -0.0053777, -0.0047413, -0.0042659, -0.0040282, -0.0039186", \
            "-0.0045898, -0.0047906, -0.0048142, -0.0045972, -0.0042697, -0.0040495, -0.0039311", \
            "0.0022484, 0.0012358, 6.2473e-06, -0.0013219, -0.0024154, -0.0030621, -0.0034394", \
            "0.019096, 0.017347, 0.014768, 0.010981, 0.0063419, 0.0025038, -0.0002598", \
            "0.05393, 0.051533, 0.047716, 0.04126, 0.031358, 0.020919, 0.011735", \
            "0.12006, 0.11707, 0.11213, 0.10315, 0.087319, 0.067117, 0.045672" \
          );
        }
      }
    }
  }
  cell (pl_tap) {
    area : 4.032 ;
    dont_touch : true ;
    dont_use : true ;
    cell_leakage_power : 0 ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
  }
}
