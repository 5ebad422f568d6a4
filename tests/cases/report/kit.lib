/* Made-up kit for the constraints report tests. The values are invented,
   except that the pulse width table writes the ramp time at 0.5 and 1.5 ns
   as the kit does, and every corner of a two-axis table differs. */
library (report_kit) {
    time_unit : "1ns" ;
    slew_derate_from_library : 1.0 ;
    slew_lower_threshold_pct_fall : 20.0 ;
    slew_lower_threshold_pct_rise : 20.0 ;
    slew_upper_threshold_pct_fall : 80.0 ;
    slew_upper_threshold_pct_rise : 80.0 ;
    lu_table_template (vio_2_2) {
        variable_1 : "related_pin_transition" ;
        variable_2 : "constrained_pin_transition" ;
        index_1 ("1, 2") ;
        index_2 ("1, 2") ;
    }
    lu_table_template (vio_constrained_first) {
        variable_1 : "constrained_pin_transition" ;
        variable_2 : "related_pin_transition" ;
        index_1 ("1, 2") ;
        index_2 ("1, 2") ;
    }
    lu_table_template (pulse_3) {
        variable_1 : "related_pin_transition" ;
        index_1 ("1, 2, 3") ;
    }
    cell (cell_a) {
        pin (D) {
            direction : input ;
            timing () {
                related_pin : "G" ;
                timing_type : setup_rising ;
                rise_constraint (vio_2_2) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("0.120, 0.150", \
                            "0.095, 0.110") ;
                }
            }
            timing () {
                related_pin : "G" ;
                timing_type : hold_rising ;
                rise_constraint (vio_constrained_first) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("-0.090, -0.070", \
                            "-0.160, -0.125") ;
                }
            }
        }
        pin (G) {
            direction : input ;
            clock : true ;
            timing () {
                related_pin : "G" ;
                timing_type : min_pulse_width ;
                fall_constraint (pulse_3) {
                    index_1 ("0.01, 0.5, 1.5") ;
                    values ("0.1467159, 0.8333333, 2.5") ;
                }
            }
        }
    }
    cell (broken_pulse) {
        pin (G) {
            direction : input ;
            timing () {
                related_pin : "G" ;
                timing_type : min_pulse_width ;
                fall_constraint (vio_2_2) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("0.1, 0.2", \
                            "0.3, 0.4") ;
                }
                rise_constraint (pulse_3) {
                    index_1 ("0.01, 0.5, 1.5") ;
                    values ("0.1, 0.2") ;
                }
            }
        }
        pin (H) {
            direction : input ;
            timing () {
                related_pin : "H" ;
                timing_type : min_pulse_width ;
                fall_constraint (pulse_3) {
                    index_1 ("0.01, 0.5, 1.5") ;
                    values ("0.1, 0.2, 0.3", \
                            "0.4, 0.5, 0.6") ;
                }
            }
        }
    }
}
