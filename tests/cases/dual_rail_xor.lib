/* Test case for the Verilog model writer: one dual-rail XOR with made-up tables. */
library (dual_rail_case) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.12, 0.3") ;
    index_2 ("0.002, 0.005, 0.012") ;
  }
  cell (dual_rail_xor) {
    area : 10 ;
    pin (A) {
      direction : input ;
      capacitance : 0.004 ;
    }
    pin (A_N) {
      direction : input ;
      capacitance : 0.004 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.004 ;
    }
    pin (B_N) {
      direction : input ;
      capacitance : 0.004 ;
    }
    pin (Y) {
      direction : output ;
      function : "A^B" ;
      timing () {
        related_pin : "A" ;
        timing_sense : non_unate ;
        cell_rise (delay_3x3) {
          values ("0.11, 0.14, 0.19", "0.15, 0.18, 0.24", "0.22, 0.26, 0.317") ;
        }
        cell_fall (delay_3x3) {
          values ("0.09, 0.12, 0.16", "0.13, 0.16, 0.21", "0.19, 0.23, 0.283") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : non_unate ;
        cell_rise (delay_3x3) {
          values ("0.12, 0.15, 0.2", "0.16, 0.19, 0.25", "0.23, 0.27, 0.341") ;
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.13, 0.17", "0.14, 0.17, 0.22", "0.2, 0.24, 0.296") ;
        }
      }
    }
    pin (Y_N) {
      direction : output ;
      function : "!(A^B)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : non_unate ;
        cell_rise (delay_3x3) {
          values ("0.11, 0.14, 0.19", "0.15, 0.18, 0.24", "0.22, 0.26, 0.322") ;
        }
        cell_fall (delay_3x3) {
          values ("0.09, 0.12, 0.16", "0.13, 0.16, 0.21", "0.19, 0.23, 0.277") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : non_unate ;
        cell_rise (delay_3x3) {
          values ("0.12, 0.15, 0.2", "0.16, 0.19, 0.25", "0.23, 0.27, 0.335") ;
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.13, 0.17", "0.14, 0.17, 0.22", "0.2, 0.24, 0.304") ;
        }
      }
    }
  }
}
