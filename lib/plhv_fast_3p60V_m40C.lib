/* Written by plhv.char (python -m plhv.char --corner fast_3p60V_m40C) from the extracted netlists; regenerate, do not edit. */
library (plhv_fast_3p60V_m40C) {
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
  nom_voltage : 3.6 ;
  nom_temperature : -40 ;
  operating_conditions (fast_3p60V_m40C) {
    process : 1 ;
    voltage : 3.6 ;
    temperature : -40 ;
  }
  default_operating_conditions : fast_3p60V_m40C ;
  voltage_map (VDD, 3.6) ;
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
    cell_leakage_power : 1.1943 ;
    leakage_power () {
      when : "!A" ;
      value : 0.024807 ;
      related_pg_pin : VDD ;
    }
    leakage_power () {
      when : "A" ;
      value : 2.3639 ;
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
      capacitance : 0.003564 ;
      rise_capacitance : 0.0035664 ;
      fall_capacitance : 0.0035616 ;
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
            "0.017436, 0.023817, 0.036495, 0.065302, 0.13801, 0.29855, 0.65923", \
            "0.024311, 0.032995, 0.046301, 0.074433, 0.14688, 0.30741, 0.66811", \
            "0.036002, 0.048112, 0.066222, 0.098655, 0.16963, 0.32917, 0.68935", \
            "0.05809, 0.07614, 0.10257, 0.14755, 0.2326, 0.38946, 0.74668", \
            "0.096299, 0.12249, 0.16101, 0.22566, 0.34179, 0.53025, 0.88249", \
            "0.16027, 0.1966, 0.25054, 0.34139, 0.50274, 0.75188, 1.1666", \
            "0.26709, 0.31549, 0.38828, 0.51179, 0.73159, 1.0669, 1.5988" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.011092, 0.018326, 0.035182, 0.074616, 0.176, 0.4013, 0.90821", \
            "0.017496, 0.024448, 0.037877, 0.0746, 0.176, 0.4013, 0.90822", \
            "0.028229, 0.037282, 0.05248, 0.083441, 0.17649, 0.40131, 0.90822", \
            "0.050071, 0.063358, 0.083337, 0.11986, 0.20051, 0.40432, 0.90824", \
            "0.085458, 0.10658, 0.13682, 0.18672, 0.28088, 0.46019, 0.91682", \
            "0.1461, 0.17621, 0.22076, 0.29312, 0.41776, 0.62224, 1.0265", \
            "0.25031, 0.28808, 0.34978, 0.45233, 0.62692, 0.88604, 1.3316" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.017027, 0.023586, 0.036552, 0.065998, 0.14052, 0.30531, 0.67567", \
            "0.019774, 0.029116, 0.043392, 0.072195, 0.14641, 0.31109, 0.68141", \
            "0.022045, 0.034612, 0.054021, 0.088817, 0.16212, 0.3257, 0.69537", \
            "0.02068, 0.038788, 0.066181, 0.11393, 0.20523, 0.3678, 0.73414", \
            "0.0083818, 0.033828, 0.072259, 0.13855, 0.26165, 0.46387, 0.82949", \
            "-0.027406, 0.0070117, 0.059329, 0.14975, 0.31563, 0.58031, 1.0255", \
            "-0.10592, -0.061116, 0.0079, 0.12787, 0.34772, 0.69451, 1.2615" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0099656, 0.016938, 0.033018, 0.070736, 0.16772, 0.38323, 0.86816", \
            "0.016775, 0.024105, 0.036474, 0.070921, 0.16772, 0.38324, 0.86816", \
            "0.02822, 0.037831, 0.053066, 0.082578, 0.16912, 0.38325, 0.86816", \
            "0.052135, 0.066318, 0.087383, 0.12433, 0.20103, 0.38965, 0.86818", \
            "0.092886, 0.11554, 0.14728, 0.199, 0.2937, 0.46377, 0.88563", \
            "0.16334, 0.19642, 0.24345, 0.31862, 0.44708, 0.65131, 1.0318", \
            "0.282, 0.32781, 0.3944, 0.50165, 0.68179, 0.94807, 1.3895" \
          );
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_7x7) {
          values ( \
            "0.032805, 0.033395, 0.034426, 0.03567, 0.036666, 0.037181, 0.037422", \
            "0.037084, 0.036403, 0.035978, 0.036043, 0.036583, 0.037058, 0.037343", \
            "0.049436, 0.047538, 0.045189, 0.042444, 0.040064, 0.038779, 0.038135", \
            "0.083466, 0.080223, 0.07549, 0.068497, 0.059234, 0.050998, 0.044978", \
            "0.16087, 0.15651, 0.14952, 0.13746, 0.11848, 0.096678, 0.075539", \
            "0.31721, 0.3118, 0.30278, 0.28609, 0.25575, 0.21525, 0.16771", \
            "0.6115, 0.6051, 0.59418, 0.5733, 0.53229, 0.46952, 0.38583" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-0.011323, -0.010668, -0.0097428, -0.0087669, -0.0080418, -0.0076914, -0.0075279", \
            "-0.0073959, -0.0079093, -0.0081852, -0.0081164, -0.0078325, -0.007612, -0.0074883", \
            "0.0047335, 0.0029132, 0.00065158, -0.0019129, -0.0042147, -0.005671, -0.0065232", \
            "0.038609, 0.035511, 0.030836, 0.023701, 0.014479, 0.0064081, 0.00040706", \
            "0.11604, 0.11179, 0.1049, 0.092844, 0.07322, 0.051, 0.030169", \
            "0.27241, 0.26715, 0.25829, 0.24176, 0.21115, 0.16894, 0.12026", \
            "0.56676, 0.56057, 0.5499, 0.5293, 0.48847, 0.42459, 0.33698" \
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
