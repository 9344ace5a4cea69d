/* Written by plhv.char (python -m plhv.char --corner typ_3p30V_25C) from the extracted netlists; regenerate, do not edit. */
library (plhv_typ_3p30V_25C) {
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
  nom_voltage : 3.3 ;
  nom_temperature : 25 ;
  operating_conditions (typ_3p30V_25C) {
    process : 1 ;
    voltage : 3.3 ;
    temperature : 25 ;
  }
  default_operating_conditions : typ_3p30V_25C ;
  voltage_map (VDD, 3.3) ;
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
    cell_leakage_power : 0.41351 ;
    leakage_power () {
      when : "!A" ;
      value : 0.23993 ;
      related_pg_pin : VDD ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.5871 ;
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
      capacitance : 0.0033975 ;
      rise_capacitance : 0.0033994 ;
      fall_capacitance : 0.0033957 ;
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
            "0.022154, 0.031817, 0.050284, 0.091799, 0.19666, 0.42853, 0.94969", \
            "0.030229, 0.041669, 0.059395, 0.10068, 0.20569, 0.43772, 0.95899", \
            "0.042645, 0.057914, 0.08157, 0.12396, 0.22806, 0.45977, 0.98092", \
            "0.065895, 0.087858, 0.12084, 0.17885, 0.28991, 0.51922, 1.0388", \
            "0.1045, 0.13618, 0.1833, 0.26351, 0.41272, 0.65859, 1.1728", \
            "0.16661, 0.21058, 0.2762, 0.38729, 0.58768, 0.90897, 1.4526", \
            "0.26665, 0.32552, 0.41401, 0.56436, 0.8337, 1.252, 1.9419" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.014695, 0.027104, 0.051893, 0.10972, 0.25843, 0.5889, 1.3325", \
            "0.022146, 0.030936, 0.052614, 0.10972, 0.25843, 0.5889, 1.3325", \
            "0.032738, 0.045384, 0.06543, 0.11406, 0.25845, 0.58891, 1.3325", \
            "0.055283, 0.072286, 0.098388, 0.14908, 0.27212, 0.58892, 1.3325", \
            "0.093535, 0.11873, 0.15524, 0.21878, 0.34915, 0.62325, 1.3325", \
            "0.15608, 0.19246, 0.24533, 0.33234, 0.49238, 0.77491, 1.399", \
            "0.25807, 0.30779, 0.38199, 0.50375, 0.71472, 1.0537, 1.6703" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.021119, 0.029994, 0.046911, 0.085009, 0.18145, 0.39486, 0.87463", \
            "0.02633, 0.037322, 0.054198, 0.092086, 0.18856, 0.40205, 0.88186", \
            "0.03091, 0.046228, 0.069719, 0.1108, 0.20637, 0.4194, 0.89898", \
            "0.034278, 0.056162, 0.08929, 0.14738, 0.25632, 0.46679, 0.94458", \
            "0.029356, 0.060427, 0.10717, 0.18789, 0.33748, 0.57967, 1.0515", \
            "0.0054206, 0.047853, 0.11209, 0.22249, 0.42433, 0.74598, 1.2783", \
            "-0.054667, 0.0014003, 0.086932, 0.23437, 0.50278, 0.92467, 1.6135" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.011977, 0.022497, 0.043754, 0.093329, 0.22084, 0.50422, 1.1418", \
            "0.019085, 0.027143, 0.045073, 0.093329, 0.22085, 0.50422, 1.1418", \
            "0.030918, 0.042481, 0.060779, 0.10008, 0.22086, 0.50423, 1.1418", \
            "0.055155, 0.071657, 0.096711, 0.14168, 0.24197, 0.50478, 1.1419", \
            "0.096728, 0.12237, 0.15858, 0.21913, 0.33473, 0.55727, 1.1442", \
            "0.1655, 0.20358, 0.2572, 0.34318, 0.49395, 0.74402, 1.2476", \
            "0.2784, 0.33189, 0.40844, 0.53089, 0.73774, 1.0523, 1.5936" \
          );
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_7x7) {
          values ( \
            "0.026378, 0.027243, 0.028268, 0.02921, 0.029839, 0.030136, 0.030271", \
            "0.027666, 0.027652, 0.027996, 0.028699, 0.029469, 0.029928, 0.030162", \
            "0.033016, 0.032056, 0.031041, 0.030276, 0.030027, 0.030116, 0.030218", \
            "0.048901, 0.046809, 0.044005, 0.040335, 0.03634, 0.033581, 0.031967", \
            "0.085942, 0.082801, 0.078025, 0.070575, 0.060169, 0.049919, 0.041686", \
            "0.16141, 0.15732, 0.15072, 0.13921, 0.12042, 0.098132, 0.075379", \
            "0.30398, 0.29899, 0.29069, 0.27541, 0.24741, 0.20921, 0.16364" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-0.0088039, -0.0080072, -0.0071143, -0.0063409, -0.0058392, -0.0056133, -0.0055116", \
            "-0.0076626, -0.0075598, -0.0071808, -0.0065856, -0.0060267, -0.0057128, -0.0055574", \
            "-0.0024501, -0.0033106, -0.0041631, -0.0048252, -0.0051704, -0.0053045, -0.0053683", \
            "0.013422, 0.011497, 0.008828, 0.0052783, 0.0014435, -0.0013954, -0.003271", \
            "0.050544, 0.04769, 0.043236, 0.035981, 0.025591, 0.015463, 0.0071483", \
            "0.12613, 0.12245, 0.11641, 0.10557, 0.087041, 0.064543, 0.041869", \
            "0.26884, 0.26441, 0.2569, 0.24278, 0.21613, 0.17799, 0.13183" \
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
