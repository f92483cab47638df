/* Written by tclsh char/liberty.tcl ss build/lib/uskel_ss_1p08V_120C.lib
   from build/lef/*.lef and build/char/cin_ss.txt.
   Corner ss: mos_ss, res_wcs, VDD 1.08 V, 120 C.
   No timing or power tables yet: the cells have not been characterised,
   so this library carries areas, pins, functions and input capacitances only. */

library (uskel_ss_1p08V_120C) {
  delay_model : table_lookup ;
  technology (cmos) ;

  time_unit : "1ps" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, ff) ;

  nom_process : 1 ;
  nom_voltage : 1.08 ;
  nom_temperature : 120 ;
  operating_conditions (ss_1p08V_120C) {
    process : 1 ;
    voltage : 1.08 ;
    temperature : 120 ;
  }
  default_operating_conditions : ss_1p08V_120C ;
  voltage_map (VDD, 1.08) ;
  voltage_map (VSS, 0) ;

  /* CML levels: midpoint and 20% / 80% points of the 0.4 V swing below VDD */
  input_threshold_pct_rise : 81.481481 ;
  input_threshold_pct_fall : 81.481481 ;
  output_threshold_pct_rise : 81.481481 ;
  output_threshold_pct_fall : 81.481481 ;
  slew_lower_threshold_pct_rise : 70.37037 ;
  slew_lower_threshold_pct_fall : 70.37037 ;
  slew_upper_threshold_pct_rise : 92.592593 ;
  slew_upper_threshold_pct_fall : 92.592593 ;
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
      capacitance : 207.973 ;
      rise_capacitance : 207.973 ;
      fall_capacitance : 207.973 ;
    }
    pin (VBN) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
    }
  }

  cell (uskel_buf_2) {
    area : 185.0688 ;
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
      capacitance : 18.755 ;
      rise_capacitance : 18.755 ;
      fall_capacitance : 18.755 ;
    }
    pin (A_N) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 17.787 ;
      rise_capacitance : 17.787 ;
      fall_capacitance : 17.787 ;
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
      capacitance : 233.27 ;
      rise_capacitance : 233.27 ;
      fall_capacitance : 233.27 ;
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
