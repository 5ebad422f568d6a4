/* Made-up constraint tables for the kit table reader tests. The values are
   invented, and every corner of a table differs from the others. */
library (kit_constraints) {
    lu_table_template (vio_3_3_1) {
        variable_1 : "related_pin_transition" ;
        variable_2 : "constrained_pin_transition" ;
        index_1 ("1, 2, 3") ;
        index_2 ("1, 2, 3") ;
    }
    lu_table_template (vio_constrained_first) {
        variable_1 : "constrained_pin_transition" ;
        variable_2 : "related_pin_transition" ;
        index_1 ("1, 2") ;
        index_2 ("1, 2, 3") ;
    }
    lu_table_template (vio_related_only) {
        variable_1 : "related_pin_transition" ;
        index_1 ("1, 2, 3") ;
    }
    cell (latch_a) {
        pin (D) {
            direction : input ;
            timing () {
                related_pin : "G" ;
                timing_type : setup_rising ;
                rise_constraint (vio_3_3_1) {
                    index_1 ("0.01, 0.5, 1.5") ;
                    index_2 ("0.02, 0.4, 1.2") ;
                    values ("0.11, 0.12, 0.13", \
                            "0.21, 0.22, 0.23", \
                            "0.31, 0.32, 0.33") ;
                }
            }
            timing () {
                related_pin : "G" ;
                timing_type : hold_rising ;
                rise_constraint (vio_constrained_first) {
                    index_1 ("0.02, 0.4") ;
                    index_2 ("0.01, 0.5, 1.5") ;
                    values ("-0.11, -0.21, -0.31", \
                            "-0.12, -0.22, -0.32") ;
                }
            }
        }
        pin (G) {
            direction : input ;
            clock : true ;
        }
    }
    cell (broken_a) {
        pin (D) {
            direction : input ;
            timing () {
                related_pin : "G" ;
                timing_type : setup_rising ;
                rise_constraint (vio_3_3_1) {
                    index_1 ("0.01, 0.5, 1.5") ;
                    index_2 ("0.02, 0.4, 1.2") ;
                }
            }
            timing () {
                related_pin : "G" ;
                timing_type : hold_rising ;
                rise_constraint (vio_3_3_1) {
                    index_1 ("0.01, 0.5, 1.5") ;
                    index_2 ("0.02, 0.4, 1.2") ;
                    values ("0.11, 0.12, 0.13", \
                            "0.21, 0.22", \
                            "0.31, 0.32, 0.33") ;
                }
            }
            timing () {
                related_pin : "G" ;
                timing_type : setup_falling ;
                rise_constraint (vio_related_only) {
                    index_1 ("0.01, 0.5, 1.5") ;
                    values ("0.11, 0.21, 0.31") ;
                }
            }
            timing () {
                related_pin : "G" ;
                timing_type : hold_falling ;
                rise_constraint (vio_3_3_1) {
                    index_1 ("0.01, 0.5, 1.5") ;
                    index_2 ("0.02, 0.4, 1.2") ;
                    values ("0.11, 0.12, 0.13", \
                            "0.21, 0.22, 0.23", \
                            "0.31, 0.32, 0.33") ;
                }
                rise_constraint (vio_3_3_1) {
                    index_1 ("0.01, 0.5, 1.5") ;
                    index_2 ("0.02, 0.4, 1.2") ;
                    values ("0.41, 0.42, 0.43", \
                            "0.51, 0.52, 0.53", \
                            "0.61, 0.62, 0.63") ;
                }
            }
        }
    }
    cell (split_a) {
        pin (D) {
            direction : input ;
            timing () {
                related_pin : "G" ;
                timing_type : setup_rising ;
                fall_constraint (vio_3_3_1) {
                    index_1 ("0.01, 0.5, 1.5") ;
                    index_2 ("0.02, 0.4, 1.2") ;
                    values ("0.71, 0.72, 0.73", \
                            "0.81, 0.82, 0.83", \
                            "0.91, 0.92, 0.93") ;
                }
            }
            timing () {
                related_pin : "G" ;
                timing_type : setup_rising ;
                rise_constraint (vio_3_3_1) {
                    index_1 ("0.01, 0.5, 1.5") ;
                    index_2 ("0.02, 0.4, 1.2") ;
                    values ("0.14, 0.15, 0.16", \
                            "0.24, 0.25, 0.26", \
                            "0.34, 0.35, 0.36") ;
                }
            }
            timing () {
                related_pin : "G" ;
                timing_type : hold_rising ;
                rise_constraint (vio_3_3_1) {
                    index_1 ("0.01, 0.5, 1.5") ;
                    index_2 ("0.02, 0.4, 1.2") ;
                    values ("0.11, 0.12, 0.13", \
                            "0.21, 0.22, 0.23", \
                            "0.31, 0.32, 0.33") ;
                }
            }
            timing () {
                related_pin : "G" ;
                timing_type : hold_rising ;
                rise_constraint (vio_3_3_1) {
                    index_1 ("0.01, 0.5, 1.5") ;
                    index_2 ("0.02, 0.4, 1.2") ;
                    values ("0.41, 0.42, 0.43", \
                            "0.51, 0.52, 0.53", \
                            "0.61, 0.62, 0.63") ;
                }
            }
        }
    }
}
