/* Written by tclsh char/liberty.tcl tt build/lib/uskel_tt_1p20V_27C.lib
   from build/lef/*.lef, build/size/*.dict and build/char/cin_tt.txt.
   Corner tt: mos_tt, res_typ, VDD 1.20 V, 27 C.
   No timing or power tables yet: the cells have not been characterised,
   so this library carries areas, pins, functions, latch groups and input
   capacitances only. */

library (uskel_tt_1p20V_27C) {
  delay_model : table_lookup ;
  technology (cmos) ;

  time_unit : "1ps" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, ff) ;

  nom_process : 1 ;
  nom_voltage : 1.2 ;
  nom_temperature : 27 ;
  operating_conditions (tt_1p20V_27C) {
    process : 1 ;
    voltage : 1.2 ;
    temperature : 27 ;
  }
  default_operating_conditions : tt_1p20V_27C ;
  voltage_map (VDD, 1.2) ;
  voltage_map (VSS, 0) ;

  /* CML levels: midpoint and 20% / 80% points of the 0.35 V swing below VDD */
  input_threshold_pct_rise : 85.416667 ;
  input_threshold_pct_fall : 85.416667 ;
  output_threshold_pct_rise : 85.416667 ;
  output_threshold_pct_fall : 85.416667 ;
  slew_lower_threshold_pct_rise : 76.666667 ;
  slew_lower_threshold_pct_fall : 76.666667 ;
  slew_upper_threshold_pct_rise : 94.166667 ;
  slew_upper_threshold_pct_fall : 94.166667 ;
  slew_derate_from_library : 1 ;

  default_max_transition : 500 ;
  default_fanout_load : 1 ;
  default_input_pin_cap : 0 ;
  default_output_pin_cap : 0 ;
  default_inout_pin_cap : 0 ;
  default_cell_leakage_power : 0 ;
  default_leakage_power_density : 0 ;

  cell (uskel_bias) {
    area : 125.1936 ;
    dont_touch : true ;
    dont_use : true ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pin (IREF) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 218.861 ;
      rise_capacitance : 218.861 ;
      fall_capacitance : 218.861 ;
    }
    pin (VBN) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
    }
  }

  cell (uskel_buf_2) {
    area : 190.512 ;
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
      capacitance : 16.766 ;
      rise_capacitance : 16.766 ;
      fall_capacitance : 16.766 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 16.706 ;
      rise_capacitance : 16.706 ;
      fall_capacitance : 16.706 ;
    }
    pin (Y) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "A" ;
    }
    pin (Y_N) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "!A" ;
    }
    pin (VBN) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 281.171 ;
      rise_capacitance : 281.171 ;
      fall_capacitance : 281.171 ;
    }
  }

  cell (uskel_and2_2) {
    area : 419.1264 ;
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
      capacitance : 23.384 ;
      rise_capacitance : 23.384 ;
      fall_capacitance : 23.384 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 24.152 ;
      rise_capacitance : 24.152 ;
      fall_capacitance : 24.152 ;
    }
    pin (B) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 36.182 ;
      rise_capacitance : 36.182 ;
      fall_capacitance : 36.182 ;
    }
    pin (B_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 35.823 ;
      rise_capacitance : 35.823 ;
      fall_capacitance : 35.823 ;
    }
    pin (Y) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "A&B" ;
    }
    pin (Y_N) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "!(A&B)" ;
    }
    pin (VBN) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 283.226 ;
      rise_capacitance : 283.226 ;
      fall_capacitance : 283.226 ;
    }
  }

  cell (uskel_or2_2) {
    area : 419.1264 ;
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
      capacitance : 23.393 ;
      rise_capacitance : 23.393 ;
      fall_capacitance : 23.393 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 24.142 ;
      rise_capacitance : 24.142 ;
      fall_capacitance : 24.142 ;
    }
    pin (B) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 36.811 ;
      rise_capacitance : 36.811 ;
      fall_capacitance : 36.811 ;
    }
    pin (B_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 35.288 ;
      rise_capacitance : 35.288 ;
      fall_capacitance : 35.288 ;
    }
    pin (Y) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "A|B" ;
    }
    pin (Y_N) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "!(A|B)" ;
    }
    pin (VBN) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 283.649 ;
      rise_capacitance : 283.649 ;
      fall_capacitance : 283.649 ;
    }
  }

  cell (uskel_dlat_2) {
    area : 446.3424 ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pin (D) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 23.417 ;
      rise_capacitance : 23.417 ;
      fall_capacitance : 23.417 ;
    }
    pin (D_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 24.175 ;
      rise_capacitance : 24.175 ;
      fall_capacitance : 24.175 ;
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      clock : true ;
      capacitance : 35.447 ;
      rise_capacitance : 35.447 ;
      fall_capacitance : 35.447 ;
    }
    pin (CLK_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 35.036 ;
      rise_capacitance : 35.036 ;
      fall_capacitance : 35.036 ;
    }
    pin (Q) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "IQ" ;
    }
    pin (Q_N) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "IQN" ;
    }
    pin (VBN) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 284.085 ;
      rise_capacitance : 284.085 ;
      fall_capacitance : 284.085 ;
    }
    latch (IQ, IQN) {
      enable : "CLK" ;
      data_in : "D" ;
    }
  }

  cell (uskel_fill_1) {
    area : 5.4432 ;
    dont_touch : true ;
    dont_use : true ;
    is_filler_cell : true ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pin (VBN) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0 ;
      rise_capacitance : 0 ;
      fall_capacitance : 0 ;
    }
  }

  cell (uskel_fill_2) {
    area : 10.8864 ;
    dont_touch : true ;
    dont_use : true ;
    is_filler_cell : true ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pin (VBN) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0 ;
      rise_capacitance : 0 ;
      fall_capacitance : 0 ;
    }
  }

  cell (uskel_fill_4) {
    area : 21.7728 ;
    dont_touch : true ;
    dont_use : true ;
    is_filler_cell : true ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pin (VBN) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0 ;
      rise_capacitance : 0 ;
      fall_capacitance : 0 ;
    }
  }

}
