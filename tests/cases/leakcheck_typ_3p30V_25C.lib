/* leakcheck test library: leakage of tests/cases/leakcheck_inv.spice from plhv.char's own decks at typ_3p30V_25C */
library (plhv_typ_3p30V_25C) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_voltage : 3.3 ;
  nom_temperature : 25 ;
  voltage_map (VDD, 3.3) ;
  voltage_map (VSS, 0) ;
  cell (leakcheck_inv) {
    area : 6.048 ;
    cell_leakage_power : 0.6408 ;
    leakage_power () {
      when : "!A" ;
      value : 0.23993 ;
      related_pg_pin : VDD ;
    }
    leakage_power () {
      when : "A" ;
      value : 1.0417 ;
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
      capacitance : 0.0034 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
    }
  }
  cell (leakcheck_tap) {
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
